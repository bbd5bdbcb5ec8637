# ------------------------------------------------------------------
# loopgain.py   Phase margins from the cmfb_loop bench
# ------------------------------------------------------------------
"""Reads loopgain.txt that benches/cmfb_loop.sp writes and prints the margins of its three loops.

The common-mode loop comes from Middlebrook's voltage and current returns, T = (Tv Ti - 1) / (Tv + Ti + 2). A
mirror's regulation loop comes from its input node's response H to its level, L = H / (1 - H). Each margin is
180 degrees plus the continuous phase of the loop gain where its magnitude first falls through 1.
"""

import os
import sys

import numpy as np

from waveforms import BadInput

COLUMNS = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im", "hp_re", "hp_im", "hn_re", "hn_im"]


def read_table(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            table = np.array([line.split() for line in stream if line.strip()], dtype=float)
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    if names != COLUMNS or table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise BadInput(f"{path} does not hold the columns {' '.join(COLUMNS)}")
    if len(table) < 20 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BadInput(f"{path} has too few points, a value that is not finite, or unsorted frequency")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def margin(frequency, loop):
    """(phase margin in degrees, crossover in Hz) of a loop gain with its DC value above 1."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise BadInput("a loop gain starts at or below 1")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise BadInput("a loop gain never falls through 1")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    ratio = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = np.exp(np.log(frequency[index - 1]) + ratio * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    at = phase[index - 1] + ratio * (phase[index] - phase[index - 1])
    return 180 + at, crossing


def figures_of(data):
    frequency = data["frequency"]
    tv = data["tv_re"] + 1j * data["tv_im"]
    ti = data["ti_re"] + 1j * data["ti_im"]
    common = (tv * ti - 1) / (tv + ti + 2)
    figures = []
    pm, crossing = margin(frequency, common)
    figures += [("loop_dc_db", 20 * np.log10(abs(common[0]))), ("ugf_mhz", crossing / 1e6), ("phase_margin_deg", pm)]
    for side in ["p", "n"]:
        response = data[f"h{side}_re"] + 1j * data[f"h{side}_im"]
        pm, crossing = margin(frequency, response / (1 - response))
        figures += [(f"mirror_{side}_ugf_mhz", crossing / 1e6), (f"mirror_{side}_pm_deg", pm)]
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = figures_of(read_table(os.path.join(folder, "loopgain.txt")))
    except BadInput as error:
        print(f"loopgain.py: {error}", file=sys.stderr)
        return 2
    found = dict(figures)
    figures.append(("mirror_pm_deg", min(found["mirror_p_pm_deg"], found["mirror_n_pm_deg"])))
    figures.append(("mirror_ugf_mhz", min(found["mirror_p_ugf_mhz"], found["mirror_n_ugf_mhz"])))
    for name, value in figures:
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
