#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_A = 250e-12
MIN_LEVELS = 3
SOURCE = "channel 1, extracted core, tt, benches/linearity.sp"


class TransferError(Exception):
    pass


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path}: no such file")

    currents = []
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise TransferError(f"{where}: {len(fields)} columns, expected 2 (current and level)")

        values = []
        for column, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError:
                raise TransferError(f"{where}: column {column} is not a number: {field!r}")
            if not math.isfinite(value):
                raise TransferError(f"{where}: column {column} is not finite: {field!r}")
            values.append(value)

        current, level = values
        if currents and current <= currents[-1]:
            raise TransferError(f"{where}: current {field_text(current)} does not increase")
        if not -1e-15 <= current <= FULL_SCALE_A * (1 + 1e-9):
            raise TransferError(f"{where}: current {field_text(current)} is outside 0 to 250 pA")
        currents.append(current)
        levels.append(level)

    if not currents:
        raise TransferError(f"{path}: no levels")
    if len(currents) < MIN_LEVELS:
        raise TransferError(f"{path}: {len(currents)} levels, at least {MIN_LEVELS} are needed")
    return np.array(currents), np.array(levels)


def field_text(current):
    return f"{current * 1e12:g} pA"


def fit(currents, levels):
    slope, offset = np.polyfit(currents, levels, 1)
    deviation = levels - (offset + slope * currents)
    if slope <= 0:
        raise TransferError(f"slope {slope * 1e-9:.4g} mV/pA is not positive")
    return slope, offset, deviation


def worst_deviation(currents, deviation, slope):
    index = int(np.argmax(np.abs(deviation)))
    return currents[index], 100 * deviation[index] / (slope * FULL_SCALE_A)


def plot_transfer(currents, levels, slope, offset, deviation, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    current_pa = currents * 1e12
    line_pa = np.linspace(0, FULL_SCALE_A * 1e12, 2)
    line_mv = (offset + slope * line_pa * 1e-12) * 1e3
    deviation_pct = 100 * deviation / (slope * FULL_SCALE_A)

    figure, (upper, lower) = plt.subplots(
        2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100, gridspec_kw={"height_ratios": [3, 1.4]})
    upper.plot(line_pa, line_mv, color="gray", linewidth=1,
               label=f"best fit, {slope * 1e-9:.4f} mV/pA")
    upper.plot(current_pa, levels * 1e3, "o", markersize=5, label="sampled step")
    upper.set_ylabel("output step (mV)")
    upper.set_title(f"Transfer curve ({SOURCE})", fontsize="medium")
    upper.legend(loc="upper left", fontsize="small")
    upper.grid(True, linewidth=0.3)

    lower.axhline(0, color="gray", linewidth=0.8)
    lower.plot(current_pa, deviation_pct, "o-", markersize=4, linewidth=1)
    lower.set_xlabel("input current (pA)")
    lower.set_ylabel("deviation (% FS)")
    lower.grid(True, linewidth=0.3)

    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit and plot the transfer curve written by benches/linearity.sp.")
    parser.add_argument("input", help="wrdata file (linearity_levels.txt)")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        currents, levels = read_levels(args.input)
        slope, offset, deviation = fit(currents, levels)
    except TransferError as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        return 1

    at, worst = worst_deviation(currents, deviation, slope)
    print(f"slope: {slope * 1e-9:.4f} mV/pA")
    print(f"offset: {offset * 1e3:.3f} mV")
    print(f"deviation: {abs(worst):.4f} % FS at {at * 1e12:g} pA ({worst:+.4f} % FS)")

    plot_transfer(currents, levels, slope, offset, deviation, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
