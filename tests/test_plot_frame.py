import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "plot_frame.py"

spec = importlib.util.spec_from_file_location("plot_frame", SCRIPT)
plot_frame = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_frame)

CURRENTS_PA = np.array([40.0, 100.0, 170.0, 240.0])
GAINS_MV_PA = np.array([1.953, 2.021, 1.987, 2.046])
COMMON_V = 0.8

# sampled step of each frame and channel, in volts
STEPS_V = np.array([
    [0.011, -0.006, 0.008, 0.002],
    [-0.003, 0.005, -0.002, 0.004],
    [-0.003, 0.005, -0.002, 0.004] + GAINS_MV_PA * CURRENTS_PA * 1e-3,
])


def known_waveform():
    # Each frame ramps from +10 us to +110 us, so both reads of a frame fall on
    # one ramp. The 0.7 us grid keeps every read time off grid, so a nearest
    # point read would miss the step.
    ramp_starts = [30.0, 130.0, 230.0]
    time_us = np.unique(np.concatenate([np.arange(470) * 0.7, ramp_starts]))
    outputs = np.full((4, time_us.size), COMMON_V)
    for frame, start in enumerate(ramp_starts):
        inside = time_us >= start
        slopes = STEPS_V[frame] / 85.0
        outputs[:, inside] = COMMON_V + np.outer(slopes, time_us[inside] - start)
    return time_us * 1e-6, outputs


def write_rows(path, time, outputs):
    with open(path, "w") as handle:
        for index, when in enumerate(time):
            fields = []
            for values in outputs:
                fields += [f"{when:.8e}", f"{values[index]:.8e}"]
            handle.write(" " + "  ".join(fields) + " \n")


@pytest.fixture
def known_file(tmp_path):
    path = tmp_path / "frame_outputs.txt"
    write_rows(path, *known_waveform())
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# known answer

def test_read_times():
    assert plot_frame.read_times_us(1) == (140.0, 225.0)
    assert plot_frame.read_times_us(2) == (240.0, 325.0)


def test_round_trip(known_file):
    time, outputs = plot_frame.read_outputs(known_file)
    expected_time, expected_outputs = known_waveform()
    assert outputs.shape == (4, expected_time.size)
    assert time == pytest.approx(expected_time, rel=1e-8)
    assert outputs[3] == pytest.approx(expected_outputs[3], abs=1e-8)


@pytest.mark.parametrize("frame", [0, 1, 2])
def test_sampled_steps(known_file, frame):
    time, outputs = plot_frame.read_outputs(known_file)
    steps = plot_frame.sampled_steps(time, outputs, frame)
    assert steps == pytest.approx(STEPS_V[frame], abs=1e-7)


def test_gains(known_file):
    time, outputs = plot_frame.read_outputs(known_file)
    assert plot_frame.gains_mv_pa(time, outputs) == pytest.approx(GAINS_MV_PA, rel=1e-5)


def test_command_line(known_file, tmp_path, capsys):
    image = tmp_path / "plots" / "frame.png"
    assert plot_frame.main([str(known_file), str(image)]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == [
        "channel 1: 1.953 mV/pA",
        "channel 2: 2.021 mV/pA",
        "channel 3: 1.987 mV/pA",
        "channel 4: 2.046 mV/pA",
    ]
    assert lines[4].startswith("worst error: 2.35 % (channel 1)")

    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (800, 450)


# worst channel

@pytest.mark.parametrize("gains, channel, error", [
    ([1.90, 2.06, 1.97, 2.02], 1, 0.05),
    ([2.02, 1.97, 2.06, 1.88], 4, 0.06),
    ([2.10, 1.85, 2.00, 1.99], 2, 0.075),
])
def test_worst_error(gains, channel, error):
    worst = plot_frame.worst_error(gains)
    assert worst[0] == channel
    assert worst[1] == pytest.approx(error)


# rejected input

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt", tmp_path / "frame.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "frame.png").exists()


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(plot_frame.FrameError, match="empty"):
        plot_frame.read_outputs(path)


def test_short_row():
    with pytest.raises(plot_frame.FrameError, match=r":3: 7 columns"):
        plot_frame.read_outputs(CASES / "frame_garbled.txt")


def edit_row(path, row, column, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("text", ["0.8v", "abc", "nan"])
def test_bad_number(known_file, text):
    edit_row(known_file, 10, 3, text)
    with pytest.raises(plot_frame.FrameError, match=r":11: column 4"):
        plot_frame.read_outputs(known_file)


def test_time_columns_disagree(known_file):
    edit_row(known_file, 10, 6, "1.00000000e-03")
    with pytest.raises(plot_frame.FrameError, match=r":11: time in column 7"):
        plot_frame.read_outputs(known_file)


@pytest.mark.parametrize("row, time", [(0, "0.00000000e+00"), (5, "1.00000000e-06")])
def test_time_not_increasing(known_file, row, time):
    for column in (0, 2, 4, 6):
        edit_row(known_file, row + 1, column, time)
    with pytest.raises(plot_frame.FrameError, match="does not increase"):
        plot_frame.read_outputs(known_file)


def test_run_too_short(tmp_path, capsys):
    time, outputs = known_waveform()
    keep = time < 300e-6
    path = tmp_path / "short.txt"
    write_rows(path, time[keep], outputs[:, keep])
    assert plot_frame.main([str(path), str(tmp_path / "frame.png")]) != 0
    assert "read time 325 us is outside" in capsys.readouterr().err
