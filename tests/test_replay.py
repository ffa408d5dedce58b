import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import replay  # noqa: E402


def spike(channel=1, onset=50e3, peak=40.0, half_width=1.26):
    return (channel, onset, *replay.shape(peak, half_width)[:3], peak, *replay.shape(peak, half_width)[3:])


def test_shape_has_its_half_width():
    one = spike(peak=40.0, half_width=1.26)
    step = 0.5
    times = [one[1] + step * index for index in range(int(one[7] / step))]
    above = sum(step for t in times if replay.current_pa(one, t) >= 20.0)
    assert above == pytest.approx(1260.0, abs=2 * step)
    assert max(replay.current_pa(one, t) for t in times) == pytest.approx(40.0, rel=1e-3)
    assert replay.current_pa(one, one[1] + 10.0) == pytest.approx(4.0)
    assert replay.current_pa(one, one[1] - 1.0) == 0.0


def test_injected_charge_matches_the_waveform():
    one = spike(peak=40.0, half_width=1.26)
    step = 0.05
    numeric = sum(replay.current_pa(one, one[1] + step * (index + 0.5)) * step
                  for index in range(int(one[7] / step))) * 1e-3
    assert replay.injected_fc(one) == pytest.approx(numeric, rel=1e-4)
    assert replay.injected_fc(one) == pytest.approx(40.0 * (0.063 + 0.1386 + 1.6158) * (1 - math.exp(-6)), rel=2e-3)


def test_train_is_seeded_and_in_range():
    first, again, other = replay.spike_train(1), replay.spike_train(1), replay.spike_train(2)
    assert first == again
    assert first != other
    for channel in replay.CHANNELS:
        own = [one for one in first if one[0] == channel]
        assert own
        for earlier, later in zip(own, own[1:]):
            assert later[1] >= earlier[1] + earlier[7]
    peaks = [one[5] for one in first if one[0] != 4]
    assert max(peaks) <= replay.FULL_SCALE_PA + 1e-9
    assert min(peaks) >= replay.SCALE * replay.SHSY5Y_LOWEST_PA - 1e-9
    assert all(one[5] == replay.PC12_PEAK_PA for one in first if one[0] == 4)
    assert all(one[1] % replay.STEP_US == 0 for one in first)


def frames_reading(spikes, gains, frames=2000, level=0.3):
    """Held outputs of an ideal readout: each frame's mean current over its window."""
    held = []
    for frame in range(frames):
        start, end = replay.window(frame)
        row = []
        for channel in replay.CHANNELS:
            own = [one for one in spikes if one[0] == channel]
            step = 0.5
            mean = sum(replay.current_pa(one, start + step * (index + 0.5)) for one in own
                       for index in range(int((end - start) / step))) * step / (end - start)
            row.append(level + gains[channel] * mean * 1e-12)
        held.append(row)
    return held


def test_recover_known_answer():
    gains = {channel: 1.95e9 for channel in replay.CHANNELS}
    spikes = [spike(1, 50e3, 40.0), spike(3, 100e3, 10.0, 2.0)]
    held = frames_reading(spikes, gains)
    results = replay.recover(held, spikes, gains)
    for one, injected, recovered in results:
        assert injected == pytest.approx(replay.injected_fc(one))
        assert recovered == pytest.approx(injected, rel=0.01)


def test_recover_catches_a_doubled_gain():
    gains = {channel: 1.95e9 for channel in replay.CHANNELS}
    spikes = [spike(2, 60e3, 40.0)]
    held = frames_reading(spikes, gains)
    doubled = {channel: 2 * gain for channel, gain in gains.items()}
    (_, injected, recovered), = replay.recover(held, spikes, doubled)
    assert recovered == pytest.approx(injected / 2, rel=0.01)


@pytest.mark.parametrize("errors, expected", [([1.0, -3.0, 2.0], (0.0, -3.0)),
                                              ([2.0, -3.0, 1.0], (0.0, -3.0)),
                                              ([-1.0, 4.0], (1.5, 4.0)),
                                              ([4.0, -1.0], (1.5, 4.0))])
def test_summary_both_orders(errors, expected):
    assert replay.summary(errors) == pytest.approx(expected)


def test_summary_of_nothing_fails():
    with pytest.raises(replay.ReplayError):
        replay.summary([])


def test_parameters_read(tmp_path):
    found = replay.read_parameters(CASES / "model_params.txt")
    gains = replay.gains_v_per_a(found)
    assert gains[1] == pytest.approx(0.975 * 80e-6 / 40e-15)
    assert gains[2] == pytest.approx(0.95 * 80e-6 / 41e-15)


@pytest.mark.parametrize("text", ["cint_ff_ch1 = 40\n", "cint_ff_ch1 40\n", "cint_ff_ch1 = x\n", ""])
def test_parameters_garbled_or_missing_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(replay.ReplayError):
        replay.read_parameters(path)


@pytest.mark.parametrize("output", ["held_f0 = 0.3 0.3 0.3 0.3\nTB DONE 2 frames\n",
                                    "held_f0 = 0.3 0.3 0.3 0.3\nheld_f1 = 0.3 0.3 0.3 0.3\n",
                                    "held_f0 = 0.3 0.3 0.3 0.3\nheld_f1 = 0.3 nan? 0.3 0.3\nTB DONE\n"])
def test_held_outputs_garbled_fail(output):
    with pytest.raises(replay.ReplayError):
        replay.held_outputs(output, 2)
