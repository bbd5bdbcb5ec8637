# ------------------------------------------------------------------
# test_channel.py   Tests of the channel bench's figures
# ------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import channel  # noqa: E402

PERIOD = 5.2083333e-9
STEP = 20e-12
START = 4 * PERIOD
LAG = 0.3e-9                   # control lines follow the clock edge by this much
NODE_LSB = 4e-3
DECISION = 0.5e-9
FIN = 2.6e6
AMPLITUDE = 0.4
DELAYS = (0, 2, 1, 3)
RAMP = 100e-12
WRITE_OPEN = 0.6e-9            # gate instants after the P11 rise
CIN_OPEN = 0.75e-9
RESET_CLOSE = 0.85e-9
SKEW = 30e-12                  # PMOS gate ahead of its NMOS gate


def loop(ideal, feedback):
    """Behavioural error-feedback quantizer: codes and residues e(n) in LSB."""
    codes, residues = [], []
    for n, value in enumerate(ideal):
        x = value + sum(gain * residues[n - k] for k, gain in ((1, feedback[0]), (2, feedback[1])) if n >= k)
        code = min(255, max(0, math.floor(x + 128)))
        codes.append(code)
        residues.append(x - (code - 127.5))
    return codes, residues


def pulse(time, up, down):
    """Gate level: 0 to 1.8 V, crossing 0.9 V at up and down, with RAMP edges."""
    rising = np.clip((time - up) / RAMP + 0.5, 0, 1)
    falling = np.clip((down - time) / RAMP + 0.5, 0, 1)
    return 1.8 * np.minimum(rising, falling)


def make(path, count=14, feedback=(1.0, -1.0), lsb=6.25e-3, sign=1.0, tau=0.3e-9, slow=None, current=0.5e-3,
         early_reset=None, drop=None, garble=False):
    """Writes a channel.txt as the bench would, for a behavioural channel with known figures."""
    stop = START + (count * 12 + 2) * PERIOD
    time = np.arange(0, stop, STEP)
    clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.8, 0.0)
    samples = [START + 12 * n * PERIOD + LAG for n in range(count)]
    effective = [min(delay, 2) for delay in DELAYS]
    ideals = np.array([AMPLITUDE * math.sin(2 * math.pi * FIN * 12 * n * PERIOD) for n in range(count)])
    codes, residues = loop(sign * ideals / lsb, feedback)

    columns = {"time": time}
    for bit in range(8):
        columns[f"v(code{bit})"] = np.zeros_like(time)
    valid = np.zeros_like(time)
    writes = [np.zeros_like(time) for _ in range(3)]
    node = np.zeros_like(time)
    for n, (sample, code, residue) in enumerate(zip(samples, codes, residues)):
        cell = n % 3
        writes[cell][(time > sample - PERIOD) & (time <= sample)] = 1.8
        if n == 0:
            for wave in writes:
                wave[time <= sample] = 1.8
        window = (time > sample + 10 * PERIOD) & (time <= sample + 11 * PERIOD)
        valid[window] = 1.8
        held = (time > sample + 10 * PERIOD) & (time <= sample + 22 * PERIOD)
        for bit in range(8):
            if code >> bit & 1:
                columns[f"v(code{bit})"][held] = 1.8
        level = (code - 127.5 + residue) * NODE_LSB
        edge0 = sample - LAG
        node[(time >= edge0) & (time < edge0 + PERIOD)] = level
        for k, weight in enumerate(channel.BIT_WEIGHTS):
            edge = edge0 + (k + 1) * PERIOD
            decided = 1 if code >> (7 - k) & 1 else -1
            target = level - decided * weight * NODE_LSB
            constant = slow[0] if slow and n == slow[1] and k == 0 else tau
            inside = (time >= edge) & (time < edge + PERIOD)
            settled = time[inside] - edge - DECISION
            node[inside] = np.where(settled < 0, level, target + (level - target) * np.exp(-np.clip(settled, 0, None) / constant))
            level = target
    columns["v(valid)"] = valid
    columns["v(clk)"] = clk
    columns["node"] = node
    for cell in range(3):
        columns[f"v(xdut.wr{cell})"] = writes[cell]
    for number, delay in enumerate(effective):
        columns[f"v(ideal{number})"] = AMPLITUDE * np.sin(2 * np.pi * FIN * (time - START - LAG + delay * 12 * PERIOD))
    for number, delay in enumerate(DELAYS):
        columns[f"v(dsel{number}_0)"] = np.full_like(time, 1.8 * (delay & 1))
        columns[f"v(dsel{number}_1)"] = np.full_like(time, 1.8 * (delay >> 1))
    columns["supply"] = np.full_like(time, current)

    # Switch gates: writes and cin open, the node reset closes, after each P11 rise
    for pair in ("a1_0", "a1_1", "a2_0", "a2_1", "a2_2"):
        columns[f"write_{pair}_n"] = np.zeros_like(time)
    for name in ("cin_n", "reset_n"):
        columns[name] = np.zeros_like(time)
    for n, sample in enumerate(samples):
        edge0 = sample - LAG
        p9, p11 = edge0 + 9 * PERIOD, edge0 + 11 * PERIOD
        reset = RESET_CLOSE - (early_reset[0] if early_reset and n == early_reset[1] else 0.0)
        for pair in (f"a1_{n % 2}", f"a2_{n % 3}"):
            columns[f"write_{pair}_n"] += pulse(time, p9 + 0.5e-9, p11 + WRITE_OPEN)
        columns["cin_n"] += pulse(time, p9 + 0.5e-9, p11 + CIN_OPEN)
        columns["reset_n"] += pulse(time, p11 + reset, p11 + PERIOD / 2 + 0.5e-9)
    for name in [key for key in columns if key.endswith("_n") and not key.startswith("v(")]:
        on = columns[name]
        shifted = np.interp(time + SKEW, time, on)
        columns[name[:-2] + "_p"] = 1.8 - shifted
    if drop:
        del columns[drop]
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9g")
    if garble:
        lines = Path(path).read_text().split("\n")
        lines[500] = lines[500].replace(lines[500].split()[3], "x1.2", 1)
        Path(path).write_text("\n".join(lines))
    ideal_lsb = ideals / 6.25e-3
    errors = [code - 127.5 - value for code, value in zip(codes, ideal_lsb)]
    return {"codes": codes, "errors": errors}


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/channel.py"), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


