import numpy as np
import pytest

from quadrant.measure import MeasureError
from quadrant.ring import (band_figures, held_control, operating_point, plateau_frequencies, pull_ppm, refined_point,
                           start_time, table_frequency)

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


class BowedRing:
    """ring_point decks of a ring whose frequency bows upwards with the control voltage."""

    def __init__(self):
        self.tags = []

    @staticmethod
    def frequency(vcontrol):
        return 3.0 * GHZ + 3.0 * GHZ * (vcontrol - 0.3) + 8.0 * GHZ * (vcontrol - 0.3) ** 2

    def deck(self, name, params, vectors, tag=None):
        self.tags.append((name, tag))
        step = 1e-12
        t = np.arange(0.0, params["tstop"], step)
        frequency = np.where(t < params["tswitch"], self.frequency(params["vcontrola"]), self.frequency(params["vcontrolb"]))
        ph0 = np.sin(2 * np.pi * np.cumsum(frequency) * step)
        return (t, {"ph0": ph0, "ph4": -ph0, "vring": np.full_like(t, 0.41)}), ""


def test_refined_point_takes_the_bow_out_of_vstart():
    run = BowedRing()
    point = {"band": 3, "vstart": 0.335, "kvco": 3.3 * GHZ, "vring": 0.40}
    refined = refined_point(run, point, 10)
    assert abs(run.frequency(point["vstart"]) / (3.125 * GHZ) - 1) > 3e-3
    assert abs(run.frequency(refined["vstart"]) / (3.125 * GHZ) - 1) < 1e-4
    assert refined["vring"] == pytest.approx(0.41)
    assert (refined["band"], refined["kvco"]) == (3, 3.3 * GHZ)
    assert run.tags == [("ring_point", "refined")]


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


PERIOD = 266.7e-12


def clock_from(rises, stop, vdd=0.7):
    """A full-swing clock that rises at the given times and stays low before the first of them."""
    time = np.arange(0, stop, 1e-12)
    phase = np.interp(time, rises, np.arange(len(rises)))
    square = 0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * phase))
    return time, np.where(time >= rises[0], vdd * square, 0.0)


def settling_rises(start, stop, slow=1.4, excess=0.0, tau=8e-9):
    """Rises at slow times PERIOD up to start, then at PERIOD times 1 + excess, the excess falling with tau."""
    rises = [start - 6 * slow * PERIOD]
    while rises[-1] < start - 1e-15:
        rises.append(rises[-1] + slow * PERIOD)
    while rises[-1] < stop + PERIOD:
        rises.append(rises[-1] + PERIOD * (1 + excess * np.exp(-(rises[-1] - start) / tau)))
    return np.array(rises)


def test_start_time_known_answer():
    for start in (1.2e-9, 3.1e-9):
        time, clock = clock_from(settling_rises(start, 8e-9), 8e-9)
        assert start_time(time, clock, 0.7, PERIOD) == pytest.approx(start, abs=3e-12)


def test_start_time_does_not_move_with_the_record():
    # The period is still 4 % long at 10 ns and 3 % at 14 ns, so a reference taken from the record's last edges
    # would count the 1.14 times longer periods before the start as steady in the shorter record alone.
    rises = settling_rises(4.0e-9, 14e-9, slow=1.14, excess=0.09)
    for stop in (10e-9, 14e-9):
        time, clock = clock_from(rises, stop)
        assert start_time(time, clock, 0.7, PERIOD) == pytest.approx(4.0e-9, abs=3e-12)


def test_start_time_from_a_ring_that_settles_slowly():
    # The period's excess 0.15 exp(0.5 - t / 1 ns) falls under 10 % at 0.905 ns, so the third rise starts it.
    rises = [0.5e-9]
    while rises[-1] < 10e-9:
        rises.append(rises[-1] + PERIOD * (1 + 0.15 * np.exp(0.5 - rises[-1] / 1e-9)))
    time, clock = clock_from(np.array(rises), 10e-9)
    assert start_time(time, clock, 0.7, PERIOD) == pytest.approx(rises[2], abs=3e-12)
    assert rises[1] < 0.905e-9 < rises[2]


def test_start_time_of_a_ring_that_never_starts_is_nan():
    time = np.arange(0, 8e-9, 1e-12)
    assert np.isnan(start_time(time, np.full_like(time, 0.2), 0.7, PERIOD))
    time, clock = clock_from(np.arange(0.3e-9, 9e-9, 1.4 * PERIOD), 8e-9)
    assert np.isnan(start_time(time, clock, 0.7, PERIOD))
    time, clock = clock_from(settling_rises(4.0e-9, 8e-9), 8e-9)
    assert np.isnan(start_time(time, clock, 0.7, PERIOD / 2))
    assert np.isnan(start_time(time, clock, 0.7, 2 * PERIOD))


def test_start_time_needs_four_steady_periods():
    rises = settling_rises(6.0e-9, 8e-9)
    time, clock = clock_from(rises, 6.0e-9 + 3.5 * PERIOD)
    assert np.isnan(start_time(time, clock, 0.7, PERIOD))
    time, clock = clock_from(rises, 6.0e-9 + 4.5 * PERIOD)
    assert start_time(time, clock, 0.7, PERIOD) == pytest.approx(6.0e-9, abs=3e-12)


def test_start_time_garbled_fails():
    time, clock = clock_from(settling_rises(1.2e-9, 8e-9), 8e-9)
    clock[500] = np.nan
    with pytest.raises(MeasureError):
        start_time(time, clock, 0.7, PERIOD)
    with pytest.raises(MeasureError):
        start_time(time, clock[:-1], 0.7, PERIOD)
    time, clock = clock_from(settling_rises(1.2e-9, 8e-9), 8e-9)
    for period in (0.0, -PERIOD, float("nan")):
        with pytest.raises(MeasureError):
            start_time(time, clock, 0.7, period)


def test_table_frequency_at_the_held_control_voltage():
    table = {3: [3.0 * GHZ, 3.6 * GHZ, 4.5 * GHZ]}
    assert table_frequency(table, 3, 0.30) == pytest.approx(3.4 * GHZ)
    assert table_frequency(table, 3, 0.38) == pytest.approx(3.78 * GHZ)
    with pytest.raises(MeasureError):
        table_frequency(table, 3, 0.55)


def test_held_control_from_its_window():
    time = np.arange(0, 3e-9, 1e-12)
    vcontrol = np.where(time < 1e-9, 0.5, 0.3466)
    assert held_control(time, vcontrol) == pytest.approx(0.3466)
    with pytest.raises(MeasureError):
        held_control(time[time < 2e-9], vcontrol[time < 2e-9])
