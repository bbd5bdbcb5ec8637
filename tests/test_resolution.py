# ------------------------------------------------------------------
# test_resolution.py   Tests of the run-against-reference comparison
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_channel import NODE_LSB, PERIOD, START, make  # noqa: E402


def run(folder, reference):
    done = subprocess.run([sys.executable, str(ROOT / "meas/resolution.py"), str(folder), str(reference)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


def recoded(source, target, conversion):
    """Copies a channel.txt and flips bit 0 of one conversion's code."""
    lines = source.read_text().split("\n")
    names = lines[0].split()
    table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    sample = START + 12 * conversion * PERIOD
    held = (table[:, 0] > sample + 10 * PERIOD) & (table[:, 0] <= sample + 22 * PERIOD)
    column = names.index("v(code0)")
    table[held, column] = 1.8 - table[held, column]
    target.mkdir()
    with open(target / "channel.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9g")


def shifted(source, target, conversion, bit, volts):
    """Copies a channel.txt and moves the node by volts just before bit edge P(bit) of one conversion."""
    lines = source.read_text().split("\n")
    names = lines[0].split()
    table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    edge = START + 12 * conversion * PERIOD + bit * PERIOD
    window = (table[:, 0] > edge - 0.2e-9) & (table[:, 0] < edge)
    table[window, names.index("node")] += volts
    target.mkdir()
    with open(target / "channel.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9g")


@pytest.fixture
def reference(tmp_path):
    folder = tmp_path / "reference"
    folder.mkdir()
    make(folder / "channel.txt")
    return folder


def test_same_run_agrees(reference):
    code, values = run(reference, reference)
    assert code == 0
    assert values["node_error_lsb_max"] == pytest.approx(0, abs=1e-6)
    assert values["edges"] == 9 * 12
    assert values["conversions_compared"] == 12
    assert values["edges_over_tenth"] == 0 and values["code_differences"] == 0


def test_known_offset_is_measured_in_node_lsb(reference, tmp_path):
    shifted(reference / "channel.txt", tmp_path / "run", 5, 4, -1e-3)
    code, values = run(tmp_path / "run", reference)
    assert code == 0
    assert values["node_error_lsb_max"] == pytest.approx(1e-3 / NODE_LSB, rel=0.02)
    assert values["edges_over_tenth"] == 1


@pytest.mark.parametrize("order", [(3, 11), (11, 3)])
def test_largest_offset_is_found_in_either_order(reference, tmp_path, order):
    shifted(reference / "channel.txt", tmp_path / "once", order[0], 2, 0.3e-3)
    shifted(tmp_path / "once" / "channel.txt", tmp_path / "run", order[1], 6, 0.8e-3)
    code, values = run(tmp_path / "run", reference)
    assert code == 0
    assert values["node_error_lsb_max"] == pytest.approx(0.8e-3 / NODE_LSB, rel=0.02)
    assert values["edges_over_tenth"] == 1


def test_node_is_compared_only_before_the_first_differing_code(reference, tmp_path):
    shifted(reference / "channel.txt", tmp_path / "once", 9, 4, 2e-3)
    recoded(tmp_path / "once" / "channel.txt", tmp_path / "run", 6)
    code, values = run(tmp_path / "run", reference)
    assert code == 0
    assert values["conversions_compared"] == 4
    assert values["edges"] == 9 * 4
    assert values["code_differences"] == 1
    assert values["node_error_lsb_max"] == pytest.approx(0, abs=1e-6)


def test_missing_run_fails(reference, tmp_path):
    code, values = run(tmp_path / "absent", reference)
    assert code != 0 and not values


def test_garbled_reference_fails(tmp_path):
    folder = tmp_path / "garbled"
    folder.mkdir()
    make(folder / "channel.txt", garble=True)
    good = tmp_path / "good"
    good.mkdir()
    make(good / "channel.txt")
    code, values = run(good, folder)
    assert code != 0 and not values
