# ------------------------------------------------------------------
# test_trim_drift.py   Tests of the trimmed-gain drift figures
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import trim_drift  # noqa: E402

STEP = 0.035


def gains(center):
    """Gains of codes 0 to 7 in 3.5 % steps, with code 3 at center."""
    return [center * (1 + STEP * (code - 3)) for code in range(8)]


def write_run(folder, corner, vdd, temp, values, drop=None):
    run = folder / f"{corner}_temp_{temp:.1f}_vdd_{vdd:g}"
    run.mkdir(parents=True)
    lines = [f"gain_code{code} = {value:.6g}" for code, value in enumerate(values) if code != drop]
    (run / "post.log").write_text("\n".join(["gain_best = -1"] + lines) + "\n")


def run(*folders):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "trim_drift.py"), *map(str, folders)],
                          capture_output=True, text=True)


# Known answers

def test_pick_and_drift(tmp_path):
    write_run(tmp_path, "tt", 1.8, 27, gains(-1.01))
    write_run(tmp_path, "tt", 1.7, 0, gains(-1.01 * 1.02))
    write_run(tmp_path, "tt", 1.9, 85, gains(-1.01 * 0.995))
    picked, drifts = trim_drift.drift(trim_drift.read_runs([tmp_path])["tt"])
    assert picked == 3
    assert drifts[(1.7, 0.0)] == pytest.approx(2.0, abs=1e-3)
    assert drifts[(1.9, 85.0)] == pytest.approx(-0.5, abs=1e-3)


def test_pick_is_nearest_minus_one(tmp_path):
    write_run(tmp_path, "ss_hot", 1.8, 27, gains(-0.90))
    write_run(tmp_path, "ss_hot", 1.7, 0, gains(-0.90))
    picked, _ = trim_drift.drift(trim_drift.read_runs([tmp_path])["ss_hot"])
    assert picked == 6


@pytest.mark.parametrize("low, high", [(0.97, 1.015), (1.015, 0.97)])
def test_worst_in_both_orders(tmp_path, low, high):
    write_run(tmp_path, "tt", 1.8, 27, gains(-1.0))
    write_run(tmp_path, "tt", 1.7, 0, gains(-1.0 * low))
    write_run(tmp_path, "tt", 1.9, 85, gains(-1.0 * high))
    result = run(tmp_path)
    assert result.returncode == 0
    assert "tt_drift_pct = -3" in result.stdout
    assert "trim_drift_pct = 3" in result.stdout
    assert "within_limit = 0" in result.stdout


def test_two_folders_and_corners(tmp_path):
    write_run(tmp_path / "nominal", "tt", 1.8, 27, gains(-1.0))
    write_run(tmp_path / "nominal", "ff_hot", 1.8, 27, gains(-1.1))
    write_run(tmp_path / "extremes", "tt", 1.7, 85, gains(-1.0 * 1.004))
    write_run(tmp_path / "extremes", "ff_hot", 1.9, 0, gains(-1.1 * 0.992))
    result = run(tmp_path / "nominal", tmp_path / "extremes")
    assert result.returncode == 0
    assert "tt_drift_pct = 0.4" in result.stdout
    assert "ff_hot_drift_pct = -0.8" in result.stdout
    assert "within_limit = 1" in result.stdout


# Missing or garbled input

def test_no_nominal(tmp_path):
    write_run(tmp_path, "tt", 1.7, 0, gains(-1.0))
    write_run(tmp_path, "tt", 1.9, 85, gains(-1.0))
    assert run(tmp_path).returncode != 0


def test_missing_code(tmp_path):
    write_run(tmp_path, "tt", 1.8, 27, gains(-1.0), drop=5)
    write_run(tmp_path, "tt", 1.7, 0, gains(-1.0))
    assert run(tmp_path).returncode != 0


def test_garbled_gain(tmp_path):
    write_run(tmp_path, "tt", 1.8, 27, gains(-1.0))
    write_run(tmp_path, "tt", 1.7, 0, gains(-1.0))
    log = tmp_path / "tt_temp_0.0_vdd_1.7" / "post.log"
    log.write_text(log.read_text().replace("gain_code2 = ", "gain_code2 = x"))
    assert run(tmp_path).returncode != 0


def test_empty_folder(tmp_path):
    assert run(tmp_path).returncode != 0
    assert run().returncode != 0
