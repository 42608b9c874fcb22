"""The flow's figures from its timing logs, route metrics and DRC report."""
import os

import pytest

from fujim import flow_report
from fujim.flow_report import ReportError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, *names):
    status = flow_report.main([case(name) for name in names])
    return status, capsys.readouterr()


# known answers

def test_routed_sequencer_figures(capsys):
    status, out = run(capsys, "flow_sta_slow.log", "flow_sta_fast.log",
                      "flow_route_clean.json", "empty.txt")
    assert status == 0
    assert out.out.splitlines() == [
        "setup_slack_ns = 10.020",
        "hold_slack_ns = 0.226",
        "route_violations = 0",
    ]


def test_setup_from_the_slow_log_and_hold_from_the_fast_one():
    # each log holds both checks: the slow corner's hold (0.714) and the fast one's setup
    # (13.478) must not be taken
    slow = flow_report.read_text(case("flow_sta_slow.log"))
    fast = flow_report.read_text(case("flow_sta_fast.log"))
    assert flow_report.worst_slack(slow, "max", "ss") == pytest.approx(10.020)
    assert flow_report.worst_slack(fast, "min", "ff") == pytest.approx(0.226)
    assert flow_report.worst_slack(slow, "min", "ss") == pytest.approx(0.714)
    assert flow_report.worst_slack(fast, "max", "ff") == pytest.approx(13.478)


def test_negative_slack_keeps_its_sign():
    text = "liberty sky130_fd_sc_hd__ss_100C_1v60\nworst slack max -1.250\nworst slack min 0.3\n"
    assert flow_report.worst_slack(text, "max", "ss") == pytest.approx(-1.25)


def test_checks_read_in_either_order():
    text = "liberty sky130_fd_sc_hd__ff_n40C_1v95\nworst slack min 0.226\nworst slack max 13.478\n"
    assert flow_report.worst_slack(text, "min", "ff") == pytest.approx(0.226)
    assert flow_report.worst_slack(text, "max", "ff") == pytest.approx(13.478)


def test_three_violations_listed_and_counted():
    metrics = flow_report.read_text(case("flow_route_three.json"))
    drc = flow_report.read_text(case("flow_route_drc_three.rpt"))
    assert flow_report.route_violations(metrics, drc) == 3


# inputs that must fail

def test_corners_swapped_fail(capsys):
    status, out = run(capsys, "flow_sta_fast.log", "flow_sta_slow.log",
                      "flow_route_clean.json", "empty.txt")
    assert status == 1
    assert out.out == ""
    assert "not of process ss" in out.err


def test_two_corners_in_one_session_fail():
    with pytest.raises(ReportError, match="2 libraries"):
        flow_report.worst_slack(flow_report.read_text(case("flow_sta_two_corners.log")), "max", "ss")


def test_garbled_slack_fails(capsys):
    status, out = run(capsys, "flow_sta_garbled.log", "flow_sta_fast.log",
                      "flow_route_clean.json", "empty.txt")
    assert status == 1
    assert out.out == ""
    assert "not a number" in out.err


def test_no_timed_path_fails():
    with pytest.raises(ReportError, match="no path was timed"):
        flow_report.worst_slack(flow_report.read_text(case("flow_sta_no_paths.log")), "min", "ff")


def test_timing_log_with_an_error_fails():
    with pytest.raises(ReportError, match="error"):
        flow_report.worst_slack(flow_report.read_text(case("flow_sta_error.log")), "max", "ss")


def test_missing_slack_line_fails():
    text = "liberty sky130_fd_sc_hd__ff_n40C_1v95\nworst slack max 13.478\n"
    with pytest.raises(ReportError, match="0 lines of worst min slack"):
        flow_report.worst_slack(text, "min", "ff")


def test_missing_report_fails(capsys):
    status, out = run(capsys, "flow_sta_slow.log", "flow_sta_fast.log",
                      "flow_route_clean.json", "no_such_report.rpt")
    assert status == 1
    assert out.out == ""
    assert "cannot read" in out.err


def test_metrics_without_the_final_count_fail():
    # the per-iteration counts are there, the final one is not
    metrics = flow_report.read_text(case("flow_route_no_count.json"))
    with pytest.raises(ReportError, match="no count"):
        flow_report.route_violations(metrics, "")


def test_metrics_not_json_fail():
    with pytest.raises(ReportError, match="not JSON"):
        flow_report.route_violations(flow_report.read_text(case("garbled.txt")), "")


def test_report_and_metrics_disagreeing_fail():
    metrics = flow_report.read_text(case("flow_route_clean.json"))
    drc = flow_report.read_text(case("flow_route_drc_three.rpt"))
    with pytest.raises(ReportError, match="lists 3 violations, the metrics 0"):
        flow_report.route_violations(metrics, drc)


def test_garbled_drc_report_fails():
    metrics = flow_report.read_text(case("flow_route_three.json"))
    drc = flow_report.read_text(case("flow_route_drc_garbled.rpt"))
    with pytest.raises(ReportError, match="line 7"):
        flow_report.route_violations(metrics, drc)
