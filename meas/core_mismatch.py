# ------------------------------------------------------------------
# core_mismatch.py   Drawn core's charge gain over the mismatch samples
# ------------------------------------------------------------------
"""Reads the run folders that `signoff sim ... chargegain --samples N` leaves for the drawn core at tt, and prints one
row a sample: the gain at every code run, the best code and its gain, and whether the gain lies within -1.04 to
-0.96.

Usage: core_mismatch.py RUNS N, where RUNS holds tt_sample_1 to tt_sample_N (and tt, the nominal core, which is
printed first and judged like a sample). Each folder's chargegain.txt is read and judged by meas/chargegain.py's
own rules, so a bisection whose gains do not grow with the code, or that does not bracket -1, is a miss with that
reason. A folder or table that is missing or garbled is a miss too. The exit status is 1 when any sample misses.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chargegain  # noqa: E402

LOW, HIGH = -1.04, -0.96


def judge(folder):
    """(gains per code, best code or None, best gain or None, reason or '')"""
    gains = {}
    try:
        runs = chargegain.read_runs(os.path.join(folder, "chargegain.txt"))
        gains = {code: chargegain.gain(row) for code, row in runs.items()}
        result = chargegain.figures(runs)
    except chargegain.BadInput as error:
        return gains, None, None, str(error)
    best, value = result["best_code"], result["gain_best"]
    if not LOW <= value <= HIGH:
        return gains, best, value, f"best gain outside {LOW} to {HIGH}"
    return gains, best, value, ""


def main(argv):
    if len(argv) != 3:
        print("usage: core_mismatch.py RUNS N", file=sys.stderr)
        return 2
    runs = argv[1]
    try:
        count = int(argv[2])
    except ValueError:
        print(f"core_mismatch.py: {argv[2]} is not a sample count", file=sys.stderr)
        return 2
    if count < 1:
        print("core_mismatch.py: the sample count must be at least 1", file=sys.stderr)
        return 2
    names = ["tt"] + [f"tt_sample_{k}" for k in range(1, count + 1)]
    print(f"# Drawn core's charge gain at tt on the channel's node, extracted, nominal and {count} fixed-seed "
          f"mismatch samples; limit {LOW} to {HIGH} at the best code")
    print()
    print("| Run | Gain per code run | Best (code) | Status |")
    print("|---|---|---|---|")
    misses = 0
    for name in names:
        gains, best, value, reason = judge(os.path.join(runs, name))
        codes = ", ".join(f"{code}: {gains[code]:.3f}" for code in sorted(gains)) or "none"
        shown = "none" if best is None else f"{value:.3f} ({best})"
        status = "met" if not reason else f"missed: {reason}"
        misses += bool(reason)
        print(f"| {name} | {codes} | {shown} | {status} |")
    print()
    print(f"{misses} of {len(names)} runs missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
