# ------------------------------------------------------------------
# test_core_mismatch.py   Tests of the drawn core's mismatch record
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_chargegain import HEADER, row  # noqa: E402


def folder(base, name, rows, header=HEADER):
    path = base / name
    path.mkdir()
    (path / "chargegain.txt").write_text("\n".join([header, *rows]) + "\n")


def run(base, count):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "core_mismatch.py"), str(base), str(count)],
                          capture_output=True, text=True)
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("| tt"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return done.returncode, rows, done.stdout


def bisection(curve, codes):
    return [row(code, curve[code]) for code in codes]


def test_all_samples_within_limits_pass(tmp_path):
    curve = [-0.80, -0.84, -0.88, -0.92, -0.96, -0.995, -1.03, -1.07]
    folder(tmp_path, "tt", bisection(curve, [4, 6, 5]))
    folder(tmp_path, "tt_sample_1", bisection([g * 1.02 for g in curve], [4, 6, 5]))
    status, rows, _ = run(tmp_path, 1)
    assert status == 0
    assert rows["tt"][2] == "-0.995 (5)"
    assert rows["tt_sample_1"][2] == "-1.015 (5)"
    assert rows["tt_sample_1"][3] == "met"


def test_a_sample_short_of_the_limit_at_the_top_code_fails(tmp_path):
    curve = [-0.80, -0.84, -0.88, -0.92, -0.96, -0.995, -1.03, -1.07]
    short = [g * 0.82 for g in curve]            # code 7 reaches only -0.877
    folder(tmp_path, "tt", bisection(curve, [4, 6, 5]))
    folder(tmp_path, "tt_sample_1", bisection(short, [4, 6, 7]))
    status, rows, stdout = run(tmp_path, 1)
    assert status == 1
    assert rows["tt_sample_1"][2] == "-0.877 (7)"
    assert rows["tt_sample_1"][3].startswith("missed: best gain outside")
    assert "1 of 2 runs missed" in stdout


def test_a_gain_past_the_limit_fails_in_either_direction(tmp_path):
    curve = [-0.80, -0.84, -0.88, -0.92, -0.96, -0.995, -1.03, -1.07]
    folder(tmp_path, "tt", bisection(curve, [4, 6, 5]))
    folder(tmp_path, "tt_sample_1", bisection([-1.045 - 0.01 * code for code in range(8)], [4, 2, 1, 0]))
    status, rows, _ = run(tmp_path, 1)
    assert status == 1
    assert rows["tt_sample_1"][2] == "-1.045 (0)"


def test_gains_that_do_not_grow_with_the_code_fail(tmp_path):
    curve = [-0.80, -0.84, -0.88, -0.92, -0.876, -0.90, -0.868, -0.938]
    folder(tmp_path, "tt", bisection(curve, [4, 6, 7]))
    (tmp_path / "tt_sample_1").mkdir()           # a sample folder whose run left no table
    status, rows, _ = run(tmp_path, 1)
    assert status == 1
    assert rows["tt"][3] == "missed: the gains of the bisection do not grow with the code"
    assert rows["tt_sample_1"][3].startswith("missed: cannot read")


def test_a_missing_or_garbled_sample_fails(tmp_path):
    curve = [-0.80, -0.84, -0.88, -0.92, -0.96, -0.995, -1.03, -1.07]
    folder(tmp_path, "tt", bisection(curve, [4, 6, 5]))
    folder(tmp_path, "tt_sample_1", ["4 1e-18 oops"])
    status, rows, stdout = run(tmp_path, 2)
    assert status == 1
    assert rows["tt_sample_1"][3].startswith("missed:")
    assert rows["tt_sample_2"][3].startswith("missed: cannot read")
    assert "2 of 3 runs missed" in stdout


def test_a_bad_sample_count_is_refused(tmp_path):
    status, _, _ = run(tmp_path, "twelve")
    assert status == 2
