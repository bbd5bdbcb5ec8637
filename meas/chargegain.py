# ------------------------------------------------------------------
# chargegain.py   Charge gain and conveyor figures from chargegain
# ------------------------------------------------------------------
"""Reads what benches/chargegain.sp leaves in its run folder and prints its figures.

run.log holds one chargegain_raw line a trim code: the code, the charges q1 to q4 put on the node, the charges
r2 to r5 and r4c read back, the supply current and the branch current. A common-mode charge q4 comes
first, then +q and -q, so with r2 as the offset read
    gain      = (r3 - r2) / (q2 - q1)
    carryover = (r4 + 2 r3 - 3 r2) / (r3 - r2)
    cm_gain   = (r5 - r4c) / q4
chargegain_node.txt and chargegain_devices.txt hold the node voltages and the Vds and Vdsat of the conveyor's
saturated devices at code 7.
"""

import math
import os
import sys

import numpy as np

from waveforms import BadInput, read

CODES = 8
PERIOD = 62.4996e-9
WRITE = 10.4166e-9
TRANSFERS = [234.3735e-9, 296.8731e-9]     # P9 rise of conversions 2 and 3
LEAK_FIT = 1.5e-9                          # end of the write used for the droop


def raw_lines(text):
    """{code: [q1, q2, q3, q4, r2, r3, r4, r5, r4c, supply, branch]} from the chargegain_raw lines."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "chargegain_raw":
            continue
        if len(words) != 13:
            raise BadInput(f"a chargegain_raw line has {len(words) - 1} fields, not 12: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BadInput(f"a chargegain_raw line holds a value that is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"a chargegain_raw line holds a value that is not finite: {line.strip()}")
        table[int(values[0])] = values[1:]
    if sorted(table) != list(range(CODES)):
        raise BadInput(f"chargegain_raw lines for codes {sorted(table)}, not 0 to {CODES - 1}")
    return table


def code_figures(raw):
    q1, q2, q3, q4, r2, r3, r4, r5, r4c, supply, branch = raw
    if abs(q2 - q1) < 1e-18 or abs(r3 - r2) < 1e-18 or abs(q4) < 1e-18:
        raise BadInput("a residue or its read-back is zero, so the bench did not run as meant")
    return {
        "gain": (r3 - r2) / (q2 - q1),
        "carryover": (r4 + 2 * r3 - 3 * r2) / (r3 - r2),
        "cm_gain": (r5 - r4c) / q4,
        "supply": -supply,
        "branch": branch,
    }


def best_code(gains):
    """The code whose gain is nearest -1; the lower code on a tie."""
    return min(range(len(gains)), key=lambda code: (abs(gains[code] + 1), code))


def vds_margin(devices):
    """Least |Vds| - |Vdsat| over every device pair in the transfer windows, in V."""
    time = devices.pop("time")
    inside = np.zeros(len(time), dtype=bool)
    for start in TRANSFERS:
        inside |= (time >= start) & (time <= start + WRITE)
    if not inside.any():
        raise BadInput("the device table does not cover the transfers")
    names = [name for name in devices if name.endswith("[vds]")]
    if not names:
        raise BadInput("the device table holds no Vds columns")
    least = math.inf
    for name in names:
        partner = name[:-len("[vds]")] + "[vdsat]"
        if partner not in devices:
            raise BadInput(f"the device table lacks {partner}")
        margin = np.abs(devices[name][inside]) - np.abs(devices[partner][inside])
        least = min(least, float(np.min(margin)))
    return least


def input_conductance(node, charge):
    """Effective input conductance of one input device, in S, from the decay of the first transfer."""
    time = node["time"]
    diff = node["v(node_p)"] - node["v(node_n)"]
    start = TRANSFERS[0]
    before = float(np.interp(start - 0.1e-9, time, diff))
    if abs(before) < 1e-4:
        raise BadInput("the node holds no residue before the first transfer")
    window = (time > start) & (time < start + WRITE)
    level = diff[window] / before
    fit = (level < 0.7) & (level > 0.1)
    if np.count_nonzero(fit) < 4:
        raise BadInput("the node does not decay through 70 % to 10 % during the first transfer")
    slope = np.polyfit(time[window][fit], np.log(level[fit]), 1)[0]
    if slope >= 0:
        raise BadInput("the node residue grows during the first transfer")
    side = charge / (before / 2)
    return side * -slope / 2


def falling(time, signal):
    """Instant of the first fall through half of the signal's top at the end of the first write."""
    level = np.max(signal) / 2
    window = np.nonzero((time > TRANSFERS[0] + WRITE - 2e-9) & (time < TRANSFERS[0] + WRITE + 2e-9))[0]
    above = signal[window] > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(edges):
        raise BadInput("a switch gate does not fall at the end of the first write")
    index = window[edges[0]]
    return time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


