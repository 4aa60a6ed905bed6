#!/usr/bin/env python3
"""Runs edge_counter through the ORFS flow and prints slack and violations from its reports."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2/edge_counter/base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"(?m)^worst slack (max|min) (\S+)$")
VIOLATION_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(RuntimeError):
    """A report of the flow is missing or can't be read."""


def worst_slack(text, where):
    """The smaller of the worst setup (max) and hold (min) slack in a timing report, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{where}: worst {kind} slack given twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ReportError(f"{where}: worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(found[kind]):
            raise ReportError(f"{where}: worst {kind} slack is {value}")
    missing = {"max", "min"} - found.keys()
    if missing:
        raise ReportError(f"{where}: no worst {' or '.join(sorted(missing))} slack")
    return min(found.values())


def violations(metrics, where):
    """Detailed route's DRC errors and antenna-violating nets, from the route step's metrics."""
    total = 0
    for key in VIOLATION_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{where}: {key} is {value!r}")
        total += value
    return total


def read_reports(work):
    figures = {}
    for corner in CORNERS:
        report = work / "reports" / DESIGN / f"6_timing_{corner}.rpt"
        if not report.is_file():
            raise ReportError(f"no {report}")
        figures[f"slack_{corner}_ns"] = worst_slack(report.read_text(), report)
    metrics = work / "logs" / DESIGN / "5_2_route.json"
    try:
        figures["violations"] = violations(json.loads(metrics.read_text()), metrics)
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{metrics}: {error}") from None
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"flow bench: flow/run.sh failed with {result.returncode} (see {log})", file=sys.stderr)
        return 1
    try:
        figures = read_reports(work)
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"flow wall time {time.monotonic() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
