#!/usr/bin/env python3
"""Replays one second of amperometric spikes on the real-number model with seeded noise
and prints each spike's recovered charge against the charge injected."""

import argparse
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SEQUENCER = ROOT / "rtl" / "tia_seq.sv"
CHANNELS = (1, 2, 3, 4)

FIRST_US = 20.0
FRAME_US = 100.0
WINDOW_START_US = 20.5
WINDOW_US = 80.0
FRAMES = 10000
STEP_US = 5.0
FULL_SCALE_PA = 250.0

# SH-SY5Y release, from "High-Density Neurochemical Microelectrode Array to Monitor
# Neurotransmitter Secretion", Section 5.5.3: 333 events in 42 s, amplitudes from 9.6
# to 1487 pA with a mean of 132.4 pA, mean half-width 1.26 ms
RATE_PER_S = 333 / 42
SHSY5Y_MEAN_PA = 132.4
SHSY5Y_LOWEST_PA = 9.6
SHSY5Y_HIGHEST_PA = 1487.0
SHSY5Y_HALF_WIDTH_MS = 1.26
# the largest recorded spike is put at full scale
SCALE = FULL_SCALE_PA / SHSY5Y_HIGHEST_PA
# spread of the log-normal amplitudes, so that the recorded extremes lie near three
# sigma from the median for 333 events
LOG_SIGMA = 0.87

# PC-12 control cells, Section 6.4: mean amplitude 1.30 pA, mean half-width 7.33 ms
PC12_PEAK_PA = 1.30
PC12_HALF_WIDTH_MS = 7.33

# shape: a foot at a tenth of the peak for half a half-width, a linear rise over a
# fifth of a half-width, then an exponential decay that sets the half-width
FOOT_SHARE = 0.1
FOOT_WIDTHS = 0.5
RISE_WIDTHS = 0.2
DECAYS = 6.0

NOISE_PA = 0.829
SEED = 1

HELD = re.compile(r"^held_f(\d+) = (\S+) (\S+) (\S+) (\S+)\s*$")
PARAMETER = re.compile(r"^(\w+) = (\S+)\s*$")


class ReplayError(Exception):
    pass


def shape(peak_pa, half_width_ms):
    """(foot_us, foot_pa, rise_us, decay_us, extent_us) of a spike with this peak and half-width."""
    half_width_us = 1e3 * half_width_ms
    rise_us = RISE_WIDTHS * half_width_us
    above_half = rise_us * (1 - 0.5) / (1 - FOOT_SHARE)
    decay_us = (half_width_us - above_half) / math.log(2)
    foot_us = FOOT_WIDTHS * half_width_us
    extent_us = foot_us + rise_us + DECAYS * decay_us
    return foot_us, FOOT_SHARE * peak_pa, rise_us, decay_us, extent_us


def injected_fc(spike):
    """Charge of one spike over its extent, in fC."""
    _, foot_us, foot_pa, rise_us, peak_pa, decay_us, extent_us = spike[1:]
    tail_us = extent_us - foot_us - rise_us
    total = foot_pa * foot_us + 0.5 * (foot_pa + peak_pa) * rise_us
    total += peak_pa * decay_us * (1 - math.exp(-tail_us / decay_us))
    return total * 1e-3


def current_pa(spike, t_us):
    _, onset_us, foot_us, foot_pa, rise_us, peak_pa, decay_us, extent_us = spike
    since = t_us - onset_us
    if since < 0 or since >= extent_us:
        return 0.0
    if since < foot_us:
        return foot_pa
    since -= foot_us
    if since < rise_us:
        return foot_pa + (peak_pa - foot_pa) * since / rise_us
    return peak_pa * math.exp(-(since - rise_us) / decay_us)


