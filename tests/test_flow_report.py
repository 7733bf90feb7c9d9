# ---------------------------------------------------------------------------
# test_flow_report.py: known answers for the stock flow's figures
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import report  # noqa: E402
from report import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# ---- slacks -----------------------------------------------------------------

def test_known_slacks():
    slacks = report.corner_slacks(case("flow_corners_known.rpt"))
    assert slacks == {"setup_slow_ns": 1.8304, "hold_slow_ns": 0.3112,
                      "setup_slow_cold_ns": 2.4416, "hold_slow_cold_ns": 0.2876,
                      "setup_fast_ns": 6.1207, "hold_fast_ns": 0.1196}


def test_corners_follow_labels():
    slacks = report.corner_slacks(case("flow_corners_fast_first.rpt"))
    assert slacks == {"setup_slow_ns": 2.5604, "hold_slow_ns": 0.4420,
                      "setup_slow_cold_ns": 1.9733, "hold_slow_cold_ns": 0.5108,
                      "setup_fast_ns": 7.0531, "hold_fast_ns": 0.0817}


def test_negative_slack():
    slacks = report.corner_slacks(case("flow_corners_negative.rpt"))
    assert slacks["setup_slow_ns"] == -2.1897
    assert slacks["hold_slow_ns"] == 0.2144
    assert slacks["setup_slow_cold_ns"] == -1.0517


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="setup_fast_ns, hold_fast_ns"):
        report.corner_slacks(case("flow_corners_no_fast.rpt"))


def test_two_corner_report_fails():
    with pytest.raises(ReportError, match="setup_slow_cold_ns, hold_slow_cold_ns"):
        report.corner_slacks(case("flow_corners_no_slow_cold.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="not a number"):
        report.corner_slacks(case("flow_corners_garbled.rpt"))


def test_missing_report_fails():
    with pytest.raises(ReportError, match="no corner report"):
        report.corner_slacks(case("flow_corners_absent.rpt"))


# ---- routing ----------------------------------------------------------------

def test_clean_route():
    assert report.route_violations(case("flow_route_clean.json")) == 0


def test_route_violations():
    assert report.route_violations(case("flow_route_violations.json")) == 5


def test_route_without_antenna_count_fails():
    with pytest.raises(ReportError, match="antenna__violating__nets is None"):
        report.route_violations(case("flow_route_no_antenna.json"))


def test_garbled_route_fails():
    with pytest.raises(ReportError, match="not JSON"):
        report.route_violations(case("flow_route_garbled.json"))


def test_missing_route_fails():
    with pytest.raises(ReportError, match="no routing metrics"):
        report.route_violations(case("flow_route_absent.json"))


# ---- agreement with the final metrics ---------------------------------------

def test_finish_agrees():
    slacks = report.corner_slacks(case("flow_corners_known.rpt"))
    report.check_finish(case("flow_finish_known.json"), slacks)


def test_finish_worst_from_the_cold_view():
    slacks = report.corner_slacks(case("flow_corners_fast_first.rpt"))
    report.check_finish(case("flow_finish_fast_first.json"), slacks)
    with pytest.raises(ReportError, match="setup__ws is 1.8304"):
        report.check_finish(case("flow_finish_known.json"), slacks)


def test_finish_of_another_run_fails():
    slacks = report.corner_slacks(case("flow_corners_known.rpt"))
    with pytest.raises(ReportError, match="setup__ws is 1.4102"):
        report.check_finish(case("flow_finish_other_run.json"), slacks)


def test_missing_finish_fails():
    slacks = report.corner_slacks(case("flow_corners_known.rpt"))
    with pytest.raises(ReportError, match="no final metrics"):
        report.check_finish(case("flow_finish_absent.json"), slacks)


# ---- printed figures --------------------------------------------------------

def test_printed_lines(capsys):
    status = report.main([case("flow_route_violations.json"), case("flow_finish_negative.json"),
                          case("flow_corners_negative.rpt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slow_ns = -2.1897",
        "hold_slow_ns = 0.2144",
        "setup_slow_cold_ns = -1.0517",
        "hold_slow_cold_ns = 0.1844",
        "setup_fast_ns = 8.7702",
        "hold_fast_ns = 0.1103",
    ]


def test_failure_exits_non_zero(capsys):
    assert report.main([case("flow_route_clean.json"), case("flow_finish_known.json"),
                        case("flow_corners_garbled.rpt")]) == 1
    assert capsys.readouterr().out == ""
