"""Known-answer tests of the flow script's report parsers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing_text():
    return (CASES / "flow_timing_slow.log").read_text()


# Timing

def test_timing_known():
    figures = flow.parse_timing(timing_text(), "slow")
    assert figures["setup_ns"] == pytest.approx(47.9521, abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(0.3764, abs=1e-4)
    assert figures["endpoints"] == 62


def test_timing_negative_slack_keeps_its_sign():
    text = timing_text().replace("hold_ns 0.3764", "hold_ns -0.3764")
    assert flow.parse_timing(text, "slow")["hold_ns"] == pytest.approx(-0.3764, abs=1e-4)


@pytest.mark.parametrize("setup, hold, worst", [(47.95, 0.38, 0.38), (0.38, 47.95, 0.38),
                                                (-2.0, 1.0, -2.0), (1.0, -2.0, -2.0)])
def test_worst_slack_both_orders(setup, hold, worst):
    assert flow.worst_slack({"setup_ns": setup, "hold_ns": hold}) == worst


@pytest.mark.parametrize("old, new", [
    ("setup_ns 47.9521", "setup_ns 47.95.21"),
    ("setup_ns 47.9521", "setup_ns1 47.9521"),
    ("timing slow hold_ns 0.3764\n", ""),
    ("timing slow endpoints 62", "timing slow endpoints 0"),
    ("setup_ns 47.9521", "setup_ns 1e+30"),
    ("timing slow hold_ns", "timing fast hold_ns"),
    ("check_setup done", "Warning: There is 1 unconstrained endpoint.\ncheck_setup done"),
    ("check_setup:\n", ""),
])
def test_timing_garbled_raises(old, new):
    text = timing_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text.replace(old, new), "slow")


def test_timing_other_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(timing_text(), "fast")


def test_timing_printed_twice_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(timing_text() + "timing slow setup_ns 1.0\n", "slow")


# Detailed route

def route_texts():
    return (CASES / "flow_route.log").read_text(), (CASES / "flow_route_drc.rpt").read_text()


def test_route_known_takes_the_last_count():
    assert flow.parse_route_violations(*route_texts()) == 3


def test_route_clean():
    log, _ = route_texts()
    assert flow.parse_route_violations(log.replace("violations = 3.", "violations = 0."), "") == 0


@pytest.mark.parametrize("log_edit, report_edit", [
    (("violations = 3.", "violations = 2."), None),
    (("[INFO DRT-0198] Complete detail routing.\n", ""), None),
    (("Number of violations", "Number of errors"), None),
    (None, ("\tbbox = (56.0600", "\tbox (56.0600")),
    (None, ("violation type: Metal Spacing", "violation: Metal Spacing")),
])
def test_route_garbled_raises(log_edit, report_edit):
    log, report = route_texts()
    if log_edit:
        assert log_edit[0] in log
        log = log.replace(*log_edit)
    if report_edit:
        assert report_edit[0] in report
        report = report.replace(*report_edit)
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(log, report)


def test_missing_report_raises():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "flow_route_missing.rpt")
