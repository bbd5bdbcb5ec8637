# ------------------------------------------------------------------
# test_switch_ron.py   Tests of the switch on-resistance figures
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import switch_ron  # noqa: E402

CASE = ROOT / "tests" / "cases" / "switch_ron_drops.txt"


def write(path, current, rows):
    text = f"current_a {current}\n" + " ".join(switch_ron.COLUMNS) + "\n"
    text += "".join(" ".join(str(value) for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "switch_ron.py"), str(folder)],
                          capture_output=True, text=True)


# Known answers

def test_case_file():
    values = switch_ron.figures(*switch_ron.read(CASE))
    assert values["ron_memcell_kohm"] == pytest.approx(1.36)
    assert values["ron_cdac_kohm"] == pytest.approx(0.39)
    assert values["ron_reset_kohm"] == pytest.approx(1.25)


def test_current_scales_the_figure(tmp_path):
    rows = [(0.45, 2e-3, 1e-3, 1e-3, 1e-3), (1.35, 1e-3, 1e-3, 1e-3, 1e-3)]
    one = switch_ron.figures(*switch_ron.read(write(tmp_path / "a.txt", 1e-6, rows)))
    two = switch_ron.figures(*switch_ron.read(write(tmp_path / "b.txt", 2e-6, rows)))
    assert one["ron_memcell_kohm"] == pytest.approx(2.0)
    assert two["ron_memcell_kohm"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    rows = [(0.45, 1e-3, 3e-3, 1e-3, 4e-3), (0.9, 1e-3, 1e-3, 2e-3, 1e-3), (1.35, 2e-3, 1e-3, 1e-3, 1e-3)][::order]
    values = switch_ron.figures(*switch_ron.read(write(tmp_path / "a.txt", 1e-6, rows)))
    assert values["ron_memcell_kohm"] == pytest.approx(3.0)
    assert values["ron_cdac_kohm"] == pytest.approx(2.0)
    assert values["ron_reset_kohm"] == pytest.approx(4.0)


# Bad input must fail

def test_missing_file(tmp_path):
    assert run(tmp_path).returncode != 0


def test_negative_drop(tmp_path):
    rows = [(0.45, 1e-3, 1e-3, -1e-3, 1e-3), (1.35, 1e-3, 1e-3, 1e-3, 1e-3)]
    write(tmp_path / "drops.txt", 1e-6, rows)
    assert run(tmp_path).returncode != 0


def test_short_sweep(tmp_path):
    rows = [(0.6, 1e-3, 1e-3, 1e-3, 1e-3), (1.35, 1e-3, 1e-3, 1e-3, 1e-3)]
    write(tmp_path / "drops.txt", 1e-6, rows)
    assert run(tmp_path).returncode != 0


def test_garbled(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[4] = lines[4].replace("0.", "o.", 1)
    (tmp_path / "drops.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0


def test_no_current_line(tmp_path):
    lines = CASE.read_text().splitlines()[1:]
    (tmp_path / "drops.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0


def test_whole_script(tmp_path):
    (tmp_path / "drops.txt").write_text(CASE.read_text())
    result = run(tmp_path)
    assert result.returncode == 0
    assert "ron_memcell_kohm = 1.36" in result.stdout
