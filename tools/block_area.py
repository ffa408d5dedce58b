#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")


class AreaError(Exception):
    pass


def netlist_lines(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such file")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((f"{path}:{number}", text))
    return lines


def read_subcircuits(paths):
    circuits = {}
    for path in paths:
        current = None
        for where, text in netlist_lines(path):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise AreaError(f"{where}: garbled subcircuit header")
                current = words[1].lower()
                if current in circuits:
                    raise AreaError(f"{where}: subcircuit {current} defined twice")
                circuits[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends without .subckt")
                current = None
            elif current is not None:
                circuits[current].append((where, words))
        if current is not None:
            raise AreaError(f"{path}: subcircuit {current} has no .ends")
    if not circuits:
        raise AreaError("no subcircuits in " + ", ".join(map(str, paths)))
    return circuits


def split_instance(where, words):
    if words[0][0].lower() != "x":
        raise AreaError(f"{where}: {words[0]} is not a subcircuit or kit device")
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise AreaError(f"{where}: instance {words[0]} has no model")
    parameters = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        name, _, value = word.partition("=")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise AreaError(f"{where}: parameter {word!r} is not a number")
    return nodes[-1].lower(), parameters


def need(where, parameters, names):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise AreaError(f"{where}: no {', '.join(missing)} on the device")
    return [parameters[name] for name in names]


def multiplier(where, parameters):
    count = parameters.get("m", parameters.get("mult", 1.0))
    if count < 1 or count != int(count):
        raise AreaError(f"{where}: multiplier {count:g} is not a whole number")
    return count


def device_area(name, circuits, stack=()):
    if name not in circuits:
        raise AreaError(f"subcircuit {name} is not in the netlists")
    if name in stack:
        raise AreaError(f"subcircuit {name} contains itself")

    area = {"gate": 0.0, "diffusion": 0.0, "mim": 0.0}
    for where, words in circuits[name]:
        model, parameters = split_instance(where, words)
        count = multiplier(where, parameters)
        if MOS.match(model):
            width, length, drain, source = need(where, parameters, ("w", "l", "ad", "as"))
            area["gate"] += count * width * length
            area["diffusion"] += count * (drain + source)
        elif MIM.match(model):
            width, length = need(where, parameters, ("w", "l"))
            area["mim"] += count * width * length
        elif model in circuits:
            inner = device_area(model, circuits, stack + (name,))
            for key in area:
                area[key] += count * inner[key]
        else:
            raise AreaError(f"{where}: model {model} is neither a kit device nor a subcircuit")
    return area


def block_counts(top, circuits):
    if top not in circuits:
        raise AreaError(f"top cell {top} is not in the netlists")
    counts = {}
    for where, words in circuits[top]:
        # wire-load capacitors of the top cell are estimates, not blocks
        if words[0][0].lower() != "x":
            continue
        model, parameters = split_instance(where, words)
        if model not in circuits:
            raise AreaError(f"{where}: block {model} is not in the netlists")
        counts[model] = counts.get(model, 0) + multiplier(where, parameters)
    if not counts:
        raise AreaError(f"top cell {top} places no block")
    return counts


def estimate(paths, top, drawn, drawn_area):
    circuits = read_subcircuits(paths)
    counts = block_counts(top, circuits)
    if drawn not in counts:
        raise AreaError(f"drawn block {drawn} is not placed in {top}")
    if drawn_area <= 0:
        raise AreaError(f"drawn area {drawn_area:g} um2 is not positive")

    rows = {}
    for name in counts:
        area = device_area(name, circuits)
        area["devices"] = area["gate"] + area["diffusion"] + area["mim"]
        if area["devices"] <= 0:
            raise AreaError(f"block {name} has no device area")
        rows[name] = area

    factor = drawn_area / (counts[drawn] * rows[drawn]["devices"])
    for name, area in rows.items():
        area["count"] = counts[name]
        area["each"] = drawn_area / counts[drawn] if name == drawn else factor * area["devices"]
        area["total"] = area["count"] * area["each"]
    return factor, rows


def report(factor, rows, drawn):
    lines = [f"layout factor = {factor:.2f} (drawn {drawn} against its device area)"]
    lines.append(f"{'block':<10} {'count':>5} {'gate':>8} {'diffusion':>10} {'mim':>8} "
                 f"{'devices':>8} {'each':>8} {'total':>8}  um2")
    for name, area in rows.items():
        kind = "drawn" if name == drawn else "estimate"
        lines.append(f"{name:<10} {area['count']:>5g} {area['gate']:>8.1f} "
                     f"{area['diffusion']:>10.1f} {area['mim']:>8.1f} {area['devices']:>8.1f} "
                     f"{area['each']:>8.0f} {area['total']:>8.0f}  {kind}")
    estimated = sum(area["total"] for name, area in rows.items() if name != drawn)
    lines.append(f"blocks not drawn = {estimated:.0f} um2 (estimate)")
    lines.append(f"analog total = {estimated + rows[drawn]['total']:.0f} um2")
    return lines


def parse_drawn(text):
    name, _, value = text.partition("=")
    try:
        area = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected CELL=AREA_UM2, got {text!r}")
    return name.lower(), area


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Estimate the area of the blocks that are not drawn from their devices.")
    parser.add_argument("netlists", nargs="+", help="SPICE files of the blocks")
    parser.add_argument("--top", default="tia_afe", help="cell that places the blocks")
    parser.add_argument("--drawn", type=parse_drawn, default=("tia_core", 31234.0),
                        help="drawn block and its area, CELL=AREA_UM2")
    args = parser.parse_args(argv)

    try:
        factor, rows = estimate(args.netlists, args.top.lower(), *args.drawn)
    except AreaError as error:
        print(f"block_area: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(factor, rows, args.drawn[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
