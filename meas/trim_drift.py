# ------------------------------------------------------------------
# trim_drift.py   Drift of the trimmed gain over temperature and supply
# ------------------------------------------------------------------
"""Reads the chargegain post-script logs of `make trim-drift` and prints, for each process corner, the code picked at
27 C and 1.8 V and the drift of the gain at that code at every other condition.

Each run folder below the folders named on the command line is CORNER_temp_T_vdd_V (signoff's name for a run
with --at temp and --at vdd), and its
post.log holds the lines gain_code0 = ... to gain_code7 = .... The pick is the code whose gain lies nearest -1,
as the chargegain bench's gain_best. The drift is the gain at the picked code over the gain at the pick's own
condition, less one, in percent, and the worst drift of a corner is the one of largest size, sign kept.
"""

import os
import re
import sys

CODES = 8
NOMINAL = (1.8, 27.0)
LIMIT_PCT = 1.0

FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*?)_(?:vdd_(?P<vdd>[0-9.]+)_temp_(?P<temp>-?[0-9.]+)|"
                    r"temp_(?P<temp2>-?[0-9.]+)_vdd_(?P<vdd2>[0-9.]+))$")
GAIN = re.compile(r"^gain_code([0-7]) = (\S+)$")


class BadInput(Exception):
    pass


def read_gains(path):
    gains = {}
    try:
        with open(path) as stream:
            for line in stream:
                match = GAIN.match(line.strip())
                if match:
                    try:
                        gains[int(match.group(1))] = float(match.group(2))
                    except ValueError:
                        raise BadInput(f"{path}: gain of code {match.group(1)} is not a number") from None
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if sorted(gains) != list(range(CODES)):
        raise BadInput(f"{path} lacks the gain of some code")
    return [gains[code] for code in range(CODES)]


def read_runs(folders):
    """{corner: {(vdd, temp): [gain of each code]}} from the run folders below each of folders"""
    runs = {}
    for folder in folders:
        try:
            names = sorted(os.listdir(folder))
        except OSError as error:
            raise BadInput(f"cannot read {folder}: {error}") from None
        for name in names:
            match = FOLDER.match(name)
            if not match:
                continue
            vdd = float(match.group("vdd") or match.group("vdd2"))
            temp = float(match.group("temp") or match.group("temp2"))
            gains = read_gains(os.path.join(folder, name, "post.log"))
            runs.setdefault(match.group("corner"), {})[(vdd, temp)] = gains
    if not runs:
        raise BadInput(f"{', '.join(folders)} hold no run folder named CORNER_temp_T_vdd_V")
    return runs


def drift(conditions):
    """(picked code, {condition: drift in percent}) for one corner's conditions."""
    if NOMINAL not in conditions:
        raise BadInput(f"no run at {NOMINAL[0]} V and {NOMINAL[1]:g} C")
    if len(conditions) < 2:
        raise BadInput("no condition besides the nominal one")
    nominal = conditions[NOMINAL]
    picked = min(range(CODES), key=lambda code: abs(nominal[code] + 1))
    return picked, {condition: (gains[picked] / nominal[picked] - 1) * 100
                    for condition, gains in conditions.items() if condition != NOMINAL}


def main(argv):
    if len(argv) < 2:
        print("trim_drift.py: name the folders of the chargegain runs", file=sys.stderr)
        return 2
    try:
        runs = read_runs(argv[1:])
        results = {corner: drift(conditions) for corner, conditions in runs.items()}
    except BadInput as error:
        print(f"trim_drift.py: {error}", file=sys.stderr)
        return 2
    worst_all = 0.0
    for corner, (picked, drifts) in results.items():
        print(f"{corner}: code {picked} picked at {NOMINAL[0]} V, {NOMINAL[1]:g} C")
        for (vdd, temp), value in sorted(drifts.items()):
            print(f"  {vdd:.2f} V {temp:5.1f} C  drift {value:+.2f} %")
        worst = max(drifts.values(), key=abs)
        print(f"{corner}_drift_pct = {worst:.4g}")
        worst_all = max(worst_all, abs(worst))
    print(f"trim_drift_pct = {worst_all:.4g}")
    print(f"within_limit = {int(worst_all <= LIMIT_PCT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
