import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"
PLOTS = ("frequency", "kvco", "swing", "phase_noise", "startup")


def draw(runs, out, *options):
    command = [sys.executable, str(SCRIPT), "--runs", str(runs), "--out", str(out), *options]
    return subprocess.run(command, capture_output=True, text=True)


def test_every_plot_is_written_and_small(tmp_path):
    result = draw(CASES, tmp_path)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        data = (tmp_path / f"{name}.png").read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (640, 420)
        assert len(data) < 150_000


@pytest.mark.parametrize("missing", ["tune/ss_cold/post.log", "model/ff_hot/model_curve.csv",
                                     "model/tt/model_noise_3g125.csv",
                                     "startup/tt/startup_1_1.6.txt"])
def test_missing_input_fails(tmp_path, missing):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    (runs / missing).unlink()
    result = draw(runs, tmp_path / "out")
    assert result.returncode != 0
    assert missing in result.stderr


def test_no_model_leaves_out_the_model(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    shutil.rmtree(runs / "model")
    result = draw(runs, tmp_path / "out", "--no-model")
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / "out" / "phase_noise.png").exists()
    assert (tmp_path / "out" / "frequency.png").is_file()
