#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# report.py: routing violations and corner slacks of the stock flow
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys

CORNERS = ("slow", "slow_cold", "fast")
SIDES   = {"max": "setup", "min": "hold"}

ROUTE_KEYS  = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
AGREE_NS    = 0.001

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
LABEL_LINE = re.compile(r"^(Path Type|Corner|Scene):\s*(\S+)\s*$")


class ReportError(Exception):
    pass


# ---- routing ----------------------------------------------------------------

def read_metrics(path, what):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ReportError(f"no {what}: {error}") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def route_violations(path):
    """DRC errors and antenna-violating nets that detailed routing left."""
    metrics = read_metrics(path, "routing metrics")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def check_finish(path, slacks):
    """The worst of every corner must be the stock final report's worst slack."""
    metrics = read_metrics(path, "final metrics")
    for side, key in FINISH_KEYS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} is {value!r}, not a slack")
        worst = min(slacks[f"{side}_{corner}_ns"] for corner in CORNERS)
        if abs(worst - value) > AGREE_NS:
            raise ReportError(f"{path}: {key} is {value} ns, the corner report's worst {worst} ns")


# ---- slacks -----------------------------------------------------------------

def corner_slacks(path):
    """Worst setup and hold slack at each corner, in ns.

    Each path of the report names its type and corner above its slack line,
    so the figures follow the labels and never the order of the sections.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"no corner report: {error}") from error

    worst = {}
    side = corner = None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        label = LABEL_LINE.match(line)
        if label:
            key, value = label.groups()
            if key == "Path Type":
                if value not in SIDES:
                    raise ReportError(f"{where}: path type {value!r}")
                side = value
            else:
                if value not in CORNERS:
                    raise ReportError(f"{where}: corner {value!r}")
                corner = value
            continue

        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{where}: unread slack line {line.strip()!r}")
        if side is None or corner is None:
            raise ReportError(f"{where}: slack without its path type and corner")
        try:
            slack = float(match.group(1))
        except ValueError as error:
            raise ReportError(f"{where}: slack {match.group(1)!r} is not a number") from error
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{where}: slack {slack} marked {match.group(2)}")

        name = f"{SIDES[side]}_{corner}_ns"
        worst[name] = min(slack, worst.get(name, slack))
        side = corner = None

    if side is not None or corner is not None:
        raise ReportError(f"{path}: the last path has no slack line")
    missing = [f"{SIDES[side]}_{corner}_ns" for corner in CORNERS for side in SIDES
               if f"{SIDES[side]}_{corner}_ns" not in worst]
    if missing:
        raise ReportError(f"{path}: no path for {', '.join(missing)}")
    return worst


# ---- figures ----------------------------------------------------------------

def figures(route_metrics, finish_metrics, corner_report):
    result = {"route_violations": route_violations(route_metrics)}
    slacks = corner_slacks(corner_report)
    check_finish(finish_metrics, slacks)
    for corner in CORNERS:
        for side in ("setup", "hold"):
            name = f"{side}_{corner}_ns"
            result[name] = slacks[name]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_metrics", help="metrics JSON of detailed routing (5_2_route.json)")
    parser.add_argument("finish_metrics", help="metrics JSON of the final report (6_report.json)")
    parser.add_argument("corner_report", help="report of final_corners.tcl (6_corners.rpt)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.route_metrics, args.finish_metrics, args.corner_report)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        for side in ("setup", "hold"):
            name = f"{side}_{corner}_ns"
            print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
