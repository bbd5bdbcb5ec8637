# ------------------------------------------------------------------
# test_startup.py   Tests of the start-up settling figure
# ------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import startup  # noqa: E402

CONVERSION = 62.5e-9
RELEASE = 30e-9
STEP = 0.5e-9
WRITE_END = 55e-9              # wr1 falls this long after each conversion starts


def make(path, stop=1.3e-6, slow=("v(vbn)", 0.2e-6, 0.05), common=(0.1e-6, 0.03), drop=None, garble=False):
    """Lines settle exponentially from release; slow = (line, tau, step), common = (tau, step) of the outputs."""
    time = np.arange(0, stop, STEP)
    after = np.clip(time - RELEASE, 0, None)
    columns = {"time": time, "v(rst_n)": np.where(time < RELEASE, 0.0, 1.8)}
    for index, name in enumerate(startup.WRITES):
        phase = np.mod(time - RELEASE, 2 * CONVERSION) - index * CONVERSION
        columns[name] = np.where((time > RELEASE) & (phase > WRITE_END - 10e-9) & (phase < WRITE_END), 1.8, 0.0)
    for name in startup.BIAS:
        tau, step = (slow[1], slow[2]) if name == slow[0] else (20e-9, 0.01)
        columns[name] = 0.7 + step * np.exp(-after / tau)
    shift = common[1] * np.exp(-after / common[0])
    columns[startup.OUTPUTS[0]] = 0.9 + shift + 0.01
    columns[startup.OUTPUTS[1]] = 0.9 + shift - 0.01
    if drop:
        del columns[drop]
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="%.9g")
    if garble:
        lines = Path(path).read_text().split("\n")
        lines[50] = lines[50].replace(lines[50].split()[2], "nan", 1)
        Path(path).write_text("\n".join(lines))


def expected(tau, step, band):
    """The first write end after the line comes within band, from the release, in us."""
    crossing = tau * math.log(abs(step) / band)
    writes = [RELEASE + n * CONVERSION + WRITE_END - startup.BEFORE_EDGE - RELEASE for n in range(40)]
    return next(at for at in writes if at >= crossing) * 1e6


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/startup.py"), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


def test_known_answer(tmp_path):
    make(tmp_path / "startup.txt")
    code, values = run(tmp_path)
    assert code == 0
    assert values["settle_us"] == pytest.approx(expected(0.2e-6, 0.05, startup.BIAS_BAND), abs=0.002)


def test_output_common_mode_counts(tmp_path):
    make(tmp_path / "startup.txt", slow=("v(vbn)", 20e-9, 0.01), common=(0.15e-6, 0.2))
    code, values = run(tmp_path)
    assert code == 0
    assert values["settle_us"] == pytest.approx(expected(0.15e-6, 0.2, startup.COMMON_BAND), abs=0.002)


def test_twice_the_time_constant_is_seen(tmp_path):
    make(tmp_path / "startup.txt", slow=("v(vbn)", 0.1e-6, 0.05))
    code, short = run(tmp_path)
    make(tmp_path / "startup.txt", slow=("v(vbn)", 0.2e-6, 0.05))
    code, long = run(tmp_path)
    assert long["settle_us"] / short["settle_us"] == pytest.approx(2.0, rel=0.15)


def test_settling_from_below_counts_the_same(tmp_path):
    make(tmp_path / "startup.txt", slow=("v(vbn)", 0.2e-6, -0.05))
    code, values = run(tmp_path)
    assert code == 0
    assert values["settle_us"] == pytest.approx(expected(0.2e-6, 0.05, startup.BIAS_BAND), abs=0.002)


@pytest.mark.parametrize("line", ["v(xdut.ctln)", "v(xdut.xconveyor.gpn)"])
def test_slowest_line_wins_in_either_place(tmp_path, line):
    make(tmp_path / "startup.txt", slow=(line, 0.25e-6, 0.05))
    code, values = run(tmp_path)
    assert code == 0
    assert values["settle_us"] == pytest.approx(expected(0.25e-6, 0.05, startup.BIAS_BAND), abs=0.002)


def test_run_too_short_to_settle_prints_nothing(tmp_path):
    make(tmp_path / "startup.txt", slow=("v(vbn)", 0.6e-6, 0.05))
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_column_fails(tmp_path):
    make(tmp_path / "startup.txt", drop="v(vrgp)")
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_garbled_value_fails(tmp_path):
    make(tmp_path / "startup.txt", garble=True)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_file_fails(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values
