# ------------------------------------------------------------------
# test_sar_static.py   Tests of the static SAR code errors
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import sar_static  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sar_static_conversions.txt"
HEADER = " ".join(sar_static.COLUMNS)


def row(number, value, code, tmode=False, tbit=False, vdd=1.8):
    bits = [vdd if code >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
    return " ".join(str(field) for field in [number, value, vdd, vdd if tmode else 0, vdd if tbit else 0, *bits])


def write(path, rows):
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "sar_static.py"), str(folder)],
                          capture_output=True, text=True)


# Known answers

def test_case_file():
    values, records = sar_static.figures(sar_static.read(CASE))
    codes = [code for _, code, _ in records]
    assert codes == [1, 64, 127, 128, 193, 254, 129, 126]
    assert values["sar_code_error_lsb"] == pytest.approx(1.2)
    assert values["tmode_bit_error"] == 0
    assert values["tmode_code_error_lsb"] == pytest.approx(1.2)


def test_one_lsb_off(tmp_path):
    rows = [row(0, 10.2, 139), row(1, -10.2, 117), row(2, 0.3, 129, tmode=True, tbit=True)]
    values, _ = sar_static.figures(sar_static.read(write(tmp_path / "a.txt", rows)))
    assert values["sar_code_error_lsb"] == pytest.approx(1.3)
    assert values["tmode_code_error_lsb"] == pytest.approx(1.2)


def test_swapped_sign(tmp_path):
    rows = [row(0, 63.2, 64), row(1, 0.3, 128, tmode=True)]
    values, _ = sar_static.figures(sar_static.read(write(tmp_path / "a.txt", rows)))
    assert values["sar_code_error_lsb"] == pytest.approx(126.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    plain = [row(0, 20.0, 148), row(1, -20.0, 110)][::order]
    trimmed = [row(2, 0.3, 128, tmode=True), row(3, -0.3, 126, tmode=True)][::order]
    values, _ = sar_static.figures(sar_static.read(write(tmp_path / "a.txt", plain + trimmed)))
    assert values["sar_code_error_lsb"] == pytest.approx(2.5)
    assert values["tmode_code_error_lsb"] == pytest.approx(1.2)


def test_forced_bit_against_tbit(tmp_path):
    rows = [row(0, 1.0, 128), row(1, 0.3, 128, tmode=True, tbit=True), row(2, -0.3, 127, tmode=True, tbit=True)]
    values, _ = sar_static.figures(sar_static.read(write(tmp_path / "a.txt", rows)))
    assert values["tmode_bit_error"] == 1


def test_low_supply_scale(tmp_path):
    rows = [row(0, -0.6, 127, vdd=1.7), row(1, 0.3, 129, tmode=True, tbit=True, vdd=1.7)]
    values, _ = sar_static.figures(sar_static.read(write(tmp_path / "a.txt", rows)))
    assert values["sar_code_error_lsb"] == pytest.approx(0.1)


# Bad input must fail

def test_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_garbled_value(tmp_path):
    rows = CASE.read_text().splitlines()
    rows[3] = rows[3].replace("1.8", "x", 1)
    (tmp_path / "conversions.txt").write_text("\n".join(rows) + "\n")
    assert run(tmp_path).returncode != 0


def test_short_row(tmp_path):
    rows = CASE.read_text().splitlines()
    rows[2] = " ".join(rows[2].split()[:-1])
    (tmp_path / "conversions.txt").write_text("\n".join(rows) + "\n")
    assert run(tmp_path).returncode != 0


def test_undecided_bit(tmp_path):
    rows = CASE.read_text().splitlines()
    fields = rows[4].split()
    fields[7] = "0.9"
    rows[4] = " ".join(fields)
    (tmp_path / "conversions.txt").write_text("\n".join(rows) + "\n")
    assert run(tmp_path).returncode != 0


def test_no_trim_mode_rows(tmp_path):
    write(tmp_path / "conversions.txt", [row(0, 1.0, 128)])
    assert run(tmp_path).returncode != 0


def test_whole_script(tmp_path):
    (tmp_path / "conversions.txt").write_text(CASE.read_text())
    result = run(tmp_path)
    assert result.returncode == 0
    assert "sar_code_error_lsb = 1.2" in result.stdout
    assert "tmode_bit_error = 0" in result.stdout
