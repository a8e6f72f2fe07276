#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py: sequencer flow figures from the run's reports
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys

STAGE_LOGS = os.path.join("logs", "sky130hd", "iguram_seq", "base")

# Violations the flow reports, by metrics file
VIOLATIONS = [
    ("3_4_place_resized.json", "placeopt__timing__drv__floating__nets"),
    ("3_4_place_resized.json", "placeopt__timing__drv__floating__pins"),
    ("5_2_route.json",         "detailedroute__route__drc_errors"),
    ("5_2_route.json",         "detailedroute__antenna__violating__nets"),
    ("5_3_fillcell.json",      "design__violations"),
    ("6_report.json",          "finish__timing__drv__max_slew"),
    ("6_report.json",          "finish__timing__drv__max_cap"),
    ("6_report.json",          "finish__timing__drv__max_fanout"),
    ("6_report.json",          "finish__timing__drv__setup_violation_count"),
    ("6_report.json",          "finish__timing__drv__hold_violation_count"),
    ("6_report.json",          "finish__flow__errors__count"),
]
AREA = ("6_report.json", "finish__design__instance__area")

# OpenSTA gives 1e30 where no path is constrained
LARGEST_SLACK_NS = 1.0e3

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------
def read_metrics(path):
    with open(path) as handle:
        metrics = json.load(handle)
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise KeyError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is {value!r}, not a number")
    return value


def violation_count(logs):
    total = 0
    cache = {}
    for name, key in VIOLATIONS:
        path = os.path.join(logs, name)
        if path not in cache:
            cache[path] = read_metrics(path)
        value = metric(cache[path], key, path)
        if value < 0 or value != int(value):
            raise ValueError(f"{path}: {key} is {value}, not a count")
        total += int(value)
    return total


def cell_area(logs):
    path = os.path.join(logs, AREA[0])
    value = metric(read_metrics(path), AREA[1], path)
    if value <= 0:
        raise ValueError(f"{path}: {AREA[1]} is {value}")
    return value


def read_slacks(path):
    """Setup and hold slack (ns) from slack.tcl's report."""
    slacks = {}
    with open(path) as handle:
        for line in handle:
            match = SLACK_LINE.match(line.strip())
            if not match:
                continue
            kind, text = match.groups()
            if kind in slacks:
                raise ValueError(f"{path}: {kind} slack given twice")
            value = float(text)
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise ValueError(f"{path}: {kind} slack {text} has no constrained path")
            slacks[kind] = value
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise ValueError(f"{path}: no {kind} slack")
    return slacks


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def figures(run):
    logs = os.path.join(run, STAGE_LOGS)
    rows = [("violations", violation_count(logs))]
    for corner in ("slow", "fast"):
        slacks = read_slacks(os.path.join(run, f"slack_{corner}.rpt"))
        rows.append((f"setup_slack_{corner}_ns", slacks["setup"]))
        rows.append((f"hold_slack_{corner}_ns", slacks["hold"]))
    rows.append(("area_um2", cell_area(logs)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Flow figures of the sequencer")
    parser.add_argument("run", help="run folder of flow/run.sh")
    args = parser.parse_args()
    try:
        rows = figures(args.run)
    except (OSError, ValueError, KeyError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