def spike_train(seed=SEED, frames=FRAMES):
    """Spikes of every channel, (channel, onset_us, foot_us, foot_pa, rise_us, peak_pa,
    decay_us, extent_us), onsets on the step grid and never overlapping on one channel."""
    draw = random.Random(seed)
    median = math.log(SHSY5Y_MEAN_PA) - LOG_SIGMA ** 2 / 2
    end_us = FIRST_US + frames * FRAME_US
    spikes = []
    for channel in CHANNELS:
        t_us = FIRST_US + 20e3
        while True:
            if channel == 4:
                peak, half_width = PC12_PEAK_PA, PC12_HALF_WIDTH_MS
            else:
                recorded = min(max(math.exp(draw.gauss(median, LOG_SIGMA)), SHSY5Y_LOWEST_PA), SHSY5Y_HIGHEST_PA)
                peak, half_width = SCALE * recorded, SHSY5Y_HALF_WIDTH_MS
            foot_us, foot_pa, rise_us, decay_us, extent_us = shape(peak, half_width)
            onset = STEP_US * round(t_us / STEP_US)
            if onset + extent_us + FRAME_US > end_us:
                break
            spikes.append((channel, onset, foot_us, foot_pa, rise_us, peak, decay_us, extent_us))
            gap_us = extent_us + 2 * FRAME_US
            t_us = onset + gap_us + draw.expovariate(1.0) * max(1e6 / RATE_PER_S - gap_us, FRAME_US)
    return spikes


def write_spikes(path, spikes):
    Path(path).write_text("".join(
        f"{spike[0]} " + " ".join(f"{value:.9g}" for value in spike[1:]) + "\n" for spike in spikes))


def read_parameters(path):
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = PARAMETER.match(line)
        if not match:
            raise ReplayError(f"{path} line {number} is not name = number")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ReplayError(f"{path} line {number} is not name = number") from None
    for channel in CHANNELS:
        for name in ("cint_ff", "hold_gain"):
            if f"{name}_ch{channel}" not in found:
                raise ReplayError(f"{path} has no {name}_ch{channel}")
    return found


def gains_v_per_a(parameters):
    return {channel: parameters[f"hold_gain_ch{channel}"] * WINDOW_US * 1e-6
            / (parameters[f"cint_ff_ch{channel}"] * 1e-15) for channel in CHANNELS}


def held_outputs(output, frames):
    held = {}
    for line in output.splitlines():
        match = HELD.match(line)
        if match:
            try:
                held[int(match.group(1))] = [float(value) for value in match.group(2, 3, 4, 5)]
            except ValueError:
                raise ReplayError(f"garbled model line: {line}") from None
    if "TB DONE" not in output:
        raise ReplayError("the model's testbench did not finish")
    missing = [frame for frame in range(frames) if frame not in held]
    if missing:
        raise ReplayError(f"the model printed no held output for {len(missing)} frames")
    return [held[frame] for frame in range(frames)]


def window(frame):
    start = FIRST_US + frame * FRAME_US + WINDOW_START_US
    return start, start + WINDOW_US


def spike_frames(spike, frames):
    """Frames whose window overlaps the spike."""
    onset, extent = spike[1], spike[7]
    first = max(0, math.floor((onset - FIRST_US - WINDOW_START_US - WINDOW_US) / FRAME_US))
    return [frame for frame in range(first, frames)
            if window(frame)[1] > onset and window(frame)[0] < onset + extent]


def baselines(held, spikes):
    """Each channel's mean output over its frames that no spike of its own touches, nor the frame after."""
    frames = len(held)
    busy = {channel: set() for channel in CHANNELS}
    for spike in spikes:
        for frame in spike_frames(spike, frames):
            busy[spike[0]].update((frame, frame + 1))
    found = {}
    for channel in CHANNELS:
        quiet = [held[frame][channel - 1] for frame in range(frames) if frame not in busy[channel]]
        if len(quiet) < 100:
            raise ReplayError(f"channel {channel} has only {len(quiet)} quiet frames")
        found[channel] = sum(quiet) / len(quiet)
    return found


def recover(held, spikes, gains):
    """(spike, injected fC, recovered fC) for every spike."""
    frames = len(held)
    levels = baselines(held, spikes)
    results = []
    for spike in spikes:
        channel = spike[0]
        volts = sum(held[frame][channel - 1] - levels[channel] for frame in spike_frames(spike, frames))
        recovered = volts / gains[channel] * FRAME_US * 1e-6 * 1e15
        results.append((spike, injected_fc(spike), recovered))
    return results


