# ------------------------------------------------------------------
# test_model_snr.py   Tests of the model's in-band SNR script
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import model_snr  # noqa: E402
from waveforms import BadInput  # noqa: E402

COUNT = 65536
PEAK = 64.0


def record(bin_number, sigma, seed=7):
    n = np.arange(COUNT)
    noise = np.random.default_rng(seed).normal(0.0, sigma, COUNT)
    return 127.5 + PEAK * np.sin(2 * np.pi * bin_number * n / COUNT) + noise


def expected_db(sigma):
    # white noise spreads over 0 to fs/2, of which the band holds 1.3333/8
    return 10 * math.log10((PEAK ** 2 / 2) / (sigma ** 2 * 1.3333 / 8))


def write(path, values):
    path.write_text("code\n" + "".join(f"{value:.6f}\n" for value in values))


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_coherent_tone_in_white_noise():
    value, tone = model_snr.snr_db(record(10923, 0.5))
    assert value == pytest.approx(expected_db(0.5), abs=0.3)
    assert tone == pytest.approx(2.66675e6, rel=1e-5)


def test_twice_the_noise_power_costs_three_db():
    quiet, _ = model_snr.snr_db(record(10923, 0.5))
    loud, _ = model_snr.snr_db(record(10923, 0.5 * math.sqrt(2)))
    assert quiet - loud == pytest.approx(3.01, abs=0.3)


def test_tone_between_bins_needs_the_window():
    # Half a bin off, a rectangular window would leak about -13 dBc into the
    # band, and the Hann window about -42 dBc.
    value, _ = model_snr.snr_db(record(10922.5, 4.0))
    assert value == pytest.approx(expected_db(4.0), abs=0.5)


def test_noise_outside_the_band_is_not_counted():
    n = np.arange(COUNT)
    codes = record(10923, 0.5) + 20 * np.sin(2 * np.pi * 40000 * n / COUNT)
    value, _ = model_snr.snr_db(codes)
    assert value == pytest.approx(expected_db(0.5), abs=0.3)


def test_main_prints_the_figure(tmp_path, capsys):
    write(tmp_path / "codes.txt", np.round(record(10923, 0.5)))
    assert model_snr.main(["model_snr.py", str(tmp_path)]) == 0
    assert "snr_db = " in capsys.readouterr().out


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    assert model_snr.main(["model_snr.py", str(tmp_path)]) == 2


def test_garbled_record_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("code\n" + "12\n" * 5000 + "x7\n")
    with pytest.raises(BadInput):
        model_snr.read_codes(tmp_path / "codes.txt")


def test_record_without_header_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("12\n" * 5000)
    with pytest.raises(BadInput):
        model_snr.read_codes(tmp_path / "codes.txt")


def test_short_record_fails(tmp_path):
    write(tmp_path / "codes.txt", record(10923, 0.5)[:1000])
    with pytest.raises(BadInput):
        model_snr.read_codes(tmp_path / "codes.txt")


def test_record_without_noise_fails():
    with pytest.raises(BadInput):
        model_snr.snr_db(np.zeros(COUNT))
