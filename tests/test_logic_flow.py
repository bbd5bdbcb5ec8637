# ------------------------------------------------------------------
# test_logic_flow.py   Tests of the logic flow's figures
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 137.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def make(folder, slow=(-0.25, 0.10, 0.06), fast=(0.40, -0.02, 0.03), last=0, antenna=0, drop=None, replace=None):
    files = {
        "route.log": ROUTE.format(last=last),
        "extract.log": f"[INFO ANT-0002] Found {antenna} net violations.\nantenna_nets = {antenna}\n",
        "slow.log": f"setup_slack_ns = {slow[0]:.4f}\nhold_slack_ns = {slow[1]:.4f}\nwrite_cin_skew_ns = {slow[2]:.4f}\n",
        "fast.log": f"setup_slack_ns = {fast[0]:.4f}\nhold_slack_ns = {fast[1]:.4f}\nwrite_cin_skew_ns = {fast[2]:.4f}\n",
    }
    if replace:
        name, old, new = replace
        files[name] = files[name].replace(old, new)
    for name, text in files.items():
        if name != drop:
            (folder / name).write_text(text)


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/logic_flow.py"), str(folder)],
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
    assert values == {"route_violations": 0, "setup_slack_ns": -0.25, "hold_slack_ns": -0.02,
                      "write_cin_skew_ns": 0.06}


def test_worst_corner_in_either_order(tmp_path):
    make(tmp_path, slow=(0.30, -0.05, 0.02), fast=(-0.10, 0.20, 0.09))
    code, values = run(tmp_path)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (-0.10, -0.05)
    assert values["write_cin_skew_ns"] == 0.09


def test_skew_keeps_its_sign(tmp_path):
    make(tmp_path, slow=(0.30, 0.05, -0.12), fast=(0.30, 0.05, -0.04))
    code, values = run(tmp_path)
    assert code == 0 and values["write_cin_skew_ns"] == -0.04


def test_last_iteration_and_antennas_count(tmp_path):
    make(tmp_path, last=3, antenna=2)
    code, values = run(tmp_path)
    assert code == 0 and values["route_violations"] == 5


@pytest.mark.parametrize("name", ["route.log", "extract.log", "slow.log", "fast.log"])
def test_missing_file_fails(tmp_path, name):
    make(tmp_path, drop=name)
    code, values = run(tmp_path)
    assert code != 0 and not values


@pytest.mark.parametrize("replace", [
    ("route.log", "[INFO DRT-0198] Complete detail routing.\n", ""),
    ("slow.log", "setup_slack_ns = -0.2500", "setup_slack_ns = 1e+30"),
    ("fast.log", "hold_slack_ns = -0.0200", "hold_slack_ns = nan"),
    ("fast.log", "hold_slack_ns = -0.0200\n", ""),
    ("extract.log", "antenna_nets = 0", "antenna_nets = "),
    ("slow.log", "write_cin_skew_ns = 0.0600\n", ""),
    ("fast.log", "write_cin_skew_ns = 0.0300", "write_cin_skew_ns = inf"),
])
def test_unfinished_or_garbled_fails(tmp_path, replace):
    make(tmp_path, replace=replace)
    code, values = run(tmp_path)
    assert code != 0 and not values
