import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "plot_transfer.py"
sys.path.insert(0, str(ROOT / "tools"))
import plot_transfer  # noqa: E402

CURRENTS = np.arange(6) * 50e-12
SLOPE = 2.0e9
OFFSET = -3.0e-3

# A parabola about mid-scale is symmetric, so the best-fit line keeps the slope and
# the deviation is largest at both ends, 8333.3 pA2 times the curvature.
CURVATURE = 0.5e-3 / 8333.333e-24


def known_levels():
    centred = CURRENTS - 125e-12
    return OFFSET + SLOPE * CURRENTS + CURVATURE * (centred ** 2 - np.mean(centred ** 2))


def write_levels(path, currents, levels):
    with open(path, "w") as handle:
        for current, level in zip(currents, levels):
            handle.write(f" {current:.10e} {level:.10e} \n")
    return path


@pytest.fixture
def known_file(tmp_path):
    return write_levels(tmp_path / "linearity_levels.txt", CURRENTS, known_levels())


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# known answer

def test_fit(known_file):
    currents, levels = plot_transfer.read_levels(known_file)
    slope, offset, deviation = plot_transfer.fit(currents, levels)
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-8)
    assert deviation[0] == pytest.approx(0.5e-3, rel=1e-4)
    assert deviation[-1] == pytest.approx(0.5e-3, rel=1e-4)
    assert deviation[2] == pytest.approx(-0.5e-3 * 0.8, rel=1e-4)


def test_command_line(known_file, tmp_path, capsys):
    image = tmp_path / "plots" / "transfer.png"
    assert plot_transfer.main([str(known_file), str(image)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "slope: 2.0000 mV/pA",
        "offset: -3.000 mV",
        "deviation: 0.1000 % FS at 0 pA (+0.1000 % FS)",
    ]
    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (640, 520)
    assert len(data) < 100_000


# worst deviation

@pytest.mark.parametrize("bumps, current_pa, percent", [
    ({1: 0.3e-3, 4: -0.6e-3}, 200, -0.12),
    ({1: -0.6e-3, 4: 0.3e-3}, 50, -0.12),
    ({0: 0.2e-3, 5: 0.7e-3}, 250, 0.14),
    ({0: 0.7e-3, 5: 0.2e-3}, 0, 0.14),
])
def test_worst_deviation(bumps, current_pa, percent):
    deviation = np.zeros(6)
    for index, value in bumps.items():
        deviation[index] = value
    at, worst = plot_transfer.worst_deviation(CURRENTS, deviation, SLOPE)
    assert at == pytest.approx(current_pa * 1e-12)
    assert worst == pytest.approx(percent)


# rejected input

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt", tmp_path / "transfer.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "transfer.png").exists()


def test_short_row():
    with pytest.raises(plot_transfer.TransferError, match=r":3: 1 columns"):
        plot_transfer.read_levels(CASES / "transfer_garbled.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n \n")
    with pytest.raises(plot_transfer.TransferError, match="no levels"):
        plot_transfer.read_levels(path)


@pytest.mark.parametrize("text", ["0.3v", "nan", "inf"])
def test_bad_number(tmp_path, text):
    path = write_levels(tmp_path / "levels.txt", CURRENTS, known_levels())
    lines = path.read_text().splitlines()
    lines[3] = f"{CURRENTS[3]:.10e} {text}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_transfer.TransferError, match=r":4: column 2"):
        plot_transfer.read_levels(path)


def test_currents_out_of_order(tmp_path):
    currents = CURRENTS.copy()
    currents[[2, 3]] = currents[[3, 2]]
    path = write_levels(tmp_path / "levels.txt", currents, known_levels())
    with pytest.raises(plot_transfer.TransferError, match=r":4: current 100 pA does not increase"):
        plot_transfer.read_levels(path)


def test_current_past_full_scale(tmp_path):
    path = write_levels(tmp_path / "levels.txt", CURRENTS * 1e3, known_levels())
    with pytest.raises(plot_transfer.TransferError, match="outside 0 to 250 pA"):
        plot_transfer.read_levels(path)


def test_too_few_levels(tmp_path):
    path = write_levels(tmp_path / "levels.txt", CURRENTS[:2], known_levels()[:2])
    with pytest.raises(plot_transfer.TransferError, match="2 levels"):
        plot_transfer.read_levels(path)


def test_falling_output(tmp_path, capsys):
    path = write_levels(tmp_path / "levels.txt", CURRENTS, -known_levels())
    assert plot_transfer.main([str(path), str(tmp_path / "transfer.png")]) != 0
    assert "not positive" in capsys.readouterr().err
    assert not (tmp_path / "transfer.png").exists()
