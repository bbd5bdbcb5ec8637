# ------------------------------------------------------------------
# test_agreement.py   Tests of the model against transistor codes
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import agreement  # noqa: E402
from waveforms import BadInput  # noqa: E402

VDD = 1.8
PERIOD = 5.2083e-9
CONVERSION = 12 * PERIOD
STEP = PERIOD / 20
FIRST_SAMPLE = 39e-9


def channel_run(codes, delays=(0, 2, 1, 3), trim=4, conversions=12):
    """Waveforms with one write falling at each sample instant, a ramp on each source (channel k at
    k + t/1 us volts) and a valid pulse ten periods after each of conversions 4 on, carrying codes."""
    time = np.arange(0, FIRST_SAMPLE + (conversions + 1) * CONVERSION, STEP)
    data = {"time": time, "v(clk)": np.where(np.mod(time, PERIOD) < PERIOD / 2, 0.0, VDD)}
    instants = FIRST_SAMPLE + CONVERSION * np.arange(conversions)
    for cell in range(3):
        # every cell tracks in reset and opens at the first sample instant,
        # then tracks for one period before each of its own instants
        wave = np.where(time < FIRST_SAMPLE, VDD, 0.0)
        for instant in instants[cell::3]:
            if instant > FIRST_SAMPLE:
                wave[(time >= instant - PERIOD) & (time < instant)] = VDD
        data[f"v(xdut.wr{cell})"] = wave
    for channel in range(4):
        data[f"v(ideal{channel})"] = channel + time / 1e-6
    valid = np.zeros_like(time)
    bits = np.zeros((8, len(time)))
    for conversion, code in codes.items():
        start = instants[conversion] + 10 * PERIOD
        inside = (time >= start) & (time < start + PERIOD)
        valid[inside] = VDD
        for bit in range(8):
            bits[bit][time >= start] = VDD * ((code >> bit) & 1)
    data["v(valid)"] = valid
    for bit in range(8):
        data[f"v(code{bit})"] = bits[bit]
    for channel, delay in enumerate(delays):
        data[f"v(dsel{channel}_0)"] = np.full_like(time, VDD * (delay & 1))
        data[f"v(dsel{channel}_1)"] = np.full_like(time, VDD * (delay >> 1))
    for bit in range(3):
        data[f"v(trim{bit})"] = np.full_like(time, VDD * ((trim >> bit) & 1))
    return data, instants


CODES = {conversion: 100 + conversion for conversion in range(4, 12)}


# ------------------------------------------------------------------
# Inputs for the model
# ------------------------------------------------------------------

def test_sources_at_the_sample_instants():
    data, instants = channel_run(CODES)
    found, sources, _, _, _ = agreement.transistor_run(data)
    assert found == pytest.approx(instants, abs=STEP)
    assert sources[5] == pytest.approx([channel + instants[5] / 1e-6 for channel in range(4)], abs=0.02)


def test_codes_land_on_their_own_conversion():
    data, _ = channel_run(CODES)
    _, _, codes, _, _ = agreement.transistor_run(data)
    assert codes == CODES


def test_delays_and_trim_read_from_the_pins():
    data, _ = channel_run(CODES, delays=(3, 0, 1, 2), trim=6)
    _, _, _, delays, trim = agreement.transistor_run(data)
    assert delays == "3012"
    assert trim == 6


def test_written_files(tmp_path):
    data, _ = channel_run(CODES)
    agreement.write_inputs(tmp_path, data)
    assert (tmp_path / "replay.txt").read_text().split() == ["+dsel=0213", "+trim=4"]
    assert len((tmp_path / "inputs.txt").read_text().splitlines()) == 13
    assert agreement.read_codes(tmp_path / "transistor.txt", ["conversion", "code"])[7] == [107]


def test_too_few_valid_codes_fail(tmp_path):
    data, _ = channel_run({conversion: 90 for conversion in range(4, 9)})
    with pytest.raises(BadInput):
        agreement.write_inputs(tmp_path, data)


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def tables(diffs, first=4):
    transistor = {first + k: [120] for k in range(len(diffs))}
    model = {first + k: [120 + diff, 1] for k, diff in enumerate(diffs)}
    return transistor, model


def test_known_rms():
    rms, compared, _ = agreement.difference(*tables([1, -1, 0, 0, 2, 0, 0, 0]))
    assert rms == pytest.approx(np.sqrt(6 / 8))
    assert compared == list(range(4, 12))


def test_twice_the_difference_doubles_the_rms():
    single, _, _ = agreement.difference(*tables([1, 0, 1, 0, 0, 0, 1, 0]))
    double, _, _ = agreement.difference(*tables([2, 0, 2, 0, 0, 0, 2, 0]))
    assert double == pytest.approx(2 * single)


def test_sign_of_the_difference_is_kept_per_conversion():
    _, _, diffs = agreement.difference(*tables([3, 0, 0, 0, 0, 0, 0, 0]))
    assert diffs[0] == 3
    _, _, diffs = agreement.difference(*tables([-3, 0, 0, 0, 0, 0, 0, 0]))
    assert diffs[0] == -3


def test_only_the_first_eight_count():
    rms, _, _ = agreement.difference(*tables([0] * 8 + [5, 5]))
    assert rms == 0


def test_model_code_missing_fails():
    transistor, model = tables([0] * 8)
    del model[6]
    with pytest.raises(BadInput):
        agreement.difference(transistor, model)


def test_model_code_not_valid_fails():
    transistor, model = tables([0] * 8)
    model[4][1] = 0
    with pytest.raises(BadInput):
        agreement.difference(transistor, model)


def test_garbled_model_codes_fail(tmp_path):
    (tmp_path / "model_codes.txt").write_text("conversion code valid\n0 12 0\n1 1x 0\n")
    with pytest.raises(BadInput):
        agreement.read_codes(tmp_path / "model_codes.txt", ["conversion", "code", "valid"])


def test_missing_files_fail(tmp_path):
    assert agreement.main(["agreement.py", "compare", str(tmp_path)]) == 2
    assert agreement.main(["agreement.py", "inputs", str(tmp_path)]) == 2
