import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

CINT = {1: 40e-15, 2: 41e-15, 3: 39e-15, 4: 40.5e-15}
LEAK = {1: 0.2e-12, 2: -0.1e-12, 3: 0.0, 4: 0.05e-12}
OFFSET = {1: 1e-3, 2: -2e-3, 3: 0.5e-3, 4: 0.0}
MEMORY = {1: 0.004, 2: 0.0, 3: -0.002, 4: 0.001}
XTALK = {(2, 1): 0.001, (1, 3): -0.0005}


def integrator_table(frames=bench.FRAMES, sign=1.0):
    """int of every channel over the frames: its own charge, leakage, crosstalk, offset and memory."""
    table = {"time": []}
    for channel in bench.CHANNELS:
        table[f"int{channel}"] = []
    previous = {channel: 0.0 for channel in bench.CHANNELS}
    for frame, currents in enumerate(frames):
        start = bench.frame_start(frame)
        rates, signals = {}, {}
        for channel in bench.CHANNELS:
            rate = sign * (currents[channel - 1] * 1e-12 - LEAK[channel]) / CINT[channel]
            for (victim, aggressor), share in XTALK.items():
                if victim == channel:
                    rate += share * sign * currents[aggressor - 1] * 1e-12 / CINT[aggressor]
            rates[channel] = rate
            signals[channel] = rate * bench.WINDOW
        offsets = {channel: OFFSET[channel] + MEMORY[channel] * previous[channel] for channel in bench.CHANNELS}
        for when in (5e-6, 20.4e-6, 21.4e-6, 60.4e-6, 100.4e-6):
            table["time"].append(start + when)
            for channel in bench.CHANNELS:
                elapsed = max(0.0, when - 20.4e-6)
                step = offsets[channel] * min(1.0, elapsed / 1e-6)
                table[f"int{channel}"].append(0.5 + step + rates[channel] * elapsed)
        previous = signals
    return table


def test_integrator_known_answer():
    found = bench.integrator_parameters(integrator_table())
    for channel in bench.CHANNELS:
        assert found[f"cint_ff_ch{channel}"] == pytest.approx(CINT[channel] * 1e15, rel=1e-9)
        assert found[f"leak_pa_ch{channel}"] == pytest.approx(LEAK[channel] * 1e12, abs=1e-9)
        assert found[f"offset_mv_ch{channel}"] == pytest.approx(OFFSET[channel] * 1e3, abs=1e-6)
        assert found[f"memory_pct_ch{channel}"] == pytest.approx(100 * MEMORY[channel], abs=1e-6)
    assert found["xtalk_pct_ch2_from_ch1"] == pytest.approx(0.1, abs=1e-6)
    assert found["xtalk_pct_ch1_from_ch3"] == pytest.approx(-0.05, abs=1e-6)
    assert found["xtalk_pct_ch3_from_ch2"] == pytest.approx(0.0, abs=1e-6)
    assert len([name for name in found if name.startswith("xtalk")]) == 12


def test_integrator_falling_int_fails():
    with pytest.raises(bench.BenchError):
        bench.integrator_parameters(integrator_table(sign=-1.0))


def test_integrator_missing_frames_fail():
    table = integrator_table()
    cut = {name: values[:20] for name, values in table.items()}
    with pytest.raises(bench.BenchError):
        bench.integrator_parameters(cut)


def test_hold_known_answer():
    table = {"time": [], "in": [], "out": []}
    for frame in range(bench.HOLD_FRAMES):
        start = bench.frame_start(frame)
        swing = 0.0 if frame <= bench.HOLD_FLAT else 0.23 * (frame - bench.HOLD_FLAT)
        for when, level, out in ((20.4e-6, 0.47, 0.31), (100.4e-6, 0.47 + swing, 0.31 + 0.962 * swing),
                                 (106.5e-6, 0.8, 0.31 + 0.962 * swing)):
            table["time"].append(start + when)
            table["in"].append(level)
            table["out"].append(out)
    found = bench.hold_parameters(table)
    assert found["hold_gain_ch3"] == pytest.approx(0.962, rel=1e-9)
    assert found["level_v_ch1"] == pytest.approx(0.31, abs=1e-9)


