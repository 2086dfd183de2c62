#!/usr/bin/env python3
# ==========================================================================================
# figures.py  slack and violation figures of the flow run
# ==========================================================================================
"""Reads the timing log and the route DRC report and prints the worst slacks and violations."""

import re
import sys

CORNERS = ("slow", "fast")
LINE = re.compile(r"^(setup|hold)_slack_(slow|fast)_ns = (\S+)$")
ANTENNA = re.compile(r"^antenna_violations = (\S+)$")


class FigureError(Exception):
    pass


def read_timing(text):
    """Returns ({(kind, corner): slack}, antenna count); every corner of both kinds must appear."""
    slacks = {}
    antennas = None
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if match:
            try:
                slacks[(match.group(1), match.group(2))] = float(match.group(3))
            except ValueError:
                raise FigureError(f"slack {match.group(3)!r} is not a number")
            continue
        match = ANTENNA.match(line)
        if match:
            if not match.group(1).isdigit():
                raise FigureError(f"antenna count {match.group(1)!r} is not a whole number")
            antennas = int(match.group(1))
    missing = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in slacks]
    if missing:
        raise FigureError("no slack for " + ", ".join(missing))
    if antennas is None:
        raise FigureError("no antenna count")
    return slacks, antennas


def count_route_violations(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type"))


def figures(timing_text, drc_text):
    slacks, antennas = read_timing(timing_text)
    route = count_route_violations(drc_text)
    return {
        "setup_slack_ns": min(slacks[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(slacks[("hold", corner)] for corner in CORNERS),
        "route_violations": route,
        "antenna_violations": antennas,
        "violations": route + antennas,
    }


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py TIMING_LOG ROUTE_DRC_REPORT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as timing, open(argv[2]) as drc:
            result = figures(timing.read(), drc.read())
    except (OSError, FigureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
