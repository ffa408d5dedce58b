import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ci_times  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "ci_times.py"


def make_run(root, bench, point, seconds, text="done\n"):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(text)
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
    return folder


def test_rate_known_answer():
    text = "gmin = 1e-15\ntime_points = 12000\nTransient analysis time = 600\n"
    assert ci_times.steps_per_second(text) == pytest.approx(20.0)


def test_rate_not_inverted():
    text = "time_points = 100\nTransient analysis time = 400\n"
    assert ci_times.steps_per_second(text) == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["", "time_points = 10\n", "time_points = 10\nTransient analysis time = 0\n",
                                  "time_points = x\nTransient analysis time = 3\n"])
def test_rate_garbled(text):
    with pytest.raises(ValueError):
        ci_times.steps_per_second(text)


def test_main_prints_each_bench(tmp_path):
    make_run(tmp_path, "gain", "slow", 30)
    make_run(tmp_path, "frame", "tt", 500, "time_points = 1000\nTransient analysis time = 250\n")
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "bench gain slow: 30 s" in done.stdout
    assert "bench frame tt: 500 s" in done.stdout
    assert "4.0 time steps per second" in done.stdout


def test_main_fails_without_frame_at_tt(tmp_path):
    make_run(tmp_path, "gain", "tt", 30)
    make_run(tmp_path, "frame", "slow", 500, "time_points = 1000\nTransient analysis time = 250\n")
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0


def test_configuration_without_frame_bench(tmp_path):
    make_run(tmp_path, "core", "tt", 160)
    make_run(tmp_path, "core", "slow", 150)
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "all benches: 310 s in 2 runs" in done.stdout
    assert "not in this configuration" in done.stdout


def test_main_fails_on_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "absent"], capture_output=True, text=True)
    assert done.returncode != 0


def test_main_fails_without_deck(tmp_path):
    folder = make_run(tmp_path, "frame", "tt", 10, "time_points = 10\nTransient analysis time = 1\n")
    (folder / "run.sp").unlink()
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0


def test_command_bench_timed(tmp_path):
    make_run(tmp_path, "frame", "tt", 100, "time_points = 50\nTransient analysis time = 10\n")
    folder = tmp_path / "spec" / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd x && python3 tools/logic_bench.py\n")
    (folder / "command.log").write_text("failures = 0\n")
    os.utime(folder / "command.log.cmd", (2000, 2000))
    os.utime(folder / "command.log", (2007, 2007))
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "bench logic tt: 7 s" in done.stdout
    assert "5.0 time steps per second" in done.stdout


def test_command_bench_without_start_fails(tmp_path):
    folder = tmp_path / "spec" / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 0\n")
    with pytest.raises(ValueError):
        ci_times.run_seconds(folder)


def test_sum_of_bench_times(tmp_path):
    make_run(tmp_path, "gain", "slow", 30)
    make_run(tmp_path, "psr_10k", "fast", 245)
    make_run(tmp_path, "frame", "tt", 500, "time_points = 1000\nTransient analysis time = 250\n")
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "all benches: 775 s in 3 runs" in done.stdout


def test_log_older_than_deck_fails(tmp_path):
    folder = make_run(tmp_path, "gain", "tt", 30)
    os.utime(folder / "run.sp", (5000, 5000))
    with pytest.raises(ValueError):
        ci_times.run_seconds(folder)


def test_sum_fails_on_garbled_run(tmp_path):
    make_run(tmp_path, "frame", "tt", 500, "time_points = 1000\nTransient analysis time = 250\n")
    folder = make_run(tmp_path, "gain", "tt", 30)
    os.utime(folder / "run.sp", (5000, 5000))
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "all benches" not in done.stdout
