import pytest

from quadrant.drift import chosen_bands, drift_figures, header_temperature, readings, run_at, window_margin
from quadrant.measure import MeasureError
from quadrant.run import Run

GHZ = 1e9
TARGET = 3.75 * GHZ


def bands(middle, step=1.10, swing=0.09):
    """Band table with band 0 at middle, each slower code a factor of step below, tuning ±swing across the window."""
    return {band: [middle / step ** band * (1 + swing * k) for k in (-1, 0, 1)] for band in range(8)}


def test_readings_within_one_edge():
    assert readings(63.4) == [63, 64]
    assert readings(64.0) == [63, 64, 65]


def test_nearer_band_with_exact_counts():
    # band 2 at 3.80 GHz counts 64.85, band 3 at 3.455 GHz counts 58.96: band 2 is kept, nearer by far
    table = bands(3.80 * GHZ * 1.1 ** 2)
    assert chosen_bands(table, TARGET, 0.35) == [2]


def test_one_edge_off_reaches_the_further_band():
    # band 2 counts 67.0 and band 3 60.9, errors 3.0 and 3.1: band 2 is the nearer, but 68 against 61 keeps band 3
    table = bands(67.0 / 64 * TARGET * 1.1 ** 2)
    assert chosen_bands(table, TARGET, 0.35) == [2, 3]
    assert chosen_bands(bands(66.0 / 64 * TARGET * 1.1 ** 2), TARGET, 0.35) == [2]


def test_recount_between_two_close_bands():
    # bands 3 and 4 count 64.6 and 63.4, so either can be the nearer within one edge
    table = bands(64.6 / 64 * TARGET * 1.0189 ** 3, step=1.0189)
    assert chosen_bands(table, TARGET, 0.35) == [3, 4]


def test_slowest_and_fastest_bands():
    assert chosen_bands(bands(3.0 * GHZ), TARGET, 0.35) == [0]
    assert chosen_bands(bands(TARGET * 1.1 ** 7 * 1.05), TARGET, 0.35) == [7]


def test_window_margin_sign():
    assert window_margin([3.50 * GHZ, 3.80 * GHZ, 4.10 * GHZ], TARGET) == pytest.approx(100 * 0.25 / 3.75)
    assert window_margin([3.60 * GHZ, 3.90 * GHZ, 4.20 * GHZ], TARGET) == pytest.approx(100 * 0.15 / 3.75)
    assert window_margin([3.40 * GHZ, 3.55 * GHZ, 3.70 * GHZ], TARGET) == pytest.approx(-100 * 0.05 / 3.75)


def test_worst_of_both_directions_in_either_order():
    cold, hot = bands(4.6 * GHZ), bands(4.6 * GHZ / 1.08)
    forward = drift_figures({-40.0: cold, 125.0: hot}, {-40.0: 0.35, 125.0: 0.35})
    backward = drift_figures({-40.0: hot, 125.0: cold}, {-40.0: 0.35, 125.0: 0.35})
    for figures in (forward, backward):
        names = [name for name in figures if name.startswith("drift_margin_pct_")]
        assert len(names) == 4
        assert figures["drift_margin_pct"] == min(figures[name] for name in names)
    # a band chosen where the ring is fast is judged where it is slow, and the other way round
    assert forward["drift_margin_pct_m40_3p750"] == pytest.approx(backward["drift_margin_pct_p125_3p750"])
    assert forward["drift_margin_pct_p125_3p125"] == pytest.approx(backward["drift_margin_pct_m40_3p125"])


def test_an_eight_percent_slowdown_leaves_the_window():
    cold = bands(4.6 * GHZ)
    hot = bands(4.6 * GHZ / 1.16)
    figures = drift_figures({-40.0: cold, 125.0: hot}, {-40.0: 0.35, 125.0: 0.35})
    assert figures["drift_margin_pct"] < 0
    same = drift_figures({-40.0: cold, 125.0: cold}, {-40.0: 0.35, 125.0: 0.35})
    assert same["drift_margin_pct"] > 0


def test_missing_or_garbled_input_fails():
    table = bands(4.6 * GHZ)
    with pytest.raises(MeasureError):
        chosen_bands({band: row for band, row in table.items() if band != 5}, TARGET, 0.35)
    with pytest.raises(MeasureError):
        chosen_bands(table | {3: [3.5 * GHZ, float("nan"), 3.9 * GHZ]}, TARGET, 0.35)
    with pytest.raises(MeasureError):
        chosen_bands(table | {3: [3.5 * GHZ, 3.9 * GHZ]}, TARGET, 0.35)
    with pytest.raises(MeasureError):
        chosen_bands(table, TARGET, 0.6)
    with pytest.raises(MeasureError):
        drift_figures({-40.0: table}, {-40.0: 0.35, 125.0: 0.35})


def test_header_temperature():
    assert header_temperature(".include models.pm\n.temp 125\n.param vdd=0.665\n") == 125
    assert header_temperature(".TEMP -40\n") == -40
    for text in (".param vdd=0.7\n", ".temp 25\n.temp 125\n", ".temp hot\n"):
        with pytest.raises(MeasureError):
            header_temperature(text)


def test_other_end_changes_only_the_temperature(tmp_path):
    header = ".include models.pm\n.temp 125\n.param vdd=0.665\n"
    for name, text in (("header.spice", header), ("cells.spice", "* cells\n"), (".spiceinit", "set num_threads=1\n")):
        (tmp_path / name).write_text(text)
    run = Run(tmp_path, 0.665, "ss")
    other = run_at(run, -40.0)
    assert (other.folder / "header.spice").read_text() == header.replace(".temp 125", ".temp -40")
    assert other.seconds is run.seconds and other.suffix == "_m40"
    (tmp_path / "header.spice").write_text(".param vdd=0.665\n")
    with pytest.raises(MeasureError):
        run_at(run, -40.0)
