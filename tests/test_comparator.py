# ------------------------------------------------------------------
# test_comparator.py   Tests of the comparator decision and offset figures
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import comparator  # noqa: E402

PERIOD = 5.2083e-9
STEP = 5e-12
VDD = 1.7
TRIPS = ROOT / "tests" / "cases" / "comparator_offsets.txt"


def waves(path, negative=1.2e-9, positive=0.8e-9, swap=False, stop=22e-9, drop=None, held=True):
    """Clock from 0, outputs that rise this long after the third (dn) and fourth (dp) clock rises.

    dh follows the last output to rise and holds it, or falls back to zero with dp when held is false."""
    time = np.arange(0, stop, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    clock[0] = 0.0
    dp = np.zeros_like(time)
    dn = np.zeros_like(time)
    for number, delay, line in ((3, negative, "dn"), (4, positive, "dp")):
        start = (number - 1) * PERIOD
        high = (time >= start + delay) & (time < start + PERIOD / 2)
        if swap:
            line = "dp" if line == "dn" else "dn"
        (dn if line == "dn" else dp)[high] = VDD
    dh = np.zeros_like(time)
    state = 0.0
    for k in range(len(time)):
        if dp[k] > 0:
            state = VDD
        elif dn[k] > 0:
            state = 0.0
        dh[k] = state if held else dp[k]
    columns = {"time": time, "v(clk)": clock, "v(dp)": dp, "v(dn)": dn, "v(dh)": dh,
               "v(vdd)": np.full_like(time, VDD)}
    if drop:
        del columns[drop]
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="%.9g")
    return path


def trips(path, values):
    path.write_text("instance trip_mv\n" + "".join(f"{k} {value}\n" for k, value in enumerate(values)))
    return path


def kind(folder, name):
    (folder / "kind.txt").write_text(name + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "comparator.py"), str(folder)],
                          capture_output=True, text=True)


# Known answers

def test_decision_times(tmp_path):
    values = comparator.figures(comparator.read(waves(tmp_path / "d.txt"), comparator.NEEDED))
    assert values["decision_neg_ns"] == pytest.approx(1.2, abs=0.01)
    assert values["decision_pos_ns"] == pytest.approx(0.8, abs=0.01)
    assert values["decision_ns"] == pytest.approx(1.2, abs=0.01)
    assert values["decision_wrong"] == 0


@pytest.mark.parametrize("negative,positive", [(1.5e-9, 0.6e-9), (0.6e-9, 1.5e-9)])
def test_worst_edge_in_both_orders(tmp_path, negative, positive):
    values = comparator.figures(comparator.read(waves(tmp_path / "d.txt", negative, positive), comparator.NEEDED))
    assert values["decision_ns"] == pytest.approx(1.5, abs=0.01)


def test_wrong_sign_counted(tmp_path):
    values = comparator.figures(comparator.read(waves(tmp_path / "d.txt", swap=True), comparator.NEEDED))
    assert values["decision_wrong"] == 2


def test_offset_sigma_of_case():
    values = comparator.figures_offset(comparator.read_trips(TRIPS))
    assert values["offset_sigma_mv"] == pytest.approx(1.0, rel=1e-6)
    assert values["offset_mean_mv"] == pytest.approx(0.5, rel=1e-6)
    assert values["offset_worst_mv"] == pytest.approx(1.4682458, rel=1e-6)


def test_offset_scales_with_spread(tmp_path):
    base = comparator.read_trips(TRIPS)
    doubled = comparator.figures_offset(comparator.read_trips(trips(tmp_path / "o.txt", 2 * (base - 0.5) + 0.5)))
    assert doubled["offset_sigma_mv"] == pytest.approx(2.0, rel=1e-6)


def test_no_mismatch_gives_no_sigma(tmp_path):
    values = comparator.figures_offset(comparator.read_trips(trips(tmp_path / "o.txt", [0.015625] * 13 + [-0.015625] * 3)))
    assert "offset_sigma_mv" not in values


# Bad input must fail

def test_missing_files(tmp_path):
    assert run(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    kind(tmp_path, "corner")
    waves(tmp_path / "decision.txt", drop="v(dn)")
    assert run(tmp_path).returncode != 0


def test_no_decision_gives_the_window(tmp_path):
    values = comparator.figures(comparator.read(waves(tmp_path / "d.txt", negative=4e-9), comparator.NEEDED))
    assert values["decision_neg_ns"] == pytest.approx(PERIOD / 2 * 1e9, abs=0.01)
    assert values["decision_ns"] == pytest.approx(PERIOD / 2 * 1e9, abs=0.01)
    assert values["decision_wrong"] == 1


def test_clock_never_rises(tmp_path):
    path = waves(tmp_path / "decision.txt")
    lines = path.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = "0"
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    kind(tmp_path, "corner")
    assert run(tmp_path).returncode != 0


def test_garbled_trip(tmp_path):
    kind(tmp_path, "sample")
    lines = TRIPS.read_text().splitlines()
    lines[5] = "4 nan"
    (tmp_path / "offsets.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0


def test_too_few_instances(tmp_path):
    kind(tmp_path, "sample")
    trips(tmp_path / "offsets.txt", [0.1, -0.2, 0.3])
    assert run(tmp_path).returncode != 0


def test_held_decisions(tmp_path):
    values = comparator.figures(comparator.read(waves(tmp_path / "d.txt"), comparator.NEEDED))
    assert values["held_wrong"] == 0


def test_return_to_zero_is_not_held(tmp_path):
    data = comparator.read(waves(tmp_path / "d.txt", held=False), comparator.NEEDED)
    assert comparator.held_wrong(data) == 1


def test_swapped_outputs_are_not_held(tmp_path):
    data = comparator.read(waves(tmp_path / "d.txt", swap=True), comparator.NEEDED)
    assert comparator.held_wrong(data) == 2


def test_held_needs_a_later_rise(tmp_path):
    data = comparator.read(waves(tmp_path / "d.txt", stop=3.9 * PERIOD), comparator.NEEDED)
    with pytest.raises(comparator.BadInput):
        comparator.held_wrong(data)


def test_whole_script_corner(tmp_path):
    kind(tmp_path, "corner")
    waves(tmp_path / "decision.txt")
    result = run(tmp_path)
    assert result.returncode == 0
    assert "decision_ns = 1.2" in result.stdout
    assert "held_wrong = 0" in result.stdout
    assert "offset" not in result.stdout


def test_whole_script_sample(tmp_path):
    kind(tmp_path, "sample")
    (tmp_path / "offsets.txt").write_text(TRIPS.read_text())
    result = run(tmp_path)
    assert result.returncode == 0
    assert "offset_sigma_mv = 1" in result.stdout
    assert "decision" not in result.stdout


def test_sample_without_mismatch_fails(tmp_path):
    kind(tmp_path, "sample")
    trips(tmp_path / "offsets.txt", [0.015625] * 13 + [-0.015625] * 3)
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("text", ["", "both\n", "corner sample\n"])
def test_unknown_kind_fails(tmp_path, text):
    (tmp_path / "kind.txt").write_text(text)
    waves(tmp_path / "decision.txt")
    (tmp_path / "offsets.txt").write_text(TRIPS.read_text())
    assert run(tmp_path).returncode != 0


def test_corner_without_its_waves_fails(tmp_path):
    kind(tmp_path, "corner")
    (tmp_path / "offsets.txt").write_text(TRIPS.read_text())
    assert run(tmp_path).returncode != 0