def expected_margin(tau, step_volts):
    tolerance = channel.SETTLE_FRACTION * NODE_LSB
    return (PERIOD - DECISION - tau * math.log(step_volts / tolerance)) * 1e9


def test_known_answer(tmp_path):
    known = make(tmp_path / "channel.txt")
    code, values = run(tmp_path)
    assert code == 0
    used = known["errors"][2:]
    assert values["conversions"] == len(used)
    assert values["code_error_lsb_rms"] == pytest.approx(float(np.sqrt(np.mean(np.square(used)))), abs=0.02)
    assert values["code_error_lsb_rms"] < 1.0
    assert values["write_cin_gap_ns"] == pytest.approx((CIN_OPEN - WRITE_OPEN) * 1e9, abs=0.005)
    assert values["cin_reset_gap_ns"] == pytest.approx((RESET_CLOSE - SKEW - CIN_OPEN) * 1e9, abs=0.005)
    assert values["settle_margin_ns"] == pytest.approx(expected_margin(0.3e-9, 64 * NODE_LSB), abs=0.05)
    assert values["analog_mw"] == pytest.approx(0.9, rel=0.01)


@pytest.mark.parametrize("which", ["early", "late"])
def test_reset_closing_before_cin_opens_is_found_in_either_order(tmp_path, which):
    make(tmp_path / "channel.txt", early_reset=(0.4e-9, 3 if which == "early" else 12))
    code, values = run(tmp_path)
    assert code == 0
    assert values["cin_reset_gap_ns"] == pytest.approx((RESET_CLOSE - 0.4e-9 - SKEW - CIN_OPEN) * 1e9, abs=0.005)
    assert values["cin_reset_gap_ns"] < 0


def test_missing_gate_fails(tmp_path):
    make(tmp_path / "channel.txt", drop="cin_p")
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_lsb_off_by_two_is_caught(tmp_path):
    make(tmp_path / "channel.txt", lsb=3.125e-3)
    code, values = run(tmp_path)
    assert code == 0
    assert values["code_error_lsb_rms"] > 10


def test_swapped_sign_is_caught(tmp_path):
    make(tmp_path / "channel.txt", sign=-1.0)
    code, values = run(tmp_path)
    assert code == 0
    assert values["code_error_lsb_rms"] > 20


@pytest.mark.parametrize("which", ["early", "late"])
def test_worst_settling_is_found_in_either_order(tmp_path, which):
    make(tmp_path / "channel.txt", slow=(0.45e-9, 3 if which == "early" else 12))
    code, values = run(tmp_path)
    assert code == 0
    assert values["settle_margin_ns"] == pytest.approx(expected_margin(0.45e-9, 64 * NODE_LSB), abs=0.05)


def test_missing_column_fails(tmp_path):
    make(tmp_path / "channel.txt", drop="node")
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_garbled_value_fails(tmp_path):
    make(tmp_path / "channel.txt", garble=True)
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_file_fails(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_record_ending_inside_the_last_p11_still_gives_the_order(tmp_path):
    make(tmp_path / "channel.txt")
    lines = (tmp_path / "channel.txt").read_text().split("\n")
    last_p11 = START + (14 * 12 - 1) * PERIOD
    kept = [lines[0]] + [line for line in lines[1:] if line.strip() and float(line.split()[0]) < last_p11 + 0.7e-9]
    (tmp_path / "channel.txt").write_text("\n".join(kept) + "\n")
    code, values = run(tmp_path)
    assert code == 0
    assert values["cin_reset_gap_ns"] == pytest.approx((RESET_CLOSE - SKEW - CIN_OPEN) * 1e9, abs=0.005)
