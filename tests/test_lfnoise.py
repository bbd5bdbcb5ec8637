# ------------------------------------------------------------------
# test_lfnoise.py   Tests of the loop-filter noise estimate
# ------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import lfnoise  # noqa: E402

KT = 1.380649e-23 * 300.15


def make(folder, density, kt=KT, garble=False, columns=2):
    frequency = np.logspace(3, np.log10(20e9), 1001)
    values = density(frequency)
    with open(folder / "lfnoise.txt", "w") as stream:
        stream.write("frequency density\n" if columns == 2 else "frequency\n")
        for f, value in zip(frequency, values):
            stream.write(f"{f:.9e} {value:.9e}\n" if columns == 2 else f"{f:.9e}\n")
    if garble:
        text = (folder / "lfnoise.txt").read_text().split("\n")
        text[40] = text[40].split()[0] + " 1.2.3"
        (folder / "lfnoise.txt").write_text("\n".join(text))
    (folder / "run.log").write_text(f"Circuit: lfnoise\nlfnoise_kt {kt:.6e}\n")


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/lfnoise.py"), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


def conveyor_uv(variance):
    charge = lfnoise.RESIDUE * math.sqrt(variance)
    return 1e6 * 2 * charge / lfnoise.SAMPLER * math.sqrt(lfnoise.shaped_share())


def test_integrator_noise_known_answer(tmp_path):
    # A current density on a capacitor: S = A / f^2, whose window integral is 2 pi^2 A T.
    scale = 10.0
    make(tmp_path, lambda f: scale / f ** 2)
    code, values = run(tmp_path)
    assert code == 0
    assert values["conveyor_uv"] == pytest.approx(conveyor_uv(2 * math.pi ** 2 * scale * lfnoise.FLOAT), rel=0.02)


def test_white_noise_known_answer(tmp_path):
    level = 1e-16
    make(tmp_path, lambda f: np.full(len(f), level))
    code, values = run(tmp_path)
    top = 20e9
    variance = level * (2 * top - math.sin(2 * math.pi * top * lfnoise.FLOAT) / (math.pi * lfnoise.FLOAT))
    assert code == 0
    assert values["conveyor_uv"] == pytest.approx(conveyor_uv(variance), rel=0.02)
    assert values["density_nv_1mhz"] == pytest.approx(10, rel=1e-3)


def test_four_times_the_density_doubles_the_noise(tmp_path):
    make(tmp_path, lambda f: 10.0 / f ** 2)
    _, low = run(tmp_path)
    make(tmp_path, lambda f: 40.0 / f ** 2)
    _, high = run(tmp_path)
    assert high["conveyor_uv"] / low["conveyor_uv"] == pytest.approx(2.0, rel=1e-3)


def test_kt_terms_and_total(tmp_path):
    make(tmp_path, lambda f: np.zeros(len(f)))
    code, values = run(tmp_path)
    write = 1e6 * 2 * math.sqrt(KT * lfnoise.RESIDUE) / lfnoise.SAMPLER * math.sqrt(lfnoise.flat_share())
    assert code == 0
    assert values["conveyor_uv"] == 0
    assert values["write_uv"] == pytest.approx(write, rel=1e-3)
    assert values["inband_uv"] == pytest.approx(math.hypot(values["write_uv"], values["reset_uv"]), rel=1e-3)


def test_shaping_leaves_a_sixth_to_a_third_in_band():
    assert 0.1 < lfnoise.shaped_share() < lfnoise.flat_share() < 0.4


def test_garbled_density_fails(tmp_path):
    make(tmp_path, lambda f: 1e-12 / f ** 2, garble=True)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_density_column_fails(tmp_path):
    make(tmp_path, lambda f: 1e-12 / f ** 2, columns=1)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_implausible_kt_fails(tmp_path):
    make(tmp_path, lambda f: 1e-12 / f ** 2, kt=KT * 10)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_files_fail(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values
