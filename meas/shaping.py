# ------------------------------------------------------------------
# shaping.py   Residue weights of the error-feedback loop
# ------------------------------------------------------------------
"""Reads shaping.txt that benches/shaping.sp writes, and fits the loop's residue weights.

The node charge just before P1 of conversion n is regressed on the quantization errors of conversions n-1
and n-2, with an offset. A quantization error is the code's charge minus the node's, that is minus the
charge left on the node just before P9, so the weights are the charge gains of the two residue paths, -1
and +1 for NTF = 1 - z^-1 + z^-2. Each charge is the node voltage times the node capacitance of its
instant. The MSB capacitor C7, precharged to the reference and connected in P1, gives
C0/C7 = (v1 + s Vref) / (v0 - v1), with s = +1 when the MSB decision is 1, and the whole CDAC (twice
C7) is on the node by P9. Charges are in units of C7 times one volt.
"""

import os
import sys

import numpy as np

from channel import BEFORE_EDGE, CONVERSION, PERIODS, at, conversions
from waveforms import BadInput, read

NEEDED = [*CONVERSION, "reference"]
CDAC_OVER_MSB = 2.0            # 128 units against the MSB's 64
LSB_WEIGHT = 64                # node LSB charge is C7 Vref / 64
LEAST_ROWS = 6


def node_charges(data, records):
    """(charge before P1, quantization error charge) per conversion, C0 / C7, its spread and Vref."""
    time, node = data["time"], data["node"]
    ratios, starts, residues = [], [], []
    for record in records:
        edges = record["edges"]
        if len(edges) != 9:
            raise BadInput(f"conversion at {record['sample']:.4g} s has {len(edges)} bit edges, not 9")
        v0, v1, v8 = (at(time, node, edges[k] - BEFORE_EDGE) for k in (0, 1, 8))
        reference = at(time, data["reference"], edges[0])
        sign = 1.0 if record["code"] >= 128 else -1.0
        if (v0 - v1) * sign <= 0:
            raise BadInput(f"the MSB moved the node against its decision at {record['sample']:.4g} s")
        ratios.append((v1 + sign * reference) / (v0 - v1))
        starts.append(v0)
        residues.append(v8)
    ratio = float(np.mean(ratios))
    if ratio <= 0:
        raise BadInput("the node capacitance before P1 comes out negative")
    charges = ratio * np.array(starts)
    errors = -(ratio + CDAC_OVER_MSB) * np.array(residues)
    return charges, errors, ratio, float(np.std(ratios)), float(np.mean(data["reference"]))


def fit(charges, errors):
    """Weights of e(n-1) and e(n-2) in Q(n), the offset, and the rms of what the fit leaves."""
    rows = np.array([[errors[n - 1], errors[n - 2], 1.0] for n in range(2, len(charges))])
    if len(rows) < LEAST_ROWS:
        raise BadInput(f"only {len(rows)} conversions to fit, at least {LEAST_ROWS} are needed")
    target = np.array(charges[2:])
    weights, *_ = np.linalg.lstsq(rows, target, rcond=None)
    if np.linalg.matrix_rank(rows) < 3:
        raise BadInput("the errors do not vary, so their weights cannot be told apart")
    left = target - rows @ weights
    return weights[0], weights[1], weights[2], float(np.sqrt(np.mean(np.square(left))))


def figures(data):
    records, period, _ = conversions(data)
    consecutive = all(abs(b["sample"] - a["sample"] - PERIODS * period) < period / 2 for a, b in zip(records, records[1:]))
    if not consecutive:
        raise BadInput("valid codes are not from consecutive conversions")
    charges, errors, ratio, spread, reference = node_charges(data, records)
    z1, z2, offset, left = fit(charges, errors)
    lsb = reference / LSB_WEIGHT
    return {
        "z1": z1,
        "z2": z2,
        "offset_lsb": offset / lsb,
        "fit_left_lsb_rms": left / lsb,
        "error_lsb_rms": float(np.sqrt(np.mean(np.square(errors)))) / lsb,
        "node_c0_over_c7": ratio,
        "node_c0_spread": spread,
        "conversions": len(records),
    }, records, charges / lsb, errors / lsb


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values, records, charges, errors = figures(read(os.path.join(folder, "shaping.txt"), NEEDED))
    except BadInput as error:
        print(f"shaping.py: {error}", file=sys.stderr)
        return 2
    print(f"{'conversion':>10} {'sample_ns':>10} {'code':>5} {'node_lsb':>10} {'error_lsb':>10}")
    for number, (record, charge, error) in enumerate(zip(records, charges, errors)):
        print(f"{number:>10} {record['sample'] * 1e9:>10.3f} {record['code']:>5} {charge:>10.4f} {error:>10.4f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
