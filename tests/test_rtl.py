import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "quadrant_ctrl"
MODULES = {"quadrant_ctrl", "quadrant_regs", "quadrant_sequencer", "quadrant_band_search", "quadrant_fb_counter",
           "quadrant_lock_detector", "quadrant_integrator", "quadrant_ref_watchdog"}
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"

LATCH_MODULE = """module leaky (input logic gate, input logic d, output logic q);
    always_latch
        if (gate)
            q = d;
endmodule
"""

INCOMPLETE_MODULE = """module leaky (input logic gate, input logic d, output logic q);
    always_comb
        if (gate)
            q = d;
endmodule
"""

UNUSED_MODULE = """module leaky (input logic a, input logic b, output logic q);
    assign q = a;
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command):
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def lint(files, top):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, files)])
    return result.returncode, result.stdout + result.stderr


def synthesise(files, top):
    script = (f"read_slang {' '.join(map(str, files))} --top {top}; synth -top {top}; check -assert; "
              f"select -assert-none {LATCHES}; tee -o /dev/stdout stat")
    result = run([tool("yosys"), "-q", "-p", script])
    return result.returncode, result.stdout + result.stderr


def cell_count(report):
    counts = re.findall(r"^\s*(\d+)\s+cells\s*$", report, re.MULTILINE)
    if not counts:
        raise ValueError("no cell count in the synthesis report")
    return int(counts[-1])


def test_one_module_a_file():
    assert RTL, "no RTL files"
    names = set()
    for path in RTL:
        modules = re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE)
        assert modules == [path.stem], f"{path.name} holds {modules}"
        names.add(path.stem)
    assert names == MODULES


def test_lint_has_no_warning():
    code, report = lint(RTL, TOP)
    assert code == 0, report
    assert "%Warning" not in report and "%Error" not in report, report


def test_synthesis_has_no_latch():
    code, report = synthesise(RTL, TOP)
    assert code == 0, report
    assert "Warning" not in report and "ERROR" not in report, report
    cells = cell_count(report)
    print(f"quadrant_ctrl: {cells} cells")
    assert cells > 500


def test_icarus_compiles(tmp_path):
    result = run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "quadrant_ctrl.vvp"), *map(str, RTL)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower()


def test_lint_flags_an_unused_input(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text(UNUSED_MODULE)
    code, report = lint([source], "leaky")
    assert code != 0
    assert "UNUSED" in report


def test_synthesis_flags_a_latch(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text(LATCH_MODULE)
    code, report = synthesise([source], "leaky")
    assert code != 0
    assert "selection is not empty" in report


def test_synthesis_flags_an_incomplete_assignment(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text(INCOMPLETE_MODULE)
    code, _ = synthesise([source], "leaky")
    assert code != 0


def test_cell_count_needs_a_report():
    assert cell_count("     12 wires\n     34 cells\n") == 34
    with pytest.raises(ValueError):
        cell_count("ERROR: no design\n")
