# ----------------------------------------------------------------------------
# test_counter_flow.py    report readers of the counter's flow script
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from lissome_ramp import counter_flow
from lissome_ramp.counter_flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return counter_flow.read(CASES / name)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_setup_is_the_worst():
    figures = counter_flow.timing_figures(case("counter_timing_setup_worst.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.12)
    assert figures["hold_slack_ns"] == pytest.approx(0.43)
    assert figures["slack_ns"] == pytest.approx(0.12)


def test_hold_is_the_worst():
    figures = counter_flow.timing_figures(case("counter_timing_hold_worst.log"))
    assert figures["slack_ns"] == pytest.approx(-0.191)


def test_cell_figures():
    figures = counter_flow.timing_figures(case("counter_timing_setup_worst.log"))
    assert (figures["cells"], figures["flip_flops"]) == (418, 72)
    assert figures["core_area_um2"] == pytest.approx(8763.4)


@pytest.mark.parametrize("name", ["counter_timing_garbled.log", "counter_timing_untimed.log",
                                  "counter_timing_short.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        counter_flow.timing_figures(case(name))


def test_figure_printed_twice_fails():
    text = case("counter_timing_setup_worst.log") + "hold_slack_ns = 0.5000\n"
    with pytest.raises(FlowError, match="twice"):
        counter_flow.timing_figures(text)


# ----------------------------------------------------------------------------
# Routing and DRC
# ----------------------------------------------------------------------------
def test_last_route_and_antenna_counts():
    text = case("counter_route.log")
    assert counter_flow.route_violations(text) == 3
    assert counter_flow.antenna_violations(text) == 2


def test_garbled_route_log_fails():
    text = case("counter_route_garbled.log")
    with pytest.raises(FlowError):
        counter_flow.route_violations(text)
    with pytest.raises(FlowError):
        counter_flow.antenna_violations(text)


def test_drc_markers():
    assert counter_flow.drc_errors(case("counter_drc.lyrdb")) == 2
    assert counter_flow.drc_errors(case("counter_drc_clean.lyrdb")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        counter_flow.drc_errors(case("counter_drc_garbled.lyrdb"))


def test_other_xml_is_no_drc_report():
    with pytest.raises(FlowError, match="not a KLayout"):
        counter_flow.drc_errors("<?xml version='1.0'?><layout><items/></layout>")


def test_missing_report_fails():
    with pytest.raises(FlowError, match="missing"):
        counter_flow.read(CASES / "counter_route_absent.log")
