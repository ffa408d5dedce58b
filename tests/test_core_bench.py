import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import core_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = ".subckt tia_core " + " ".join(core_bench.PORTS)


def cell_lines(netlist, cell="tia_core"):
    ports, body = core_bench.subcircuits(core_bench.join_lines(netlist))[cell]
    return ports, body


def test_flat_netlist_gates_moved():
    probed, moved = core_bench.probe_gates((CASES / "core_flat.spice").read_text())
    assert moved == {"el1": 2, "el2": 2, "el3": 2, "el4": 2}
    ports, body = cell_lines(probed)
    assert ports[-4:] == ["probe1", "probe2", "probe3", "probe4"]
    gates = [line.split()[2] for line in body if line.startswith(("X0 ", "X1 ", "X2 ", "X3 ", "X6 "))]
    assert gates == ["probe1", "probe1", "probe2", "probe2", "probe4"]


def test_flat_netlist_keeps_the_rest_on_the_summing_node():
    probed, _ = core_bench.probe_gates((CASES / "core_flat.spice").read_text())
    _, body = cell_lines(probed)
    lines = {line.split()[0]: line.split() for line in body}
    assert lines["X8"][1:5] == ["tee1", "ts1", "el1", "vss"]
    assert lines["X9"][1:3] == ["el1", "int1"]
    assert lines["X10"][1:3] == ["int4", "el1"]
    assert lines["C0"][1:3] == ["el1", "vss"]
    assert lines["X0"][1] == "d1" and lines["X0"][3] == "tail"


def test_nested_netlist_moves_the_amplifier_pins():
    probed, moved = core_bench.probe_gates((CASES / "core_nested.spice").read_text())
    assert moved == {"el1": 1, "el2": 1, "el3": 1, "el4": 1}
    _, body = cell_lines(probed)
    ota = next(line.split() for line in body if line.startswith("XOTA"))
    assert ota[4:8] == ["probe1", "probe2", "probe3", "probe4"]
    assert ota[3] == "vcm"
    first = next(line.split() for line in body if line.startswith("XI1"))
    assert first[1] == "el1"


def test_channels_not_swapped():
    text = (CASES / "core_flat.spice").read_text().replace("X6 d4 el4", "X6 d4 el3").replace(
        "X4 d3 el3", "X4 d3 el4")
    probed, moved = core_bench.probe_gates(text)
    _, body = cell_lines(probed)
    lines = {line.split()[0]: line.split() for line in body}
    assert lines["X4"][2] == "probe4" and lines["X6"][2] == "probe3"


def test_no_gate_on_a_summing_node_fails():
    text = (CASES / "core_flat.spice").read_text().replace(" el4 tail", " vcm tail")
    with pytest.raises(ValueError, match="el4"):
        core_bench.probe_gates(text)


def test_ports_other_than_the_deck_wires_fail():
    text = (CASES / "core_flat.spice").read_text().replace(
        "rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4\n+", "rst mid\n+")
    with pytest.raises(ValueError, match="wires"):
        core_bench.probe_gates(text)
    text = (CASES / "core_flat.spice").read_text().replace("ts1 ts2 ts3 ts4 tm1", "tm1 ts2 ts3 ts4 ts1")
    with pytest.raises(ValueError, match="wires"):
        core_bench.probe_gates(text)


def test_unequal_gate_counts_fail():
    text = (CASES / "core_flat.spice").read_text().replace("X7 d4 el4", "X7 d4 vcm")
    with pytest.raises(ValueError, match="unequal"):
        core_bench.probe_gates(text)


@pytest.mark.parametrize("text", [
    "",
    "* nothing\n.subckt other a b\n.ends\n",
    HEADER + "\nX0 d el1 s sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    HEADER + "\nX0 d el1 s vss sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt tia_core vdd vss el1 el2 el3\n.ends\n",
    "+ w=1\n" + HEADER + "\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        core_bench.probe_gates(text)


def margins(values):
    names = core_bench.LOOP_FIGURES
    return "".join(f"{name} = {value}\n" for name, value in zip(names, values))


def test_figures_known_answer():
    values = [70.0 + index for index in range(16)]
    loops, worst = core_bench.figures("gmin = 1e-15\n" + margins(values))
    assert worst == pytest.approx(70.0)
    assert loops["pm_level2_ch4"] == pytest.approx(85.0)


def test_figures_worst_in_both_orders():
    values = [80.0] * 16
    values[3], values[12] = 61.5, 75.0
    assert core_bench.figures(margins(values))[1] == pytest.approx(61.5)
    values[3], values[12] = 75.0, 61.5
    assert core_bench.figures(margins(values))[1] == pytest.approx(61.5)


@pytest.mark.parametrize("output", [
    "",
    margins([80.0] * 15),
    margins([80.0] * 15 + [-20.0]),
    margins([80.0] * 15 + [200.0]),
    margins([80.0] * 15 + ["nan"]),
])
def test_figures_missing_or_garbled_fail(output):
    with pytest.raises(ValueError):
        core_bench.figures(output)
