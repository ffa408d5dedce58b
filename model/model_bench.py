#!/usr/bin/env python3
"""Takes the real-number model's parameters from block simulations at one corner, runs
the model in Icarus and the whole macro in ngspice on the same frames, and prints the
model's gain error against the transistors with every parameter that it used."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
PHASES = ROOT / "benches" / "phases.inc"
ANALOG_TOP = ROOT / "ip" / "tia_afe.spice"
SEQUENCER = ROOT / "rtl" / "tia_seq.sv"
sys.path.insert(0, str(MODEL))
import replay  # noqa: E402

CHANNELS = (1, 2, 3, 4)

# frame n starts at 20 us + n x 100 us; the window runs from +20.5 to +100.5 us
FIRST = 20e-6
FRAME = 100e-6
WINDOW = 80e-6
SLOPE_FROM = 60.4e-6

# int is read 0.1 us ahead of the clamp release and of the sample switch opening,
# because the edges' charge steps make a reading at the edge depend on the time step
WINDOW_START = 20.4e-6
WINDOW_END = WINDOW_START + WINDOW
HELD_AT = 105e-6
DRIVE_PA = 250.0

# Each current steps over +1 to +2 us, clear of both window edges (+0.5 us is the
# previous window's end).
EDGE_FROM = 1e-6
EDGE = 1e-6

# frame 0 follows power-up, frame 1 is the zero-current frame, channel k is driven
# alone in frame 2k and the frame after it is at zero again
FRAMES = [[0.0] * 4 for _ in range(10)]
for channel in CHANNELS:
    FRAMES[2 * channel][channel - 1] = DRIVE_PA
ZERO_FRAME = 1

# the hold deck's int levels: frames 0 and 1 flat, then ramps to 0.70, 0.93 and 1.16 V
HOLD_FRAMES = 5
HOLD_FLAT = 1

PARAM = re.compile(r"^param (\w+) = (\S+)\s*$")
SPICE_ERROR = re.compile(r"^(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted)", re.I | re.M)


class BenchError(Exception):
    pass


def frame_start(frame):
    return FIRST + frame * FRAME


def driven_frame(channel):
    return 2 * channel


def stop_time(frames):
    return frame_start(len(frames) - 1) + HELD_AT + 1e-6


def electrode_sources(frames):
    """PWL current sources with 1 us edges, each frame's current from +2 us on."""
    lines = []
    for channel in CHANNELS:
        points = [(0.0, 0.0)]
        level = 0.0
        for frame, currents in enumerate(frames):
            new = currents[channel - 1]
            if new != level:
                start = frame_start(frame) + EDGE_FROM
                points += [(start, level), (start + EDGE, new)]
                level = new
        text = " ".join(f"{t * 1e6:.6g}u {i:.6g}p" for t, i in points)
        lines.append(f"Iel{channel} el{channel} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def stimulus(frames):
    return "".join(" ".join(f"{i:.6g}" for i in currents) + "\n" for currents in frames)


def read_table(path, names):
    """Time and the named columns of a wrdata file; a missing or garbled column fails."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    columns = {}
    for name in ["time", *names]:
        matches = [index for index, word in enumerate(header) if word.lower() in (name, f"v({name})")]
        if len(matches) != 1:
            raise BenchError(f"{path} has no column {name}")
        columns[name] = matches[0]
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        if any(math.isnan(value) for value in values):
            raise BenchError(f"{path} line {number} holds nan")
        for name, index in columns.items():
            table[name].append(values[index])
    times = table["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has no rising time column")
    return table


def sample(table, name, when):
    """Linear interpolation of a column; a time outside the run fails."""
    times, values = table["time"], table[name]
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"{name} was not simulated at {when * 1e6:.2f} us")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def swings(table, frames):
    """int's change over every frame's window, [frame][channel]."""
    return [[sample(table, f"int{channel}", frame_start(frame) + WINDOW_END)
             - sample(table, f"int{channel}", frame_start(frame) + WINDOW_START)
             for channel in CHANNELS] for frame in range(len(frames))]


def quiet_baseline(values, frame, channel, frames):
    """A channel's reading in the frame before frame, or else the frame after, whichever
    neither drives it nor follows its own drive."""
    for candidate in (frame - 1, frame + 1):
        if not 1 <= candidate < len(frames) or any(frames[candidate]):
            continue
        if frames[candidate - 1][channel - 1]:
            continue
        return values[candidate][channel - 1]
    raise BenchError(f"channel {channel} has no quiet frame beside frame {frame}")


def integrator_parameters(table, frames=FRAMES, drive_pa=DRIVE_PA):
    """Charge gain, leakage, offset, memory and crosstalk of every channel at int."""
    swing = swings(table, frames)
    found = {}
    responses = {}
    for channel in CHANNELS:
        driven = driven_frame(channel)
        base = quiet_baseline(swing, driven, channel, frames)
        response = swing[driven][channel - 1] - base
        if response <= 0:
            raise BenchError(f"int{channel} did not rise in its driven frame")
        responses[channel] = response
        cint = drive_pa * 1e-12 * WINDOW / response
        after = swing[driven + 1][channel - 1]
        start = frame_start(ZERO_FRAME)
        slope = (sample(table, f"int{channel}", start + WINDOW_END)
                 - sample(table, f"int{channel}", start + SLOPE_FROM)) / (WINDOW_END - SLOPE_FROM)
        memory = (after - swing[driven - 1][channel - 1]) / response
        found[f"cint_ff_ch{channel}"] = cint * 1e15
        found[f"leak_pa_ch{channel}"] = -cint * slope * 1e12
        found[f"offset_mv_ch{channel}"] = (swing[ZERO_FRAME][channel - 1] - (1 + memory) * slope * WINDOW) * 1e3
        found[f"memory_pct_ch{channel}"] = 100 * memory
    for victim in CHANNELS:
        for aggressor in CHANNELS:
            if victim == aggressor:
                continue
            driven = driven_frame(aggressor)
            base = quiet_baseline(swing, driven, victim, frames)
            moved = swing[driven][victim - 1] - base
            found[f"xtalk_pct_ch{victim}_from_ch{aggressor}"] = 100 * moved / responses[aggressor]
    return found


def hold_parameters(table):
    """Hold divider times follower gain, and the held output at zero swing, fitted over
    the flat frame and the three ramps."""
    swings_in, held = [], []
    for frame in range(HOLD_FLAT, HOLD_FRAMES):
        start = frame_start(frame)
        swings_in.append(sample(table, "in", start + WINDOW_END) - sample(table, "in", start + WINDOW_START))
        held.append(sample(table, "out", start + HELD_AT))
    count = len(held)
    mean_x, mean_y = sum(swings_in) / count, sum(held) / count
    spread = sum((x - mean_x) ** 2 for x in swings_in)
    if spread <= 0:
        raise BenchError("the hold deck's int did not ramp")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(swings_in, held)) / spread
    level = mean_y - gain * mean_x
    if not 0.5 < gain < 1.1:
        raise BenchError(f"hold gain {gain:.4f} is not a follower's")
    found = {}
    for channel in CHANNELS:
        found[f"hold_gain_ch{channel}"] = gain
        found[f"level_v_ch{channel}"] = level
    return found


def macro_held(table, frames):
    return [[sample(table, f"out{channel}", frame_start(frame) + HELD_AT) for channel in CHANNELS]
            for frame in range(len(frames))]


def channel_gains(held, frames=FRAMES, drive_pa=DRIVE_PA):
    """Each channel's gain in mV/pA, its driven frame against its quiet frame before."""
    gains = {}
    for channel in CHANNELS:
        driven = driven_frame(channel)
        if driven >= len(held):
            raise BenchError(f"no held output for frame {driven}")
        before = driven - 1
        if any(frames[before]) or frames[before - 1][channel - 1]:
            raise BenchError(f"frame {before} is not quiet for channel {channel}")
        gains[channel] = 1e3 * (held[driven][channel - 1] - held[before][channel - 1]) / drive_pa
    return gains


def worst_error(model, transistors):
    """(largest |model / transistors - 1| in percent, its channel)."""
    if set(model) != set(transistors) or not model:
        raise BenchError("the model and the transistors give gains for different channels")
    errors = {}
    for channel, gain in transistors.items():
        if not gain > 0:
            raise BenchError(f"channel {channel} has no positive transistor gain")
        errors[channel] = 100 * abs(model[channel] / gain - 1)
    channel = max(errors, key=errors.get)
    return errors[channel], channel


def model_held(output, frames):
    """Held outputs that the model's testbench printed, [frame][channel]."""
    try:
        return replay.held_outputs(output, len(frames))
    except replay.ReplayError as error:
        raise BenchError(str(error)) from None


def model_parameters(output):
    """The parameters that the model reports it used."""
    used = {}
    for line in output.splitlines():
        match = PARAM.match(line)
        if match:
            used[match.group(1)] = float(match.group(2))
    return used


def check_used(written, used):
    for name, value in written.items():
        if name not in used:
            raise BenchError(f"the model did not report {name}")
        if abs(used[name] - value) > 1e-5 * max(abs(value), 1e-9):
            raise BenchError(f"the model used {name} = {used[name]}, not {value}")


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))


