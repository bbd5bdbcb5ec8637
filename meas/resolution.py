# ------------------------------------------------------------------
# resolution.py   Channel run against its reference run
# ------------------------------------------------------------------
"""Compares the node voltage of a channel run with that of a reference run of the same deck.

Usage: resolution.py RUN_FOLDER REFERENCE_FOLDER. Both hold channel.txt. The node is read just before each
bit edge (P1 to P9 rises) of every conversion found in both runs, and the difference is given in node LSB
of the reference.
"""

import os
import sys

import numpy as np

from channel import BEFORE_EDGE, CONVERSION, at, conversions, settling
from waveforms import BadInput, read

TENTH = 0.1


def compare(run, reference):
    records, period, _ = conversions(run)
    references, _, _ = conversions(reference)
    errors, codes = [], 0
    for mine in records:
        match = [other for other in references if abs(other["sample"] - mine["sample"]) < period / 2]
        if not match:
            continue
        other = match[0]
        _, node_lsb, _ = settling(reference, other)
        if len(mine["edges"]) != len(other["edges"]):
            raise BadInput(f"the runs disagree on the bit edges of the conversion at {mine['sample']:.4g} s")
        for edge, edge_reference in zip(mine["edges"], other["edges"]):
            here = at(run["time"], run["node"], edge - BEFORE_EDGE)
            there = at(reference["time"], reference["node"], edge_reference - BEFORE_EDGE)
            errors.append((here - there) / node_lsb)
        codes += int(mine["code"] != other["code"])
    if not errors:
        raise BadInput("the runs share no conversion")
    errors = np.abs(np.array(errors))
    return {
        "edges": len(errors),
        "node_error_lsb_max": float(np.max(errors)),
        "node_error_lsb_rms": float(np.sqrt(np.mean(np.square(errors)))),
        "edges_over_tenth": int(np.sum(errors > TENTH)),
        "code_differences": codes,
    }


def main(argv):
    if len(argv) != 3:
        print("usage: resolution.py RUN_FOLDER REFERENCE_FOLDER", file=sys.stderr)
        return 2
    try:
        run, reference = (read(os.path.join(folder, "channel.txt"), CONVERSION) for folder in argv[1:])
        values = compare(run, reference)
    except BadInput as error:
        print(f"resolution.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
