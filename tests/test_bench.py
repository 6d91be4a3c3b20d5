import numpy as np
import pytest

from quadrant.bench import (band_figures, detector_figures, following_delay, operating_point, pump_figures, slope_at, start_time,
                            tone, trim_figures)
from quadrant.measure import MeasureError

GHZ = 1e9


def test_tone_amplitude_and_mean():
    time = np.linspace(0, 60e-9, 30001)
    value = 850e-6 + 3e-6 * np.sin(2 * np.pi * 20e6 * (time - 6e-9) + 0.4) + 40e-6 * np.sin(2 * np.pi * 3.75e9 * time)
    amplitude, mean = tone(time, value, 20e6, 6e-9)
    assert amplitude == pytest.approx(3e-6, rel=0.02)
    assert mean == pytest.approx(850e-6, rel=1e-3)


def test_tone_needs_a_whole_period():
    time = np.linspace(0, 30e-9, 1001)
    with pytest.raises(MeasureError):
        tone(time, np.ones_like(time), 20e6, 6e-9)


def test_band_overlap_in_code_order():
    table = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.7 * GHZ, 4.0 * GHZ, 4.3 * GHZ], 2: [3.5 * GHZ, 3.7 * GHZ, 3.9 * GHZ]}
    figures = band_figures(table)
    assert figures["fmin_ghz"] == pytest.approx(3.5)
    assert figures["fmax_ghz"] == pytest.approx(4.6)
    # bands 0 and 1 share 0.3 of 0.6 GHz, bands 1 and 2 share 0.2 of the smaller 0.4 GHz
    assert figures["overlap_pct"] == pytest.approx(50.0)


def test_band_overlap_smaller_pair_either_order():
    first = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.9 * GHZ, 4.2 * GHZ, 4.5 * GHZ], 2: [3.5 * GHZ, 3.8 * GHZ, 4.1 * GHZ]}
    second = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.6 * GHZ, 3.9 * GHZ, 4.2 * GHZ], 2: [3.5 * GHZ, 3.8 * GHZ, 4.1 * GHZ]}
    assert band_figures(first)["overlap_pct"] == pytest.approx(100 * 0.2 / 0.6)
    assert band_figures(second)["overlap_pct"] == pytest.approx(100 * 0.2 / 0.6)


def test_bands_out_of_code_order_fail_the_overlap():
    table = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.0 * GHZ, 3.2 * GHZ, 3.4 * GHZ], 2: [3.7 * GHZ, 4.0 * GHZ, 4.3 * GHZ]}
    assert band_figures(table)["overlap_pct"] < 0


def test_operating_point_picks_nearest_centre_and_interpolates():
    table = {0: [3.6 * GHZ, 3.9 * GHZ, 4.2 * GHZ], 1: [3.4 * GHZ, 3.7 * GHZ, 4.0 * GHZ]}
    band, vcontrol = operating_point(table, 3.75 * GHZ)
    assert band == 1
    assert vcontrol == pytest.approx(0.35 + 0.15 * 0.05 / 0.3)


def test_operating_point_with_falling_tuning():
    table = {0: [4.2 * GHZ, 3.9 * GHZ, 3.6 * GHZ]}
    assert operating_point(table, 4.05 * GHZ) == (0, pytest.approx(0.275))


def test_operating_point_out_of_range():
    with pytest.raises(MeasureError):
        operating_point({0: [3.0 * GHZ, 3.2 * GHZ, 3.4 * GHZ]}, 3.75 * GHZ)


def phases_of(step, end_low, end_high):
    return {0: end_low, 1: end_low + step, 127: -step, 128: 0.0, 129: step, 254: end_high - step, 255: end_high}


def test_trim_step_reach_and_pull():
    phases = phases_of(0.2, -25.0, 18.0)
    phases[128], phases[129] = 0.0, 0.45
    frequencies = dict.fromkeys(phases, 3.75 * GHZ) | {0: 3.75 * GHZ - 750e3, 255: 3.75 * GHZ + 375e3}
    figures = trim_figures(phases, frequencies)
    assert figures["step"] == pytest.approx(0.45)
    assert figures["reach"] == pytest.approx(18.0)
    assert figures["pull_ppm"] == pytest.approx(300.0)