def compose(deck, header, netlist, includes, stop, extra=""):
    title, body = Path(deck).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + extra + body.replace("{stop}", f"{stop * 1e6:.6g}u")


def run_spice(folder, name, text, table_names, stop):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {name}; see {name}.log")
    error = SPICE_ERROR.search(log)
    if error:
        raise BenchError(f"ngspice reported '{error.group(0).strip()}' on {name}")
    if "gmin = 1e-15" not in log:
        raise BenchError(f"{name} did not print its gmin")
    table = read_table(folder / f"{name}.txt", table_names)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {table['time'][-1] * 1e6:.1f} us")
    return table


def run_model(folder, parameters, frames, sequencer=SEQUENCER):
    write_parameters(folder / "model_params.txt", parameters)
    (folder / "model_stimulus.txt").write_text(stimulus(frames))
    image = folder / "model_frames.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL / "tb_model_frames.sv"),
                    str(MODEL / "dipico_tia_model.sv"), str(sequencer)],
                   check=True, capture_output=True, text=True, timeout=300)
    done = subprocess.run(["vvp", "-n", str(image), "+params=model_params.txt",
                           "+stimulus=model_stimulus.txt", "+print_params"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "model_frames.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"the model exited {done.returncode}; see model_frames.log")
    check_used(parameters, model_parameters(output))
    return model_held(output, frames)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for needed in [header, netlist, PHASES, ANALOG_TOP, SEQUENCER]:
        if not needed.is_file():
            raise BenchError(f"{needed} is missing")
    begun = time.monotonic()
    stop = stop_time(FRAMES)
    sources = folder / "electrodes.inc"
    sources.write_text(electrode_sources(FRAMES))

    integrators = run_spice(folder, "integrators",
                            compose(MODEL / "integrators.sp", header, netlist, [PHASES, sources], stop),
                            [f"int{channel}" for channel in CHANNELS], stop)
    hold = run_spice(folder, "hold", compose(MODEL / "hold.sp", header, netlist, [PHASES], 0),
                     ["in", "out"], frame_start(HOLD_FRAMES - 1) + HELD_AT)
    macro = run_spice(folder, "macro",
                      compose(MODEL / "macro.sp", header, netlist, [ANALOG_TOP, PHASES, sources], stop),
                      [f"out{channel}" for channel in CHANNELS], stop)

    parameters = {**integrator_parameters(integrators), **hold_parameters(hold), "noise_pa": 0.0, "seed": 1}
    model = channel_gains(run_model(folder, parameters, FRAMES))
    transistors = channel_gains(macro_held(macro, FRAMES))
    error, channel = worst_error(model, transistors)
    results = replay.run(folder / "model_params.txt", folder / "replay")[3]

    print("gmin = 1e-15")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for number in CHANNELS:
        print(f"model_mv_pa_ch{number} = {model[number]:.6g}")
        print(f"macro_mv_pa_ch{number} = {transistors[number]:.6g}")
    print(f"worst_channel = {channel}")
    print(f"gain_error_pct = {error:.4g}")
    print(f"replay_noise_pa = {replay.NOISE_PA}")
    print(f"replay_seed = {replay.SEED}")
    for line in replay.describe(results):
        print(f"replay_{line}")
    print(f"run_s = {time.monotonic() - begun:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, replay.ReplayError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        sys.exit(f"model_bench: {error}")
