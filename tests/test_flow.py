"""Route violations and worst slack read from the flow's logs."""
from pathlib import Path

import pytest

from strobe.flow import FlowError, corner_timing, route_violations, worst_timing

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_take_the_last_iteration_and_antenna_check():
    assert route_violations(case("route.log")) == 3 + 1


@pytest.mark.parametrize("cut", ["DRT-0199", "ANT-0002"])
def test_route_log_without_a_count_fails(cut):
    text = "\n".join(line for line in case("route.log").splitlines() if cut not in line)
    with pytest.raises(FlowError):
        route_violations(text)


def test_corner_slack_is_read_in_ns():
    slow = corner_timing(case("sta_slow.log"), "slow")
    assert slow["setup_slack_ns"] == pytest.approx(0.1125)
    assert slow["hold_slack_ns"] == pytest.approx(0.03855)
    assert slow["unlisted_crossings"] == 0


def test_negative_slack_keeps_its_sign():
    text = "slack slow setup -1217.875\nslack slow hold 4.0\nunlisted slow 0\n"
    assert corner_timing(text, "slow")["setup_slack_ns"] == pytest.approx(-1.217875)


def test_worst_takes_each_check_from_either_corner_in_both_orders():
    slow = corner_timing(case("sta_slow.log"), "slow")
    fast = corner_timing(case("sta_fast.log"), "fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = worst_timing(corners)
        assert worst["setup_slack_ns"] == pytest.approx(0.1125)
        assert worst["hold_slack_ns"] == pytest.approx(0.009125)


def test_one_corner_log_does_not_serve_the_other():
    with pytest.raises(FlowError):
        corner_timing(case("sta_slow.log"), "fast")


@pytest.mark.parametrize("text", [
    "",
    "slack slow setup 1.0\nunlisted slow 0\n",
    "slack slow setup garbled\nslack slow hold 1.0\nunlisted slow 0\n",
    "slack slow setup INF\nslack slow hold 1.0\nunlisted slow 0\n",
    "slack slow setup 1.0\nslack slow setup 2.0\nslack slow hold 1.0\nunlisted slow 0\n",
    "slack slow setup 1.0\nslack slow hold 1.0\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        corner_timing(text, "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_timing({})
