import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")

# the corner report gives four decimals, the metrics more
AGREEMENT_NS = 1e-3

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+)$")
ROUTE_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
TIME_LINE = re.compile(r"^(wall_s|cpu_s) (\d+(?:\.\d+)?)$")

CORNER_REPORT = "6_corner_slack.rpt"
METRICS = "6_report.json"
ROUTE_LOG = "5_2_route.log"
ROUTE_DRC = "5_route_drc.rpt"
FINAL_LOG = "6_report.log"
TIME_FILE = "flow_time.txt"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def parse_corner_slack(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable corner slack line: {line!r}")
        corner, kind, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, kind) in slacks:
            raise FlowError(f"{kind} slack of corner {corner} given twice")
        slacks[(corner, kind)] = value
    expected = {(corner, kind) for corner in CORNERS for kind in KINDS}
    if set(slacks) != expected:
        raise FlowError(f"corner slacks {sorted(slacks)} instead of {sorted(expected)}")
    return slacks


def worst_slacks(slacks):
    return {kind: min(slacks[(corner, kind)] for corner in CORNERS) for kind in KINDS}


def parse_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    names = {
        "setup": "finish__timing__setup__ws",
        "hold": "finish__timing__hold__ws",
        "cells": "finish__design__instance__count",
        "area": "finish__design__instance__area",
        "utilisation": "finish__design__instance__utilization",
    }
    found = {}
    for key, name in names.items():
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"metric {name} missing or not a number: {value!r}")
        found[key] = float(value)
    return found


def last_count(text, pattern, marker, what):
    count = None
    for line in text.splitlines():
        if marker not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"unreadable {what} line: {line!r}")
        count = int(match.group(1))
    if count is None:
        raise FlowError(f"no {what} count in the log")
    return count


def parse_route_log(text):
    return last_count(text, ROUTE_LINE, "DRT-0199", "detailed route violation")


def parse_antenna_log(text):
    return last_count(text, ANTENNA_LINE, "ANT-0002", "antenna violation")


def parse_time(text):
    times = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = TIME_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable time line: {line!r}")
        times[match.group(1)] = float(match.group(2))
    if set(times) != {"wall_s", "cpu_s"}:
        raise FlowError("flow time lacks wall_s or cpu_s")
    return times


def collect(reports, logs, time_file):
    reports, logs = Path(reports), Path(logs)
    slacks = parse_corner_slack(read(reports / CORNER_REPORT))
    worst = worst_slacks(slacks)
    metrics = parse_metrics(read(logs / METRICS))

    # the corner report and the flow's own worst slack come from one session
    for kind in KINDS:
        if abs(worst[kind] - metrics[kind]) > AGREEMENT_NS:
            raise FlowError(f"worst {kind} slack {worst[kind]} of the corners "
                            f"against {metrics[kind]} in the metrics")

    # the router's own report, empty when clean
    read(reports / ROUTE_DRC)
    route = parse_route_log(read(logs / ROUTE_LOG))
    antenna = parse_antenna_log(read(logs / FINAL_LOG))
    times = parse_time(read(time_file))

    return {
        "setup_slack_ns": round(worst["setup"], 4),
        "hold_slack_ns": round(worst["hold"], 4),
        "violations": route + antenna,
        "route_violations": route,
        "antenna_violations": antenna,
        "cells": int(metrics["cells"]),
        "area_um2": round(metrics["area"], 1),
        "utilisation_pct": round(100 * metrics["utilisation"], 1),
        "flow_s": round(times["wall_s"]),
        "flow_cpu_s": round(times["cpu_s"]),
    }
