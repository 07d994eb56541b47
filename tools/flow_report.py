#!/usr/bin/env python3
"""Figures of the sequencer's routed flow: detailed-route violations and the worst slack over the Liberty corners."""

import argparse
import math
import pathlib
import re
import sys

VIOLATIONS = re.compile(r"^\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.?\s*$")
COMPLETE = re.compile(r"^\[INFO DRT-\d+\]\s+Complete detail routing\.?\s*$")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
# OpenSTA reports a path group with no path as a slack of 1e30
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None


def route_violations(text):
    """Violations left by the last pass of the detailed router, from its log."""
    lines = text.splitlines()
    counts = [(index, int(match.group(1))) for index, line in enumerate(lines) if (match := VIOLATIONS.match(line))]
    if not counts:
        raise ReportError("the route log has no violation count")
    completed = [index for index, line in enumerate(lines) if COMPLETE.match(line)]
    if not completed or completed[-1] < counts[-1][0]:
        raise ReportError("the detailed router did not complete after its last count")
    return counts[-1][1]


def corner_slack(text):
    """(corner, {figure: slack in ns}) from one corner's timing report."""
    corner = None
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReportError(f"line {number} is not a name and a value: {line!r}")
        name, value = words
        if name == "corner":
            if corner is not None:
                raise ReportError(f"line {number} names a second corner")
            corner = value
            continue
        if name not in SLACKS:
            raise ReportError(f"line {number} has an unknown name {name!r}")
        if name in slack:
            raise ReportError(f"line {number} repeats {name}")
        try:
            number_ns = float(value)
        except ValueError:
            raise ReportError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_ns) or abs(number_ns) >= LARGEST_SLACK_NS:
            raise ReportError(f"line {number}: {name} {value} is no path's slack")
        slack[name] = number_ns
    if corner is None:
        raise ReportError("the report names no corner")
    missing = [name for name in SLACKS if name not in slack]
    if missing:
        raise ReportError(f"corner {corner} has no {', '.join(missing)}")
    return corner, slack


def worst_slack(reports, corners):
    """{figure: (worst slack, its corner)} over the corners' reports, each corner exactly once."""
    named = {}
    for corner, slack in reports:
        if corner in named:
            raise ReportError(f"corner {corner} is reported twice")
        named[corner] = slack
    if sorted(named) != sorted(corners):
        raise ReportError(f"reports for {', '.join(sorted(named))}, expected {', '.join(corners)}")
    worst = {}
    for figure in SLACKS:
        corner = min(corners, key=lambda name: named[name][figure])
        worst[figure] = (named[corner][figure], corner)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"], help="corners that must be reported")
    parser.add_argument("reports", nargs="+", help="one timing report for each corner")
    arguments = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(arguments.route_log))
        reports = []
        for path in arguments.reports:
            try:
                reports.append(corner_slack(read_text(path)))
            except ReportError as error:
                raise ReportError(f"{path}: {error}") from None
        worst = worst_slack(reports, arguments.corners)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for figure in SLACKS:
        print(f"{figure} = {worst[figure][0]:.4f}")
    for corner, slack in reports:
        for figure in SLACKS:
            print(f"{figure.removesuffix('_ns')}_{corner}_ns = {slack[figure]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
