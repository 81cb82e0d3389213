from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_router_violations_known():
    assert flow.router_violations(case("flow_route_two.log"), case("flow_route_two.rpt")) == 2


def test_router_takes_the_last_iteration():
    assert flow.router_violations(case("flow_route_clean.log"), "") == 0


@pytest.mark.parametrize("log, report, reason", [
    ("flow_route_clean.log", "flow_route_two.rpt", "lists 2 violations and its log 0"),
    ("flow_route_two.log", None, "lists 0 violations and its log 2"),
    ("flow_antenna_two.log", None, "no count"),
])
def test_router_disagreement_or_missing_count_fails(log, report, reason):
    with pytest.raises(FlowError, match=reason):
        flow.router_violations(case(log), case(report) if report else "")


def test_router_report_without_violations_but_text_fails():
    with pytest.raises(FlowError, match="no violation"):
        flow.router_violations(case("flow_route_clean.log"), "violation: Metal Spacing\n")


def test_antenna_known():
    assert flow.antenna_violations(case("flow_antenna_two.log")) == 2


@pytest.mark.parametrize("text", [
    "[INFO ANT-0002] Found 2 net violations.\nantenna_nets 1\n",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "antenna_nets 0\n",
    "",
])
def test_antenna_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.antenna_violations(text)


def test_negative_slack_keeps_its_sign():
    timing = flow.corner_timing(case("flow_timing_negative.log"))
    assert timing["setup"] == pytest.approx(-0.1234)
    assert timing["hold"] == pytest.approx(0.0567)
    assert timing["period"] == pytest.approx(1.64799)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.1234", "worst slack max INF"),
    ("worst slack max -0.1234", "worst slack max -0,1234"),
    ("worst slack min 0.0567\n", ""),
    ("worst slack min 0.0567", "worst slack min 0.0567\nworst slack min 0.0600"),
    ("period 1.647990", "period 0"),
    ("floating_outputs 3", "floating_outputs 2"),
    ("Found 3 unannotated drivers.", ""),
])
def test_garbled_timing_fails(old, new):
    text = case("flow_timing_negative.log")
    assert old in text
    with pytest.raises(FlowError):
        flow.corner_timing(text.replace(old, new))


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.3), (0.3, -0.2)])
def test_worst_of_two_corners_either_order(slow, fast):
    timing = {"slow": {"setup": slow, "hold": 0.5}, "fast": {"setup": fast, "hold": 0.1}}
    assert flow.worst(timing, "setup") == -0.2
    assert flow.worst(timing, "hold") == 0.1


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        flow.worst({}, "setup")
