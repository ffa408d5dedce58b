#!/usr/bin/env python3
"""Prints the routing violations of the sequencer's layout from the stock flow, and its
worst slack at the slow and at the fast corner with an on-chip variation derate."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "tia_seq.sdc"
DESIGN = "sky130hd/tia_seq/base"
CORNERS = ("slow", "fast")
DERATE_PCT = 5
TIMING_FIGURES = ("derate_pct", "unrouted_nets", "setup_slack_ns", "hold_slack_ns")
FINAL = ("6_final.odb", "6_final.v", "6_final.spef")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} reads {text!r}, not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ValueError(f"{what} reads {text}, so nothing was timed")
    return value


def parse_timing(text):
    """Figures of one timing session, and the worse of its setup and hold slack."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in TIMING_FIGURES:
            if words[0] in found:
                raise ValueError(f"{words[0]} is printed twice")
            found[words[0]] = number(words[1], words[0])
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise ValueError(f"the timing session printed no {', '.join(missing)}")
    found["slack_ns"] = min(found["setup_slack_ns"], found["hold_slack_ns"])
    return found


def count_drc(text):
    """Violations listed in the detailed router's DRC report."""
    entries = re.findall(r"^\s*violation type:", text, re.M)
    if text.strip() and not entries:
        raise ValueError("the DRC report lists no violation in a form that is known")
    return len(entries)


def route_violations(route_metrics, drc_report):
    """DRC and antenna violations after detailed routing; both reports must agree."""
    try:
        metrics = json.loads(route_metrics)
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"the routing metrics cannot be read ({error})")
    listed = count_drc(drc_report)
    if listed != drc:
        raise ValueError(f"the DRC report lists {listed} violations and the metrics {drc}")
    return drc + antenna


def layout_size(final_metrics):
    try:
        metrics = json.loads(final_metrics)
        return (float(metrics["finish__design__instance__area__stdcell"]),
                int(metrics["finish__design__instance__count__stdcell"]))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"the final metrics cannot be read ({error})")


def flow(work, *targets, timeout=120):
    return subprocess.run([str(RUN), *targets], env={**os.environ, "FLOW_WORK": str(work)},
                          capture_output=True, text=True, timeout=timeout)


def flow_variable(work, name):
    done = flow(work, f"print-{name}")
    values = re.findall(rf"^{name}: (.*)$", done.stdout, re.M)
    if done.returncode != 0 or len(values) != 1 or not values[0].split():
        raise ValueError(f"the flow does not give {name}")
    return values[0].split()


def time_corner(work, results, corner):
    liberty = flow_variable(work, f"{corner.upper()}_LIB_FILES")
    if len(liberty) != 1:
        raise ValueError(f"the {corner} corner has {len(liberty)} Liberty files, not one")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ValueError("openroad is not on PATH")
    environment = {"FLOW_RESULTS": str(results), "FLOW_LIBERTY": liberty[0], "FLOW_SDC": str(SDC),
                   "FLOW_DERATE_PCT": str(DERATE_PCT)}
    done = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(TIMING)],
                          env={**os.environ, **environment},
                          capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (work / f"timing_{corner}.log").write_text(output)
    if done.returncode != 0 or re.search(r"^(\[)?ERROR|^Error", output, re.M):
        raise ValueError(f"the {corner} timing session failed: {output.strip()[-400:]}")
    return parse_timing(output)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}")


def main(work):
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    for name in FINAL:
        if not (results / name).is_file():
            raise ValueError(f"{results / name} is missing; run make flow first")

    # reuse the results where the flow finds them up to date
    done = flow(work, str(results / "6_final.v"), timeout=3600)
    if done.returncode != 0:
        raise ValueError(f"the flow failed: {(done.stdout + done.stderr).strip()[-400:]}")

    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    area, cells = layout_size(read(logs / "6_report.json"))
    timed = {corner: time_corner(work, results, corner) for corner in CORNERS}
    for corner, figures in timed.items():
        if figures["derate_pct"] != DERATE_PCT:
            raise ValueError(f"the {corner} session applied {figures['derate_pct']}% derate")
    unrouted = {int(figures["unrouted_nets"]) for figures in timed.values()}
    if len(unrouted) != 1:
        raise ValueError("the corners disagree on the unrouted nets")

    lines = [f"violations = {violations + unrouted.pop()}"]
    for corner, figures in timed.items():
        lines.append(f"slack_{corner}_ns = {figures['slack_ns']:.4f}")
        lines.append(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    lines.append(f"derate_pct = {DERATE_PCT}")
    lines.append(f"area_um2 = {area:.1f}")
    lines.append(f"cells = {cells}")
    print("\n".join(lines))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    arguments = parser.parse_args()
    try:
        main(arguments.work.resolve())
    except (ValueError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"flow_bench: {error}")
