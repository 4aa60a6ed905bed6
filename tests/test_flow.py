import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """worst slack max {setup}
worst slack min {hold}
tns max 0.00
"""


def test_worst_of_setup_and_hold_in_both_orders():
    assert flow.worst_slack(REPORT.format(setup="1.41", hold="0.29"), "r") == pytest.approx(0.29)
    assert flow.worst_slack(REPORT.format(setup="0.29", hold="1.41"), "r") == pytest.approx(0.29)
    assert flow.worst_slack(REPORT.format(setup="-0.52", hold="0.12"), "r") == pytest.approx(-0.52)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.ReportError, match="no worst min"):
        flow.worst_slack("worst slack max 1.41\n", "r")
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.worst_slack(REPORT.format(setup="1.4.1", hold="0.29"), "r")
    with pytest.raises(flow.ReportError, match="is nan"):
        flow.worst_slack(REPORT.format(setup="nan", hold="0.29"), "r")
    with pytest.raises(flow.ReportError, match="twice"):
        flow.worst_slack(REPORT.format(setup="1.41", hold="0.29") + "worst slack max 2\n", "r")


def test_violations_add_route_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow.violations(metrics, "m") == 5
    assert flow.violations(dict.fromkeys(metrics, 0), "m") == 0


def test_missing_or_garbled_violations_fail():
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.violations({"detailedroute__route__drc_errors": 0}, "m")
    with pytest.raises(flow.ReportError, match="drc_errors"):
        flow.violations({"detailedroute__route__drc_errors": "0",
                         "detailedroute__antenna__violating__nets": 0}, "m")


def write_run(work, slow=True, metrics="{}"):
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slow:
        (reports / "6_timing_slow.rpt").write_text(REPORT.format(setup="1.41", hold="0.29"))
    (reports / "6_timing_fast.rpt").write_text(REPORT.format(setup="2.17", hold="0.12"))
    (logs / "5_2_route.json").write_text(metrics)


def test_reports_of_a_run(tmp_path):
    write_run(tmp_path, metrics=json.dumps({"detailedroute__route__drc_errors": 0,
                                             "detailedroute__antenna__violating__nets": 1}))
    figures = flow.read_reports(tmp_path)
    assert figures == {"slack_slow_ns": pytest.approx(0.29), "slack_fast_ns": pytest.approx(0.12), "violations": 1}


def test_a_missing_report_fails(tmp_path):
    write_run(tmp_path, slow=False)
    with pytest.raises(flow.ReportError, match="6_timing_slow"):
        flow.read_reports(tmp_path)


def test_truncated_metrics_fail(tmp_path):
    write_run(tmp_path, metrics='{"detailedroute__route__drc_errors": 0, ')
    with pytest.raises(flow.ReportError, match="5_2_route.json"):
        flow.read_reports(tmp_path)
