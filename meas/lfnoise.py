# ------------------------------------------------------------------
# lfnoise.py   In-band loop-filter noise from the lfnoise spectra
# ------------------------------------------------------------------
"""Reads spectrum.txt (the a1 plate difference's noise density, V^2/Hz) and thermometer.txt that
benches/lfnoise.sp writes, and prints the loop filter's in-band noise referred to the converter input.

The residue integrates the conveyor's noise while z floats, FLOAT_S, so its variance is the density weighted
by 4 sin^2(pi f FLOAT_S). The per-conversion noise passes the loop filter -z^-1 + z^-2, whose in-band share
over BAND at FS is (2 / FS) times the integral of 2 - 2 cos(2 pi f / FS). The kT/C of the output reset
(RESIDUE_F against OUTPUT_F) and of each pair's write switch are added, the latter unshaped from both pairs. A
charge q on each side of a1 equals an input of 2 q / BF_F.
"""

import math
import os
import sys

import numpy as np

FLOAT_S = 2.5 / 192e6          # z floats from the P8 fall to the P11 rise
RESIDUE_F = 133e-15            # a1, each side: an 8.0 um square MIM at tt
OUTPUT_F = 397e-15             # conveyor output node with the two written pairs, their plates' and its wiring
BF_F = 792e-15                 # four memory cells a side
THERMOMETER_OHM = 500.0
FS = 16e6
BAND = (2.0e6, 3.3333e6)
DENSITY_AT = 1e6


class BadInput(Exception):
    pass


def weighted_variance(frequency, density, window_s):
    """Integral of density times 4 sin^2(pi f window_s), by the trapezoidal rule over the given points."""
    weighted = density * 4 * np.sin(np.pi * frequency * window_s) ** 2
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency)))


def shaped_share():
    low, high = BAND
    return (2 / FS) * (2 * (high - low) - (FS / math.pi) * (math.sin(2 * math.pi * high / FS)
                                                            - math.sin(2 * math.pi * low / FS)))


def flat_share():
    return (2 / FS) * (BAND[1] - BAND[0]) * 2


def figures(frequency, density, thermometer):
    kt = thermometer / 4 / THERMOMETER_OHM
    variance = weighted_variance(frequency, density, FLOAT_S)
    conveyor = 2 * (RESIDUE_F * math.sqrt(variance) / 2) / BF_F * math.sqrt(shaped_share())
    reset = 2 * math.sqrt(kt * RESIDUE_F ** 2 / OUTPUT_F / 2) / BF_F * math.sqrt(shaped_share())
    write = 2 * math.sqrt(kt * RESIDUE_F / 2) / BF_F * math.sqrt(flat_share())
    return {
        "conveyor_uv": 1e6 * conveyor,
        "reset_uv": 1e6 * reset,
        "write_uv": 1e6 * write,
        "density_nv_1mhz": 1e9 * math.sqrt(float(np.interp(DENSITY_AT, frequency, density))),
        "inband_uv": 1e6 * math.sqrt(conveyor ** 2 + reset ** 2 + write ** 2),
    }


def read_spectrum(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if names != ["frequency", "onoise_spectrum"]:
        raise BadInput(f"{path} does not hold the columns frequency and onoise_spectrum")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BadInput(f"{path} holds a row that is not two numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 100:
        raise BadInput(f"{path} holds too few rows or a row of the wrong length")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BadInput(f"{path} holds a value that is not finite, a negative density or frequencies out of order")
    if frequency[0] > DENSITY_AT or frequency[-1] < 10 / FLOAT_S:
        raise BadInput(f"{path} does not span {DENSITY_AT:g} Hz to {10 / FLOAT_S:.3g} Hz")
    return frequency, density


def read_thermometer(path):
    try:
        with open(path) as stream:
            fields = stream.read().split()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if len(fields) != 2 or fields[0] != "thermometer_v2hz":
        raise BadInput(f"{path} does not hold the line thermometer_v2hz VALUE")
    try:
        value = float(fields[1])
    except ValueError:
        raise BadInput(f"{path} holds a thermometer density that is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise BadInput(f"{path} holds a thermometer density that is not positive")
    return value


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, density = read_spectrum(os.path.join(folder, "spectrum.txt"))
        values = figures(frequency, density, read_thermometer(os.path.join(folder, "thermometer.txt")))
    except BadInput as error:
        print(f"lfnoise.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
