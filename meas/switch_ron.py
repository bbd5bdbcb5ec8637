# ------------------------------------------------------------------
# switch_ron.py   Worst on-resistance of the switches near vcm
# ------------------------------------------------------------------
"""Reads drops.txt that benches/switch_ron.sp writes and prints the worst on-resistance of each switch kind.

The first line gives the test current, the second the column names, and each further row the swept level and
the voltage across each closed switch while it carries that current. The sweep must reach both ends of the span
in SPAN. A drop that is not positive means the current did not flow through the switch, and the run fails.
"""

import math
import os
import sys

from waveforms import BadInput

COLUMNS = ["level_v", "write_v", "read_v", "cdac_v", "reset_v"]
SPAN = (0.45, 1.35)
REACH = 0.01
FIGURES = {"ron_memcell_kohm": ["write_v", "read_v"], "ron_cdac_kohm": ["cdac_v"], "ron_reset_kohm": ["reset_v"]}


def read(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or len(lines[0]) != 2 or lines[0][0] != "current_a" or lines[1] != COLUMNS:
        raise BadInput(f"{path} does not start with the test current and the header {' '.join(COLUMNS)}")
    try:
        current = float(lines[0][1])
        rows = [dict(zip(COLUMNS, map(float, fields))) for fields in lines[2:] if len(fields) == len(COLUMNS)]
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    if len(rows) != len(lines) - 2:
        raise BadInput(f"{path} has a row of the wrong length")
    if not current > 0:
        raise BadInput(f"the test current reads {current} A")
    return current, rows


def figures(current, rows):
    levels = [row["level_v"] for row in rows]
    if min(levels) > SPAN[0] + REACH or max(levels) < SPAN[1] - REACH:
        raise BadInput(f"the sweep spans {min(levels):.3f} to {max(levels):.3f} V, not {SPAN[0]} to {SPAN[1]} V")
    for row in rows:
        for name in COLUMNS[1:]:
            if not math.isfinite(row[name]) or row[name] <= 0:
                raise BadInput(f"{name} reads {row[name]} at {row['level_v']:.3f} V")
    worst = {}
    for figure, names in FIGURES.items():
        worst[figure] = max(row[name] for row in rows for name in names) / current / 1e3
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        current, rows = read(os.path.join(folder, "drops.txt"))
        values = figures(current, rows)
    except BadInput as error:
        print(f"switch_ron.py: {error}", file=sys.stderr)
        return 2
    print(f"{'level_v':>8} " + " ".join(f"{name[:-2] + '_kohm':>12}" for name in COLUMNS[1:]))
    for row in rows:
        print(f"{row['level_v']:>8.3f} " + " ".join(f"{row[name] / current / 1e3:>12.3f}" for name in COLUMNS[1:]))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
