# ------------------------------------------------------------------
# chargegain.py   Charge gain, carry-over and headroom per trim code
# ------------------------------------------------------------------
"""Reads chargegain.txt that benches/chargegain.sp writes, one row a run, and prints the gain at each code run,
the best code, its carry-over, the least headroom and the mean supply current.

The residues of conversions 0 to 3 are 0, 0, +step and -step, put on the node as the charges qr0 to qr3 and
read back as rd2 to rd4. With G the charge gain and c the carry-over, rd3 - rd2 = G (qr2 - qr1) and
rd4 + 2 rd3 - rd2 = c (rd3 - rd2). A read offset o that is the same in every conversion (rd2 reads two zero
residues) cancels in the gain but enters the carry-over's sum as 2 o, offsets that differ from read to read
enter the gain as o3 - o2, and a difference between the gains of the a1 and a2 paths enters the carry-over too.
The read offset at the best code is therefore printed beside them. The best code is the one whose gain lies
nearest -1.

A run of fewer than eight codes is a bisection, and it stands only if the gains it found fall with the code
and bracket -1 at the pick: the pick's neighbour across -1 was run, or the pick is code 0 with a gain past -1,
or code 7 with a gain short of it.
"""

import os
import sys

COLUMNS = ["code", "rd2", "rd3", "rd4", "qr1", "qr2", "idd", "margin"]
CODES = 8


class BadInput(Exception):
    pass


def read_runs(path):
    """{code: {column: value}} from the table, margin None where the deck printed none."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise BadInput(f"{path} does not start with the header {' '.join(COLUMNS)}")
    runs = {}
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise BadInput(f"{path} has a row of {len(fields)} fields: {' '.join(fields)}")
        try:
            row = {name: float(value) for name, value in zip(COLUMNS[:-1], fields[:-1])}
            row["margin"] = None if fields[-1] == "none" else float(fields[-1])
        except ValueError:
            raise BadInput(f"{path} holds a value that is not a number: {' '.join(fields)}") from None
        code = int(row["code"])
        if code != row["code"] or not 0 <= code < CODES:
            raise BadInput(f"{path} names a code {fields[0]} outside 0 to {CODES - 1}")
        if code in runs:
            raise BadInput(f"{path} holds code {code} twice")
        runs[code] = row
    if not runs:
        raise BadInput(f"{path} holds no run")
    return runs


def gain(row):
    written = row["qr2"] - row["qr1"]
    if written == 0:
        raise BadInput(f"code {int(row['code'])} wrote no residue charge")
    return (row["rd3"] - row["rd2"]) / written


def carryover_pct(row):
    read = row["rd3"] - row["rd2"]
    if read == 0:
        raise BadInput(f"code {int(row['code'])} read no residue charge back")
    return 100 * abs((row["rd4"] + 2 * row["rd3"] - row["rd2"]) / read)


def pick(gains):
    """The code nearest -1, checked against the bracketing rule where not every code was run."""
    best = min(gains, key=lambda code: (abs(gains[code] + 1), code))
    if len(gains) == CODES:
        return best
    codes = sorted(gains)
    if any(gains[b] >= gains[a] for a, b in zip(codes, codes[1:])):
        raise BadInput("the gains of the bisection do not grow with the code")
    bracketed = (
        (best == 0 and gains[0] <= -1)
        or (best == CODES - 1 and gains[best] > -1)
        or (gains[best] > -1 and best + 1 in gains and gains[best + 1] <= -1)
        or (gains[best] <= -1 and best - 1 in gains and gains[best - 1] > -1)
    )
    if not bracketed:
        raise BadInput(f"the bisection did not bracket -1 at code {best}")
    return best


def figures(runs):
    gains = {code: gain(row) for code, row in runs.items()}
    best = pick(gains)
    result = {f"gain_code{code}": gains[code] for code in sorted(gains)}
    result["gain_best"] = gains[best]
    result["best_code"] = best
    result["carryover_pct"] = carryover_pct(runs[best])
    result["read_offset_fc"] = 1e15 * runs[best]["rd2"]
    margins = [row["margin"] for row in runs.values()]
    if all(margin is not None for margin in margins):
        result["vds_margin_mv"] = 1000 * min(margins)
    elif any(margin is not None for margin in margins):
        raise BadInput("some runs give a headroom and some do not")
    result["supply_ua"] = 1e6 * sum(row["idd"] for row in runs.values()) / len(runs)
    result["codes_run"] = len(runs)
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chargegain.txt")
    try:
        result = figures(read_runs(path))
    except BadInput as error:
        print(f"chargegain.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
