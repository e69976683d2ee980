"""BIST flow report readers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("build_bist", ROOT / "flow" / "build_bist.py")
build_bist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(build_bist)
FlowError = build_bist.FlowError


def case(name):
    return (CASES / name).read_text()


def corner(log_name):
    setup, hold = build_bist.read_sta_log(case(log_name))
    period, derate = build_bist.read_applied_sdc(case("applied_derated.sdc"))
    return {"setup": setup, "hold": hold, "period": period, "derate": derate}


# Route violations

def test_drc_report_known_count():
    assert build_bist.count_route_violations(case("route_drc_four.rpt")) == 4


def test_clean_route_leaves_empty_report():
    assert build_bist.count_route_violations("") == 0


def test_drc_report_garbled_fails():
    with pytest.raises(FlowError):
        build_bist.count_route_violations(case("route_drc_garbled.rpt"))


def test_route_metrics_known_count():
    assert build_bist.route_metric_violations(case("route_metrics_four.json")) == 4


@pytest.mark.parametrize("text", [case("route_metrics_missing.json"), "{", "",
                                  '{"detailedroute__route__drc_errors": "0"}'])
def test_route_metrics_unreadable_fails(text):
    with pytest.raises(FlowError):
        build_bist.route_metric_violations(text)


# Slack at each corner

def test_sta_log_known_slacks():
    assert build_bist.read_sta_log(case("sta_slow.log")) == (10.4116, 0.4092)
    assert build_bist.read_sta_log(case("sta_fast.log")) == (11.3578, 0.1727)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(order):
    logs = {"slow": "sta_slow.log", "fast": "sta_fast.log"}
    corners = {name: corner(logs[name]) for name in order}
    figures = build_bist.combine(0, corners)
    assert figures["setup_slack_ns"] == 10.4116
    assert figures["hold_slack_ns"] == 0.1727


@pytest.mark.parametrize("log_name", ["sta_unconstrained.log", "sta_truncated.log"])
def test_unreadable_sta_log_fails(log_name):
    with pytest.raises(FlowError):
        build_bist.read_sta_log(case(log_name))


def test_no_corner_fails():
    with pytest.raises(FlowError):
        build_bist.combine(0, {})


# Period and derate as applied

def test_applied_sdc_known_period_and_derate():
    assert build_bist.read_applied_sdc(case("applied_derated.sdc")) == (20.0, 5.0)


def test_derate_on_cells_alone_counts_as_none():
    assert build_bist.read_applied_sdc(case("applied_cells_only.sdc")) == (20.0, 0.0)


def test_second_clock_fails():
    with pytest.raises(FlowError):
        build_bist.read_applied_sdc(case("applied_two_clocks.sdc"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        build_bist.need(tmp_path / "6_final.spef")
