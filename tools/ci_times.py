#!/usr/bin/env python3
"""Prints the wall time of every bench run under a sign-off output folder, their sum and,
where the configuration has a frame bench, its transient time steps per second."""

import re
import sys
from pathlib import Path

POINTS = re.compile(r"^time_points = (\d+)\s*$", re.M)
SECONDS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(folder):
    """A deck run lasts from its run.sp to its run.log, a command bench from command.log.cmd to command.log."""
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        if (folder / end).is_file():
            if not (folder / start).is_file():
                raise ValueError(f"{folder}: {start} is missing")
            seconds = (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{folder}: {end} is older than {start}")
            return seconds
    raise ValueError(f"{folder}: no run.log or command.log")


def steps_per_second(text):
    points, seconds = POINTS.findall(text), SECONDS.findall(text)
    if len(points) != 1 or len(seconds) != 1:
        raise ValueError("the frame log must hold one time_points line and one transient time line")
    if float(seconds[0]) <= 0:
        raise ValueError("the transient time is not positive")
    return int(points[0]) / float(seconds[0])


def main(root):
    runs = sorted({path.parent for pattern in ("spec/*/*/run.log", "spec/*/*/command.log")
                   for path in Path(root).glob(pattern)})
    if not runs:
        raise ValueError(f"{root}: no bench runs found")
    total = 0.0
    for folder in runs:
        seconds = run_seconds(folder)
        total += seconds
        print(f"bench {folder.parent.name} {folder.name}: {seconds:.0f} s")
    print(f"all benches: {total:.0f} s in {len(runs)} runs")
    if not any(folder.parent.name == "frame" for folder in runs):
        print("frame bench: not in this configuration")
        return
    frames = [folder for folder in runs if folder.parent.name == "frame" and folder.name == "tt"]
    if len(frames) != 1:
        raise ValueError(f"{root}: no frame run at tt")
    rate = steps_per_second((frames[0] / "run.log").read_text(errors="replace"))
    print(f"frame bench at tt: {rate:.1f} time steps per second")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ci_times.py SIGNOFF_OUTPUT_FOLDER")
    try:
        main(sys.argv[1])
    except (ValueError, OSError) as error:
        sys.exit(f"ci_times: {error}")
