#!/usr/bin/env python3
"""Write a flat gate netlist on sky130_fd_sc_hd cells as a SPICE subcircuit.

Yosys reads the netlist with the Liberty cells as black boxes and writes JSON, in
which every connection is named by its pin. Pins are then placed in the order of the
kit's own .subckt lines, because the Liberty, the Verilog models and the cell SPICE
each list a cell's pins in a different order.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = ("vdd", "vss")
CONSTANTS = {"0": "vss", "1": "vdd"}
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"


class ConvertError(Exception):
    pass


def read_kit_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConvertError(f"cannot read the kit's cell SPICE: {error}")
    cells = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            words.extend(lines[follow][1:].split())
            follow += 1
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise ConvertError(f"{path}: no .subckt lines found")
    return cells


def netlist_json(verilog, liberty, output, top=None):
    """Run Yosys on a gate-level Verilog netlist and write its JSON netlist to output."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ConvertError("yosys is not on PATH")
    for needed, what in ((verilog, "gate netlist"), (liberty, "Liberty")):
        if not Path(needed).is_file():
            raise ConvertError(f"cannot read the {what}: {needed}")
    hierarchy = f"hierarchy -check -top {top}" if top else "hierarchy -check -auto-top"
    script = f'read_liberty -lib "{liberty}"; read_verilog "{verilog}"; {hierarchy}; write_json "{output}"'
    done = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp")))
    if done.returncode != 0:
        raise ConvertError(f"yosys failed on {verilog}: {(done.stdout + done.stderr).strip()[-500:]}")


def read_module(path, top=None):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise ConvertError(f"cannot read the JSON netlist: {error}")
    except json.JSONDecodeError as error:
        raise ConvertError(f"{path}: not a JSON netlist ({error})")
    try:
        modules = {}
        directions = {}
        for name, module in design["modules"].items():
            if int(module.get("attributes", {}).get("blackbox", 0)):
                directions[name] = {pin: port["direction"] for pin, port in module["ports"].items()}
            else:
                modules[name] = module
    except (KeyError, AttributeError, TypeError, ValueError):
        raise ConvertError(f"{path}: no modules in the JSON netlist")
    if top is None:
        if len(modules) != 1:
            raise ConvertError(f"{path}: {len(modules)} modules found, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise ConvertError(f"{path}: module {top} not found")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise ConvertError(f"{path}: module {top} has no {key}")
    return top, module, directions


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def node_names(module, ports):
    """SPICE node of every net bit: its port, else a named wire, else an own name."""
    names = {}
    for port in ports:
        bits = module["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            if bit in CONSTANTS:
                raise ConvertError(f"port {port} is tied to {CONSTANTS[bit]}")
            if bit in names:
                raise ConvertError(f"ports {names[bit]} and {port} share one net")
            names[bit] = spice_name(port if len(bits) == 1 else f"{port}_{index}")
    wires = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire, entry in wires:
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if bit not in CONSTANTS and bit not in names and not entry.get("hide_name", 0):
                names[bit] = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")
    taken = {}
    for bit, name in names.items():
        if name in SUPPLY_NETS:
            raise ConvertError(f"net {name} clashes with a supply node")
        if taken.setdefault(name, bit) != bit:
            raise ConvertError(f"two nets map to SPICE node {name}")
    return names


def convert(json_path, cells_path, top=None, ports=None):
    name, module, cell_directions = read_module(json_path, top)
    kit_cells = read_kit_cells(cells_path)

    declared = list(module["ports"])
    if ports is None:
        ports = declared
    elif sorted(ports) != sorted(declared):
        raise ConvertError(f"{name} has the ports {' '.join(declared)}, not {' '.join(ports)}")
    names = node_names(module, ports)

    def node(bit, where):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if not isinstance(bit, int):
            raise ConvertError(f"{where} is driven by the undefined value {bit}")
        return names.setdefault(bit, f"n{bit}")

    # cells
    # Cells with supply pins alone (decap, fill, tap) are left out, because they carry no
    # logic. The flow's final netlist already drops them, and fill and tap cells have no
    # Liberty view for Yosys. Antenna diodes are kept, because they load a net.
    lines = []
    skipped = 0
    instances = set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell.get("type", "")
        connections = cell.get("connections", {})
        directions = {**cell_directions.get(kind, {}), **cell.get("port_directions", {})}
        if kind not in kit_cells:
            raise ConvertError(f"cell {kind} of {instance} is not in the kit's cell SPICE")
        kit_pins = kit_cells[kind]
        for pin in connections:
            if pin in SUPPLY_PINS:
                raise ConvertError(f"{instance} connects supply pin {pin}, which is wired here")
            if pin not in kit_pins:
                raise ConvertError(f"{kind} has no pin {pin} (instance {instance})")
        if all(pin in SUPPLY_PINS for pin in kit_pins):
            skipped += 1
            continue
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits and directions.get(pin) == "output":
                nodes.append(spice_name(f"{instance}_{pin}_open"))
                continue
            if not bits:
                raise ConvertError(f"pin {pin} of {instance} ({kind}) is not connected")
            if len(bits) != 1:
                raise ConvertError(f"pin {pin} of {instance} gets {len(bits)} bits")
            nodes.append(node(bits[0], f"pin {pin} of {instance}"))
        label = "X" + spice_name(instance)
        if label in instances:
            raise ConvertError(f"instance name {label} is used twice")
        instances.add(label)
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    if not lines:
        raise ConvertError(f"{name} has no logic cells")

    port_nodes = [names[bit] for port in ports for bit in module["ports"][port]["bits"]]
    header = [
        f"* generated by tools/gates2spice.py from {Path(json_path).name}, do not edit",
        f"* {len(lines)} cells, {skipped} without logic left out",
        f".subckt {name} {' '.join(port_nodes)} vdd vss",
    ]
    return "\n".join(header + lines + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog, or Yosys's JSON of it")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="kit cell SPICE (default from $PDK_ROOT)")
    parser.add_argument("--liberty", help="Liberty for the black boxes (default from $PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--ports", nargs="+", help="subcircuit port order (default: the module's)")
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    output = Path(args.output)
    try:
        if root is None and not (args.cells and args.liberty):
            raise ConvertError("PDK_ROOT is not set and --cells or --liberty is not given")
        cells = args.cells or Path(root) / KIT / "spice/sky130_fd_sc_hd.spice"
        netlist = Path(args.netlist)
        if netlist.suffix != ".json":
            liberty = args.liberty or Path(root) / KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
            output.parent.mkdir(parents=True, exist_ok=True)
            netlist_json(netlist, liberty, output.with_suffix(".json"), args.top)
            netlist = output.with_suffix(".json")
        text = convert(netlist, cells, args.top, args.ports)
    except ConvertError as error:
        print(f"gates2spice: error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
