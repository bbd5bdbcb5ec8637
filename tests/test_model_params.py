# ------------------------------------------------------------------
# test_model_params.py   Tests of the channel model's parameter script
# ------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import model_params  # noqa: E402
from waveforms import BadInput  # noqa: E402

GAIN = ROOT / "tests" / "cases" / "model_gain.txt"
KT = 1.380649e-23 * 300.15
VDD = 1.8
CAPS = {"c_cell": 200e-15, "c_unit": 2.5e-15, "c_cdac": 50e-15, "c_res": 200e-15, "c_comp": 40e-15}


# ------------------------------------------------------------------
# Charge amplifier
# ------------------------------------------------------------------

def test_gain_per_code_from_the_case():
    found = model_params.gain_parameters(model_params.read_gain_table(GAIN))
    assert found["gain"] == pytest.approx([-0.85 - 0.05 * code for code in range(8)], rel=1e-6)


def test_loss_and_carry_from_the_case():
    found = model_params.gain_parameters(model_params.read_gain_table(GAIN))
    assert found["ratio"] == pytest.approx(0.98, rel=1e-6)
    assert found["carry"] == pytest.approx(0.01, rel=1e-6)


def test_opposite_step_gives_the_same_gain():
    table = model_params.read_gain_table(GAIN)
    for row in table.values():
        for name in ("rd3", "rd4", "rd5", "rd6", "qr2", "qr3"):
            row[name] = -row[name]
    found = model_params.gain_parameters(table)
    assert found["gain"][3] == pytest.approx(-1.0, rel=1e-6)
    assert found["carry"] == pytest.approx(0.01, rel=1e-6)


def test_worst_common_mode_gain_in_either_order():
    table = model_params.read_gain_table(GAIN)
    assert model_params.gain_parameters(table)["cm_gain"] == pytest.approx(-0.4, rel=1e-6)
    table[1], table[5] = table[5], table[1]
    assert model_params.gain_parameters(table)["cm_gain"] == pytest.approx(-0.4, rel=1e-6)


def test_common_mode_pole_radius():
    # z^2 + g z + g: a complex pair of radius sqrt(g) for 0 < g < 4
    assert model_params.cm_pole_radius(0.62) == pytest.approx(math.sqrt(0.62))
    assert model_params.cm_pole_radius(1.44) == pytest.approx(1.2)
    # a negative gain gives two real poles, the larger (0.4 + sqrt(1.76)) / 2
    assert model_params.cm_pole_radius(-0.4) == pytest.approx((0.4 + math.sqrt(1.76)) / 2)


def test_step_without_charge_fails():
    table = model_params.read_gain_table(GAIN)
    table[2]["qr3"] = table[2]["qr2"]
    with pytest.raises(BadInput):
        model_params.gain_parameters(table)


