# ------------------------------------------------------------------
# channel.py   Channel bench figures from its recorded waveforms
# ------------------------------------------------------------------
"""Reads channel.txt that benches/channel.sp writes, and prints the channel's figures.

The code of each valid pulse is compared with the mean of the four ideal channel sources, each taken at
the sample instant of its own delayed cell, in LSB of 6.25 mV. At each P11 rise the switches that share
the node are timed at their gates: a switch is open once both of its gates have crossed half the supply,
and closing once either has.
"""

import os
import sys

import numpy as np

from waveforms import BadInput, read

LSB_V = 6.25e-3
PERIODS = 12
LATENCY = 10                   # valid rises ten periods after the sample instant
BIT_WEIGHTS = (64, 32, 16, 8, 4, 2, 1, 0.5)
SETTLE_FRACTION = 0.25         # node settled to a quarter LSB
BEFORE_EDGE = 20e-12           # node read this long before a clock edge
CHANNELS = 4

CODES = [f"v(code{bit})" for bit in range(8)]
WRITES = ["v(xdut.wr0)", "v(xdut.wr1)", "v(xdut.wr2)"]
IDEALS = [f"v(ideal{channel})" for channel in range(CHANNELS)]
DELAYS = [(f"v(dsel{channel}_0)", f"v(dsel{channel}_1)") for channel in range(CHANNELS)]
CONVERSION = ["time", *CODES, "v(valid)", "v(clk)", "node", *WRITES, *IDEALS,
              *[name for pair in DELAYS for name in pair]]

# Gate pairs (NMOS, PMOS) of the switches timed at the P11 rise
RESIDUE_WRITES = [(f"write_{pair}_n", f"write_{pair}_p") for pair in ("a1_0", "a1_1", "a2_0", "a2_1", "a2_2")]
CONVEYOR_INPUT = ("cin_n", "cin_p")
NODE_RESET = ("reset_n", "reset_p")
GATES = [name for pair in (*RESIDUE_WRITES, CONVEYOR_INPUT, NODE_RESET) for name in pair]
NEEDED = [*CONVERSION, "supply", *GATES]


# ------------------------------------------------------------------
# Edges and levels
# ------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which signal crosses level, rising or falling, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def nearest(edges, instant, within):
    if len(edges) == 0:
        return None
    best = edges[np.argmin(np.abs(edges - instant))]
    return best if abs(best - instant) <= within else None


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def conversions(data):
    """One record a valid pulse: code, sample instants of each channel's cell, ideal input, clock edges."""
    time, clk = data["time"], data["v(clk)"]
    high = float(np.max(clk))
    if high < 0.5:
        raise BadInput("the clock never rises")
    level = high / 2
    rises = crossings(time, clk, level, True)
    if len(rises) < 2 * PERIODS:
        raise BadInput("fewer than two conversions of clock edges")
    period = float(np.median(np.diff(rises)))
    delays = [min(2, int(data[low][0] > level) + 2 * int(data[high_bit][0] > level)) for low, high_bit in DELAYS]
    samples = np.sort(np.concatenate([crossings(time, data[name], level, False) for name in WRITES]))
    records = []
    for valid in crossings(time, data["v(valid)"], level, True):
        middle = valid + period / 2
        if middle >= time[-1]:
            continue
        code = sum(int(at(time, data[name], middle) > level) << bit for bit, name in enumerate(CODES))
        own = nearest(samples, valid - LATENCY * period, period / 2)
        if own is None:
            continue
        instants = [nearest(samples, own - delay * PERIODS * period, period / 2) for delay in delays]
        if any(instant is None for instant in instants):
            continue
        ideal = np.mean([at(time, data[name], instant) for name, instant in zip(IDEALS, instants)])
        edges = rises[(rises > own + period / 2) & (rises < own + (PERIODS - 2.5) * period)]
        records.append({"code": code, "ideal": ideal / LSB_V, "sample": own, "edges": edges})
    if len(records) < 8:
        raise BadInput(f"only {len(records)} conversions could be read")
    return records, period, high


