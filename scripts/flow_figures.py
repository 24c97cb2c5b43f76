#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# flow_figures.py: routing and timing figures from the flow's reports
# ---------------------------------------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
# CLK is 1 MHz: a longer period in the flow's constraints would time a slower clock
PERIOD_MOST_NS = 1000.0

# OpenSTA reports a slack of about 1e30 where no path was timed
UNTIMED = 1e29


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value != int(value) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def slack(metrics, key, path):
    value = number(metrics, key, path)
    if abs(value) >= UNTIMED:
        raise ReportError(f"{path}: {key} is {value!r}, no path was timed")
    return value


def corners(log_path):
    # the final report's session reads each corner's Liberty with read_liberty -corner NAME
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise ReportError(f"{log_path}: {error}")
    names = set(re.findall(r"^read_liberty -corner (\S+) ", text, re.MULTILINE))
    if names != set(CORNERS):
        raise ReportError(f"{log_path}: corners {sorted(names)}, expected {list(CORNERS)}")
    return len(names)


def derates(sdc_path):
    try:
        text = Path(sdc_path).read_text()
    except OSError as error:
        raise ReportError(f"{sdc_path}: {error}")
    found = {}
    for kind in DERATE:
        lines = re.findall(rf"^set_timing_derate -{kind} (\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ReportError(f"{sdc_path}: {len(lines)} lines of set_timing_derate -{kind}")
        try:
            found[kind] = float(lines[0])
        except ValueError:
            raise ReportError(f"{sdc_path}: derate -{kind} {lines[0]!r}")
        if not math.isclose(found[kind], DERATE[kind], abs_tol=1e-6):
            raise ReportError(f"{sdc_path}: derate -{kind} {found[kind]}, expected {DERATE[kind]}")
    return found


def clock_period(sdc_path):
    """CLK's period in the SDC that the flow wrote from flow/retreg_seq.sdc, in ns."""
    try:
        text = Path(sdc_path).read_text()
    except OSError as error:
        raise ReportError(f"{sdc_path}: {error}")
    lines = re.findall(r"^create_clock\s.*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{sdc_path}: {len(lines)} create_clock lines")
    match = re.search(r"\s-period\s+(\S+)", lines[0])
    try:
        period = float(match[1]) if match else math.nan
    except ValueError:
        period = math.nan
    if not math.isfinite(period) or period <= 0:
        raise ReportError(f"{sdc_path}: no clock period in {lines[0]!r}")
    if period > PERIOD_MOST_NS:
        raise ReportError(f"{sdc_path}: clock period {period:g} ns, longer than CLK's "
                          f"{PERIOD_MOST_NS:g} ns")
    return period


def figures(work, design):
    logs = Path(work) / "logs" / PLATFORM / design / VARIANT
    results = Path(work) / "results" / PLATFORM / design / VARIANT
    route_path = logs / "5_2_route.json"
    final_path = logs / "6_report.json"

    route = read_metrics(route_path)
    final = read_metrics(final_path)
    drc = count(route, "detailedroute__route__drc_errors", route_path)
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)
    derate = derates(results / "6_final.sdc")
    period = clock_period(results / "6_final.sdc")

    return [
        ("corners", corners(logs / "6_report.log")),
        ("clock_period_ns", period),
        ("derate_early", derate["early"]),
        ("derate_late", derate["late"]),
        ("drc_errors", drc),
        ("antenna_nets", antenna),
        ("violations", drc + antenna),
        ("setup_slack_ns", slack(final, "finish__timing__setup__ws", final_path)),
        ("hold_slack_ns", slack(final, "finish__timing__hold__ws", final_path)),
    ]


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py WORK_FOLDER DESIGN", file=sys.stderr)
        return 2
    try:
        rows = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
