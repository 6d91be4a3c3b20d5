import math

import pytest

from quadrant.drift import (band_search, drift_figures, drift_margins, frequency_at, header_at, search_bands,
                            window_margin)
from quadrant.measure import MeasureError

GHZ = 1e9


def bands(middles, spread=0.1):
    """Band table with each band tuning by the given share about its middle across the window."""
    return {band: (middle * (1 - spread), middle, middle * (1 + spread)) for band, middle in enumerate(middles)}


# BAND SEARCH

def test_search_keeps_the_nearer_of_the_bracketing_bands():
    # 3.75 GHz lies between bands 2 (3.95) and 3 (3.70); band 3 is nearer
    middles = [4.6, 4.3, 3.95, 3.70, 3.45, 3.2, 3.0, 2.8]
    assert search_bands({band: value * GHZ for band, value in enumerate(middles)}, 3.75 * GHZ) == [3]
    # and band 2 when it is the nearer one
    middles[2], middles[3] = 3.80, 3.50
    assert search_bands({band: value * GHZ for band, value in enumerate(middles)}, 3.75 * GHZ) == [2]


def test_search_within_one_count_can_keep_either_band():
    # 3.75 GHz halfway between 3.9 and 3.6 GHz in counts of 64 cycles: 66.56 against 61.44, so either may win
    middles = [4.6, 4.3, 3.9, 3.6, 3.3, 3.1, 2.9, 2.7]
    assert search_bands({band: value * GHZ for band, value in enumerate(middles)}, 3.75 * GHZ) == [2, 3]


def test_search_ends_on_the_slowest_band_alone():
    rate = lambda band: 64 * (1.2 - 0.01 * band)
    assert band_search(rate) == 7
    assert band_search(lambda band: 64 * (0.8 - 0.01 * band)) == 0


def test_search_follows_each_count_rounding():
    # band 4 counts 63.5: rounded down it fails the bisection and band 3 (64.2) is kept, rounded up it passes
    # and band 4 is recounted at 64
    rate = lambda band: [80, 75, 70, 64.2, 63.5, 60, 55, 50][band]
    assert band_search(rate, rounding=(0, 0, 0, 0, 0)) == 3
    assert band_search(rate, rounding=(1, 0, 0, 1, 0)) == 4


def test_search_needs_every_band():
    with pytest.raises(MeasureError):
        search_bands({band: 3.7 * GHZ for band in range(7)}, 3.75 * GHZ)
    with pytest.raises(MeasureError):
        search_bands({band: (math.nan if band == 3 else 3.7 * GHZ) for band in range(8)}, 3.75 * GHZ)


# WINDOW MARGIN

def test_window_margin_known_answer():
    assert window_margin((3.5 * GHZ, 3.75 * GHZ, 4.0 * GHZ), 3.75 * GHZ) == pytest.approx(100 * 0.25 / 3.75)
    assert window_margin((3.6 * GHZ, 3.9 * GHZ, 4.2 * GHZ), 3.75 * GHZ) == pytest.approx(100 * 0.15 / 3.75)
    # outside the window the margin is negative, by how far the target lies beyond the nearer end
    assert window_margin((3.8 * GHZ, 4.0 * GHZ, 4.2 * GHZ), 3.75 * GHZ) == pytest.approx(-100 * 0.05 / 3.75)
    assert window_margin((3.3 * GHZ, 3.5 * GHZ, 3.6 * GHZ), 3.75 * GHZ) == pytest.approx(-4.0)


def test_window_margin_of_a_falling_tuning():
    assert window_margin((4.0 * GHZ, 3.75 * GHZ, 3.5 * GHZ), 3.75 * GHZ) == pytest.approx(100 * 0.25 / 3.75)


def test_window_margin_of_a_garbled_row_fails():
    with pytest.raises(MeasureError):
        window_margin((3.5 * GHZ, 4.0 * GHZ), 3.75 * GHZ)
    with pytest.raises(MeasureError):
        window_margin((3.5 * GHZ, math.nan, 4.0 * GHZ), 3.75 * GHZ)
    with pytest.raises(MeasureError):
        frequency_at((3.5 * GHZ, 3.75 * GHZ), 0.35)


