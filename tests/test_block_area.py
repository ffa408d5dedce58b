import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import block_area  # noqa: E402

CASES = ROOT / "tests" / "cases"
BLOCKS = CASES / "area_blocks.spice"


def estimate(text=None, tmp_path=None, top="top", drawn="drawn", area=720.0):
    path = BLOCKS
    if text is not None:
        path = tmp_path / "blocks.spice"
        path.write_text(text)
    return block_area.estimate([path], top, drawn, area)


# known answer

def test_device_area_with_multiplier_and_hierarchy():
    circuits = block_area.read_subcircuits([BLOCKS])
    assert block_area.device_area("unit", circuits) == pytest.approx(
        {"gate": 14.0, "diffusion": 2.0, "mim": 0.0})
    assert block_area.device_area("drawn", circuits) == pytest.approx(
        {"gate": 18.0, "diffusion": 4.0, "mim": 50.0})
    assert block_area.device_area("sampler", circuits) == pytest.approx(
        {"gate": 1.0, "diffusion": 1.0, "mim": 10.0})


def test_counts_skip_wire_loads():
    circuits = block_area.read_subcircuits([BLOCKS])
    assert block_area.block_counts("top", circuits) == {"drawn": 1, "sampler": 3, "unit": 1}


def test_estimate():
    factor, rows = estimate()
    assert factor == pytest.approx(10.0)
    assert rows["drawn"]["total"] == pytest.approx(720.0)
    assert rows["sampler"]["each"] == pytest.approx(120.0)
    assert rows["sampler"]["total"] == pytest.approx(360.0)
    assert rows["unit"]["total"] == pytest.approx(160.0)


def test_factor_follows_the_drawn_area():
    factor, rows = estimate(area=1440.0)
    assert factor == pytest.approx(20.0)
    assert rows["sampler"]["total"] == pytest.approx(720.0)


def test_command_line(capsys):
    assert block_area.main([str(BLOCKS), "--top", "top", "--drawn", "drawn=720"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("layout factor = 10.00")
    assert lines[-2] == "blocks not drawn = 520 um2 (estimate)"
    assert lines[-1] == "analog total = 1240 um2"


def test_project_netlists_place_four_sample_and_holds():
    circuits = block_area.read_subcircuits(sorted((ROOT / "ip").glob("*.spice")))
    counts = block_area.block_counts("tia_afe", circuits)
    assert counts == {"tia_ref": 1, "tia_bias": 1, "tia_core": 1, "tia_sh": 4, "tia_ovr": 1}


# rejected input

def test_missing_file(tmp_path, capsys):
    assert block_area.main([str(tmp_path / "absent.spice")]) != 0
    assert "no such file" in capsys.readouterr().err


def test_device_without_source_area():
    with pytest.raises(block_area.AreaError, match=r"area_garbled.spice:2: no as"):
        block_area.estimate([CASES / "area_garbled.spice"], "top", "unit", 100.0)


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__nfet_01v8 w=1", "nokit_nfet w=1", "neither a kit device nor a subcircuit"),
    ("w=4 l=2.5", "w=4u l=2.5", "not a number"),
    ("XS3 a n3 vdd vss sampler", "XS3 a n3 vdd vss sampler m=1.5", "not a whole number"),
    ("XS3 a n3 vdd vss sampler", "XS3 a n3 vdd vss missing", "block missing is not in"),
    ("Cwire a vss 20f", "XT a b vdd vss top", "top contains itself"),
    (".ends\n\n.subckt top", "\n.subckt top", "garbled subcircuit header"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    text = BLOCKS.read_text()
    assert old in text
    with pytest.raises(block_area.AreaError, match=message):
        estimate(text.replace(old, new, 1), tmp_path)


def test_drawn_block_not_placed():
    with pytest.raises(block_area.AreaError, match="not placed in top"):
        block_area.estimate([BLOCKS], "top", "missing", 100.0)


def test_no_top_cell():
    with pytest.raises(block_area.AreaError, match="top cell tia_afe"):
        block_area.estimate([BLOCKS], "tia_afe", "drawn", 100.0)


def test_continuation_first(tmp_path):
    with pytest.raises(block_area.AreaError, match="continuation"):
        estimate("+ w=1\n" + BLOCKS.read_text(), tmp_path)
