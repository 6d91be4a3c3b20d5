import numpy as np
import pytest

from quadrant.measure import MeasureError
from quadrant.trim import (DRIVEN_CARRIES, SLOW_CODES, buffer_sequence, carry_figures, carry_steps,
                           detector_figures, detector_output, trim_figures)


def phases_of(step, end_low, end_high):
    return {0: end_low, 1: end_low + step, 127: -step, 128: 0.0, 129: step, 254: end_high - step, 255: end_high}


def test_trim_step_reach_and_skew():
    phases = phases_of(0.2, -25.0, 18.0)
    phases[128], phases[129] = 0.1, 0.55
    figures = trim_figures(phases)
    assert figures["step"] == pytest.approx(0.45)
    assert figures["reach"] == pytest.approx(17.9)
    assert figures["skew"] == pytest.approx(0.1)
    assert figures["slope"] == pytest.approx(43.0 / 255)


def test_trim_step_at_an_inner_carry():
    phases = phases_of(0.2, -25.0, 18.0) | {63: -12.8, 64: -12.1}
    assert trim_figures(phases)["step"] == pytest.approx(0.7)
    del phases[64]
    assert trim_figures(phases)["step"] == pytest.approx(0.2)


def test_trim_reach_weaker_side_either_order():
    assert trim_figures(phases_of(0.2, -9.0, 20.0))["reach"] == pytest.approx(9.0)
    assert trim_figures(phases_of(0.2, -20.0, 9.0))["reach"] == pytest.approx(9.0)
    assert trim_figures(phases_of(-0.2, 20.0, -9.0))["slope"] < 0


def test_trim_that_does_not_cross_fails():
    with pytest.raises(MeasureError):
        trim_figures(phases_of(0.2, 5.0, 20.0))


def straight_trim(step, carries=None):
    """Every code a step apart from -128 steps at code 0, with the given {code above the carry: step} instead."""
    phases = {0: -128 * step}
    for code in range(1, 256):
        phases[code] = phases[code - 1] + (carries or {}).get(code, step)
    return phases


def test_carry_steps_known_answer():
    phases = straight_trim(0.2, {16: 0.15, 32: 0.1, 64: 0.05, 128: 0.3, 192: 0.25})
    assert carry_steps(phases) == pytest.approx({15: 0.15, 31: 0.1, 63: 0.05, 127: 0.3, 191: 0.25})
    assert set(SLOW_CODES) >= {code + offset for code in DRIVEN_CARRIES for offset in (0, 1)}


def test_backward_carry_reads_negative_in_either_trim_direction():
    phases = straight_trim(0.2, {128: -0.25})
    assert carry_steps(phases)[127] == pytest.approx(-0.25)
    assert carry_steps({code: -phase for code, phase in phases.items()})[127] == pytest.approx(-0.25)
    assert carry_steps({code: -phase for code, phase in straight_trim(0.2).items()})[127] == pytest.approx(0.2)


def test_missing_carry_code_fails():
    phases = straight_trim(0.2)
    del phases[192]
    with pytest.raises(MeasureError):
        carry_steps(phases)
    with pytest.raises(MeasureError):
        carry_steps({code: 1.0 for code in range(256)})


def test_carry_figures_pick_the_smallest_in_both_orders():
    forward = straight_trim(0.2, {64: 0.12})
    backward = straight_trim(0.2, {128: -0.05})
    for first, second in ((forward, backward), (backward, forward)):
        figures = carry_figures({"3p750": first, "3p125": second})
        assert figures["trim_carry_step_deg"] == pytest.approx(-0.05)
    figures = carry_figures({"3p750": forward, "3p125": backward})
    assert figures["trim_carry_step_deg_3p750"] == pytest.approx(0.12)
    assert figures["trim_carry_code_3p750"] == 63
    assert figures["trim_carry_step_deg_3p125"] == pytest.approx(-0.05)
    assert figures["trim_carry_code_3p125"] == 127
    low, high = straight_trim(0.2, {16: 0.11, 192: 0.09}), straight_trim(0.2, {16: 0.09, 192: 0.11})
    assert carry_figures({"a": low})["trim_carry_code_a"] == 191
    assert carry_figures({"a": high})["trim_carry_code_a"] == 15


def test_detector_gain_and_ripple():
    figures = detector_figures((0.010, 0.0009, 0.5), (0.150, 0.0009, 4.5))
    assert figures["qpd_gain_mv_per_deg"] == pytest.approx(35.0)
    assert figures["qpd_ripple_deg"] == pytest.approx(0.9 / 35.0)


def test_detector_with_negative_gain_keeps_sign():
    figures = detector_figures((0.150, 0.0009, 0.5), (0.010, 0.0009, 4.5))
    assert figures["qpd_gain_mv_per_deg"] == pytest.approx(-35.0)
    assert figures["qpd_ripple_deg"] > 0


def test_detector_without_a_phase_change_fails():
    with pytest.raises(MeasureError):
        detector_figures((0.01, 0.001, 1.0), (0.02, 0.001, 1.0))


def detector_hold(final, start, slow=4e-9, fast=0.9e-9, stop=12e-9):
    period = 1 / 3.75e9
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    settling = (start - final) * (1.1 * np.exp(-time / slow) - 0.1 * np.exp(-time / fast))
    return period, time, final + settling + 0.0003 * np.sin(2 * np.pi * 2 * time / period)


def test_detector_output_extrapolates_the_settling():
    period, time, difference = detector_hold(0.025, 0.002)
    mean, ripple, constant = detector_output(time, difference, 0.0, 12e-9, period)
    assert ripple == pytest.approx(0.0003, rel=0.1)
    assert mean == pytest.approx(0.025, abs=0.0002)
    assert constant == pytest.approx(4e-9, rel=0.05)
    period, time, difference = detector_hold(0.025, 0.002, slow=9e-9, stop=16e-9)
    mean, _, constant = detector_output(time, difference, 0.0, 16e-9, period)
    assert mean == pytest.approx(0.025, abs=0.0003)
    assert constant == pytest.approx(9e-9, rel=0.05)
    period, time, difference = detector_hold(-0.010, 0.012)
    assert detector_output(time, difference, 0.0, 12e-9, period)[0] == pytest.approx(-0.010, abs=0.0002)
    with pytest.raises(MeasureError):
        detector_output(time[:10], difference[:10], 0.0, 12e-9, period)


def test_detector_output_that_does_not_settle_fails():
    period, time, difference = detector_hold(0.025, 0.002)
    ramp = difference + 4e6 * time
    with pytest.raises(MeasureError):
        detector_output(time, ramp, 0.0, 12e-9, period)


def test_buffer_sequence_holds_then_steps():
    sequence, stop = buffer_sequence(250e-12, (0, 1, 255), 0.0, ((128, 14e-9), (144, 12e-9)))
    assert sequence == [(0.0, 128), (14e-9, 144), (26e-9, 0), (pytest.approx(27.5e-9), 1), (pytest.approx(29e-9), 255)]
    assert stop == pytest.approx(30.5e-9)
    sequence, stop = buffer_sequence(250e-12, (128, 0, 255), 3e-9)
    assert sequence == [(0.0, 128), (3e-9, 0), (pytest.approx(4.5e-9), 255)]
    assert stop == pytest.approx(6e-9)
