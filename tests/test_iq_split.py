import math

import pytest

from quadrant.iq_split import BEGIN, END, SplitError, replace_block, rows, split


def seed_figures(q_rise, q_fall, qb_rise, qb_fall, duty_i=50.0, duty_q=50.0, seed="seed1"):
    values = {"trimmed_q_rise_deg": q_rise, "trimmed_q_fall_deg": q_fall, "trimmed_qb_rise_deg": qb_rise,
              "trimmed_qb_fall_deg": qb_fall, "trimmed_duty_clk_i_pct": duty_i, "trimmed_duty_clk_q_pct": duty_q,
              "trimmed_duty_clk_ib_pct": 49.8, "trimmed_duty_clk_qb_pct": 50.0, "qpd_offset_deg": 0.2,
              "qpd_gain_mv_per_deg": 8.0, "comp_trip0_mv": -4.0, "comp_trip1_mv": 6.0, "trimmed_detector_deg": 0.15,
              "trim_step_deg": 0.2, "iq_error_deg": 2.0, "thr_share": 1.0, "thr_zero_mv": 0.0}
    return {f"{seed}_{name}": value for name, value in values.items()}


def test_duty_difference_lands_on_the_worst_edge():
    # I 1 % longer than Q: 1.8 degrees each way on Q's edges about a mean of 0.1
    part = split(seed_figures(1.9, -1.7, 0.1, 0.1, duty_i=50.5, duty_q=49.5), "seed1")
    assert part["worst_edge"] == "q_rise"
    assert part["worst_deg"] == pytest.approx(1.9)
    assert part["duty_term_deg"] == pytest.approx(1.8)
    assert part["duty_q_pct"] == pytest.approx(1.0)
    assert part["duty_qb_pct"] == pytest.approx(-0.2)
    assert part["mean_deg"] + part["pair_deg"] + part["duty_term_deg"] == pytest.approx(part["worst_deg"])


def test_the_other_order_picks_the_falling_edge():
    part = split(seed_figures(1.7, -1.9, 0.1, 0.1, duty_i=49.5, duty_q=50.5), "seed1")
    assert part["worst_edge"] == "q_fall"
    assert part["duty_term_deg"] == pytest.approx(-1.8)
    assert part["duty_q_pct"] == pytest.approx(-1.0)
    assert part["mean_deg"] + part["pair_deg"] + part["duty_term_deg"] == pytest.approx(-1.9)


def test_worst_edge_on_the_complementary_pair():
    part = split(seed_figures(0.2, 0.0, -0.5, 1.3), "seed1")
    assert part["worst_edge"] == "qb_fall"
    assert part["duty_term_deg"] == pytest.approx(0.9)
    assert part["pair_deg"] == pytest.approx(0.4 - 0.25)


def test_mean_is_taken_apart():
    part = split(seed_figures(0.3, 0.1, 0.2, 0.2), "seed1")
    # comparator: mean trip 1 mV over 8 mV/deg; trim residual 0.15; detector offset 0.2 taken off
    assert part["comparator_deg"] == pytest.approx(0.125)
    assert part["rest_deg"] == pytest.approx(0.2 - (0.125 + 0.15 - 0.2))


def test_comparator_residual_takes_the_dac_zero_and_share():
    # mean trip 1 mV less the DAC's 0.2 mV at its zero, over 8 mV/deg of which the DAC's load leaves 0.8
    figures = seed_figures(0.3, 0.1, 0.2, 0.2) | {"seed1_thr_share": 0.8, "seed1_thr_zero_mv": 0.2}
    assert split(figures, "seed1")["comparator_deg"] == pytest.approx(0.125)
    figures["seed1_thr_zero_mv"] = -0.2
    assert split(figures, "seed1")["comparator_deg"] == pytest.approx(0.1875)


def test_missing_or_garbled_input_fails():
    figures = seed_figures(0.3, 0.1, 0.2, 0.2)
    del figures["seed1_trimmed_qb_fall_deg"]
    with pytest.raises(SplitError):
        split(figures, "seed1")
    figures = seed_figures(0.3, math.nan, 0.2, 0.2)
    with pytest.raises(SplitError):
        split(figures, "seed1")


def test_failed_calibration_is_a_row_without_a_split():
    figures = seed_figures(0.3, 0.1, 0.2, 0.2, seed="seed2")
    figures["seed2_iq_error_deg"] = math.nan
    assert "calibration failed" in rows(figures, "ss", seeds=("seed2",))[0]


def test_document_needs_its_markers():
    text = f"head\n{BEGIN}\nold\n{END}\ntail\n"
    assert replace_block(text, ["new"]) == f"head\n{BEGIN}\nnew\n{END}\ntail\n"
    with pytest.raises(SplitError):
        replace_block("no markers\n", ["new"])