def test_missing_code_fails(tmp_path):
    lines = GAIN.read_text().splitlines()
    (tmp_path / "gain.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BadInput):
        model_params.read_gain_table(tmp_path / "gain.txt")


def test_garbled_gain_table_fails(tmp_path):
    (tmp_path / "gain.txt").write_text(GAIN.read_text().replace("-4.4e-15", "-4.4e-1S"))
    with pytest.raises(BadInput):
        model_params.read_gain_table(tmp_path / "gain.txt")


# ------------------------------------------------------------------
# Node and kT/C
# ------------------------------------------------------------------

def test_node_lsb_before_the_first_and_last_decision():
    node = model_params.node_parameters(CAPS)
    assert node["bf"] == pytest.approx(800e-15)
    # 800 fF of cells in 1110 fF, then 127 units of 2.5 fF counted twice
    assert node["node_lsb_v"][7] == pytest.approx(6.25e-3 * 800 / 1110, rel=1e-9)
    assert node["node_lsb_v"][0] == pytest.approx(6.25e-3 * 800 / 1745, rel=1e-9)


def test_sampler_and_cdac_kt_c():
    node = model_params.node_parameters(CAPS)
    terms = model_params.noise_parameters(KT, 0.0, CAPS, node)
    assert terms["sampler_lsb"] == pytest.approx(math.sqrt(2 * KT / 800e-15) / 6.25e-3, rel=1e-9)
    assert terms["cdac_lsb"] == pytest.approx(math.sqrt(4 * KT * 127.5 * 2.5e-15) / 800e-15 / 6.25e-3, rel=1e-9)
    assert terms["reset_lsb"] == pytest.approx(math.sqrt(2 * KT * 110e-15) / 800e-15 / 6.25e-3, rel=1e-9)


def test_conveyor_noise_scales_with_its_variance():
    node = model_params.node_parameters(CAPS)
    quiet = model_params.noise_parameters(KT, 1e-6, CAPS, node)
    loud = model_params.noise_parameters(KT, 4e-6, CAPS, node)
    # a1 charge 100 fF x 1 mV / 2 a side is 0.125 mV at the input, 0.02 LSB
    assert math.sqrt(quiet["residue_lsb"] ** 2 - model_params.noise_parameters(KT, 0.0, CAPS, node)
                     ["residue_lsb"] ** 2) == pytest.approx(0.02, rel=1e-6)
    assert loud["residue_lsb"] > quiet["residue_lsb"]


def test_shaped_share_at_the_notch():
    # 2 - 2 cos(2 pi f / fs) averages to about 1 over a band centred on fs/6
    assert model_params.shaped_share() == pytest.approx(0.1686, abs=2e-3)
    assert model_params.flat_share() == pytest.approx(1 / 6, rel=1e-3)


def test_zero_capacitance_fails():
    with pytest.raises(BadInput):
        model_params.node_parameters(dict(CAPS, c_unit=0.0))


# ------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------

def decisions(tau=100e-12, at_1mv=0.9e-9, flipped=(), silent=()):
    """Eight outputs that rise at at_1mv + tau ln(1 mV / |v|) after the clock, on the side of the input."""
    step = 2e-12
    time = np.arange(0, 3.3e-9, step)
    start = 0.5e-9
    data = {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(clk)": np.where(time > start, VDD, 0.0)}
    drains = VDD - np.clip((time - start) / 0.5e-9, 0, None) * 1.0
    data["v(xc0.xp)"] = drains
    data["v(xc0.xn)"] = drains
    for k, vin in enumerate(model_params.COMPARATOR_INPUTS):
        delay = at_1mv + tau * math.log(1e-3 / abs(vin))
        high = (vin > 0) != (k in flipped)
        edge = np.where(time > start + delay, VDD, 0.0) if k not in silent else np.zeros_like(time)
        data[f"v(dp{k})"] = edge if high else np.zeros_like(time)
        data[f"v(dn{k})"] = np.zeros_like(time) if high else edge
    return data


def test_regeneration_and_window():
    found = model_params.comparator_parameters(decisions())
    assert found["tau_s"] == pytest.approx(100e-12, rel=0.02)
    intercept = 0.9e-9 + 100e-12 * math.log(1e-3)
    assert math.log(found["window_v"] / 2) == pytest.approx((intercept - 5.2083e-9 / 2) / 100e-12, abs=0.3)
    assert found["offset_v"] == 0.0


def test_integration_time():
    # the drains fall 1 V in 0.5 ns, so 0.4 V takes 0.2 ns
    assert model_params.comparator_parameters(decisions())["integration_s"] == pytest.approx(0.2e-9, abs=5e-12)


def test_offset_sign_in_both_directions():
    # +1 uV (instance 6) deciding low puts the trip point between 1 and 10 uV
    assert model_params.comparator_parameters(decisions(flipped=(6,)))["offset_v"] == pytest.approx(-5.5e-6)
    assert model_params.comparator_parameters(decisions(flipped=(7,)))["offset_v"] == pytest.approx(5.5e-6)


def test_undecided_instances_are_left_out():
    found = model_params.comparator_parameters(decisions(silent=(6, 7)))
    assert found["tau_s"] == pytest.approx(100e-12, rel=0.02)


def test_decisions_that_do_not_follow_the_input_fail():
    with pytest.raises(BadInput):
        model_params.comparator_parameters(decisions(flipped=(2, 7)))


# ------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    shutil.copy(GAIN, tmp_path / "gain.txt")
    assert model_params.main(["model_params.py", str(tmp_path)]) == 2


def test_garbled_noise_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("kt = 4.1e-21\na1_var = nan\ncomp_density = 3e-17\n")
    with pytest.raises(BadInput):
        model_params.read_values(tmp_path / "noise.txt", ["kt", "a1_var", "comp_density"])


def test_empty_noise_value_fails(tmp_path):
    # a failed ngspice let leaves 'name =' with nothing after it
    (tmp_path / "noise.txt").write_text("kt = 4.1e-21\na1_var =\ncomp_density = 3e-17\n")
    with pytest.raises(BadInput):
        model_params.read_values(tmp_path / "noise.txt", ["kt", "a1_var", "comp_density"])
