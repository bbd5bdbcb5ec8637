# ------------------------------------------------------------------
# test_shaping.py   Tests of the residue-weight fit
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_channel import DELAYS, LAG, PERIOD, START, STEP  # noqa: E402

REFERENCE = 0.9
DECISION = 0.5e-9
C0_OVER_C7 = 1.5
LSB_CHARGE = REFERENCE / 64    # in C7 times one volt


def loop(count, weights, noise, seed):
    """Charge-domain loop in trim mode: per conversion the code and the node voltage before P1 .. P9.

    Each residue path returns its weight times the quantization error, the code's charge minus the node's.
    """
    generator = np.random.default_rng(seed)
    errors, codes, levels = [], [], []
    for n in range(count):
        charge = 0.2 * LSB_CHARGE + noise * LSB_CHARGE * generator.standard_normal()
        for k, weight in ((1, weights[0]), (2, weights[1])):
            if n >= k:
                charge += weight * errors[n - k]
        capacitance = C0_OVER_C7
        volts = [charge / capacitance]
        code = 0
        for bit in range(7, -1, -1):
            sign = 1.0 if charge > 0 else -1.0
            if bit == 0:
                sign = 1.0 if generator.random() < 0.5 else -1.0
            size = 2.0 ** (bit - 7) if bit > 0 else 1 / 64
            precharge = REFERENCE if bit > 0 else REFERENCE / 2
            charge -= sign * size * precharge
            capacitance += size
            volts.append(charge / capacitance)
            code |= (sign > 0) << bit
        errors.append(-charge)
        codes.append(code)
        levels.append(volts)
    return codes, levels


def make(path, count=16, weights=(-1.0, 1.0), noise=0.02, seed=7, drop=None, garble=False):
    """Writes a shaping.txt as the bench would, for a loop with known residue weights."""
    stop = START + (count * 12 + 2) * PERIOD
    time = np.arange(0, stop, STEP)
    samples = [START + 12 * n * PERIOD + LAG for n in range(count)]
    codes, levels = loop(count, weights, noise, seed)

    columns = {"time": time}
    for bit in range(8):
        columns[f"v(code{bit})"] = np.zeros_like(time)
    valid = np.zeros_like(time)
    writes = [np.zeros_like(time) for _ in range(3)]
    node = np.zeros_like(time)
    for n, (sample, code, volts) in enumerate(zip(samples, codes, levels)):
        writes[n % 3][(time > sample - PERIOD) & (time <= sample)] = 1.8
        if n == 0:
            for wave in writes:
                wave[time <= sample] = 1.8
        valid[(time > sample + 10 * PERIOD) & (time <= sample + 11 * PERIOD)] = 1.8
        held = (time > sample + 10 * PERIOD) & (time <= sample + 22 * PERIOD)
        for bit in range(8):
            if code >> bit & 1:
                columns[f"v(code{bit})"][held] = 1.8
        edge0 = sample - LAG
        node[time >= edge0] = volts[0]
        for k in range(1, 9):
            node[time >= edge0 + k * PERIOD + DECISION] = volts[k]
    columns["v(valid)"] = valid
    columns["v(clk)"] = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.8, 0.0)
    columns["node"] = node
    for cell in range(3):
        columns[f"v(xdut.wr{cell})"] = writes[cell]
    for number in range(4):
        columns[f"v(ideal{number})"] = np.zeros_like(time)
    for number, delay in enumerate(DELAYS):
        columns[f"v(dsel{number}_0)"] = np.full_like(time, 1.8 * (delay & 1))
        columns[f"v(dsel{number}_1)"] = np.full_like(time, 1.8 * (delay >> 1))
    columns["reference"] = np.full_like(time, REFERENCE)
    if drop:
        del columns[drop]
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="%.9g")
    if garble:
        lines = Path(path).read_text().split("\n")
        lines[700] = lines[700].replace(lines[700].split()[11], "nan?", 1)
        Path(path).write_text("\n".join(lines))


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/shaping.py"), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


@pytest.mark.parametrize("weights", [(-1.0, 1.0), (-0.9, 1.1), (-1.1, 0.9)])
def test_known_weights_are_recovered(tmp_path, weights):
    make(tmp_path / "shaping.txt", weights=weights)
    code, values = run(tmp_path)
    assert code == 0
    assert values["z1"] == pytest.approx(weights[0], abs=0.03)
    assert values["z2"] == pytest.approx(weights[1], abs=0.03)
    assert values["node_c0_over_c7"] == pytest.approx(C0_OVER_C7, rel=0.01)
    assert values["conversions"] == 14


def test_off_weights_are_not_taken_for_the_ideal_ones(tmp_path):
    make(tmp_path / "shaping.txt", weights=(-0.9, 1.1), seed=11)
    code, values = run(tmp_path)
    assert code == 0
    assert abs(values["z1"] + 1.0) > 0.06 and abs(values["z2"] - 1.0) > 0.06


def test_fit_leaves_the_added_noise(tmp_path):
    make(tmp_path / "shaping.txt", noise=0.2, seed=3)
    code, values = run(tmp_path)
    assert code == 0
    assert 0.1 < values["fit_left_lsb_rms"] < 0.3
    assert values["z1"] == pytest.approx(-1.0, abs=0.15)
    assert values["z2"] == pytest.approx(1.0, abs=0.15)


def test_swapped_second_residue_shows(tmp_path):
    make(tmp_path / "shaping.txt", weights=(-1.0, -1.0))
    code, values = run(tmp_path)
    assert code == 0
    assert values["z2"] == pytest.approx(-1.0, abs=0.03)


def test_missing_residues_show(tmp_path):
    make(tmp_path / "shaping.txt", weights=(0.0, 0.0))
    code, values = run(tmp_path)
    assert code == 0
    assert abs(values["z1"]) < 0.05 and abs(values["z2"]) < 0.05
    assert values["fit_left_lsb_rms"] < 0.05


def test_too_few_conversions_fail(tmp_path):
    make(tmp_path / "shaping.txt", count=9)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_reference_fails(tmp_path):
    make(tmp_path / "shaping.txt", drop="reference")
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_garbled_value_fails(tmp_path):
    make(tmp_path / "shaping.txt", garble=True)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_file_fails(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values
