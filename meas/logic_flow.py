# ------------------------------------------------------------------
# logic_flow.py   Routing violations and worst slack of the logic flow
# ------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

CORNERS = ["slow", "fast"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LARGEST_SLACK_NS = 1e3         # OpenSTA gives 1e30 where no path is timed


class BadInput(Exception):
    pass


def one(text, name, source):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BadInput(f"{source} holds {len(found)} values of {name}, not one")
    value = float(found[0])
    if not math.isfinite(value):
        raise BadInput(f"{source}: {name} = {found[0]}")
    return value


def drc_violations(route_log):
    """The detailed router's count after its last iteration."""
    found = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not found or "Complete detail routing" not in route_log:
        raise BadInput("the detailed route did not finish")
    return int(found[-1])


def slack(text, name, source):
    value = one(text, name, source)
    if abs(value) > LARGEST_SLACK_NS:
        raise BadInput(f"{source}: {name} = {value} ns, so no path was timed")
    return value


def figures(folder):
    folder = Path(folder)
    try:
        route = (folder / "route.log").read_text()
        extract = (folder / "extract.log").read_text()
        corners = {corner: (folder / f"{corner}.log").read_text() for corner in CORNERS}
    except OSError as error:
        raise BadInput(str(error)) from error
    violations = drc_violations(route) + int(one(extract, "antenna_nets", "extract.log"))
    setup = {corner: slack(text, "setup_slack_ns", f"{corner}.log") for corner, text in corners.items()}
    hold = {corner: slack(text, "hold_slack_ns", f"{corner}.log") for corner, text in corners.items()}
    skew = {corner: one(text, "write_cin_skew_ns", f"{corner}.log") for corner, text in corners.items()}
    return violations, setup, hold, skew


def main(argv):
    try:
        violations, setup, hold, skew = figures(argv[1] if len(argv) > 1 else ".")
    except BadInput as error:
        print(f"logic_flow.py: {error}", file=sys.stderr)
        return 2
    for corner in CORNERS:
        print(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, write-to-cin skew {skew[corner]:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"write_cin_skew_ns = {max(skew.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
