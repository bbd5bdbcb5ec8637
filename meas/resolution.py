# ------------------------------------------------------------------
# resolution.py   Channel run against its reference run
# ------------------------------------------------------------------
"""Compares the node voltage of a channel run with that of a reference run of the same deck.

Usage: resolution.py RUN_FOLDER REFERENCE_FOLDER. Both hold channel.txt. The node is read just before each
bit edge (P1 to P9 rises) of every conversion found in both runs, and the difference is given in node LSB
of the reference. Once a near tie has gone the other way the two runs follow different codes, so the node
is compared only over the conversions before the first code that differs.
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
    pairs = []
    for mine in records:
        match = [other for other in references if abs(other["sample"] - mine["sample"]) < period / 2]
        if match:
            pairs.append((mine, match[0]))
    if not pairs:
        raise BadInput("the runs share no conversion")
    differing = [number for number, (mine, other) in enumerate(pairs) if mine["code"] != other["code"]]
    first = differing[0] if differing else len(pairs)

    errors = []
    for mine, other in pairs[:first]:
        _, node_lsb, _ = settling(reference, other)
        if len(mine["edges"]) != len(other["edges"]):
            raise BadInput(f"the runs disagree on the bit edges of the conversion at {mine['sample']:.4g} s")
        for edge, edge_reference in zip(mine["edges"], other["edges"]):
            here = at(run["time"], run["node"], edge - BEFORE_EDGE)
            there = at(reference["time"], reference["node"], edge_reference - BEFORE_EDGE)
            errors.append((here - there) / node_lsb)
    if not errors:
        raise BadInput("the first conversion already differs, so no node can be compared")
    errors = np.abs(np.array(errors))
    return {
        "conversions": len(pairs),
        "conversions_compared": first,
        "edges": len(errors),
        "node_error_lsb_max": float(np.max(errors)),
        "node_error_lsb_rms": float(np.sqrt(np.mean(np.square(errors)))),
        "edges_over_tenth": int(np.sum(errors > TENTH)),
        "code_differences": len(differing),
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
