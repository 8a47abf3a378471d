"""Tests of the sequencer flow's figures."""

from pathlib import Path

import pytest

from sitcrl_sim import flow_figures

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / name


def test_worst_slacks_known_answer():
    assert flow_figures.worst_slacks(case("seq_timing_good.log")) == (14.5309, 0.1848)


def test_worst_slacks_either_corner_order():
    # setup worst at fast, hold worst at slow, listed fast first
    assert flow_figures.worst_slacks(case("seq_timing_swapped.log")) == (13.25, -0.02)


@pytest.mark.parametrize("name", ["seq_timing_one_corner.log", "seq_timing_garbled.log", "missing.log"])
def test_worst_slacks_bad_log_fails(name):
    with pytest.raises((flow_figures.FlowFigureError, OSError)):
        flow_figures.worst_slacks(case(name))


def test_route_violations_known_answer():
    assert flow_figures.route_violations(case("seq_route_clean.json"), case("seq_route_clean_drc.rpt")) == 0
    assert flow_figures.route_violations(case("seq_route_two.json"), case("seq_route_two_drc.rpt")) == 2


@pytest.mark.parametrize("metrics, report", [
    ("seq_route_clean.json", "seq_route_two_drc.rpt"),
    ("seq_route_two.json", "seq_route_clean_drc.rpt"),
    ("seq_route_garbled.json", "seq_route_clean_drc.rpt"),
    ("seq_route_clean.json", "missing.rpt"),
])
def test_route_violations_disagreeing_or_garbled_fails(metrics, report):
    with pytest.raises((ValueError, OSError)):
        flow_figures.route_violations(case(metrics), case(report))


def test_main_prints_three_figures(capsys):
    args = [str(case(name)) for name in ("seq_timing_good.log", "seq_route_clean.json", "seq_route_clean_drc.rpt")]
    assert flow_figures.main(args) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 14.5309", "hold_slack_ns = 0.1848", "route_violations = 0"]


def test_main_prints_no_figure_on_failure(capsys):
    args = [str(case(name)) for name in ("seq_timing_good.log", "seq_route_two.json", "seq_route_clean_drc.rpt")]
    assert flow_figures.main(args) == 1
    assert capsys.readouterr().out == ""