def leak(node):
    """Share of the written output that the output conductance takes over a write, from the end droop."""
    time = node["time"]
    end = TRANSFERS[0] + WRITE - 0.1e-9
    fit = (time > end - LEAK_FIT) & (time < end)
    if np.count_nonzero(fit) < 4:
        raise BadInput("too few points at the end of the first write")
    diff = node["v(xdut.z_p)"][fit] - node["v(xdut.z_n)"][fit]
    level = float(np.mean(diff))
    if abs(level) < 1e-4:
        raise BadInput("the outputs hold no residue at the end of the first write")
    slope = np.polyfit(time[fit], diff, 1)[0]
    return -slope / level * WRITE


def figures_of(folder):
    try:
        with open(os.path.join(folder, "run.log")) as stream:
            table = raw_lines(stream.read())
        with open(os.path.join(folder, "chargegain_devices.txt")) as stream:
            columns = stream.readline().split()
    except OSError as error:
        raise BadInput(f"cannot read the bench's output: {error}") from None
    codes = [code_figures(table[code]) for code in range(CODES)]
    gains = [figure["gain"] for figure in codes]
    best = best_code(gains)
    middle = (gains[3] + gains[4]) / 2
    node = read(os.path.join(folder, "chargegain_node.txt"),
                ["time", "v(node_p)", "v(node_n)", "v(xdut.z_p)", "v(xdut.z_n)", "v(xdut.xconveyor.cin_g)",
                 "v(xdut.xresmem.a1_0_wrg)"])
    devices = read(os.path.join(folder, "chargegain_devices.txt"), columns)

    figures = [(f"gain_code{code}", f"{gain:.5f}") for code, gain in enumerate(gains)]
    figures += [
        ("gain_best", f"{gains[best]:.5f}"),
        ("best_code", f"{best}"),
        ("gain_untrimmed", f"{middle:.5f}"),
        ("step_pct", f"{100 * (gains[7] - gains[0]) / 7 / middle:.3f}"),
        ("carryover_pct", f"{100 * abs(codes[best]['carryover']):.3f}"),
        ("cm_gain", f"{abs(codes[best]['cm_gain']):.4f}"),
        ("leak_pct", f"{100 * leak(node):.3f}"),
        ("supply_ua", f"{1e6 * np.mean([figure['supply'] for figure in codes]):.2f}"),
        ("branch_ua", f"{1e6 * np.mean([figure['branch'] for figure in codes]):.3f}"),
        ("vds_margin_mv", f"{1000 * vds_margin(devices):.1f}"),
        ("gin_us", f"{1e6 * input_conductance(node, table[7][1] - table[7][0]):.1f}"),
        ("order_ps", f"{1e12 * (falling(node['time'], node['v(xdut.xconveyor.cin_g)']) - falling(node['time'], node['v(xdut.xresmem.a1_0_wrg)'])):.1f}"),
    ]
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = figures_of(folder)
    except BadInput as error:
        print(f"chargegain.py: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
