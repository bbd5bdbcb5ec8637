# ------------------------------------------------------------------
# waveforms.py   Reader of ngspice wrdata tables for bench scripts
# ------------------------------------------------------------------

import numpy as np


class BadInput(Exception):
    pass


def read(path, needed):
    """{column: values} of a table that wrdata wrote with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if missing := [name for name in needed if name not in names]:
        raise BadInput(f"{path} lacks the columns {', '.join(missing)}")
    if len(rows) < 100 or any(len(row) != len(names) for row in rows):
        raise BadInput(f"{path} has too few rows or a row of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    time = table[:, names.index("time")]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) < -1e-12):
        raise BadInput(f"{path} holds a value that is not finite, or time that runs backwards")
    # Points closer than the printed digits of time collapse onto one.
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {name: table[keep, names.index(name)] for name in needed}
