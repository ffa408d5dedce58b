#!/usr/bin/env python3
"""Runs the self-checking sequencer testbench in Icarus on the RTL and on the
synthesised gate netlist, and prints its failures and unknown outputs as figures."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "tb_tia_seq.sv"
MODEL = ROOT / "model" / "dipico_tia_model.sv"
RTL = ROOT / "rtl" / "tia_seq.sv"
GATES = ROOT / "build/flow/results/sky130hd/tia_seq/base/6_final.v"
VERDICT = re.compile(r"^TB (PASS|FAIL)\b", re.M)
ERROR = re.compile(r"^ERROR at .*$", re.M)


def count(output):
    """(failures, unknown outputs) of one testbench run; a run with no verdict line is an error."""
    verdicts = VERDICT.findall(output)
    if len(verdicts) != 1:
        raise ValueError("the testbench printed no verdict, or more than one")
    errors = ERROR.findall(output)
    if verdicts[0] == "FAIL" and not errors:
        raise ValueError("the testbench failed without an error line")
    if verdicts[0] == "PASS" and errors:
        raise ValueError("the testbench passed with error lines")
    return len(errors), sum("unknown output" in line for line in errors)


def simulate(sources, defines=()):
    with tempfile.TemporaryDirectory() as work:
        image = Path(work) / "bench.vvp"
        subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(BENCH), str(MODEL), *map(str, sources)],
                       check=True, capture_output=True, text=True, timeout=300)
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def main():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    runs = {
        "rtl": simulate([RTL]),
        "gates": simulate([GATES, models / "primitives.v", models / "sky130_fd_sc_hd.v"],
                          ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }
    failures = unknown = 0
    for name, output in runs.items():
        found, blank = count(output)
        print(f"failures_{name} = {found}")
        failures += found
        unknown += blank
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    for needed in (BENCH, MODEL, RTL, GATES):
        if not needed.is_file():
            sys.exit(f"logic_bench: {needed} is missing; run make first")
    try:
        main()
    except (ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic_bench: {error}")