def settling(data, record):
    """(least margin in s, node LSB in V, residue in node LSB) of one conversion; edges are P1 .. P9 rises."""
    time, node, edges = data["time"], data["node"], record["edges"]
    if len(edges) != 9:
        raise BadInput(f"conversion at {record['sample']:.4g} s has {len(edges)} bit edges, not 9")
    before = [at(time, node, edge - BEFORE_EDGE) for edge in edges]
    node_lsb = abs(before[1] - before[0]) / BIT_WEIGHTS[0]
    if node_lsb <= 0:
        raise BadInput(f"the MSB did not move the node in the conversion at {record['sample']:.4g} s")
    tolerance = SETTLE_FRACTION * node_lsb
    margins = []
    for start, stop, final in zip(edges[:-1], edges[1:], before[1:]):
        inside = (time > start) & (time < stop - BEFORE_EDGE)
        away = np.nonzero(np.abs(node[inside] - final) > tolerance)[0]
        settled = time[inside][away[-1]] if len(away) else start
        margins.append(stop - settled)
    return min(margins), node_lsb, before[-1] / node_lsb


def switch_times(data, gates, start, stop, level, opening):
    """Instants in (start, stop) at which a switch with gates (NMOS, PMOS) opens or starts to close."""
    time = data["time"]
    inside = (time > start) & (time < stop)
    nmos = crossings(time[inside], data[gates[0]][inside], level, not opening)
    pmos = crossings(time[inside], data[gates[1]][inside], level, opening)
    if len(nmos) != len(pmos):
        raise BadInput(f"the gates {gates[0]} and {gates[1]} do not switch together near {start:.4g} s")
    return [max(n, p) if opening else min(n, p) for n, p in zip(nmos, pmos)]


def node_order(data, record, period, level):
    """(write to cin, cin and writes to node reset) gaps in s at the P11 rise that ends a conversion, or None
    where the record stops before that P11 has passed."""
    rises = crossings(data["time"], data["v(clk)"], level, True)
    edge = nearest(rises, record["edges"][-1] + 2 * period, period / 2)
    if edge is None or edge + period > data["time"][-1]:
        return None
    stop = edge + period
    writes = [instant for gates in RESIDUE_WRITES for instant in switch_times(data, gates, edge, stop, level, True)]
    conveyor = switch_times(data, CONVEYOR_INPUT, edge, stop, level, True)
    reset = switch_times(data, NODE_RESET, edge, stop, level, False)
    if not writes or len(conveyor) != 1 or len(reset) != 1:
        raise BadInput(f"the writes, cin or the node reset do not switch once at the P11 rise at {edge:.4g} s")
    return conveyor[0] - max(writes), reset[0] - max(*writes, conveyor[0])


def figures(data):
    records, period, vdd = conversions(data)
    errors = [record["code"] - 127.5 - record["ideal"] for record in records]
    found = [settling(data, record) for record in records]
    consecutive = all(abs(b["sample"] - a["sample"] - PERIODS * period) < period / 2 for a, b in zip(records, records[1:]))
    if not consecutive:
        raise BadInput("valid codes are not from consecutive conversions")
    gaps = [gap for gap in (node_order(data, record, period, vdd / 2) for record in records) if gap]
    if len(gaps) < len(records) - 1:
        raise BadInput("the record ends before the P11 rise of more than its last conversion")
    window = (data["time"] >= records[0]["sample"]) & (data["time"] <= records[-1]["sample"])
    power = float(np.trapezoid(data["supply"][window], data["time"][window]) / np.ptp(data["time"][window])) * vdd
    values = {
        "code_error_lsb_rms": float(np.sqrt(np.mean(np.square(errors)))),
        "code_error_lsb_max": float(np.max(np.abs(errors))),
        "offset_lsb": float(np.mean(errors)),
        "conversions": len(records),
        "settle_margin_ns": min(margin for margin, _, _ in found) * 1e9,
        "write_cin_gap_ns": min(first for first, _ in gaps) * 1e9,
        "cin_reset_gap_ns": min(second for _, second in gaps) * 1e9,
        "analog_mw": power * 1e3,
    }
    return values, records, errors


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values, records, errors = figures(read(os.path.join(folder, "channel.txt"), NEEDED))
    except BadInput as error:
        print(f"channel.py: {error}", file=sys.stderr)
        return 2
    print(f"{'conversion':>10} {'sample_ns':>10} {'code':>5} {'ideal_lsb':>10} {'error_lsb':>10}")
    for number, (record, error) in enumerate(zip(records, errors)):
        print(f"{number:>10} {record['sample'] * 1e9:>10.3f} {record['code']:>5} {record['ideal']:>10.3f} {error:>10.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
