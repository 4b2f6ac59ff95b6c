"""Parsers of the flow bench, on report snippets in tests/cases/flow (ORFS is not run)."""

from pathlib import Path

import pytest

from moltick import flow_bench
from moltick.flow_bench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# slack

def test_slack_known_answer():
    text = case("timing_slow.log")
    assert flow_bench.worst_slack(text, "max") == pytest.approx(-12.34)
    assert flow_bench.worst_slack(text, "min") == pytest.approx(41.07)


def test_slack_garbled_fails():
    with pytest.raises(FlowError):
        flow_bench.worst_slack(case("timing_garbled.log"), "max")


def test_slack_missing_section_fails():
    with pytest.raises(FlowError):
        flow_bench.worst_slack(case("timing_no_hold.log"), "min")


def test_slack_twice_fails():
    with pytest.raises(FlowError):
        flow_bench.worst_slack(case("timing_slow.log") + case("timing_fast.log"), "max")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    slow = flow_bench.worst_slack(case("timing_slow.log"), "max")
    fast = flow_bench.worst_slack(case("timing_fast.log"), "max")
    corners = {name: {"slow": slow, "fast": fast}[name] for name in order}
    assert flow_bench.worst(corners) == (pytest.approx(-12.34), "slow")

    slow_hold = flow_bench.worst_slack(case("timing_slow.log"), "min")
    fast_hold = flow_bench.worst_slack(case("timing_fast.log"), "min")
    corners = {name: {"slow": slow_hold, "fast": fast_hold}[name] for name in order}
    assert flow_bench.worst(corners) == (pytest.approx(24.12), "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        flow_bench.worst({})


# power and activity

def test_power_known_answer():
    totals = flow_bench.power_totals(case("power_tracking.log"))
    assert totals["total"] == pytest.approx(7.9434e-4)
    assert totals["leakage"] == pytest.approx(7.6241e-7)
    assert totals["switching"] == pytest.approx(1.9334e-4)


def test_power_garbled_fails():
    with pytest.raises(FlowError):
        flow_bench.power_totals(case("power_garbled.log"))


def test_power_columns_that_do_not_add_up_fail():
    with pytest.raises(FlowError):
        flow_bench.power_totals(case("power_unbalanced.log"))


def test_power_missing_table_fails():
    with pytest.raises(FlowError):
        flow_bench.power_totals(case("timing_slow.log"))


def test_annotation_share():
    assert flow_bench.annotated_share(case("power_tracking.log")) == pytest.approx(1.0)
    assert flow_bench.annotated_share(case("power_sparse.log")) == pytest.approx(0.05)


def test_annotation_missing_fails():
    with pytest.raises(FlowError):
        flow_bench.annotated_share(case("power_garbled.log"))


# routing

def test_router_takes_the_last_iteration():
    assert flow_bench.router_violations(case("route.log")) == 3


def test_router_log_without_end_fails():
    with pytest.raises(FlowError):
        flow_bench.router_violations(case("route_cut.log"))


def test_router_log_without_counts_fails():
    with pytest.raises(FlowError):
        flow_bench.router_violations(case("timing_fast.log"))


def test_drc_report_counts():
    assert flow_bench.drc_violations(case("drc_two.rpt")) == 2
    assert flow_bench.drc_violations(case("drc_empty.rpt")) == 0


def test_drc_report_garbled_fails():
    with pytest.raises(FlowError):
        flow_bench.drc_violations(case("drc_garbled.rpt"))


# area

def test_area_known_answer():
    found = flow_bench.figures(case("power_tracking.log"), ["area_um2", "cells", "die_area_um2"])
    assert found == {"area_um2": pytest.approx(657.38), "cells": 5263, "die_area_um2": pytest.approx(1435.5)}


def test_area_missing_or_twice_fails():
    with pytest.raises(FlowError):
        flow_bench.figures(case("timing_slow.log"), ["area_um2"])
    with pytest.raises(FlowError):
        flow_bench.figures(case("power_tracking.log") * 2, ["area_um2"])


def test_area_not_a_number_fails():
    with pytest.raises(FlowError):
        flow_bench.figures("area_um2 = 65x7\n", ["area_um2"])