def test_channel_gains_known_answer():
    held = [[0.3] * 4 for _ in bench.FRAMES]
    for channel in bench.CHANNELS:
        held[bench.driven_frame(channel)][channel - 1] = 0.3 + 0.25 * (1.9 + 0.01 * channel)
    gains = bench.channel_gains(held)
    assert gains == pytest.approx({1: 1.91, 2: 1.92, 3: 1.93, 4: 1.94}, rel=1e-9)


@pytest.mark.parametrize("model, transistors, expected", [
    ({1: 1.95, 2: 1.90}, {1: 1.95, 2: 2.00}, (5.0, 2)),
    ({1: 1.90, 2: 1.95}, {1: 2.00, 2: 1.95}, (5.0, 1)),
    ({1: 2.06, 2: 1.96}, {1: 2.00, 2: 2.00}, (3.0, 1)),
])
def test_worst_error_both_orders(model, transistors, expected):
    error, channel = bench.worst_error(model, transistors)
    assert error == pytest.approx(expected[0])
    assert channel == expected[1]


def test_worst_error_mismatched_channels_fail():
    with pytest.raises(bench.BenchError):
        bench.worst_error({1: 1.9}, {1: 1.9, 2: 1.9})


def test_electrode_sources_step_between_windows():
    text = bench.electrode_sources(bench.FRAMES)
    assert "Iel1 el1 0 pwl(0u 0p 221u 0p 222u 250p 321u 250p 322u 0p)" in text
    assert "Iel4 el4 0 pwl(0u 0p 821u 0p 822u 250p 921u 250p 922u 0p)" in text


def test_read_table():
    table = bench.read_table(CASES / "model_table.txt", ["int1", "int2"])
    assert table["int2"] == [0.5, 0.6, 0.7]
    assert bench.sample(table, "int1", 1.5e-6) == pytest.approx(0.45)


@pytest.mark.parametrize("name", ["model_table_garbled.txt", "model_table_nan.txt", "model_table_backwards.txt"])
def test_read_table_garbled_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / name, ["int1", "int2"])


def test_read_table_missing_column_fails():
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_table.txt", ["int1", "int3"])


def test_sample_outside_run_fails():
    table = bench.read_table(CASES / "model_table.txt", ["int1"])
    with pytest.raises(bench.BenchError):
        bench.sample(table, "int1", 5e-6)


def test_model_output_parsed():
    frames = bench.FRAMES[:2]
    output = "held_f0 = 0.3 0.3 0.3 0.3\nheld_f1 = 0.8 0.3 0.3 0.31\nTB DONE 2 frames\n"
    assert bench.model_held(output, frames) == [[0.3] * 4, [0.8, 0.3, 0.3, 0.31]]


@pytest.mark.parametrize("output", [
    "held_f0 = 0.3 0.3 0.3 0.3\nTB DONE 2 frames\n",
    "held_f0 = 0.3 0.3 0.3 0.3\nheld_f1 = 0.8 0.3 0.3 0.31\n",
    "held_f0 = 0.3 0.3 0.3 0.3\nheld_f1 = 0.8 0.3 x 0.31\nTB DONE 2 frames\n",
    "",
])
def test_model_output_garbled_fails(output):
    with pytest.raises(bench.BenchError):
        bench.model_held(output, bench.FRAMES[:2])


def test_used_parameters_checked():
    bench.check_used({"cint_ff_ch1": 40.0}, {"cint_ff_ch1": 40.0000001})
    with pytest.raises(bench.BenchError):
        bench.check_used({"cint_ff_ch1": 40.0}, {"cint_ff_ch1": 80.0})
    with pytest.raises(bench.BenchError):
        bench.check_used({"cint_ff_ch1": 40.0}, {})
