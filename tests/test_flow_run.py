# ==============================================================================
# test_flow_run.py   Tests of the flow script's report parsers
# ==============================================================================

import importlib.machinery
import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.dirname(__file__))
from printed import figures  # noqa: E402

loader = importlib.machinery.SourceFileLoader("flow_run", os.path.join(ROOT, "flow", "run"))
spec = importlib.util.spec_from_loader("flow_run", loader)
flow_run = importlib.util.module_from_spec(spec)
loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# DRC report

def test_drc_markers_counted():
    assert flow_run.drc_count(case("flow_drc_four.rpt")) == 4


def test_empty_drc_report_is_clean():
    assert flow_run.drc_count("") == 0
    assert flow_run.drc_count("\n\n") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="not understood"):
        flow_run.drc_count(case("flow_drc_garbled.rpt"))
    with pytest.raises(FlowError, match="not understood"):
        flow_run.drc_count("Segmentation fault\n")


# Route log

def test_route_log_takes_last_pass():
    assert flow_run.route_counts(case("flow_route.log")) == (0, 0)


def test_route_log_takes_last_antenna_check():
    text = case("flow_route.log")
    last = text.rindex("Found 0 net violations")
    text = text[:last] + "Found 3 net violations" + text[last + len("Found 0 net violations"):]
    assert flow_run.route_counts(text) == (0, 3)


def test_route_log_without_antenna_check_fails():
    text = case("flow_route.log").replace("[INFO ANT-0002]", "[INFO ANT-0099]")
    with pytest.raises(FlowError, match="antenna"):
        flow_run.route_counts(text)


def test_antenna_check_before_last_pass_fails():
    text = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 2.\n"
    with pytest.raises(FlowError, match="antenna"):
        flow_run.route_counts(text)


def test_route_log_without_count_fails():
    text = case("flow_route.log").replace("Number of violations", "Number of markers")
    with pytest.raises(FlowError, match="violation count"):
        flow_run.route_counts(text)


# Corner timing

def test_corner_slacks_known():
    assert flow_run.corner_slacks(case("flow_timing_slow.log")) == (0.4094, 1.3836)
    assert flow_run.corner_slacks(case("flow_timing_fast.log")) == (2.1339, 0.3862)


def test_worst_over_corners_in_both_orders():
    slow = flow_run.corner_slacks(case("flow_timing_slow.log"))
    fast = flow_run.corner_slacks(case("flow_timing_fast.log"))
    assert flow_run.worst_over_corners([slow, fast]) == (0.4094, 0.3862)
    assert flow_run.worst_over_corners([fast, slow]) == (0.4094, 0.3862)
    assert flow_run.worst_over_corners([(-0.2, 1.0), (0.3, -0.1)]) == (-0.2, -0.1)
    assert flow_run.worst_over_corners([(0.3, -0.1), (-0.2, 1.0)]) == (-0.2, -0.1)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow_run.worst_over_corners([])


def test_unrouted_design_fails():
    text = case("flow_timing_slow.log").replace("routed 1", "routed 0")
    with pytest.raises(FlowError, match="not routed"):
        flow_run.corner_slacks(text)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 1.3836\n", "", "single worst min"),
    ("worst slack max 0.4094", "worst slack max INF", "no constrained path"),
    ("worst slack max 0.4094", "worst slack max 0.4O94", "not a number"),
    ("worst slack min 1.3836", "worst slack min 1.3836\nworst slack min 0.2", "single worst min"),
])
def test_garbled_timing_log_fails(old, new, message):
    text = case("flow_timing_slow.log").replace(old, new)
    with pytest.raises(FlowError, match=message):
        flow_run.corner_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_run.read_text(str(tmp_path / "5_route_drc.rpt"))


# Printed figures

def test_figures_printed():
    found = figures(flow_run.figures(2, -0.1234, 0.3862))
    assert found == {"violations": 2, "setup_slack_ns": -0.123, "hold_slack_ns": 0.386}
