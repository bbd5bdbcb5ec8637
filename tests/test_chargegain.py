# ------------------------------------------------------------------
# test_chargegain.py   Tests of the charge-gain bench figures
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import chargegain  # noqa: E402

CHARGE = 4.6e-15
OFFSET = 1e-17
COMMON = 2.3e-15
START = chargegain.TRANSFERS[0]
END = START + chargegain.WRITE


def gains_rising():
    return [-(0.88 + 0.035 * code) for code in range(8)]


def gate(time, fall):
    """A switch gate that is high through the transfer and falls in 100 ps at fall."""
    return 1.8 * np.clip((fall + 50e-12 - time) / 100e-12, 0, 1) * (time > START - 1e-9)


def make(folder, gains=None, carry=0.005, cm=0.1, before=5e-3, tau=1.2e-9, droop=0.01, margins=(0.2, 0.08),
         outside=0.01, skip_code=None, garble=False, cin_delay=150e-12, write_delay=60e-12):
    gains = gains or gains_rising()
    lines = ["Circuit: chargegain", "gain_best = 123"]
    for code, gain in enumerate(gains):
        if code == skip_code:
            continue
        r3 = gain * CHARGE + OFFSET
        r4 = -2 * gain * CHARGE + OFFSET + carry * gain * CHARGE
        values = [code, 0.0, CHARGE, -CHARGE, COMMON, OFFSET, r3, r4, 2e-15 + cm * COMMON, 2e-15, -3e-4, 9e-6]
        lines.append("chargegain_raw " + " ".join(f"{value:.6E}" for value in values))
    if garble:
        lines[-1] = lines[-1].replace(lines[-1].split()[3], "1.2.3E-15")
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    time = np.arange(0, 400e-9, 0.05e-9)
    diff = np.where(time < START, before, before * np.exp(-np.clip(time - START, 0, None) / tau))
    level = 0.07 * (1 - droop / chargegain.WRITE * (time - (END - 2e-9)))
    columns = {"time": time, "v(node_p)": 0.9 + diff / 2, "v(node_n)": 0.9 - diff / 2,
               "v(xdut.z_p)": 0.9 + level / 2, "v(xdut.z_n)": 0.9 - level / 2,
               "v(xdut.xconveyor.cin_g)": gate(time, END + cin_delay),
               "v(xdut.xresmem.a1_0_wrg)": gate(time, END + write_delay)}
    write(folder / "chargegain_node.txt", columns)

    inside = np.zeros(len(time), dtype=bool)
    for start in chargegain.TRANSFERS:
        inside |= (time >= start) & (time <= start + chargegain.WRITE)
    first = "@m.xdut.xconveyor.xhp.xmn.msky130_fd_pr__nfet_01v8_lvt"
    second = "@m.xdut.xconveyor.xhn.xmpo.msky130_fd_pr__pfet_01v8_lvt"
    devices = {"time": time,
               f"{first}[vds]": np.full(len(time), 0.3), f"{first}[vdsat]": np.full(len(time), 0.3 - margins[0]),
               f"{second}[vds]": np.where(inside, -0.4, -0.4 + 0.4 - outside),
               f"{second}[vdsat]": np.full(len(time), -(0.4 - margins[1]))}
    write(folder / "chargegain_devices.txt", devices)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="%.10g")


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/chargegain.py"), str(folder)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


def test_known_answer(tmp_path):
    make(tmp_path)
    code, values = run(tmp_path)
    assert code == 0
    assert values["best_code"] == 3
    assert values["gain_best"] == pytest.approx(-0.985, abs=1e-4)
    assert values["gain_code0"] == pytest.approx(-0.88, abs=1e-4)
    assert values["step_pct"] == pytest.approx(100 * 0.035 / 1.0025, rel=1e-3)
    assert values["carryover_pct"] == pytest.approx(0.5, abs=0.01)
    assert values["cm_gain"] == pytest.approx(0.1, abs=1e-3)
    assert values["leak_pct"] == pytest.approx(1.0, abs=0.05)
    assert values["vds_margin_mv"] == pytest.approx(80, abs=0.5)
    side = CHARGE / (5e-3 / 2) / 1.2e-9
    assert values["gin_us"] == pytest.approx(1e6 * side / 2, rel=0.02)
    assert values["branch_ua"] == pytest.approx(9.0)
    assert values["order_ps"] == pytest.approx(90, abs=2)


def test_input_switch_opening_first_reads_negative(tmp_path):
    make(tmp_path, cin_delay=60e-12, write_delay=150e-12)
    code, values = run(tmp_path)
    assert code == 0
    assert values["order_ps"] == pytest.approx(-90, abs=2)


def test_twice_the_time_constant_halves_the_conductance(tmp_path):
    make(tmp_path, tau=1.2e-9)
    _, fast = run(tmp_path)
    make(tmp_path, tau=2.4e-9)
    _, slow = run(tmp_path)
    assert fast["gin_us"] / slow["gin_us"] == pytest.approx(2.0, rel=0.03)


def test_sign_of_the_gain_is_kept(tmp_path):
    make(tmp_path, gains=[-gain for gain in gains_rising()])
    code, values = run(tmp_path)
    assert code == 0
    assert values["gain_best"] > 0
    assert values["best_code"] == 0


def test_best_code_in_either_order(tmp_path):
    make(tmp_path, gains=gains_rising()[::-1])
    code, values = run(tmp_path)
    assert code == 0
    assert values["best_code"] == 4
    assert values["gain_best"] == pytest.approx(-0.985, abs=1e-4)


@pytest.mark.parametrize("margins", [(0.2, 0.08), (0.08, 0.2)])
def test_least_margin_in_either_device(tmp_path, margins):
    make(tmp_path, margins=margins)
    code, values = run(tmp_path)
    assert code == 0
    assert values["vds_margin_mv"] == pytest.approx(80, abs=0.5)


def test_margin_outside_the_transfers_is_ignored(tmp_path):
    make(tmp_path, outside=0.3)
    code, values = run(tmp_path)
    assert code == 0
    assert values["vds_margin_mv"] == pytest.approx(80, abs=0.5)


def test_opposite_carry_over_reads_as_its_size(tmp_path):
    make(tmp_path, carry=-0.02)
    code, values = run(tmp_path)
    assert values["carryover_pct"] == pytest.approx(2.0, abs=0.01)


def test_missing_code_fails(tmp_path):
    make(tmp_path, skip_code=5)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_garbled_value_fails(tmp_path):
    make(tmp_path, garble=True)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_files_fail(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_node_without_residue_fails(tmp_path):
    make(tmp_path, before=0.0)
    code, values = run(tmp_path)
    assert code != 0 and not values
