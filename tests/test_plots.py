import math
import shutil

import pytest

from quadrant import plots
from quadrant.plots import PlotError

CASES = "tests/cases/plots"


# MISMATCH READER

def test_each_seed_keeps_the_sign_of_its_worst_edge():
    seeds = plots.seed_figures(plots.read_printed(f"{CASES}/mismatch_printed.txt"))
    assert sorted(seeds) == list(range(1, 9))
    assert seeds[1]["iq_error_deg"] == pytest.approx(-1.5)
    assert seeds[2]["iq_error_deg"] == pytest.approx(1.2)
    assert seeds[5]["iq_error_deg"] == pytest.approx(-1.9)
    assert seeds[1]["duty_pct"] == pytest.approx([49.1, 50.5, 49.5, 50.0])
    assert seeds[1]["calibrated_pct"] == pytest.approx([49.935, 49.985, 50.035, 50.085])


def test_a_seed_that_failed_calibration_has_no_error_after_trim():
    seeds = plots.seed_figures(plots.read_printed(f"{CASES}/mismatch_printed.txt"))
    assert math.isnan(seeds[8]["iq_error_deg"])
    assert all(math.isnan(value) for value in seeds[8]["calibrated_pct"])


def test_a_garbled_calibrated_duty_fails():
    printed = plots.read_printed(f"{CASES}/mismatch_printed.txt")
    printed["seed4_trimmed_duty_clk_qb_pct"] = float("nan")
    with pytest.raises(PlotError, match="seed 4"):
        plots.seed_figures(printed)


def test_a_seed_without_its_figures_fails():
    printed = plots.read_printed(f"{CASES}/mismatch_printed.txt")
    del printed["seed3_trimmed_qb_fall_deg"]
    with pytest.raises(PlotError, match="seed 3"):
        plots.seed_figures(printed)


def test_edge_errors_that_disagree_with_the_printed_error_fail():
    printed = plots.read_printed(f"{CASES}/mismatch_printed.txt")
    printed["seed2_iq_error_deg"] = 2.4
    with pytest.raises(PlotError, match="seed 2"):
        plots.seed_figures(printed)


def test_a_garbled_log_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("seed1_cal_fail = 0\nseed1_duty_clk_i_pct = 49.x\n")
    with pytest.raises(PlotError, match="seed1_duty_clk_i_pct"):
        plots.read_printed(log)


# OTHER INPUTS

def test_band_table_reads_eight_bands():
    table = plots.read_bands(f"{CASES}/core.json")
    assert sorted(table) == list(range(8))
    assert table[0][1] == pytest.approx(4.0e9)
    assert table[1][1] == pytest.approx(4.0e9 / 1.06)


def test_a_band_table_short_of_a_band_fails():
    with pytest.raises(PlotError, match="bands 0 to 7"):
        plots.read_bands(f"{CASES}/core_seven_bands.json")


def test_a_missing_file_is_named(tmp_path):
    with pytest.raises(PlotError, match="core.json"):
        plots.read_bands(tmp_path / "core.json")
    with pytest.raises(PlotError, match="command.log"):
        plots.read_printed(tmp_path / "command.log")


def test_worst_corner_in_both_orders():
    assert plots.worst_corner({"tt": 1.8, "ss": 2.1}) == "ss"
    assert plots.worst_corner({"ss": 2.1, "tt": 1.8}) == "ss"
    with pytest.raises(PlotError):
        plots.worst_corner({"tt": 1.8, "ss": float("nan")})
    with pytest.raises(PlotError):
        plots.worst_corner({})


# DRIVER

def test_a_run_short_of_an_input_names_it_and_draws_nothing(tmp_path):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        where = plots.folder(run, "blocks", corner)
        where.mkdir(parents=True)
        shutil.copy(f"{CASES}/core.json", where / "core.json")
    output = tmp_path / "plots"
    with pytest.raises(PlotError, match="loop/tt/command.log"):
        plots.make_plots(run, output, "case run")
    assert not output.exists()


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(PlotError, match="no_run"):
        plots.make_plots(tmp_path / "no_run", tmp_path / "plots", "case run")


def test_mismatch_plot_is_small(tmp_path):
    seeds = plots.seed_figures(plots.read_printed(f"{CASES}/mismatch_printed.txt"))
    path = tmp_path / "mismatch.png"
    plots.plot_mismatch(path, {"tt": seeds, "ss wire loads doubled": seeds}, "case run")
    assert 5e3 < path.stat().st_size < 100e3
