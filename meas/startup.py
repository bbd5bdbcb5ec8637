# ------------------------------------------------------------------
# startup.py   Start-up settling time from the startup bench
# ------------------------------------------------------------------
"""Reads startup.txt that benches/startup.sp writes, and prints settle_us.

Each conversion is sampled once, just before its residue write ends (the falling edge of wr1_0 or wr1_1). A
line has settled from the first sample after which every later sample stays within its band of the final
value, the mean of the last FINAL samples. The figure is the latest of these over all lines, from the release
of rst_n. A run too short to show a settled tail of at least TAIL samples prints no figure.
"""

import os
import sys

import numpy as np

from waveforms import BadInput, read

BEFORE_EDGE = 50e-12
FINAL = 3
TAIL = 6
BIAS_BAND = 2e-3               # bias and CMFB control lines, V
COMMON_BAND = 5e-3             # conveyor output common mode at the end of the write, V

WRITES = ["v(wr1_0)", "v(wr1_1)"]
OUTPUTS = ["v(xdut.z_p)", "v(xdut.z_n)"]
BIAS = ["v(xdut.ctln)", "v(xdut.ctlp)", "v(vbn)", "v(vbp)", "v(vrgn)", "v(vrgp)", "v(vcnm)", "v(vcpm)",
        "v(vcmn)", "v(vcmp)", "v(xdut.xconveyor.gnp)", "v(xdut.xconveyor.gpp)",
        "v(xdut.xconveyor.gnn)", "v(xdut.xconveyor.gpn)"]
NEEDED = ["time", "v(rst_n)", *WRITES, *OUTPUTS, *BIAS]


def falling(time, signal, level):
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


def settled_from(instants, samples, band):
    """The first instant after which every sample lies within band of the mean of the last FINAL samples."""
    final = np.mean(samples[-FINAL:])
    outside = np.nonzero(np.abs(samples - final) > band)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if len(samples) - first < TAIL:
        return None
    return instants[first]


def settle_us(data):
    time = data["time"]
    vdd = float(np.max(data["v(rst_n)"]))
    if vdd < 0.5:
        raise BadInput("rst_n never rises")
    release = falling(time, -data["v(rst_n)"], -vdd / 2)
    if len(release) != 1:
        raise BadInput(f"rst_n rises {len(release)} times, not once")
    instants = np.sort(np.concatenate([falling(time, data[name], vdd / 2) for name in WRITES])) - BEFORE_EDGE
    instants = instants[instants > release[0]]
    if len(instants) < FINAL + TAIL:
        raise BadInput(f"only {len(instants)} residue writes after the release")
    lines = {name: (np.interp(instants, time, data[name]), BIAS_BAND) for name in BIAS}
    common = (np.interp(instants, time, data[OUTPUTS[0]]) + np.interp(instants, time, data[OUTPUTS[1]])) / 2
    lines["output common mode"] = (common, COMMON_BAND)
    found = {name: settled_from(instants, samples, band) for name, (samples, band) in lines.items()}
    if unsettled := [name for name, at in found.items() if at is None]:
        raise BadInput(f"not settled by the end of the run: {', '.join(unsettled)}")
    latest = max(found, key=found.get)
    return (found[latest] - release[0]) * 1e6, latest


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value, latest = settle_us(read(os.path.join(folder, "startup.txt"), NEEDED))
    except BadInput as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 2
    print(f"last to settle: {latest}")
    print(f"settle_us = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