def test_frequency_at_preset_between_window_points():
    row = (3.4 * GHZ, 3.7 * GHZ, 4.1 * GHZ)
    assert frequency_at(row, 0.35) == pytest.approx(3.7 * GHZ)
    assert frequency_at(row, 0.3325) == pytest.approx(3.7 * GHZ - 0.0175 / 0.15 * 0.3 * GHZ)
    assert frequency_at(row, 0.3675) == pytest.approx(3.7 * GHZ + 0.0175 / 0.15 * 0.4 * GHZ)


# DRIFT MARGINS

def ends(cold_middles, hot_middles, spread=0.1):
    return {-40: bands([value * GHZ for value in cold_middles], spread),
            125: bands([value * GHZ for value in hot_middles], spread)}


def test_drift_margin_known_answer():
    # cold: 3.75 GHz is chosen in band 1 at 3.8 GHz; hot every band runs 10 % slower, so band 1 tunes
    # 3.078 to 3.762 GHz and holds 3.75 GHz by 0.32 %
    cold = [4.2, 3.8, 3.4, 3.1, 2.9, 2.7, 2.5, 2.3]
    hot = [value * 0.9 for value in cold]
    margins = drift_margins(ends(cold, hot), 0.35, {12: 3.75 * GHZ})
    bands_chosen, margin = margins[12][(-40, 125)]
    assert bands_chosen == [1]
    assert margin == pytest.approx(100 * (3.8 * 0.9 * 1.1 - 3.75) / 3.75)
    # hot: 3.75 GHz is chosen in band 0 at 3.78 GHz, which tunes 3.78 to 4.62 GHz cold, so it lies outside
    bands_chosen, margin = margins[12][(125, -40)]
    assert bands_chosen == [0]
    assert margin == pytest.approx(100 * (3.75 - 4.2 * 0.9) / 3.75)


def test_drift_figures_take_the_worse_direction_in_either_order():
    first = {12: {(-40, 125): ([1], 2.0), (125, -40): ([0], -1.0)}, 10: {(-40, 125): ([3], 4.0), (125, -40): ([3], 5.0)}}
    second = {12: {(-40, 125): ([1], -1.0), (125, -40): ([0], 2.0)}, 10: {(-40, 125): ([3], 5.0), (125, -40): ([3], 4.0)}}
    for margins in (first, second):
        figures = drift_figures(margins)
        assert figures["drift_margin_pct_3p750"] == -1.0
        assert figures["drift_margin_pct_3p125"] == 4.0
        assert figures["drift_margin_pct"] == -1.0
    assert drift_figures(first)["drift_margin_pct_3p750_hot_to_cold"] == -1.0
    assert drift_figures(second)["drift_margin_pct_3p750_cold_to_hot"] == -1.0


def test_drift_margin_takes_the_worse_band_within_one_count():
    # 3.75 GHz halfway between bands 2 and 3 at both ends: the search may keep either, and band 3 holds it worse
    middles = [4.6, 4.3, 3.9, 3.6, 3.3, 3.1, 2.9, 2.7]
    margins = drift_margins(ends(middles, middles), 0.35, {12: 3.75 * GHZ})
    bands_chosen, margin = margins[12][(-40, 125)]
    assert bands_chosen == [2, 3]
    assert margin == pytest.approx(min(window_margin(bands([m * GHZ for m in middles])[band], 3.75 * GHZ) for band in (2, 3)))


def test_drift_needs_both_ends():
    with pytest.raises(MeasureError):
        drift_margins({-40: bands([3.0 * GHZ] * 8)}, 0.35)


# HEADER

def test_header_at_sets_the_one_temperature_line():
    text = ".include models.pm\n.option seed=1\n.temp 125\n.param vdd=0.665\n"
    assert header_at(text, -40) == ".include models.pm\n.option seed=1\n.temp -40\n.param vdd=0.665\n"
    with pytest.raises(MeasureError):
        header_at(".include models.pm\n.param vdd=0.7\n", -40)
    with pytest.raises(MeasureError):
        header_at(".temp 25\n.temp 125\n", -40)
    with pytest.raises(MeasureError):
        header_at(".temp {hot}\n", -40)
