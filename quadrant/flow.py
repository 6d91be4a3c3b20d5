import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SCRIPT = FLOW / "run.sh"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "quadrant_ctrl.sdc"
MEASURE = FLOW / "measure.tcl"
STAGE_PATH = Path("asap7") / "quadrant_ctrl" / "base"

# The platform's Liberty lists, not the flow's corner settings, so that a slip in those cannot change what is timed
TIMING_CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))
POWER_CORNER = ("typical", "TC_NLDM_LIB_FILES")
INPUT_ACTIVITY = 0.1

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


class FlowError(RuntimeError):
    pass


# READERS

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def read_time_unit(text):
    """Nanoseconds per unit of time in OpenSTA's report_units."""
    found = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one time unit in report_units, found {len(found)}")
    match = re.fullmatch(r"(\d*\.?\d*)([munpf]?s)", found[0])
    if not match or match.group(2) not in TIME_UNITS:
        raise FlowError(f"unknown time unit {found[0]!r}")
    scale = _number(match.group(1), "time unit") if match.group(1) else 1.0
    return scale * TIME_UNITS[match.group(2)]


def read_worst_slack(text, side):
    """Worst slack (ns) of report_worst_slack -max (setup) or -min (hold)."""
    if side not in ("max", "min"):
        raise ValueError(side)
    unit = read_time_unit(text)
    found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return _number(found[0], f"worst slack {side}") * unit


def read_violations(drc_report, route_log):
    """Violations left by the detailed router. The router's report lists each one, and its log's last count must
    agree with the list."""
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"the router's violation count {last!r} is not a count")
    if int(last) != listed:
        raise FlowError(f"the router's log counts {last} violations and its report lists {listed}")
    return listed


def read_cell_usage(text):
    """Instances and area (um2) of report_cell_usage, without fill and tap cells."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise FlowError(f"expected one cell type report, found {len(starts)}")
    rows = {}
    for line in lines[starts[0] + 1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            raise FlowError(f"cell type report: unparsed line {line!r}")
        name, count, area = match.groups()
        if not count.isdigit():
            raise FlowError(f"cell type report: {count!r} is not a count")
        rows[name] = (int(count), _number(area, f"area of {name}"))
        if name == "Total":
            break
    else:
        raise FlowError("cell type report has no total")
    for name in ("Fill cell", "Tap cell"):
        if name not in rows:
            raise FlowError(f"cell type report has no row '{name}'")
    count, area = rows.pop("Total")
    if sum(row[0] for row in rows.values()) != count:
        raise FlowError("cell type report: the rows do not add up to the total")
    cells = count - rows["Fill cell"][0] - rows["Tap cell"][0]
    return cells, area - rows["Fill cell"][1] - rows["Tap cell"][1]


def read_power(text):
    """Total power (mW) of report_power."""
    lines = text.splitlines()
    headers = [number for number, line in enumerate(lines) if re.match(r"Group\s+Internal\s+Switching", line)]
    if len(headers) != 1:
        raise FlowError(f"expected one power report, found {len(headers)}")
    if "(Watts)" not in lines[headers[0] + 1]:
        raise FlowError("power report is not in watts")
    for line in lines[headers[0] + 2:]:
        if line.startswith("Total"):
            fields = line.split()
            if len(fields) != 6 or not fields[5].endswith("%"):
                raise FlowError(f"power report: unparsed total {line!r}")
            return _number(fields[4], "total power") * 1e3
    raise FlowError("power report has no total")


def slack_figures(reports):
    """Setup and hold slack (ns) of each corner's report, and the worse of the corners."""
    if not reports:
        raise FlowError("no corner was timed")
    figures = {}
    for kind, side in (("setup", "max"), ("hold", "min")):
        slacks = {corner: read_worst_slack(text, side) for corner, text in reports.items()}
        for corner, slack in slacks.items():
            figures[f"{kind}_slack_{corner}_ns"] = slack
        figures[f"{kind}_slack_ns"] = min(slacks.values())
    return figures


# RUNS

def _run(command, log, cwd, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode} (see {log})")
    return Path(log).read_text(errors="replace")


def liberty_lists(work):
    """Liberty files of each corner, as the platform gives them."""
    names = [name for _, name in TIMING_CORNERS] + [POWER_CORNER[1]]
    text = _run(["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                 f"WORK_HOME={work}"] + [f"print-{name}" for name in names], work / "liberty.log", work)
    lists = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.MULTILINE)
        files = found[0].split() if len(found) == 1 else []
        if not files or not all(Path(file).is_file() for file in files):
            raise FlowError(f"the platform gives no readable {name}")
        lists[name] = files
    return lists


def measure(work, corner, files, power):
    results = work / "results" / STAGE_PATH
    environment = {"QUADRANT_LIBERTY": " ".join(files), "QUADRANT_ODB": str(results / "6_final.odb"),
                   "QUADRANT_SPEF": str(results / "6_final.spef"), "QUADRANT_SDC": str(SDC),
                   "QUADRANT_POWER": "1" if power else "0", "QUADRANT_ACTIVITY": str(INPUT_ACTIVITY)}
    for name in ("QUADRANT_ODB", "QUADRANT_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {Path(environment[name]).name}")
    return _run(["openroad", "-exit", "-no_init", "-threads", "1", str(MEASURE)], work / f"measure_{corner}.log",
                work, environment)


def run(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    _run([str(SCRIPT), str(work)], work / "flow.log", work)

    lists = liberty_lists(work)
    figures = slack_figures({corner: measure(work, corner, lists[name], power=False)
                             for corner, name in TIMING_CORNERS})

    text = measure(work, POWER_CORNER[0], lists[POWER_CORNER[1]], power=True)
    figures["cells"], figures["area_um2"] = read_cell_usage(text)
    figures["power_mw"] = read_power(text)

    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    try:
        drc_report = (reports / "5_route_drc.rpt").read_text()
        route_log = (logs / "5_2_route.log").read_text()
    except OSError as error:
        raise FlowError(f"no detailed routing report: {error}") from None
    figures["violations"] = read_violations(drc_report, route_log)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take quadrant_ctrl through the flow and time the routed design.")
    parser.add_argument("--folder", type=Path, help="run folder, emptied first (default: build/flow/run)")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        work = arguments.folder.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow" / "run"
    if not os.environ.get("FLOW_HOME"):
        print("flow bench error: FLOW_HOME is not set")
        return 1

    try:
        figures = run(work)
    except FlowError as error:
        print(f"flow bench error: {error}")
        return 1

    order = ["violations", "setup_slack_ns", "hold_slack_ns"]
    order += [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner, _ in TIMING_CORNERS]
    order += ["area_um2", "cells", "power_mw"]
    for name in order:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"power at the {POWER_CORNER[0]} Liberty corner, input activity {INPUT_ACTIVITY}, clocks at their periods")
    print(f"run folder {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
