"""Tests of the flow bench's report parser."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
from flow import FlowError, parse_route, parse_timing, worst  # noqa: E402


def timing(name):
    return parse_timing((CASES / name).read_text())


def test_corner_logs_give_their_slacks():
    assert timing("flow_timing_slow.log") == ("slow", pytest.approx(9.921), pytest.approx(0.375))
    assert timing("flow_timing_fast.log") == ("fast", pytest.approx(10.562), pytest.approx(0.099))


def test_worst_of_each_check_is_taken_in_either_order():
    slow = timing("flow_timing_slow.log")
    fast = timing("flow_timing_fast.log")
    # setup is worst at slow, hold at fast
    assert worst([slow, fast]) == (pytest.approx(9.921), pytest.approx(0.099))
    assert worst([fast, slow]) == (pytest.approx(9.921), pytest.approx(0.099))
    # and the other way round
    late_fast = ("fast", 8.5, 0.6)
    assert worst([slow, late_fast]) == (pytest.approx(8.5), pytest.approx(0.375))
    assert worst([late_fast, slow]) == (pytest.approx(8.5), pytest.approx(0.375))


def test_negative_slack_stays_negative():
    assert worst([("slow", -0.25, 0.3), ("fast", 1.0, -0.05)]) == (-0.25, -0.05)


@pytest.mark.parametrize("timings", [
    [("slow", 9.9, 0.4)],
    [("slow", 9.9, 0.4), ("slow", 8.0, 0.1)],
])
def test_each_corner_once(timings):
    with pytest.raises(FlowError):
        worst(timings)


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_untimed.log",
                                  "flow_route.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        timing(name)


def test_setup_and_hold_lines_are_not_swapped():
    text = "corner fast\nworst slack min 0.099\nworst slack max 10.562\n"
    assert parse_timing(text) == ("fast", 10.562, 0.099)


def test_route_count_is_the_last_iteration():
    assert parse_route((CASES / "flow_route.log").read_text()) == 0
    assert parse_route((CASES / "flow_route_open.log").read_text()) == 28


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        parse_route((CASES / "flow_route_garbled.log").read_text())
    with pytest.raises(FlowError):
        parse_route("")
