import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tia_seq.sv"
BENCH = ROOT / "tests" / "tb_tia_seq.sv"
MODEL = ROOT / "model" / "dipico_tia_model.sv"
FULL_WINDOWS = 16


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            pytest.fail(f"cell model not found: {model}")
    return models


@pytest.fixture(scope="module")
def gates():
    netlist = ROOT / "build/flow/results/sky130hd/tia_seq/base/6_final.v"
    spice = ROOT / "build" / "tia_seq.spice"
    for path in (netlist, spice):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make logic first")
    return netlist, spice


def run_bench(work, sources, defines=()):
    image = work / "bench.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", *defines, "-o", str(image), str(BENCH), str(MODEL), *map(str, sources)],
        capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def assert_passes(returncode, output):
    assert returncode == 0, output
    assert "TB PASS" in output, output
    assert "ERROR" not in output, output
    windows = re.findall(r"^window (\S+) ns", output, re.M)
    assert len(windows) == FULL_WINDOWS
    assert all(float(window) == 80000.0 for window in windows)


def test_rtl(tmp_path):
    assert_passes(*run_bench(tmp_path, [RTL]))


def test_gate_level(tmp_path, gates, cell_models):
    netlist, _ = gates
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    assert_passes(*run_bench(tmp_path, [netlist, *cell_models], defines))


def test_outputs_come_from_flops(gates):
    _, spice = gates
    drivers = {}
    cells = []
    for line in spice.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            cells.append(words[-1])
            drivers[words[-2]] = (words[-1], words[1])
    assert not [line for line in spice.read_text().splitlines() if line.startswith("V")]
    flop = re.compile(r"__df[rs]tp_")
    for output in ("rst", "mid", "smp", "cds"):
        assert output in drivers, f"{output} is not driven"
        cell, source = drivers[output]
        if not flop.search(cell):
            assert re.search(r"__(buf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d)_", cell), f"{output} comes from {cell}"
            assert flop.search(drivers[source][0]), f"{output} is buffered from {drivers[source][0]}"
    assert not [cell for cell in cells if re.search(r"__(df|dl(?!y)|sdf|edf)", cell)
                and not flop.search(cell)], "flop or latch without asynchronous reset"
    assert sum(1 for cell in cells if flop.search(cell)) == 16


MUTANTS = {
    "long_window": ("SMP_CYCLES = 92", "SMP_CYCLES = 93", "smp ended after 93000"),
    "long_clamp": ("CDS_CYCLES = 12", "CDS_CYCLES = 13", "cds high for 13000"),
    "no_look_ahead": ("mid <= !(rst_meta || rst_sync || rst);", "mid <= !(rst_sync || rst);", "before rst rose"),
    "early_mid": ("mid <= !(rst_meta || rst_sync || rst);", "mid <= !(rst_meta || rst_sync);", "mid rose"),
    "no_interlock": ("end else if (rst_sync) begin", "end else if (1'b0) begin", "smp and rst both high"),
    "single_flop_sync": ("smp_sync <= smp_meta;", "smp_sync <= phi_smp;", "smp rose"),
    "mid_not_reset": ("            mid <= 1'b0;\n", "", "unknown output"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_fault(tmp_path, name):
    old, new, message = MUTANTS[name]
    text = RTL.read_text()
    assert text.count(old) == 1
    mutant = tmp_path / "tia_seq.sv"
    mutant.write_text(text.replace(old, new))
    returncode, output = run_bench(tmp_path, [mutant])
    assert returncode != 0
    assert "TB FAIL" in output
    assert message in output
