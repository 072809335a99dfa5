import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def figures(route="flow_route.json", slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt"):
    return flow_run.read_figures(CASES / route, {"slow": CASES / slow, "fast": CASES / fast})


# KNOWN REPORTS

def test_figures_from_a_routed_run():
    assert figures() == {
        "route_violations": 0,
        "setup_slack_slow_ns": "0.559",
        "hold_slack_slow_ns": "0.687",
        "setup_slack_fast_ns": "1.280",
        "hold_slack_fast_ns": "0.211",
    }


def test_slow_and_fast_reports_stay_apart():
    swapped = figures(slow="flow_timing_fast.rpt", fast="flow_timing_slow.rpt")
    assert swapped["setup_slack_slow_ns"] == "1.280"
    assert swapped["hold_slack_fast_ns"] == "0.687"


def test_hold_path_listed_first_is_not_taken_for_setup():
    setup, hold = flow_run.read_slacks((CASES / "flow_timing_fast.rpt").read_text())
    assert (setup, hold) == (1.28, 0.211)


def test_negative_slack_stays_negative():
    setup, hold = flow_run.read_slacks((CASES / "flow_timing_violated.rpt").read_text())
    assert setup == pytest.approx(-0.541)
    assert hold == pytest.approx(0.687)


def test_route_violations_are_counted():
    assert figures(route="flow_route_violations.json")["route_violations"] == 3


# BROKEN REPORTS

@pytest.mark.parametrize("report", ["flow_timing_no_paths.rpt", "flow_timing_truncated.rpt"])
def test_report_without_slack_fails(report):
    with pytest.raises(flow_run.FlowError):
        figures(slow=report)


def test_missing_report_fails():
    with pytest.raises(flow_run.FlowError):
        figures(fast="flow_timing_absent.rpt")


def test_report_with_only_hold_paths_fails():
    text = (CASES / "flow_timing_slow.rpt").read_text()
    hold_only = text.split("\n\n\nStartpoint:")[0]
    with pytest.raises(flow_run.FlowError, match="setup"):
        flow_run.read_slacks(hold_only)


def test_garbled_slack_fails():
    text = (CASES / "flow_timing_slow.rpt").read_text().replace("0.559   slack", "0.5x9   slack")
    with pytest.raises(flow_run.FlowError):
        flow_run.read_slacks(text)


@pytest.mark.parametrize("route", ["flow_route_no_count.json", "flow_timing_slow.rpt", "flow_route_absent.json"])
def test_route_metrics_without_count_fail(route):
    with pytest.raises(flow_run.FlowError):
        figures(route=route)
