# ------------------------------------------------------------------
# comparator.py   Decision time and offset of the comparator bench
# ------------------------------------------------------------------
"""Reads what benches/comparator.sp writes and prints the comparator figures. kind.txt names the run: a corner
run writes decision.txt and a mismatch sample writes offsets.txt.

The decision time runs from the clock's rise through half the supply to the first output (dp or dn) that rises
through half the supply before the clock falls again. It is taken at the clock rises named in EDGES, whose input
sign is negative and then positive, and the figure is the longer of the two. A comparator that decides nothing
before the clock falls is given the length of the high half, a lower bound, and counts as a wrong decision.

The held output dh must still show each of those decisions just before the next clock rise, after the reset
half has returned dp and dn to zero (high for dp, low for dn). Each edge where it does not counts in held_wrong.

The offset is the spread of the instances' trip points. With the kit's mismatch on, the trip points of a sample
must differ by more than SAME, or the run is not a mismatch sample and fails.
"""

import os
import sys

import numpy as np

from waveforms import BadInput, read

NEEDED = ["time", "v(clk)", "v(dp)", "v(dn)", "v(dh)", "v(vdd)"]
EDGES = {3: "v(dn)", 4: "v(dp)"}          # clock rise number: the output that must win
SAME = 0.1                                # mV, three bisection steps
AHEAD = 50e-12                            # s, dh is read this long before the next clock rise
LEAST_INSTANCES = 8


def crossings(time, signal, level, rising=True):
    """Instants where signal crosses level upwards (or downwards), by linear interpolation."""
    sign = 1 if rising else -1
    above = sign * (signal - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


def decisions(data):
    time = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    if half < 0.5:
        raise BadInput(f"the supply reads {2 * half:.3f} V")
    rises = crossings(time, data["v(clk)"], half)
    falls = crossings(time, data["v(clk)"], half, rising=False)
    results = {}
    for number, wanted in EDGES.items():
        if len(rises) < number:
            raise BadInput(f"the clock rises {len(rises)} times, fewer than {number}")
        start = rises[number - 1]
        later = falls[falls > start]
        stop = later[0] if len(later) else time[-1]
        first = {}
        for name in ("v(dp)", "v(dn)"):
            edges = crossings(time, data[name], half)
            edges = edges[(edges > start) & (edges < stop)]
            if len(edges):
                first[name] = edges[0]
        if not first:
            print(f"no output rises within the high half after clock rise {number}; its length stands as the delay")
            results[number] = ((stop - start) * 1e9, False)
            continue
        winner = min(first, key=first.get)
        results[number] = ((first[winner] - start) * 1e9, winner == wanted)
    return results


def held_wrong(data):
    """Edges of EDGES after which dh does not show the wanted decision just before the next clock rise."""
    time = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    rises = crossings(time, data["v(clk)"], half)
    wrong = 0
    for number, wanted in EDGES.items():
        if len(rises) <= number:
            raise BadInput(f"the clock rises {len(rises)} times, so dh after rise {number} cannot be read")
        level = np.interp(rises[number] - AHEAD, time, data["v(dh)"])
        wrong += (level > half) != (wanted == "v(dp)")
    return int(wrong)


def read_trips(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["instance", "trip_mv"]:
        raise BadInput(f"{path} does not start with the header 'instance trip_mv'")
    try:
        trips = np.array([float(fields[1]) for fields in lines[1:] if len(fields) == 2])
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    if len(trips) != len(lines) - 1 or len(trips) < LEAST_INSTANCES or not np.all(np.isfinite(trips)):
        raise BadInput(f"{path} needs at least {LEAST_INSTANCES} well-formed rows")
    return trips


def figures_offset(trips):
    values = {"offset_mean_mv": float(np.mean(trips))}
    if np.ptp(trips) > SAME:
        values["offset_sigma_mv"] = float(np.std(trips, ddof=1))
        values["offset_worst_mv"] = float(np.max(np.abs(trips)))
    return values


def figures(data):
    results = decisions(data)
    return {
        "decision_neg_ns": results[3][0],
        "decision_pos_ns": results[4][0],
        "decision_ns": max(delay for delay, _ in results.values()),
        "decision_wrong": sum(not right for _, right in results.values()),
        "held_wrong": held_wrong(data),
    }


def read_kind(path):
    try:
        with open(path) as stream:
            kind = stream.read().split()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if kind not in (["corner"], ["sample"]):
        raise BadInput(f"{path} names no run kind (corner or sample)")
    return kind[0]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if read_kind(os.path.join(folder, "kind.txt")) == "corner":
            values = figures(read(os.path.join(folder, "decision.txt"), NEEDED))
        else:
            values = figures_offset(read_trips(os.path.join(folder, "offsets.txt")))
            if "offset_sigma_mv" not in values:
                raise BadInput("every instance of a mismatch sample trips at the same input")
    except BadInput as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