def test_trim_step_at_an_inner_carry():
    phases = phases_of(0.2, -25.0, 18.0) | {63: -12.8, 64: -12.1}
    frequencies = dict.fromkeys(phases, 3.75 * GHZ)
    assert trim_figures(phases, frequencies)["step"] == pytest.approx(0.7)
    del phases[64]
    assert trim_figures(phases, frequencies)["step"] == pytest.approx(0.2)


def test_trim_reach_weaker_side_either_order():
    frequencies = dict.fromkeys(range(256), 3.75 * GHZ)
    assert trim_figures(phases_of(0.2, -9.0, 20.0), frequencies)["reach"] == pytest.approx(9.0)
    assert trim_figures(phases_of(0.2, -20.0, 9.0), frequencies)["reach"] == pytest.approx(9.0)


def test_trim_that_does_not_cross_fails():
    frequencies = dict.fromkeys(range(256), 3.75 * GHZ)
    with pytest.raises(MeasureError):
        trim_figures(phases_of(0.2, 5.0, 20.0), frequencies)


def test_detector_gain_and_ripple():
    figures = detector_figures((0.010, 0.0009, 0.5), (0.150, 0.0009, 4.5))
    assert figures["qpd_gain_mv_per_deg"] == pytest.approx(35.0)
    assert figures["qpd_ripple_deg"] == pytest.approx(0.45 / 35.0)


def test_detector_with_negative_gain_keeps_sign():
    figures = detector_figures((0.150, 0.0009, 0.5), (0.010, 0.0009, 4.5))
    assert figures["qpd_gain_mv_per_deg"] == pytest.approx(-35.0)
    assert figures["qpd_ripple_deg"] > 0


def test_detector_without_a_phase_change_fails():
    with pytest.raises(MeasureError):
        detector_figures((0.01, 0.001, 1.0), (0.02, 0.001, 1.0))


def clock_from(start, period=266.7e-12, stop=8e-9, vdd=0.7):
    time = np.arange(0, stop, 1e-12)
    running = time >= start
    square = 0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * (time - start) / period))
    return time, np.where(running, vdd * square, 0.0)


def test_start_time_known_answer():
    time, clock = clock_from(1.2e-9)
    assert start_time(time, clock, 0.7) == pytest.approx(1.2e-9, abs=30e-12)
    time, clock = clock_from(3.1e-9)
    assert start_time(time, clock, 0.7) == pytest.approx(3.1e-9, abs=30e-12)


def test_start_time_of_a_dead_ring_is_nan():
    time = np.arange(0, 8e-9, 1e-12)
    assert np.isnan(start_time(time, np.full_like(time, 0.2), 0.7))


def test_start_time_garbled_fails():
    time, clock = clock_from(1.2e-9)
    clock[500] = np.nan
    with pytest.raises(MeasureError):
        start_time(time, clock, 0.7)


def test_pump_figures_sign_and_mismatch():
    figures = pump_figures(33e-6, -31e-6)
    assert figures["icp"] == pytest.approx(32e-6)
    assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 32)
    assert pump_figures(31e-6, -33e-6)["mismatch_pct"] == pytest.approx(-100 * 2 / 32)
    with pytest.raises(MeasureError):
        pump_figures(-33e-6, 31e-6)


def test_following_delay_both_ways():
    causes = np.arange(10) * 266e-12
    assert following_delay(causes, causes[::3] + 40e-12, 150e-12) == pytest.approx(40e-12)
    assert following_delay(causes, causes[2::12] + 43e-12, 150e-12, before=True) == pytest.approx(43e-12)
    with pytest.raises(MeasureError):
        following_delay(causes, causes + 200e-12, 150e-12)


def test_slope_at_picks_its_segment():
    row = [3.4e9, 3.7e9, 4.1e9]
    assert slope_at(row, 0.25) == pytest.approx(0.3e9 / 0.15)
    assert slope_at(row, 0.45) == pytest.approx(0.4e9 / 0.15)
