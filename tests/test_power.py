# ------------------------------------------------------------------
# test_power.py   Tests of the logic power and the power total
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# A short record of a clock, a two-bit bus and a gated clock one scope down, in the form Icarus writes
ACTIVITY = """\
$timescale
	1ps
$end
$scope module power_activity $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 2 " sel [1:0] $end
$var parameter 3 # HOLDOFF $end
$scope module gate_conv $end
$var wire 1 $ gated_clk $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b100 #
$end
#0
$dumpvars
0!
b01 "
0$
$end
#2604
1!
1$
#5208
0!
b10 "
0$
#7812
1!
#10416
0!
b00 "
#13020
1!
#15624
0!
"""
sys.path.insert(0, str(ROOT / "meas"))
import power  # noqa: E402

LOG = """\
No. of Data Rows : 1234
supply_avg          =  -4.444444e-04 from=  2.500000e-07 to=  5.000000e-07
analog_mw           =  8.000000e-01
"""


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas/power.py"), str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            values[name] = float(value)
    return done.returncode, values


# ------------------------------------------------------------------
# Deck output and settings
# ------------------------------------------------------------------

def test_analog_power_is_read():
    assert power.analog_mw(LOG) == pytest.approx(0.8)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("analog_mw           =  8.000000e-01", "analog_mw = failed"),
    LOG.replace("8.000000e-01", "nan"),
    LOG + "analog_mw           =  9.000000e-01\n",
    LOG.replace("8.000000e-01", "-8.000000e-01"),
])
def test_missing_or_garbled_analog_power_fails(log):
    with pytest.raises(power.BadInput):
        power.analog_mw(log)


def test_deck_settings_are_the_power_deck_ones():
    settings = power.deck_settings(power.DECK.read_text())
    assert settings == {"d0": 0, "d1": 2, "d2": 1, "d3": 3, "tm": 0}


def test_deck_without_tmode_fails():
    deck = power.DECK.read_text().replace(" tm=0", "")
    with pytest.raises(power.BadInput):
        power.deck_settings(deck)


# ------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------

def test_vcd_transitions_and_duty():
    signals, span = power.read_vcd(ACTIVITY)
    assert span == 15624
    assert set(signals) == {"clk", "sel[1]", "sel[0]"}
    assert signals["clk"] == (6, pytest.approx(0.5))
    assert signals["sel[1]"] == (2, pytest.approx(1 / 3))
    assert signals["sel[0]"] == (1, pytest.approx(1 / 3))


def test_activity_is_per_clock_period():
    signals, span = power.read_vcd(ACTIVITY)
    lines = dict(line.split(" ", 1) for line in power.activity_tcl(signals, span).replace("annotate ", "").splitlines())
    assert [float(value) for value in lines["{clk}"].split()] == pytest.approx([2.0, 0.5], rel=1e-3)
    assert [float(value) for value in lines["{sel[1]}"].split()] == pytest.approx([2 / 3, 1 / 3], rel=1e-3)


def test_vcd_without_definitions_fails():
    text = ACTIVITY
    with pytest.raises(power.BadInput):
        power.read_vcd(text[:text.index("$enddefinitions")])


def test_vcd_shorter_than_the_record_fails():
    text = ACTIVITY
    with pytest.raises(power.BadInput):
        power.read_vcd(text[:text.index("#10416")], least_ps=15000)


# ------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------

def test_report_total_in_milliwatts():
    assert power.total_mw((CASES / "power_report.txt").read_text()) == pytest.approx(0.52087, rel=1e-4)


@pytest.mark.parametrize("change", [("Total ", "Totl "), ("5.2087e-04 100.0%", "1.0417e-03 100.0%"),
                                    ("3.8120e-04", "-nan")])
def test_garbled_report_fails(change):
    report = (CASES / "power_report.txt").read_text().replace(*change)
    with pytest.raises(power.BadInput):
        power.total_mw(report)


# ------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------

def test_total_adds_the_logic_to_the_analog_power(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    code, values = run(tmp_path)
    assert code == 0
    assert 0.05 < values["logic_mw"] < 2.0
    assert values["total_mw"] == pytest.approx(0.8 + values["logic_mw"], abs=1e-5)


def test_missing_deck_log_prints_nothing(tmp_path):
    code, values = run(tmp_path)
    assert code != 0 and not values


def test_missing_routed_netlist_prints_nothing(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "meas/power.py"), "--routed", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


def test_annotation_count_is_read():
    report = "Annotated 0 pin activities.\ninput         146\nunannotated  1164\n"
    assert power.annotated_pins(report) == 146


def test_missing_annotation_report_fails():
    with pytest.raises(power.BadInput):
        power.annotated_pins((CASES / "power_report.txt").read_text())
