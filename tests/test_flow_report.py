import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run(capsys, *arguments):
    status = flow_report.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, figures, captured.err


# detailed route


def test_last_count_of_the_router():
    assert flow_report.route_violations(case("flow_route.log")) == 3


def test_last_pass_after_an_antenna_repair():
    assert flow_report.route_violations(case("flow_route_twice.log")) == 2


def test_progress_lines_are_not_counts():
    text = "[INFO DRT-0195] Start 0th optimization iteration.\n    Completing 100% with 7 violations.\n"
    with pytest.raises(ReportError, match="no violation count"):
        flow_report.route_violations(text + "[INFO DRT-0198] Complete detail routing.\n")


def test_unfinished_route_fails():
    with pytest.raises(ReportError, match="did not complete"):
        flow_report.route_violations(case("flow_route_unfinished.log"))


# corner reports


def test_corner_report():
    corner, slack = flow_report.corner_slack(case("flow_timing_slow.rpt"))
    assert corner == "slow"
    assert slack == {"setup_slack_ns": 20.1538, "hold_slack_ns": 0.6797}


def test_negative_slack_keeps_its_sign():
    corner, slack = flow_report.corner_slack("corner fast\nsetup_slack_ns -0.0312\nhold_slack_ns 0.5\n")
    assert slack["setup_slack_ns"] == -0.0312


@pytest.mark.parametrize(
    "text, message",
    [
        (case("flow_timing_garbled.rpt"), "not a name and a value"),
        (case("flow_timing_unconstrained.rpt"), "no path's slack"),
        ("corner slow\nsetup_slack_ns 1.0\n", "no hold_slack_ns"),
        ("setup_slack_ns 1.0\nhold_slack_ns 1.0\n", "names no corner"),
        ("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 1.0\nsetup_slack_ns 2.0\n", "repeats"),
        ("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns nan\n", "no path's slack"),
        ("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 1,0\n", "not a number"),
        ("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 1.0\nwns_ns 1.0\n", "unknown name"),
        ("", "names no corner"),
    ],
)
def test_garbled_corner_report_fails(text, message):
    with pytest.raises(ReportError, match=message):
        flow_report.corner_slack(text)


# worst over the corners


SLOW = ("slow", {"setup_slack_ns": 2.0, "hold_slack_ns": 0.7})
FAST = ("fast", {"setup_slack_ns": 5.0, "hold_slack_ns": 0.2})


@pytest.mark.parametrize("reports", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_in_either_order(reports):
    worst = flow_report.worst_slack(reports, ["slow", "fast"])
    assert worst == {"setup_slack_ns": (2.0, "slow"), "hold_slack_ns": (0.2, "fast")}


@pytest.mark.parametrize("reports", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_swapped_corners(reports):
    swapped = [(corner, {"setup_slack_ns": slack["hold_slack_ns"], "hold_slack_ns": slack["setup_slack_ns"]})
               for corner, slack in reports]
    worst = flow_report.worst_slack(swapped, ["slow", "fast"])
    assert worst == {"setup_slack_ns": (0.2, "fast"), "hold_slack_ns": (2.0, "slow")}


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="expected slow, fast"):
        flow_report.worst_slack([SLOW], ["slow", "fast"])


def test_corner_twice_fails():
    with pytest.raises(ReportError, match="twice"):
        flow_report.worst_slack([SLOW, SLOW], ["slow", "fast"])


# command line


def test_figures(capsys):
    status, figures, _ = run(capsys, "--route-log", CASES / "flow_route.log",
                             CASES / "flow_timing_fast.rpt", CASES / "flow_timing_slow.rpt")
    assert status == 0
    assert figures == {
        "route_violations": "3",
        "setup_slack_ns": "20.1538",
        "hold_slack_ns": "0.2089",
        "setup_slack_fast_ns": "23.4372",
        "hold_slack_fast_ns": "0.2089",
        "setup_slack_slow_ns": "20.1538",
        "hold_slack_slow_ns": "0.6797",
    }


@pytest.mark.parametrize(
    "route, reports",
    [
        ("flow_route.log", ["flow_timing_slow.rpt", "flow_timing_garbled.rpt"]),
        ("flow_route.log", ["flow_timing_slow.rpt", "no_such.rpt"]),
        ("flow_route.log", ["flow_timing_slow.rpt"]),
        ("no_such.log", ["flow_timing_slow.rpt", "flow_timing_fast.rpt"]),
        ("flow_route_unfinished.log", ["flow_timing_slow.rpt", "flow_timing_fast.rpt"]),
    ],
)
def test_a_bad_input_prints_no_figure(capsys, route, reports):
    status, figures, error = run(capsys, "--route-log", CASES / route, *[CASES / report for report in reports])
    assert status != 0
    assert figures == {}
    assert error.startswith("flow: ")
