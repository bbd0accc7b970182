# ==============================================================================
# figures.py    slack and route figures from the search's flow reports
# ==============================================================================
"""Usage: figures.py TIMING_SLOW TIMING_FAST ROUTE_LOG ROUTE_DRC_REPORT"""

import math
import re
import sys

CORNERS = ("slow", "fast")
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


# ---- timing session of one corner
def timing(text, path):
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in TIMING_FIGURES:
            raise ReportError(f"{path}: unreadable line '{line}'")
        if fields[1] in found:
            raise ReportError(f"{path}: {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise ReportError(f"{path}: {fields[1]} is '{fields[2]}'") from error
        # An unconstrained design reports an infinite slack.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}: {fields[1]} is {fields[2]}, no path was timed")
        found[fields[1]] = value
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


# ---- detailed routing
def route_log(text, path):
    """Violations after the router's last pass and antenna nets after it."""
    passes = re.findall(r"Number of violations = (\d+)\.", text)
    if not passes:
        raise ReportError(f"{path}: no violation count from the detailed router")
    if "Complete detail routing" not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not antenna:
        raise ReportError(f"{path}: no antenna check after routing")
    return int(passes[-1]), int(antenna[-1])


def route_report(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(timing_paths, route_log_path, drc_path):
    result = {}
    for corner, path in zip(CORNERS, timing_paths):
        for name, value in timing(read(path), path).items():
            result[name.replace("_ns", f"_{corner}_ns")] = value

    drc, antenna = route_log(read(route_log_path), route_log_path)
    listed = route_report(read(drc_path))
    if listed != drc:
        raise ReportError(f"{drc_path}: {listed} violations listed, the router's log gives {drc}")
    result["route_drc_violations"] = drc
    result["antenna_violations"] = antenna
    result["route_violations"] = drc + antenna
    return result


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = figures(argv[1:3], argv[3], argv[4])
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
