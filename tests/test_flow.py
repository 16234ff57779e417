"""Tests of the flow script's report parsing."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

UNITS = " time 1ps\n capacitance 1fF\n"


def timing_log(setup, hold, units=UNITS):
    return f"{units}worst slack max {setup}\nworst slack min {hold}\n"


# slack lines

def test_slow_corner_log_without_hold_repair():
    # timing_slow.log of the flow_no_hold_repair fault run, cut after its first path
    text = (CASES / "timing_slow_no_hold_repair.log").read_text()
    setup, hold = flow.worst_slacks(text)
    assert setup == pytest.approx(0.1764515, abs=1e-9)
    assert hold == pytest.approx(-0.0993307, abs=1e-9)


def test_unit_of_the_report_is_used():
    assert flow.worst_slacks(timing_log("177.2745", "28.4"))[0] == pytest.approx(0.1772745)
    ns = timing_log("0.1772745", "0.0284", units=" time 1ns\n")
    assert flow.worst_slacks(ns) == pytest.approx((0.1772745, 0.0284))


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow.worst_slacks("worst slack min -5.0\n" + UNITS + "worst slack max 300.0\n")
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(-0.005)


@pytest.mark.parametrize("text, reason", [
    (UNITS + "worst slack max 177.2745\n", "hold line missing"),
    (UNITS + "worst slack min 28.4\n", "setup line missing"),
    (timing_log("17a.2", "28.4"), "garbled number"),
    (timing_log("INF", "28.4"), "nothing timed"),
    (timing_log("177.2", "NaN"), "not a number"),
    (timing_log("177.2", "28.4") + "worst slack max 12.0\n", "two setup lines"),
    (timing_log("177.2", "28.4", units=""), "units missing"),
    (timing_log("177.2", "28.4", units=" time 1fs\n"), "unknown unit"),
    ("", "empty log"),
])
def test_missing_or_garbled_timing_log_fails(text, reason):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# worst of the corners

def test_worst_setup_and_hold_from_different_corners_in_both_orders():
    slow = (0.1773, 0.0464)
    fast = (0.5372, 0.0284)
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (0.1773, 0.0284)
    assert flow.worst_over_corners({"fast": fast, "slow": slow}) == (0.1773, 0.0284)


def test_worst_from_one_corner_in_both_orders():
    slow = (-0.0100, -0.0993)
    fast = (0.5372, -0.0286)
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (-0.0100, -0.0993)
    assert flow.worst_over_corners({"fast": fast, "slow": slow}) == (-0.0100, -0.0993)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


# layout checks

ROUTE_METRICS = {"detailedroute__route__drc_errors": 0,
                 "detailedroute__antenna__violating__nets": 0}

# the router stopped after its iteration 1 (-droute_end_iter 1) on the clean run's global route;
# the clean run's own metric after that iteration is the same count
ROUTE_REPORT = CASES / "route_drc_iteration1.rpt"
ROUTE_MARKERS = 98


def test_router_report_markers_counted():
    assert flow.route_markers(ROUTE_REPORT.read_text()) == ROUTE_MARKERS


def test_empty_router_report_is_clean():
    assert flow.route_markers("") == 0
    assert flow.layout_violations("", ROUTE_METRICS) == (0, 0)


def test_markers_and_antennas_add_up():
    metrics = {"detailedroute__route__drc_errors": ROUTE_MARKERS,
               "detailedroute__antenna__violating__nets": 2}
    assert flow.layout_violations(ROUTE_REPORT.read_text(), metrics) == (ROUTE_MARKERS, 2)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1},
])
def test_missing_or_disagreeing_route_metrics_fail(metrics):
    with pytest.raises(flow.FlowError):
        flow.layout_violations("", metrics)


def test_garbled_router_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_markers("violation type: Short\nsomething else entirely\n")
