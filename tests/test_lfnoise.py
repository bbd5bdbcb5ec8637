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
THERMOMETER = 4 * KT * 500


def spectrum(level=1e-12, corner=20e6):
    """Single-pole density on the deck's grid, 40 points a decade from 1 kHz to 20 GHz."""
    frequency = 10 ** np.arange(3, math.log10(20e9) + 1e-9, 1 / 40)
    return frequency, level / (1 + (frequency / corner) ** 2)


def write(folder, frequency, density, thermometer=THERMOMETER):
    rows = "\n".join(f"{f:.9e} {s:.9e}" for f, s in zip(frequency, density))
    (folder / "spectrum.txt").write_text("frequency onoise_spectrum\n" + rows + "\n")
    (folder / "thermometer.txt").write_text(f"thermometer_v2hz {thermometer:.9e}\n")


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "lfnoise.py"), str(folder)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return done.returncode, values


# Known answers

def test_single_pole_variance():
    """Density S0 / (1 + (f/fc)^2) weighted by 4 sin^2(pi f T) integrates to pi fc S0 (1 - exp(-2 pi fc T))."""
    frequency = np.concatenate([[0.0], np.linspace(1e3, 20e9, 4_000_001)])
    level, corner = 1e-12, 20e6
    density = level / (1 + (frequency / corner) ** 2)
    expected = math.pi * corner * level * (1 - math.exp(-2 * math.pi * corner * lfnoise.FLOAT_S))
    assert lfnoise.weighted_variance(frequency, density, lfnoise.FLOAT_S) == pytest.approx(expected, rel=2e-3)


def test_float_time_is_two_and_a_half_clocks():
    assert lfnoise.FLOAT_S == pytest.approx(13.02e-9, rel=1e-3)


def test_kt_terms():
    frequency, density = spectrum(level=0.0)
    values = lfnoise.figures(frequency, density + 0.0, THERMOMETER)
    reset = 2 * math.sqrt(KT * 133e-15 ** 2 / 397e-15 / 2) / 792e-15 * math.sqrt(lfnoise.shaped_share())
    assert values["reset_uv"] == pytest.approx(1e6 * reset, rel=1e-6)
    assert values["conveyor_uv"] == 0
    assert values["inband_uv"] == pytest.approx(math.hypot(values["reset_uv"], values["write_uv"]), rel=1e-9)


def test_doubled_density_raises_the_conveyor_term_by_root_two(tmp_path):
    frequency, density = spectrum()
    one = lfnoise.figures(frequency, density, THERMOMETER)
    two = lfnoise.figures(frequency, 2 * density, THERMOMETER)
    assert two["conveyor_uv"] / one["conveyor_uv"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert one["density_nv_1mhz"] == pytest.approx(1e9 * math.sqrt(1e-12 / (1 + (1e6 / 20e6) ** 2)), rel=1e-3)


def test_shaped_share_against_a_numeric_integral():
    f = np.linspace(*lfnoise.BAND, 200_001)
    gain = 2 - 2 * np.cos(2 * np.pi * f / lfnoise.FS)
    numeric = (2 / lfnoise.FS) * float(np.sum((gain[1:] + gain[:-1]) / 2 * np.diff(f)))
    assert lfnoise.shaped_share() == pytest.approx(numeric, rel=1e-6)


def test_whole_script(tmp_path):
    frequency, density = spectrum()
    write(tmp_path, frequency, density)
    status, values = run(tmp_path)
    assert status == 0
    expected = lfnoise.figures(frequency, density, THERMOMETER)
    assert values["inband_uv"] == pytest.approx(expected["inband_uv"], rel=1e-5)


# Bad input must fail

def test_missing_files(tmp_path):
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("damage", ["header", "nan", "negative", "order", "short", "thermometer", "narrow"])
def test_bad_input(tmp_path, damage):
    frequency, density = spectrum()
    thermometer = THERMOMETER
    if damage == "nan":
        density[50] = float("nan")
    elif damage == "negative":
        density[50] = -1e-15
    elif damage == "order":
        frequency[10], frequency[11] = frequency[11], frequency[10]
    elif damage == "short":
        frequency, density = frequency[:50], density[:50]
    elif damage == "thermometer":
        thermometer = 0.0
    elif damage == "narrow":
        frequency, density = frequency[:200], density[:200]
    write(tmp_path, frequency, density, thermometer)
    if damage == "header":
        text = (tmp_path / "spectrum.txt").read_text().replace("onoise_spectrum", "inoise_spectrum", 1)
        (tmp_path / "spectrum.txt").write_text(text)
    assert run(tmp_path)[0] != 0
