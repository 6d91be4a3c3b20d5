import json
import math
import shutil

import pytest

from quadrant import datasheet
from quadrant.datasheet import DatasheetError

CASES = "tests/cases/datasheet"
CONFIG = f"{CASES}/signoff/config.toml"
MIN_ROW = {"name": "phase_margin", "figure": "blocks.phase_margin_deg", "min": 55}
MAX_ROW = {"name": "jitter", "figure": "blocks.jitter_ps", "max": 5}
BOTH_ROW = {"name": "duty", "figure": "mismatch.duty_pct", "min": 48, "max": 52}


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(f"{CASES}/run", run)
    document = tmp_path / "datasheet.md"
    shutil.copy(f"{CASES}/document.md", document)
    return run, document


# MARGINS

def test_margin_of_a_min_row_and_a_max_row():
    assert datasheet.margin(MIN_ROW, 61.5) == pytest.approx(6.5)
    assert datasheet.margin(MIN_ROW, 50.0) == pytest.approx(-5.0)
    assert datasheet.margin(MAX_ROW, 2.1) == pytest.approx(2.9)
    assert datasheet.margin(MAX_ROW, 6.0) == pytest.approx(-1.0)


def test_margin_of_a_row_with_both_limits_takes_the_nearer():
    assert datasheet.margin(BOTH_ROW, 48.8) == pytest.approx(0.8)
    assert datasheet.margin(BOTH_ROW, 51.5) == pytest.approx(0.5)


def test_worse_of_two_corners_in_both_orders():
    assert datasheet.worst(MAX_ROW, {"tt": 1.8, "ss": 2.1})[:2] == ("ss", 2.1)
    assert datasheet.worst(MAX_ROW, {"ss": 2.1, "tt": 1.8})[:2] == ("ss", 2.1)
    assert datasheet.worst(MIN_ROW, {"tt": 64.5, "ss": 61.5})[:2] == ("ss", 61.5)
    assert datasheet.worst(MIN_ROW, {"ss": 61.5, "tt": 64.5})[:2] == ("ss", 61.5)


def test_a_figure_that_is_not_a_number_is_the_worst():
    where, value, distance = datasheet.worst(MAX_ROW, {"tt": 1.8, "ss": float("nan")})
    assert where == "ss" and math.isnan(distance)


# TABLE

def test_table_from_a_made_up_run(tmp_path):
    run, document = copy_run(tmp_path)
    text = datasheet.generate(run, "case run", CONFIG, document)
    lines = {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "61.5° (ss) | 6.5° | 60.8° (ss) | 5.8°" in lines["Phase margin"]
    assert "2.1 ps (ss) | 2.9 ps | 2.2 ps (ss) | 2.8 ps" in lines["Integrated jitter"]
    assert lines["Integrated jitter"].endswith("| model | blocks | met |")
    assert "51.5 % (ss) | 0.5 %" in lines["Duty cycle untrimmed"]
    assert "2.3° (ss) | −0.3°" in lines["I/Q error after trim"]
    assert "unmet, pending" in lines["I/Q error after trim"]
    assert "- iq_error: missed after three attempts" in text
    assert "stretch, missed" in lines["Supply-induced jitter, stretch bound"]
    assert "not in this run" in lines["Routing violations"]
    assert "- route: the flow is not built yet" in text
    assert "at most 10 ns (own) | 7.6 ns (ss)" in lines["Ring start-up"]
    assert "at most 5 ps | 2.1 ps" in lines["Integrated jitter"]
    assert "| Area of the logic | not in this run | µm² |" in text
    assert "The case run holds no loop bench at tt." in text
    assert "case run" in text


def test_flow_figures_when_the_run_holds_them(tmp_path):
    run, document = copy_run(tmp_path)
    (run / "spec" / "flow" / "tt").mkdir(parents=True)
    (run / "spec" / "flow" / "tt" / "command.log").write_text("area_um2 = 1234.5\ncells = 812\npower_mw = 0.42\n")
    text = datasheet.generate(run, "case run", CONFIG, document)
    assert "| Area of the logic | 1234.5 | µm² |" in text
    assert "| Standard cells | 812 |  |" in text
    assert "| Worst hold slack, slow and fast corners, 5 % derate | not in this run | ns |" in text


def test_power_and_duty_trim_when_the_run_holds_them(tmp_path):
    run, document = copy_run(tmp_path)
    (run / "spec" / "loop" / "tt").mkdir(parents=True)
    blocks = "power_osc_mw = 0.8\npower_buf_mw = 1.0\npower_pump_mw = 0.1\npower_div_mw = 0.02\npower_cal_mw = 0.05\n"
    (run / "spec" / "loop" / "tt" / "command.log").write_text(blocks + "power_bias_mw = 0.03\npower_mw = 2.0\n")
    (run / "spec" / "mismatch" / "ss").mkdir(parents=True)
    (run / "spec" / "mismatch" / "ss" / "command.log").write_text("duty_step_min_pct = 0.2\nduty_step_max_pct = 0.21\n")
    text = datasheet.generate(run, "case run", CONFIG, document)
    assert "| Output buffers, divider buffer and dummy restoring stages | 1.000 | 50.0 % |" in text
    assert "| Total | 2.000 | |" in text
    assert "| ss | 0.200 % | 0.210 % | 3.20 % | 3.00 % |" in text
    assert "| tt | not in this run | | | |" in text


def test_power_without_a_block_fails(tmp_path):
    run, document = copy_run(tmp_path)
    (run / "spec" / "loop" / "tt").mkdir(parents=True)
    (run / "spec" / "loop" / "tt" / "command.log").write_text("power_osc_mw = 0.8\npower_mw = 2.0\n")
    with pytest.raises(DatasheetError, match="power_buf_mw"):
        datasheet.generate(run, "case run", CONFIG, document)


def test_regeneration_keeps_the_hand_written_text(tmp_path):
    run, document = copy_run(tmp_path)
    first = datasheet.generate(run, "case run", CONFIG, document)
    second = datasheet.generate(run, "case run", CONFIG, document)
    assert first == second
    assert second.startswith("# Case\n") and "## Logic" in second


# FAILURES

def test_a_missing_report_fails(tmp_path):
    run, document = copy_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.generate(run, "case run", CONFIG, document)


def test_a_garbled_value_fails(tmp_path):
    run, document = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("jitter,ss,2.1", "jitter,ss,2.1ps"))
    with pytest.raises(DatasheetError, match="jitter at ss"):
        datasheet.generate(run, "case run", CONFIG, document)


def test_a_garbled_report_figure_fails(tmp_path):
    run, document = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.jitter"] = "2.1 ps"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="jitter"):
        datasheet.generate(run, "case run", CONFIG, document)


def test_a_report_figure_that_is_not_the_worst_fails(tmp_path):
    run, document = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.jitter"] = 1.8
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="not the worst"):
        datasheet.generate(run, "case run", CONFIG, document)


def test_a_document_without_markers_fails(tmp_path):
    run, document = copy_run(tmp_path)
    document.write_text("# Case\n")
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.generate(run, "case run", CONFIG, document)
