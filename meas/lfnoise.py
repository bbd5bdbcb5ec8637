# ------------------------------------------------------------------
# lfnoise.py   Loop-filter noise estimate from the lfnoise bench
# ------------------------------------------------------------------
"""Reads lfnoise.txt and the lfnoise_kt line of run.log that benches/lfnoise.sp leaves, and prints the estimate.

The residue on a1 is the charge that the outputs gather while they float, from the P8 fall to the P11 rise, so
the plate-difference density is weighted by 4 sin^2(pi f T) for that time. The charge goes through the loop
filter -z^-1 + z^-2; the write kT/C of a1 and a2 is independent on each and goes through it flat. A charge q on
each side of the node equals an input of 2 q / C_bf.
"""

import math
import os
import sys

import numpy as np

from waveforms import BadInput

UNIT = 2.645e-15              # 1 um MIM unit at tt
RESIDUE = 20 * UNIT           # one floating pair
SAMPLER = 288 * UNIT          # C_bf, four memory cells a side
OUTPUT = 40e-15               # output parasitic a side, estimate
FLOAT = 2.5 * 5.20833e-9      # P8 fall to P11 rise
FS = 16e6
BAND = (2.0e6, 3.3333e6)


def shaped_share():
    """Share of a white per-conversion charge that -z^-1 + z^-2 puts in band."""
    low, high = BAND
    return (2 / FS) * (2 * (high - low) - (FS / math.pi) * (math.sin(2 * math.pi * high / FS)
                                                            - math.sin(2 * math.pi * low / FS)))


def flat_share():
    low, high = BAND
    return (2 / FS) * (high - low) * 2


def read_spectrum(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            table = np.array([line.split() for line in stream if line.strip()], dtype=float)
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    if names[:1] != ["frequency"] or len(names) != 2 or table.ndim != 2 or table.shape[1] != 2:
        raise BadInput(f"{path} is not a two-column table of frequency and density")
    if len(table) < 50 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BadInput(f"{path} has too few points, a value that is not finite, or unsorted frequency")
    if np.any(table[:, 1] < 0):
        raise BadInput(f"{path} holds a negative power density")
    return table[:, 0], table[:, 1]


def read_kt(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    values = [line.split()[1:] for line in text.splitlines() if line.startswith("lfnoise_kt")]
    if len(values) != 1 or len(values[0]) != 1:
        raise BadInput("run.log holds no single lfnoise_kt line")
    try:
        kt = float(values[0][0])
    except ValueError:
        raise BadInput("the lfnoise_kt value is not a number") from None
    if not 3e-21 < kt < 6e-21:
        raise BadInput(f"kT of {kt:.3g} J lies outside 0 to 150 C")
    return kt


def estimate(frequency, density, kt):
    # The weight swings faster than the sweep's points above about 100 MHz,
    # so each interval takes the exact integral of the weight.
    weight = 2 * frequency - np.sin(2 * np.pi * frequency * FLOAT) / (np.pi * FLOAT)
    variance = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(weight)))
    conveyor = RESIDUE * math.sqrt(variance)
    reset = RESIDUE * math.sqrt(2 * kt / OUTPUT) * (OUTPUT / 2) / (OUTPUT / 2 + 2 * RESIDUE)
    write = math.sqrt(kt * RESIDUE)
    refer = 2 / SAMPLER
    volts = {
        "conveyor_uv": refer * conveyor * math.sqrt(shaped_share()),
        "reset_uv": refer * reset * math.sqrt(shaped_share()),
        "write_uv": refer * write * math.sqrt(flat_share()),
    }
    volts = {name: 1e6 * value for name, value in volts.items()}
    volts["inband_uv"] = math.sqrt(sum(value ** 2 for value in volts.values()))
    volts["density_nv_1mhz"] = 1e9 * math.sqrt(float(np.interp(1e6, frequency, density)))
    return volts


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, density = read_spectrum(os.path.join(folder, "lfnoise.txt"))
        figures = estimate(frequency, density, read_kt(os.path.join(folder, "run.log")))
    except BadInput as error:
        print(f"lfnoise.py: {error}", file=sys.stderr)
        return 2
    for name in ["conveyor_uv", "reset_uv", "write_uv", "density_nv_1mhz", "inband_uv"]:
        print(f"{name} = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
