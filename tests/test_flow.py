"""Report readers of the OpenROAD flow on stored reports."""

from pathlib import Path

import pytest

from dobtoa import flow
from dobtoa.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return flow.read_text(CASES / name)


def corner(name, report):
    return name, (case(report), case("flow_sta_slow.sdc"))


# timing of one corner

def test_slow_corner():
    slacks = flow.read_corner(case("flow_sta_slow.txt"), "slow")
    assert slacks["setup"] == pytest.approx(17.9226, abs=1e-4)
    assert slacks["hold"] == pytest.approx(0.2737, abs=1e-4)
    assert slacks["recovery"] == pytest.approx(18.6877, abs=1e-4)
    assert slacks["removal"] == pytest.approx(0.2737, abs=1e-4)


def test_fast_corner():
    slacks = flow.read_corner(case("flow_sta_fast.txt"), "fast")
    assert slacks["setup"] == pytest.approx(19.2006, abs=1e-4)
    assert slacks["hold"] == pytest.approx(0.1100, abs=1e-4)
    assert slacks["recovery"] == pytest.approx(19.3733, abs=1e-4)


def test_negative_removal_slack_keeps_its_sign():
    slacks = flow.read_corner(case("flow_sta_negative.txt"), "fast")
    assert slacks["hold"] == pytest.approx(-0.0421, abs=1e-4)
    assert slacks["removal"] == pytest.approx(-0.0421, abs=1e-4)
    assert slacks["setup"] == pytest.approx(19.2006, abs=1e-4)


@pytest.mark.parametrize("report, words", [
    ("flow_sta_garbled.txt", "not a number"),
    ("flow_sta_cut.txt", "cut short"),
    ("flow_sta_unclocked.txt", "unconstrained endpoints"),
])
def test_bad_timing_report_fails(report, words):
    with pytest.raises(FlowError, match=words):
        flow.read_corner(case(report), "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="of corner fast"):
        flow.read_corner(case("flow_sta_fast.txt"), "slow")


def test_missing_report_fails():
    with pytest.raises(FlowError, match="no report"):
        case("flow_sta_typical.txt")


# worst over corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    reports = {"slow": "flow_sta_slow.txt", "fast": "flow_sta_fast.txt"}
    setup, hold, timed = flow.slack_figures(dict(corner(name, reports[name]) for name in order))
    assert list(timed) == list(order)
    assert setup == pytest.approx(17.9226, abs=1e-4)
    assert hold == pytest.approx(0.1100, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_corner_is_the_worst(order):
    reports = {"slow": "flow_sta_slow.txt", "fast": "flow_sta_negative.txt"}
    setup, hold, _ = flow.slack_figures(dict(corner(name, reports[name]) for name in order))
    assert setup == pytest.approx(17.9226, abs=1e-4)
    assert hold == pytest.approx(-0.0421, abs=1e-4)


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        flow.slack_figures({})


def test_sdc_derate():
    assert flow.read_derate(case("flow_sta_slow.sdc")) == (pytest.approx(0.95), pytest.approx(1.05))


def test_missing_derate_fails():
    sdc = "\n".join(line for line in case("flow_sta_slow.sdc").splitlines() if "-late" not in line)
    with pytest.raises(FlowError, match="derate"):
        flow.slack_figures({"slow": (case("flow_sta_slow.txt"), sdc)})


def test_small_derate_fails():
    sdc = case("flow_sta_slow.sdc").replace("-late 1.0500", "-late 1.0250")
    with pytest.raises(FlowError, match="under 5 %"):
        flow.slack_figures({"slow": (case("flow_sta_slow.txt"), sdc)})


def test_missing_removal_check_fails():
    report = case("flow_sta_slow.txt").replace("Path Group: asynchronous\nPath Type: min",
                                              "Path Group: clk\nPath Type: min")
    with pytest.raises(FlowError, match="no removal check"):
        flow.slack_figures({"slow": (report, case("flow_sta_slow.sdc"))})


# routing

def test_clean_route():
    figures = flow.route_figures(case("flow_route_clean.log"), case("flow_route_clean.rpt"),
                                 case("flow_drc_clean.lyrdb"), case("flow_route_check.txt"))
    assert figures["violations"] == 0
    assert figures["width_um"] == pytest.approx(65.165)
    assert figures["cells"] == 87


def test_violations_add_up():
    figures = flow.route_figures(case("flow_route_drc7.log"), case("flow_route_drc7.rpt"),
                                 case("flow_drc_two.lyrdb"), case("flow_route_check_unrouted.txt"))
    assert (figures["drc"], figures["antenna"], figures["klayout"], figures["unrouted"]) == (7, 2, 2, 2)
    assert figures["violations"] == 13


def test_route_log_and_report_disagree():
    with pytest.raises(FlowError, match="lists 7"):
        flow.route_figures(case("flow_route_clean.log"), case("flow_route_drc7.rpt"),
                           case("flow_drc_clean.lyrdb"), case("flow_route_check.txt"))


def test_route_cut_short_fails():
    with pytest.raises(FlowError, match="completion"):
        flow.read_route_log(case("flow_route_cut.log"))


def test_garbled_violation_count_fails():
    text = case("flow_route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(FlowError, match="not a count"):
        flow.read_route_log(text)


def test_cut_klayout_report_fails():
    text = case("flow_drc_two.lyrdb")
    with pytest.raises(FlowError, match="KLayout"):
        flow.read_klayout_drc(text[: len(text) // 2])


def test_route_check_cut_short_fails():
    text = case("flow_route_check.txt").replace("end of report\n", "")
    with pytest.raises(FlowError, match="cut short"):
        flow.read_route_check(text)
