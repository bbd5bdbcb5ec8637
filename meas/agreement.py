# ------------------------------------------------------------------
# agreement.py   Transistor codes against the model's codes
# ------------------------------------------------------------------
"""Two steps around the model's replay run.

'inputs FOLDER' reads channel.txt that benches/agreement.sp writes, and writes inputs.txt (each channel's
source at every conversion's sample instant, the model's input), transistor.txt (the code of every valid
conversion) and replay.txt (the station's delay and trim arguments).

'compare FOLDER' reads transistor.txt and model_codes.txt, and prints the rms code difference over the
first COMPARED valid conversions.
"""

import os
import sys

import numpy as np

from channel import LATENCY, crossings, at, nearest
from waveforms import BadInput, read

CHANNELS = 4
COMPARED = 8
CODES = [f"v(code{bit})" for bit in range(8)]
WRITES = ["v(xdut.wr0)", "v(xdut.wr1)", "v(xdut.wr2)"]
IDEALS = [f"v(ideal{channel})" for channel in range(CHANNELS)]
DELAYS = [(f"v(dsel{channel}_0)", f"v(dsel{channel}_1)") for channel in range(CHANNELS)]
TRIMS = ["v(trim0)", "v(trim1)", "v(trim2)"]
NEEDED = ["time", *CODES, "v(valid)", "v(clk)", *WRITES, *IDEALS,
          *[name for pair in DELAYS for name in pair], *TRIMS]


# ------------------------------------------------------------------
# Inputs for the model
# ------------------------------------------------------------------

def transistor_run(data):
    """(sample instants, each channel's source at them, {conversion: code}, dsel digits, trim code)."""
    time, clk = data["time"], data["v(clk)"]
    level = float(np.max(clk)) / 2
    if level < 0.25:
        raise BadInput("the clock never rises")
    rises = crossings(time, clk, level, True)
    if len(rises) < 24:
        raise BadInput("fewer than two conversions of clock edges")
    period = float(np.median(np.diff(rises)))
    # In reset every cell tracks, so all three writes open together at the
    # first sample instant, which counts once.
    falls = np.sort(np.concatenate([crossings(time, data[name], level, False) for name in WRITES]))
    instants = falls[np.concatenate([[True], np.diff(falls) > period / 2])]
    if len(instants) < COMPARED + 4:
        raise BadInput(f"only {len(instants)} sample instants were found")
    sources = np.array([[at(time, data[name], instant) for name in IDEALS] for instant in instants])
    codes = {}
    for valid in crossings(time, data["v(valid)"], level, True):
        middle = valid + period / 2
        if middle >= time[-1]:
            continue
        own = nearest(instants, valid - LATENCY * period, period / 2)
        if own is None:
            raise BadInput(f"the valid pulse at {valid:.4g} s has no sample instant ten periods before it")
        conversion = int(np.argmin(np.abs(instants - own)))
        codes[conversion] = sum(int(at(time, data[name], middle) > level) << bit for bit, name in enumerate(CODES))
    delays = "".join(str(int(data[low][0] > level) + 2 * int(data[high][0] > level)) for low, high in DELAYS)
    trim = sum(int(data[name][0] > level) << bit for bit, name in enumerate(TRIMS))
    return instants, sources, codes, delays, trim


def write_inputs(folder, data):
    instants, sources, codes, delays, trim = transistor_run(data)
    if len(codes) < COMPARED:
        raise BadInput(f"the transistor run gave {len(codes)} valid codes, fewer than {COMPARED}")
    with open(os.path.join(folder, "inputs.txt"), "w") as stream:
        stream.write("ch0 ch1 ch2 ch3\n")
        for row in sources:
            stream.write(" ".join(f"{value:.9f}" for value in row) + "\n")
    with open(os.path.join(folder, "transistor.txt"), "w") as stream:
        stream.write("conversion code\n")
        for conversion in sorted(codes):
            stream.write(f"{conversion} {codes[conversion]}\n")
    with open(os.path.join(folder, "replay.txt"), "w") as stream:
        stream.write(f"+dsel={delays} +trim={trim}\n")


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def read_codes(path, header):
    """{conversion: [fields after the conversion number]} of a table with the given header."""
    try:
        with open(path) as stream:
            if stream.readline().split() != header:
                raise BadInput(f"{path} does not start with the header '{' '.join(header)}'")
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    try:
        table = {int(row[0]): [int(field) for field in row[1:]] for row in rows if len(row) == len(header)}
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a whole number") from None
    if len(table) != len(rows):
        raise BadInput(f"{path} has a row of the wrong length or a repeated conversion")
    return table


def difference(transistor, model):
    """(rms difference in LSB, compared conversions, differences) over the first COMPARED valid codes."""
    compared = sorted(transistor)[:COMPARED]
    if len(compared) < COMPARED:
        raise BadInput(f"only {len(compared)} transistor codes to compare")
    missing = [conversion for conversion in compared if conversion not in model]
    if missing:
        raise BadInput(f"the model gave no code for conversions {missing}")
    if any(not model[conversion][1] for conversion in compared):
        raise BadInput("the model's code is not yet valid at a compared conversion")
    diffs = np.array([model[conversion][0] - transistor[conversion][0] for conversion in compared], dtype=float)
    return float(np.sqrt(np.mean(diffs ** 2))), compared, diffs


def main(argv):
    if len(argv) < 2 or argv[1] not in ("inputs", "compare"):
        print("usage: agreement.py inputs|compare [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "inputs":
            write_inputs(folder, read(os.path.join(folder, "channel.txt"), NEEDED))
            return 0
        transistor = read_codes(os.path.join(folder, "transistor.txt"), ["conversion", "code"])
        model = read_codes(os.path.join(folder, "model_codes.txt"), ["conversion", "code", "valid"])
        rms, compared, diffs = difference(transistor, model)
    except BadInput as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 2
    print(f"{'conversion':>10} {'transistor':>10} {'model':>6} {'diff':>5}")
    for conversion, diff in zip(compared, diffs):
        print(f"{conversion:>10} {transistor[conversion][0]:>10} {model[conversion][0]:>6} {int(diff):>5}")
    print(f"code_diff_lsb_rms = {rms:.4f}")
    print(f"code_diff_lsb_max = {np.max(np.abs(diffs)):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
