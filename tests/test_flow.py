from pathlib import Path

import pytest

from quadrant.flow import (FlowError, read_cell_usage, read_power, read_time_unit, read_violations, read_worst_slack,
                           slack_figures)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def edited(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new)


# SLACK

def test_slack_known_answer():
    text = case("measure_slow.txt")
    assert read_worst_slack(text, "max") == pytest.approx(0.428339)
    assert read_worst_slack(text, "min") == pytest.approx(0.046842)


def test_slack_follows_time_unit():
    text = edited("measure_slow.txt", " time 1ps", " time 1ns")
    assert read_worst_slack(text, "min") == pytest.approx(46.842)
    assert read_time_unit(" time 10ps\n") == pytest.approx(0.01)


def test_negative_slack_keeps_sign():
    assert read_worst_slack(case("measure_hold_miss.txt"), "min") == pytest.approx(-0.00825)


@pytest.mark.parametrize("first, second", [("measure_slow.txt", "measure_fast.txt"),
                                           ("measure_fast.txt", "measure_slow.txt")])
def test_worse_corner_in_either_order(first, second):
    figures = slack_figures({"slow": case(first), "fast": case(second)})
    assert figures["setup_slack_ns"] == pytest.approx(0.428339)
    assert figures["hold_slack_ns"] == pytest.approx(0.021067)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.046842 if first == "measure_slow.txt" else 0.021067)


@pytest.mark.parametrize("first, second", [("measure_hold_miss.txt", "measure_fast.txt"),
                                           ("measure_fast.txt", "measure_hold_miss.txt")])
def test_negative_corner_is_the_worse(first, second):
    figures = slack_figures({"slow": case(first), "fast": case(second)})
    assert figures["hold_slack_ns"] == pytest.approx(-0.00825)
    assert figures["setup_slack_ns"] == pytest.approx(0.612004)


@pytest.mark.parametrize("old, new", [("worst slack min 46.842", "worst slack min 4b.842"),
                                      ("worst slack min 46.842", "worst slack min INF"),
                                      ("worst slack min 46.842\n", ""),
                                      ("worst slack max 428.339", "worst slack max 428.339\nworst slack max 1.0"),
                                      (" time 1ps\n", ""),
                                      (" time 1ps", " time 1pF")])
def test_garbled_or_missing_slack_fails(old, new):
    with pytest.raises(FlowError):
        slack_figures({"slow": edited("measure_slow.txt", old, new), "fast": case("measure_fast.txt")})


def test_no_corner_fails():
    with pytest.raises(FlowError):
        slack_figures({})


# ROUTING

def test_violations_known_answer():
    assert read_violations(case("route_drc.rpt"), case("route.txt")) == 3


def test_clean_route():
    log = edited("route.txt", "Number of violations = 3.", "Number of violations = 0.")
    assert read_violations("", log) == 0


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = 3x.\n"])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(FlowError):
        read_violations(case("route_drc.rpt"), log)


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        read_violations("", case("route.txt"))


# AREA AND POWER

def test_cell_usage_known_answer():
    cells, area = read_cell_usage(case("measure_typical.txt"))
    assert cells == 5031 - 2784 - 178
    assert area == pytest.approx(582.63 - 327.03 - 5.19)


@pytest.mark.parametrize("old, new", [("  Tap cell                                178       5.19\n", ""),
                                      ("  Total                                  5031     582.63", "  Total  5031  58x.63"),
                                      ("  Inverter                                344", "  Inverter                                34"),
                                      ("  Total                                  5031     582.63\n", ""),
                                      ("Cell type report:", "Cell usage:")])
def test_garbled_or_missing_cell_usage_fails(old, new):
    with pytest.raises(FlowError):
        read_cell_usage(edited("measure_typical.txt", old, new))


def test_power_known_answer():
    assert read_power(case("measure_typical.txt")) == pytest.approx(0.3095)


@pytest.mark.parametrize("old, new", [("3.0950e-04 100.0%", "3.09#0e-04 100.0%"),
                                      ("Power (Watts)", "Power (mW)"),
                                      ("Total                1.8940e-04", "Sum                  1.8940e-04"),
                                      ("Group                  Internal", "Groups")])
def test_garbled_or_missing_power_fails(old, new):
    with pytest.raises(FlowError):
        read_power(edited("measure_typical.txt", old, new))
