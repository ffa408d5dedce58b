import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

FRAMES = [[0.0] * 4, [0.0] * 4, [250.0, 0.0, 0.0, 0.0], [0.0] * 4, [0.0, 100.0, 0.0, 0.0]]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    path = tmp_path_factory.mktemp("model") / "frames.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "tb_model_frames.sv"),
                    str(ROOT / "model" / "dipico_tia_model.sv"), str(ROOT / "rtl" / "tia_seq.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    return path


def run(image, folder, parameters, frames=FRAMES):
    (folder / "params.txt").write_text(parameters)
    (folder / "stimulus.txt").write_text(bench.stimulus(frames))
    done = subprocess.run(["vvp", "-n", str(image), "+params=params.txt", "+stimulus=stimulus.txt",
                           "+print_params"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_nominal_gain(image, tmp_path):
    code, output = run(image, tmp_path, "")
    assert code == 0, output
    held = bench.model_held(output, FRAMES)
    assert held[2][0] - held[1][0] == pytest.approx(0.975 * 250e-12 * 80e-6 / 40e-15, rel=1e-9)
    assert held[4][1] - held[3][1] == pytest.approx(0.975 * 100e-12 * 80e-6 / 40e-15, rel=1e-9)
    assert held[1] == pytest.approx([0.3] * 4, abs=1e-12)


def test_every_term(image, tmp_path):
    parameters = ("cint_ff_ch1 = 50\nhold_gain_ch1 = 0.9\nlevel_v_ch1 = 0.31\nleak_pa_ch1 = 1\n"
                  "offset_mv_ch1 = 2\nmemory_pct_ch1 = 1\nxtalk_pct_ch3_from_ch1 = 0.5\n")
    code, output = run(image, tmp_path, parameters)
    assert code == 0, output
    held = bench.model_held(output, FRAMES)
    swing = 249e-12 * 80e-6 / 50e-15
    leak = -1e-12 * 80e-6 / 50e-15
    zero = 0.31 + 0.9 * (leak + 2e-3 + 0.01 * leak)
    assert held[1][0] == pytest.approx(zero, abs=1e-9)
    assert held[2][0] == pytest.approx(0.31 + 0.9 * (swing + 2e-3 + 0.01 * leak), abs=1e-9)
    assert held[3][0] == pytest.approx(0.31 + 0.9 * (leak + 2e-3 + 0.01 * swing), abs=1e-9)
    assert held[2][2] - held[1][2] == pytest.approx(0.975 * 0.005 * 250e-12 * 80e-6 / 50e-15, rel=1e-6)
    assert held[2][1] == held[1][1]
    assert "param memory_pct_ch1 = 1" in output


def test_noise_is_seeded(image, tmp_path):
    readings = []
    for seed in (3, 3, 4):
        code, output = run(image, tmp_path, f"noise_pa = 1\nseed = {seed}\n")
        assert code == 0, output
        readings.append(bench.model_held(output, FRAMES)[1])
    assert readings[0] == readings[1]
    assert readings[0] != readings[2]
    spread = [abs(value - 0.3) for value in readings[0]]
    assert max(spread) < 5 * 1.95e-3 and max(spread) > 1e-6


@pytest.mark.parametrize("parameters", ["cint_ff_ch5 = 40\n", "cint_ff_ch1 40\n", "cint_ff_ch1 = forty\n"])
def test_bad_parameter_file_fails(image, tmp_path, parameters):
    code, output = run(image, tmp_path, parameters)
    assert code != 0
    assert "TB DONE" not in output
