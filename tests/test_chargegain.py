# ------------------------------------------------------------------
# test_chargegain.py   Tests of the charge-gain figures
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import chargegain  # noqa: E402

HEADER = "code rd2 rd3 rd4 qr1 qr2 idd margin"
STEP = 2e-15                   # residue charge put on the node, C
OFFSET = 3e-17                 # charge that every read returns, C


def row(code, gain, carry=0.0, margin=0.12, idd=240e-6):
    """Charges of one run: residues 0, 0, +STEP, -STEP read back with a gain, a carry-over and an offset."""
    qr1, qr2 = 0.0, STEP
    rd2 = OFFSET
    rd3 = gain * (qr2 - qr1) + OFFSET
    rd4 = carry * (rd3 - rd2) - 2 * rd3 + rd2
    text = "none" if margin is None else f"{margin:.6g}"
    return f"{code} {rd2:.9g} {rd3:.9g} {rd4:.9g} {qr1:.9g} {qr2:.9g} {idd:.6g} {text}"


def write(tmp_path, rows, header=HEADER):
    path = tmp_path / "chargegain.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "chargegain.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def gains(start, ratio):
    return [start * ratio ** code for code in range(8)]


def test_full_sweep_picks_the_gain_nearest_minus_one(tmp_path):
    curve = gains(-0.86, 1.05)                  # -0.86 to -1.21, nearest -1 at code 3 (-0.9956)
    write(tmp_path, [row(code, g, carry=0.004 if code == 3 else 0.3) for code, g in enumerate(curve)])
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["best_code"] == 3
    assert figures["gain_best"] == pytest.approx(curve[3], rel=1e-6)
    assert figures["gain_code0"] == pytest.approx(-0.86, rel=1e-6)
    assert figures["carryover_pct"] == pytest.approx(0.4, rel=1e-4)
    assert figures["vds_margin_mv"] == pytest.approx(120, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(240, rel=1e-6)
    assert figures["codes_run"] == 8
    assert figures["read_offset_fc"] == pytest.approx(OFFSET * 1e15, rel=1e-6)


def test_a_positive_gain_is_not_taken_for_a_negative_one(tmp_path):
    curve = [-g for g in gains(-0.86, 1.05)]
    write(tmp_path, [row(code, g) for code, g in enumerate(curve)])
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["best_code"] == 0
    assert figures["gain_best"] == pytest.approx(0.86, rel=1e-6)


def test_worst_headroom_in_both_orders(tmp_path):
    curve = gains(-0.86, 1.05)
    for low in (0, 7):
        margins = [0.2] * 8
        margins[low] = -0.03
        write(tmp_path, [row(code, g, margin=margins[code]) for code, g in enumerate(curve)])
        status, figures = run(tmp_path)
        assert status == 0
        assert figures["vds_margin_mv"] == pytest.approx(-30, rel=1e-6)


@pytest.mark.parametrize("start, best", [(-0.86, 3), (-0.80, 5), (-1.10, 0), (-0.60, 7), (-0.955, 1)])
def test_bisection_finds_the_same_code_as_the_sweep(tmp_path, start, best):
    curve = gains(start, 1.045)
    low, high, runs = 0, 8, {}
    code = 4
    while True:
        runs[code] = curve[code]
        if curve[code] <= -1:
            high = code
        else:
            low = code + 1
        code = (low + high) // 2
        if low >= high:
            break
    assert len(runs) <= 4
    write(tmp_path, [row(c, g, margin=None) for c, g in sorted(runs.items(), reverse=True)])
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["best_code"] == best == min(range(8), key=lambda c: abs(curve[c] + 1))
    assert "vds_margin_mv" not in figures


def test_bisection_without_a_bracket_fails(tmp_path):
    curve = gains(-0.80, 1.045)                 # -1 lies between codes 5 and 6
    write(tmp_path, [row(c, curve[c]) for c in (4, 6)])
    assert run(tmp_path)[0] != 0


def test_gains_that_fall_back_with_the_code_fail_a_bisection(tmp_path):
    write(tmp_path, [row(3, -1.02), row(2, -1.05), row(4, -1.01)])
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("rows, header", [
    ([], HEADER),
    ([row(0, -0.9)], "code rd2 rd3"),
    (["0 1e-16 2e-15 x 0 2e-15 2e-4 0.1"], HEADER),
    (["0 1e-16 2e-15 -4e-15 0 2e-15 2e-4"], HEADER),
    ([row(9, -0.9)], HEADER),
    ([row(1, -0.9), row(1, -0.95)], HEADER),
    (["0 1e-16 2e-15 -4e-15 2e-15 2e-15 2e-4 0.1"], HEADER),
])
def test_bad_tables_fail(tmp_path, rows, header):
    write(tmp_path, rows, header)
    assert run(tmp_path)[0] != 0


def test_missing_table_fails(tmp_path):
    assert run(tmp_path)[0] != 0
