#!/usr/bin/env python3
"""Loop stability of every channel of the drawn core: moves the input gates of each
summing node in the core's netlist onto a probe node, runs benches/core.sp on it in
ngspice and prints the phase margins."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "core.sp"
BLOCKS = [ROOT / "ip" / name for name in ("tia_ref.spice", "tia_bias.spice", "tia_sh.spice")]
CELL = "tia_core"
PORTS = ("vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4 "
         "vbn vbnc vbp vbpc vbc").split()
SUMS = ["el1", "el2", "el3", "el4"]
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
LOOP_FIGURES = [f"pm_{state}_ch{channel}" for channel in range(1, 5)
                for state in ("reset", "level0", "level1", "level2")]


def join_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt in the netlist."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"garbled subcircuit header: {line}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def instance(line):
    """(nodes, model) of an X line; parameters follow the model."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3 or words[0][0].lower() != "x":
        return None
    return [word.lower() for word in words[1:-1]], words[-1].lower()


def gate_ports(name, circuits, memo):
    """Ports of a subcircuit that reach nothing but MOS gates, through any depth."""
    if name in memo:
        return memo[name]
    ports, body = circuits[name]
    touches = {port: [] for port in ports}
    for line in body:
        parsed = instance(line)
        if parsed is None:
            words = line.split()
            for node in words[1:3]:
                if node.lower() in touches:
                    touches[node.lower()].append(False)
            continue
        nodes, model = parsed
        if MOS.search(model):
            if len(nodes) != 4:
                raise ValueError(f"a transistor needs four nodes: {line}")
            for position, node in enumerate(nodes):
                if node in touches:
                    touches[node].append(position == 1)
        elif model in circuits:
            inner = circuits[model][0]
            if len(inner) != len(nodes):
                raise ValueError(f"{line} does not fit .subckt {model}")
            reach = gate_ports(model, circuits, memo)
            for node, port in zip(nodes, inner):
                if node in touches:
                    touches[node].append(port in reach)
        else:
            for node in nodes:
                if node in touches:
                    touches[node].append(False)
    memo[name] = {port for port, kinds in touches.items() if kinds and all(kinds)}
    return memo[name]


def probe_gates(text, cell=CELL, sums=SUMS, expected=PORTS):
    """The netlist with every gate connection of each summing node moved to probe<k>,
    a new port of the cell, and the number of gate connections moved for each."""
    lines = join_lines(text)
    circuits = subcircuits(lines)
    if cell not in circuits:
        raise ValueError(f"the netlist has no .subckt {cell}")
    ports, body = circuits[cell]
    # The deck wires the core by position, so a reordered or renamed port would
    # silently drive the wrong line.
    if ports != list(expected):
        raise ValueError(f"{cell} has ports {' '.join(ports)}, but benches/core.sp wires {' '.join(expected)}")
    missing = [net for net in sums if net not in ports]
    if missing:
        raise ValueError(f"{cell} has no port {', '.join(missing)}")
    probes = [f"probe{index + 1}" for index in range(len(sums))]
    moved = {net: 0 for net in sums}
    memo = {}
    edited = []
    for line in body:
        parsed = instance(line)
        if parsed is None:
            edited.append(line)
            continue
        nodes, model = parsed
        if MOS.search(model):
            pins = {1} if len(nodes) == 4 else None
            if pins is None:
                raise ValueError(f"a transistor needs four nodes: {line}")
        elif model in circuits:
            inner = circuits[model][0]
            if len(inner) != len(nodes):
                raise ValueError(f"{line} does not fit .subckt {model}")
            reach = gate_ports(model, circuits, memo)
            pins = {position for position, port in enumerate(inner) if port in reach}
        else:
            edited.append(line)
            continue
        words = line.split()
        for position in pins:
            node = nodes[position]
            if node in moved:
                words[position + 1] = probes[sums.index(node)]
                moved[node] += 1
        edited.append(" ".join(words))
    counts = list(moved.values())
    if min(counts) == 0:
        raise ValueError(f"no input gate found on {', '.join(net for net, n in moved.items() if n == 0)}")
    if len(set(counts)) != 1:
        raise ValueError(f"the summing nodes carry unequal numbers of input gates: {moved}")

    out = []
    for name, (inner, lines_in) in circuits.items():
        if name == cell:
            out.append(f".subckt {name} {' '.join(inner + probes)}")
            out.extend(edited)
        else:
            out.append(f".subckt {name} {' '.join(inner)}")
            out.extend(lines_in)
        out.append(".ends")
    return "\n".join(out) + "\n", moved


def figures(output):
    """Every loop's phase margin and the smallest; a missing or unreadable one fails."""
    found = {name: float(value) for name, value in FIGURE.findall(output)}
    missing = [name for name in LOOP_FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    margins = [found[name] for name in LOOP_FIGURES]
    if any(margin != margin or not 0 < margin < 180 for margin in margins):
        raise ValueError("a phase margin lies outside 0 to 180 degrees")
    return {name: found[name] for name in LOOP_FIGURES}, min(margins)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for needed in [header, netlist, DECK, *BLOCKS]:
        if not needed.is_file():
            raise ValueError(f"{needed} is missing")
    probed, moved = probe_gates(netlist.read_text())
    print(f"gates_per_channel = {moved[SUMS[0]]}")
    (folder / "core_probed.spice").write_text(probed)

    title, body = DECK.read_text().split("\n", 1)
    includes = [header, folder / "core_probed.spice", *BLOCKS]
    deck = title + "\n" + "".join(f".include {path}\n" for path in includes) + body
    (folder / "core_run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "core_run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=1200)
    output = done.stdout + done.stderr
    (folder / "core_run.log").write_text(output)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited {done.returncode}; see core_run.log")
    loops, worst = figures(output)
    for name, value in loops.items():
        print(f"{name} = {value:.2f}")
    print(f"pm_min_deg = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"core_bench: {error}")
