import json
import math
import re
import sys
from pathlib import Path

RESULTS = Path("ihp-sg13g2/cal_sar/base")
CORNERS = ("slow", "fast")

# detailed_route's last count, and check_antennas on the routed wires
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_CORNER = re.compile(r"corner (\S+)\s*\Z")
_WORST = re.compile(r"worst slack (max|min) (\S+)\s*\Z")
_IS_NUMBER = re.compile(_NUMBER + r"\Z")

# check_setup's findings, such as unconstrained endpoints or unclocked registers
_SETUP_WARNING = re.compile(r"Warning: There (?:is|are) ")


def _read(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None


def route_violations(path):
    """Detailed-route violations plus antenna nets, from the route step's metrics."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a table of metrics")

    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise ValueError(f"{path}: no {key}")
        value = metrics[key]
        # bool is an int in Python, and -1 means that the step was skipped
        if type(value) is not int or value < 0:
            raise ValueError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def worst_slack(path, corner):
    """Worst of setup and hold slack in ns, from one corner's timing log."""
    corners = []
    slacks = {}
    warnings = []
    for line in _read(path).splitlines():
        if match := _CORNER.match(line):
            corners.append(match[1])
        elif match := _WORST.match(line):
            side, token = match.groups()
            if side in slacks:
                raise ValueError(f"{path}: worst {side} slack given twice")
            if not _IS_NUMBER.match(token):
                # INF where no path is constrained
                raise ValueError(f"{path}: worst {side} slack {token!r} is not a number")
            slacks[side] = float(token)
        elif _SETUP_WARNING.match(line):
            warnings.append(line.strip())

    if corners != [corner]:
        raise ValueError(f"{path}: timed at {corners or 'no corner'}, not at {corner}")
    if warnings:
        raise ValueError(f"{path}: check_setup found: " + "; ".join(warnings))
    for side in ("max", "min"):
        if side not in slacks:
            raise ValueError(f"{path}: no worst {side} slack")
    worst = min(slacks.values())
    if not math.isfinite(worst):
        raise ValueError(f"{path}: slack {worst} is not finite")
    return worst


def figures(work):
    work = Path(work)
    values = {"route_violations": route_violations(work / "logs" / RESULTS / "5_2_route.json")}
    for corner in CORNERS:
        values[f"slack_{corner}_ns"] = worst_slack(work / f"slack_{corner}.log", corner)
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gemq.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
