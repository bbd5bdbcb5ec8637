# ------------------------------------------------------------------
# test_loopgain.py   Tests of the loop phase margins
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(3, 11, 321)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def expected(loop):
    """Margin and crossover of a loop, found on a fine grid."""
    fine = np.logspace(3, 11, 200001)
    gain, first, second = loop
    value = gain / ((1 + 1j * fine / first) * (1 + 1j * fine / second))
    index = np.nonzero(np.abs(value) < 1)[0][0]
    return 180 + np.degrees(np.angle(value[index])), fine[index]


def make(folder, common=(10, 5e6, 400e6), top=(100, 2e6, 600e6), bottom=(100, 1e6, 900e6), garble=False):
    tv = two_pole(*common)
    ti = np.full(len(FREQUENCY), 1e12 + 0j)
    columns = {"frequency": FREQUENCY, "tv_re": tv.real, "tv_im": tv.imag, "ti_re": ti.real, "ti_im": ti.imag}
    for side, loop in (("p", top), ("n", bottom)):
        value = two_pole(*loop)
        response = value / (1 + value)
        columns[f"h{side}_re"] = response.real
        columns[f"h{side}_im"] = response.imag
    with open(folder / "loopgain.txt", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12g")
    if garble:
        text = (folder / "loopgain.txt").read_text().split("\n")
        text[30] = text[30].replace(text[30].split()[3], "x", 1)
        (folder / "loopgain.txt").write_text("\n".join(text))


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/loopgain.py"), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


def test_known_margins(tmp_path):
    make(tmp_path)
    code, values = run(tmp_path)
    assert code == 0
    for name, loop in (("phase_margin_deg", (10, 5e6, 400e6)), ("mirror_p_pm_deg", (100, 2e6, 600e6)),
                       ("mirror_n_pm_deg", (100, 1e6, 900e6))):
        assert values[name] == pytest.approx(expected(loop)[0], abs=0.5)
    assert values["mirror_p_ugf_mhz"] == pytest.approx(expected((100, 2e6, 600e6))[1] / 1e6, rel=0.02)
    assert values["loop_dc_db"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("top, bottom", [((100, 2e6, 100e6), (100, 1e6, 900e6)),
                                         ((100, 1e6, 900e6), (100, 2e6, 100e6))])
def test_worse_mirror_in_either_place(tmp_path, top, bottom):
    make(tmp_path, top=top, bottom=bottom)
    code, values = run(tmp_path)
    assert code == 0
    assert values["mirror_pm_deg"] == pytest.approx(expected((100, 2e6, 100e6))[0], abs=0.5)
    assert values["mirror_ugf_mhz"] == pytest.approx(expected((100, 1e6, 900e6))[1] / 1e6, rel=0.02)


def test_twice_the_gain_raises_the_crossover(tmp_path):
    make(tmp_path, common=(10, 1e6, 10e9))
    _, low = run(tmp_path)
    make(tmp_path, common=(20, 1e6, 10e9))
    _, high = run(tmp_path)
    assert high["ugf_mhz"] / low["ugf_mhz"] == pytest.approx(2.0 * np.sqrt((1 - 1 / 400) / (1 - 1 / 100)), rel=0.03)


def test_loop_below_one_fails(tmp_path):
    make(tmp_path, common=(0.5, 1e6, 1e9))
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_garbled_value_fails(tmp_path):
    make(tmp_path, garble=True)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_file_fails(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values
