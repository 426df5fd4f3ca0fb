#!/usr/bin/env python3
# =============================================================================
# flow_figures.py  Routing and slack figures from the sequencer flow
# =============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"


class ReportError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ReportError(f"{path} has no number {key}")
    return value


def route_violations(reports, logs):
    """Violations in the router's own DRC report, checked against its log."""
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise ReportError(f"no router report {report}")
    counted = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if report.stat().st_size and not counted:
        raise ReportError(f"{report} is not empty but lists no violation")

    route = logs / "5_2_route.json"
    logged = metric(read_json(route), "detailedroute__route__drc_errors", route)
    if logged != counted:
        raise ReportError(f"{report} lists {counted} violations, {route} {logged}")
    return counted


def slacks(reports, logs):
    """Worst setup and hold slack of the flow's final timing, over both corners."""
    finish = logs / "6_report.json"
    metrics = read_json(finish)
    setup = metric(metrics, "finish__timing__setup__ws", finish)
    hold = metric(metrics, "finish__timing__hold__ws", finish)

    # the text report rounds to 10 ps; it must agree with the metrics
    report = reports / "6_finish.rpt"
    if not report.is_file():
        raise ReportError(f"no final timing report {report}")
    match = re.search(r"^worst slack max (\S+)", report.read_text(), re.M)
    if not match:
        raise ReportError(f"{report} has no worst setup slack")
    if abs(float(match.group(1)) - setup) > 0.006:
        raise ReportError(f"{report} gives {match.group(1)} ns, {finish} {setup:.4f} ns")
    return setup, hold


ADDRESS = re.compile(r"^address_slack_(slow|fast)_ns = (-?\d+(?:\.\d+)?)$")


def address_slacks(reports):
    """Worst slack of a_q against wl_en at each corner, from address_check.tcl."""
    report = reports / "address_check.rpt"
    if not report.is_file():
        raise ReportError(f"no address check report {report}")
    found = {}
    for line in report.read_text().splitlines():
        match = ADDRESS.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ReportError(f"{report} gives the {match.group(1)} corner twice")
            found[match.group(1)] = float(match.group(2))
    missing = {"slow", "fast"} - set(found)
    if missing:
        raise ReportError(f"{report} has no slack at the {' and '.join(sorted(missing))} corner")
    return found["slow"], found["fast"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer flow's figures.")
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)

    work = Path(args.work)
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    try:
        violations = route_violations(reports, logs)
        registers, hold = slacks(reports, logs)
        address_slow, address_fast = address_slacks(reports)
    except (ReportError, OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    setup = min(registers, address_slow, address_fast)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"register_setup_slack_ns = {registers:.4f}")
    print(f"address_slack_slow_ns = {address_slow:.4f}")
    print(f"address_slack_fast_ns = {address_fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
