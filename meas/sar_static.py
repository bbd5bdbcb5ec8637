# ------------------------------------------------------------------
# sar_static.py   Code errors of the static SAR bench
# ------------------------------------------------------------------
"""Reads conversions.txt that benches/sar_static.sp writes and prints the code-error figures.

Each row holds the conversion number, its input in LSB, the supply and the levels of tmode, tbit and b7 to b0 at
the read instant. A bit is 1 above half the supply. A level between LOW and HIGH of the supply is an undecided
bit, and the run gives no figure.
"""

import os
import sys

from waveforms import BadInput

COLUMNS = ["conversion", "input", "vdd", "tmode", "tbit", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
LOW = 0.2
HIGH = 0.8
MID = 127.5


def read(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise BadInput(f"{path} does not start with the header {' '.join(COLUMNS)}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise BadInput(f"{path} has a row of {len(fields)} fields")
        try:
            rows.append(dict(zip(COLUMNS, map(float, fields))))
        except ValueError:
            raise BadInput(f"{path} holds a value that is not a number") from None
    return rows


def level(row, name):
    """The logic value of one line, or BadInput if it sits between the rails."""
    supply = row["vdd"]
    if supply < 1.0:
        raise BadInput(f"conversion {row['conversion']:.0f} reads a supply of {supply} V")
    share = row[name] / supply
    if LOW < share < HIGH:
        raise BadInput(f"conversion {row['conversion']:.0f}: {name} is undecided at {row[name]:.3f} V")
    return share >= HIGH


def convert(row):
    code = sum(level(row, f"b{bit}") << bit for bit in range(8))
    return code, abs(row["input"] - (code - MID))


def figures(rows):
    plain = [row for row in rows if not level(row, "tmode")]
    trimmed = [row for row in rows if level(row, "tmode")]
    if not plain or not trimmed:
        raise BadInput(f"{len(plain)} plain and {len(trimmed)} trim-mode conversions; both kinds are needed")
    records = []
    for row in rows:
        code, error = convert(row)
        records.append((row, code, error))
    values = {
        "sar_code_error_lsb": max(error for row, code, error in records if row in plain),
        "tmode_bit_error": sum((code & 1) != level(row, "tbit") for row, code, error in records if row in trimmed),
        "tmode_code_error_lsb": max(error for row, code, error in records if row in trimmed),
    }
    return values, records


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values, records = figures(read(os.path.join(folder, "conversions.txt")))
    except BadInput as error:
        print(f"sar_static.py: {error}", file=sys.stderr)
        return 2
    print(f"{'conversion':>10} {'input_lsb':>10} {'tmode':>5} {'code':>5} {'error_lsb':>10}")
    for row, code, error in records:
        print(f"{row['conversion']:>10.0f} {row['input']:>10.2f} {level(row, 'tmode'):>5d} {code:>5} {error:>10.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
