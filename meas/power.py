# ------------------------------------------------------------------
# power.py   Logic power from OpenSTA, added to the analog supply
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/power.sp"
SOURCES = [ROOT / "rtl/welcs_clock_gate.sv", ROOT / "rtl/welcs_logic.sv"]
BENCH = ROOT / "meas/power_activity.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

PERIOD_NS = 5.2083
LOAD_PF = 0.020
SEED = 7
SKIP = 8                       # conversions between reset and the record
CONVERSIONS = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BadInput(Exception):
    pass


# ------------------------------------------------------------------
# Deck output and settings
# ------------------------------------------------------------------

def analog_mw(log):
    found = re.findall(rf"^\s*analog_mw\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BadInput(f"the deck's log holds {len(found)} analog_mw values, not one")
    value = float(found[0])
    if not 0 < value < 100:
        raise BadInput(f"analog_mw = {value} is no supply power in mW")
    return value


def deck_settings(deck):
    """dsel and tmode given to the deck's stimulus."""
    settings = {}
    for name in ["d0", "d1", "d2", "d3", "tm"]:
        found = re.findall(rf"^\+.*\b{name}=(\d+)\b", deck, re.MULTILINE)
        if len(found) != 1:
            raise BadInput(f"the deck sets {name} {len(found)} times, not once")
        settings[name] = int(found[0])
    if max(settings[f"d{channel}"] for channel in range(4)) > 3 or settings["tm"] > 1:
        raise BadInput(f"deck settings out of range: {settings}")
    return settings


# ------------------------------------------------------------------
# Activity from the VCD
# ------------------------------------------------------------------

def read_vcd(text, least_ps=0):
    """Transitions and high share of every bit in the outer scope, and the record's span."""
    if "$enddefinitions" not in text:
        raise BadInput("the VCD has no header")
    header, body = text.split("$enddefinitions", 1)

    codes = {}
    depth = 0
    for line in header.splitlines():
        words = line.split()
        if words[:1] == ["$scope"]:
            depth += 1
        elif words[:1] == ["$upscope"]:
            depth -= 1
        elif words[:1] == ["$var"] and depth == 2 and words[1] != "parameter":
            width, code, name = int(words[2]), words[3], words[4]
            if width == 1:
                codes[code] = [name]
            else:
                msb, lsb = (int(end) for end in re.fullmatch(r"\[(\d+):(\d+)\]", words[5]).groups())
                codes[code] = [f"{name}[{index}]" for index in range(msb, lsb - 1, -1)]
    if not codes:
        raise BadInput("the VCD declares no signals")

    level, since, high, toggles = {}, {}, {}, {}
    times = []

    def change(code, value, now):
        bits = codes.get(code)
        if bits is None:
            return
        value = value.lower().rjust(len(bits), "0")[-len(bits):]
        for bit, new in zip(bits, value):
            old = level.get(bit)
            if old == "1":
                high[bit] = high.get(bit, 0) + now - since[bit]
            if old in ("0", "1") and new in ("0", "1") and new != old:
                toggles[bit] = toggles.get(bit, 0) + 1
            level[bit], since[bit] = new, now

    tokens = body.split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token.startswith("#"):
            times.append(int(token[1:]))
        elif token[0] in "bBrR":
            index += 1
            if times and token[0] in "bB":
                change(tokens[index], token[1:], times[-1])
        elif token[0] in "01xXzZ" and times:
            change(token[1:], token[0], times[-1])
        index += 1
    span = times[-1] - times[0] if times else 0
    if span <= least_ps or span <= 0:
        raise BadInput(f"the VCD spans {span} ps, short of {least_ps} ps")
    for bit in level:
        if level[bit] == "1":
            high[bit] = high.get(bit, 0) + times[-1] - since[bit]
    return {bit: (toggles.get(bit, 0), high.get(bit, 0) / span) for bit in level}, span


def activity_tcl(signals, span_ps):
    """set_power_activity on the driver of each recorded net, in transitions per clock period."""
    periods = span_ps * 1e-3 / PERIOD_NS
    lines = []
    for bit, (count, duty) in sorted(signals.items()):
        lines.append(f"annotate {{{bit}}} {count / periods:.6g} {duty:.6g}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------

def total_mw(report):
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100", report, re.MULTILINE)
    if len(found) != 1:
        raise BadInput(f"the power report holds {len(found)} Total rows, not one")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 0.02 * total or not 0 < total < 1:
        raise BadInput(f"the power report's Total row does not add up: {found[0]}")
    return total * 1e3


def annotated_pins(report):
    """Pins that took a recorded activity, from report_activity_annotation."""
    counts = dict(re.findall(r"^(\w+)\s+(\d+)\s*$", report, re.MULTILINE))
    if "unannotated" not in counts:
        raise BadInput("the power log has no activity annotation")
    return sum(int(value) for name, value in counts.items() if name != "unannotated")


# ------------------------------------------------------------------
# Synthesis, simulation and timing
# ------------------------------------------------------------------

STA_SCRIPT = """\
{design}
create_clock -name clk -period {period} [get_ports clk]
set_load {load} [concat [all_inputs] [all_outputs]]
set_input_transition 0.1 [all_inputs]
{parasitics}
proc annotate {{net activity duty}} {{
    foreach pin [get_pins -quiet -of_objects [get_nets -quiet $net]] {{
        if {{[get_property $pin direction] == "output"}} {{
            set_power_activity -pins $pin -activity $activity -duty $duty -clock clk
        }}
    }}
    foreach port [get_ports -quiet $net] {{
        if {{[get_property $port direction] == "input"}} {{
            set_power_activity -input_ports $port -activity $activity -duty $duty -clock clk
        }}
    }}
}}
source activity.tcl

report_activity_annotation
report_power -digits 4
"""

def run(command, folder, log):
    with open(folder / log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BadInput(f"{command[0]} failed, see {folder / log}")


PLACE_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
source {platform}/setRC.tcl
estimate_parasitics -placement
"""


def place(folder):
    """The logic through the stock flow up to its clock tree, in folder; the placed database."""
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    work = folder / "flow"
    run(["make", "-C", flow, "--no-print-directory", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"WELCS_ROOT={ROOT}", "cts"], folder, "flow.log")
    odb = work / "results/sky130hd/welcs_logic/base/4_cts.odb"
    if not odb.is_file():
        raise BadInput(f"the flow wrote no {odb}")
    return odb, Path(flow) / "platforms/sky130hd"


def logic_mw(folder, settings, routed=None):
    """Logic power at tt: of the logic placed with its clock tree in folder, or of the flow's routed
    netlist and parasitics in routed."""
    folder.mkdir(parents=True, exist_ok=True)

    # Netlist
    if routed:
        design = f"read_liberty {LIBERTY}\nread_verilog {routed / 'welcs_logic.v'}\nlink_design welcs_logic"
        parasitics = f"set_propagated_clock [all_clocks]\nread_spef {routed / 'welcs_logic.spef'}\n"
        tool = ["sta", "-no_init", "-no_splash", "-exit", "power.tcl"]
    else:
        odb, platform = place(folder)
        design = PLACE_SCRIPT.format(liberty=LIBERTY, odb=odb, platform=platform)
        parasitics = "set_propagated_clock [all_clocks]\n"
        tool = ["openroad", "-no_init", "-exit", "-threads", "1", "power.tcl"]

    # Activity
    models = CELLS / "verilog"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-l", str(models / "primitives.v"),
         "-l", str(models / "sky130_fd_sc_hd.v"), "-s", "power_activity", "-o", "activity.vvp",
         *map(str, SOURCES), str(BENCH)], folder, "iverilog.log")
    run(["vvp", "-n", "activity.vvp", *(f"+dsel{channel}={settings[f'd{channel}']}" for channel in range(4)),
         f"+tmode={settings['tm']}", f"+seed={SEED}", f"+skip={SKIP}", f"+conversions={CONVERSIONS}",
         "+vcd=activity.vcd"], folder, "vvp.log")
    record_ps = CONVERSIONS * 12 * PERIOD_NS * 1e3
    signals, span = read_vcd((folder / "activity.vcd").read_text(), 0.99 * record_ps)
    (folder / "activity.tcl").write_text(activity_tcl(signals, span))

    # Power
    (folder / "power.tcl").write_text(STA_SCRIPT.format(design=design, period=PERIOD_NS, load=LOAD_PF,
                                                        parasitics=parasitics))
    run(tool, folder, "power.log")
    report = (folder / "power.log").read_text()
    annotated = annotated_pins(report)
    if annotated < 0.8 * len(signals):
        raise BadInput(f"only {annotated} of {len(signals)} recorded signals reached the netlist")
    return total_mw(report), annotated


def main(argv):
    routed = len(argv) > 2 and argv[1] == "--routed"
    folder = Path(argv[-1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        settings = deck_settings(DECK.read_text())
        if routed:
            logic, annotated = logic_mw(folder / "routed_power", settings, routed=folder)
        else:
            analog = analog_mw((folder / "run.log").read_text())
            logic, annotated = logic_mw(folder / "logic_power", settings)
    except (BadInput, OSError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 2
    print(f"recorded activity set on {annotated} pins, propagated to the rest")
    if routed:
        print(f"routed_logic_mw = {logic:.6g}")
    else:
        print(f"logic_mw = {logic:.6g}")
        print(f"total_mw = {analog + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
