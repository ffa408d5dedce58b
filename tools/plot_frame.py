#!/usr/bin/env python3
"""Gain check and plot of the four outputs written by benches/frame.sp (wrdata)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CHANNELS = 4
CURRENTS_PA = (40.0, 100.0, 170.0, 240.0)
TARGET_MV_PA = 2.0
FRAME_START_US = 20.0
FRAME_PERIOD_US = 100.0
CLAMP_READ_US = 20.0
HELD_READ_US = 105.0
ZERO_FRAME = 1
SIGNAL_FRAME = 2
SOURCE = "extracted core, tt, benches/frame.sp"


class FrameError(Exception):
    pass


def read_outputs(path):
    path = Path(path)
    if not path.is_file():
        raise FrameError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise FrameError(f"{path}: file is empty")

    times = []
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2 * CHANNELS:
            raise FrameError(
                f"{where}: {len(fields)} columns, expected {2 * CHANNELS} "
                f"(time and value for each of {CHANNELS} outputs)")

        values = []
        for column, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError:
                raise FrameError(f"{where}: column {column} is not a number: {field!r}")
            if not math.isfinite(value):
                raise FrameError(f"{where}: column {column} is not finite: {field!r}")
            values.append(value)

        time = values[0]
        for column in range(2, 2 * CHANNELS, 2):
            if values[column] != time:
                raise FrameError(
                    f"{where}: time in column {column + 1} ({fields[column]}) "
                    f"differs from column 1 ({fields[0]})")
        if times and time <= times[-1]:
            raise FrameError(
                f"{where}: time {fields[0]} does not increase "
                f"(previous row {times[-1]:.8e})")

        times.append(time)
        rows.append(values[1::2])

    return np.array(times), np.array(rows).T


def read_times_us(frame):
    start = FRAME_START_US + FRAME_PERIOD_US * frame
    return start + CLAMP_READ_US, start + HELD_READ_US


def value_at(time, values, at_us):
    at = at_us * 1e-6
    if not time[0] <= at <= time[-1]:
        raise FrameError(
            f"read time {at_us:g} us is outside the data "
            f"({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")
    return float(np.interp(at, time, values))


def sampled_steps(time, outputs, frame):
    clamp_us, held_us = read_times_us(frame)
    return [value_at(time, values, held_us) - value_at(time, values, clamp_us)
            for values in outputs]


def gains_mv_pa(time, outputs):
    zero = sampled_steps(time, outputs, ZERO_FRAME)
    signal = sampled_steps(time, outputs, SIGNAL_FRAME)
    return [(after - before) * 1e3 / current
            for before, after, current in zip(zero, signal, CURRENTS_PA)]


def worst_error(gains):
    errors = [abs(gain / TARGET_MV_PA - 1) for gain in gains]
    index = max(range(len(errors)), key=errors.__getitem__)
    return index + 1, errors[index]


def plot_outputs(time, outputs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    time_us = time * 1e6
    for channel, (values, current) in enumerate(zip(outputs, CURRENTS_PA), start=1):
        axes.plot(time_us, values, linewidth=1, label=f"out{channel}, {current:g} pA")

    # read times
    marks = [at for frame in (ZERO_FRAME, SIGNAL_FRAME) for at in read_times_us(frame)]
    for number, at in enumerate(marks):
        axes.axvline(at, color="gray", linestyle=":", linewidth=1,
                     label="read times" if number == 0 else None)

    axes.set_xlabel("time (us)")
    axes.set_ylabel("output (V)")
    axes.set_title(f"Channel outputs ({SOURCE})")
    axes.legend(loc="best", fontsize="small")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the frame gain and plot the outputs of benches/frame.sp.")
    parser.add_argument("input", help="wrdata file (frame_outputs.txt)")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        time, outputs = read_outputs(args.input)
        gains = gains_mv_pa(time, outputs)
    except FrameError as error:
        print(f"plot_frame: {error}", file=sys.stderr)
        return 1

    for channel, gain in enumerate(gains, start=1):
        print(f"channel {channel}: {gain:.3f} mV/pA")
    channel, error = worst_error(gains)
    print(f"worst error: {error * 100:.2f} % (channel {channel}) against {TARGET_MV_PA:g} mV/pA")

    plot_outputs(time, outputs, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
