import numpy as np
import pytest

from quadrant.measure import MeasureError
from quadrant.ring import band_figures, operating_point, plateau_frequencies, pull_ppm, start_time

GHZ = 1e9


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


def test_pull_cancels_a_linear_drift():
    assert pull_ppm((3.75e9, 3.75e9 * (1 + 300e-6), 3.75e9)) == pytest.approx(300, rel=1e-3)
    drift = 3.75e9 * 100e-6
    assert pull_ppm((3.75e9 - drift, 3.75e9, 3.75e9 + drift)) == pytest.approx(0, abs=1e-6)
    assert pull_ppm((3.75e9, 3.75e9 * (1 - 300e-6), 3.75e9)) == pytest.approx(-300, rel=1e-3)


def plateau_run(frequencies, first, dwell, step=2e-12):
    stop = first + (len(frequencies) - 1) * dwell
    time = np.arange(0, stop, step)
    index = np.clip(np.ceil((time - first) / dwell).astype(int), 0, len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.array(frequencies)[index]) * step
    return time, 0.3 * np.sin(phase)


def test_plateau_frequencies_known_answer():
    frequencies = [4.2e9, 3.9e9, 3.7e9, 3.45e9, 3.3e9, 3.1e9, 2.95e9, 2.8e9]
    time, wave = plateau_run(frequencies, 3.5e-9, 1.4e-9)
    measured = plateau_frequencies(time, wave, 3.5e-9, 1.4e-9)
    assert measured == pytest.approx(frequencies, rel=2e-4)


def test_plateau_frequencies_of_a_short_run_fail():
    time, wave = plateau_run([4e9] * 8, 3.5e-9, 1.2e-9)
    keep = time < 6e-9
    with pytest.raises(MeasureError):
        plateau_frequencies(time[keep], wave[keep], 3.5e-9, 1.2e-9)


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