def errors_pct(results):
    if not results:
        raise ReplayError("no spikes to judge")
    return [100 * (recovered / injected - 1) for _, injected, recovered in results]


def summary(errors):
    """(mean error, worst error by magnitude with its sign), in percent."""
    if not errors:
        raise ReplayError("no spikes to judge")
    worst = max(errors, key=abs)
    return sum(errors) / len(errors), worst


def run(parameters_path, folder, noise_pa=NOISE_PA, seed=SEED, frames=FRAMES):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(parameters_path)
    parameters["noise_pa"] = noise_pa
    parameters["seed"] = seed
    (folder / "replay_params.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    spikes = spike_train(seed, frames)
    write_spikes(folder / "replay_spikes.txt", spikes)
    image = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL / "tb_replay.sv"),
                    str(MODEL / "dipico_tia_model.sv"), str(SEQUENCER)],
                   check=True, capture_output=True, text=True, timeout=300)
    done = subprocess.run(["vvp", "-n", str(image), "+params=replay_params.txt",
                           "+spikes=replay_spikes.txt", f"+frames={frames}"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "replay.log").write_text(output)
    if done.returncode != 0:
        raise ReplayError(f"the replay exited {done.returncode}; see {folder / 'replay.log'}")
    held = held_outputs(output, frames)
    gains = gains_v_per_a(parameters)
    return held, spikes, gains, recover(held, spikes, gains)


def plot(png, held, spikes, gains, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = baselines(held, spikes)
    times = [(FIRST_US + frame * FRAME_US + WINDOW_START_US + WINDOW_US / 2) * 1e-3 for frame in range(len(held))]
    figure, axes = plt.subplots(4, 1, figsize=(8, 6.4), sharex=True)
    for channel, axis in zip(CHANNELS, axes):
        read = [(held[frame][channel - 1] - levels[channel]) / gains[channel] * 1e12 for frame in range(len(held))]
        own = [spike for spike in spikes if spike[0] == channel]
        injected = [sum(current_pa(spike, time * 1e3) for spike in own) for time in times]
        axis.plot(times, read, lw=0.5, color="tab:blue", label="model reading")
        axis.plot(times, injected, lw=0.7, color="tab:red", alpha=0.8, label="injected")
        axis.set_ylabel(f"ch{channel} (pA)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("time (ms)")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def describe(results):
    errors = errors_pct(results)
    mean, worst = summary(errors)
    lines = [f"spikes = {len(results)}"]
    for channel in CHANNELS:
        own = [error for (spike, _, _), error in zip(results, errors) if spike[0] == channel]
        if own:
            channel_mean, channel_worst = summary(own)
            lines.append(f"spikes_ch{channel} = {len(own)}")
            lines.append(f"mean_error_pct_ch{channel} = {channel_mean:.4g}")
            lines.append(f"worst_error_pct_ch{channel} = {channel_worst:.4g}")
    lines.append(f"mean_error_pct = {mean:.4g}")
    lines.append(f"worst_error_pct = {worst:.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a model bench run folder holding model_params.txt")
    parser.add_argument("--png", type=Path)
    parser.add_argument("--name", help="the run named in the plot's title")
    arguments = parser.parse_args()
    parameters = arguments.run / "model_params.txt"
    if not parameters.is_file():
        raise ReplayError(f"{parameters} is missing; run the model bench first")
    held, spikes, gains, results = run(parameters, arguments.run / "replay")
    for spike, injected, recovered in results:
        print(f"spike ch{spike[0]} at {spike[1] / 1e3:8.3f} ms: injected {injected:9.3f} fC, "
              f"recovered {recovered:9.3f} fC, {100 * (recovered / injected - 1):+.3f}%")
    for line in describe(results):
        print(line)
    if arguments.png:
        name = arguments.name or str(arguments.run)
        plot(arguments.png, held, spikes, gains,
             f"Spike replay on the real-number model, {NOISE_PA} pA rms seeded noise (seed {SEED})\n"
             f"parameters from {name}")


if __name__ == "__main__":
    try:
        main()
    except (ReplayError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        sys.exit(f"replay: {error}")
