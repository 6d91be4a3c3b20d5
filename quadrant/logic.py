import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "quadrant_ctrl"
TEST_MODULE = "tb.cases"
CORE_VARIABLE = "QUADRANT_CORE"
RESULTS_VARIABLE = "QUADRANT_RESULTS"

CASES = ("start_n10", "start_n12", "start_freeze_duty", "cal_before_lock", "offset_plus", "offset_minus",
         "beyond_range", "duty_trim", "duty_offset", "duty_beyond_range", "duty_fail_freeze_trim",
         "duty_fail_freeze_duty", "duty_fail_freeze_both", "trim_write_rerun", "trim_freeze_mid_search", "dead_ring",
         "kick_start", "edge_jitter", "ref_stop_n12", "ref_stop_n10", "ratio_from_release", "far_band", "band_slow",
         "railed_slip", "q_drift", "track_hold_plus", "track_hold_minus", "track_range_end", "track_dac_range",
         "track_trim_after_freeze", "cal_timeout", "mode_ratio", "mode_restart", "mode_freeze_trim",
         "mode_freeze_band", "mode_freeze_duty")
START_CASES = ("start_n10", "start_n12")
RESET = "reset"


class LogicError(RuntimeError):
    pass


# RESULTS FILE

def record(path, entry):
    """Append one result as a JSON line, so that a crash later on keeps what was already recorded."""
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def read_results(path):
    """Results by name. Every line must be a case with a pass flag, a reason, its cycles and, where it has one, a
    lock time, or the reset test with its count of unknown outputs."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"no results from the logic bench: {error}") from None
    results = {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            name = entry["case"]
            if name == RESET:
                valid = isinstance(entry["unknown_outputs"], int) and entry["unknown_outputs"] >= 0
            else:
                lock = entry["lock_time_s"]
                valid = (isinstance(entry["passed"], bool) and isinstance(entry["reason"], str)
                         and isinstance(entry["cycles"], int) and entry["cycles"] >= 0
                         and (lock is None or isinstance(lock, (int, float)) and math.isfinite(lock) and lock > 0))
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise LogicError(f"{path} line {number} is garbled: {error}") from None
        if not valid or name not in CASES + (RESET,):
            raise LogicError(f"{path} line {number} is garbled: {line[:120]}")
        if name in results:
            raise LogicError(f"{path} holds {name} twice")
        results[name] = entry
    return results


def summary(results, cases=CASES):
    """Figures as (name, value) pairs and the reasons of the failed cases. A case that did not report fails."""
    missing = [name for name in cases if name not in results]
    failed = [name for name in cases if name in results and not results[name]["passed"]]
    figures = [("failures", len(failed) + len(missing))]
    if RESET in results:
        figures.append(("unknown_outputs", results[RESET]["unknown_outputs"]))
    for name, figure in (("start_n10", "lock_time_n10_us"), ("start_n12", "lock_time_n12_us"),
                         ("start_freeze_duty", "lock_time_freeze_duty_us")):
        lock = results.get(name, {}).get("lock_time_s")
        figures.append((figure, lock * 1e6 if lock is not None else math.nan))
    for name in cases:
        figures.append((f"case_{name}", 0 if name in results and results[name]["passed"] else 1))
    for name in cases:
        if name in results:
            figures.append((f"cycles_{name}", results[name]["cycles"]))
    figures.append(("cycles_total", sum(results[name]["cycles"] for name in cases if name in results)))
    # Reasons are free text, so an equals sign in one must not read as a figure.
    reasons = [f"FAIL {name}: {' '.join(results[name]['reason'].replace('=', ' is ').split())}" for name in failed]
    reasons += [f"FAIL {name}: the case did not report" for name in missing]
    return figures, reasons, missing


# SIMULATION

def _runner(folder):
    from cocotb_tools.runner import get_runner

    sources = sorted(RTL.glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise LogicError(f"no {TOP}.sv in {RTL}")
    runner = get_runner("icarus")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise LogicError(f"the RTL did not build (see {folder / 'build.log'}): {error}") from None
    return runner


def simulate(folder, core=None, cases=None):
    """Build the RTL and run the bench. Returns the results, by name."""
    folder = Path(folder).resolve()
    runner = _runner(folder)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path), RESULTS_VARIABLE: str(results)}
    if core is not None:
        core.save(folder / "core.json")
        environment[CORE_VARIABLE] = str(folder / "core.json")
    options = {"test_filter": r"\.(" + "|".join(cases) + r")$"} if cases else {}
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                    results_xml=str(folder / "results.xml"), extra_env=environment, log_file=folder / "sim.log",
                    **options)
    except (RuntimeError, SystemExit, OSError) as error:
        raise LogicError(f"the simulation failed (see {folder / 'sim.log'}): {error}") from None
    return read_results(results)


def lock_time(core, folder):
    """The worse lock time (s) of the two start cases with the given core figures."""
    results = simulate(folder, core, START_CASES)
    times = []
    for name in START_CASES:
        if name not in results:
            raise LogicError(f"{name} did not report")
        if not results[name]["passed"] or results[name]["lock_time_s"] is None:
            raise LogicError(f"{name} failed: {results[name]['reason']}")
        times.append(results[name]["lock_time_s"])
    return max(times)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    try:
        results = simulate(folder)
    except LogicError as error:
        print(f"logic bench error: {error}")
        return 1
    figures, reasons, missing = summary(results)
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for line in reasons:
        print(line)
    if RESET not in results:
        print("FAIL reset: the reset test did not report")
    return 1 if missing or RESET not in results else 0


if __name__ == "__main__":
    sys.exit(main())
