import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import drift, model, spice, tail
from .measure import MeasureError
from .params import FREF, TARGETS, WINDOW
from .paths import path_delays
from .pump import filter_of, pump
from .ring import band_figures, ring_pair, ring_points, startup, tuning
from .run import Run
from .spice import SimulationError

FOLDER = spice.BUILD / "crossings"
DOCUMENT = spice.ROOT / "doc" / "crossings.md"
COMMAND = "make crossings"
PFD_SHIFTS = (-10e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 10e-12)
PFD_CHARGES = ("charge_m10_fc", "charge_m5_fc", "charge_m2_fc", "charge_0_fc", "charge_p2_fc", "charge_p5_fc",
               "charge_p10_fc")
PFD_PUMP = 32e-6  # icp of the pfd_cp deck
DIVIDER_CASES = {12: ("f3g75_n12", "f3g125_n12", "select_up"), 10: ("f3g75_n10", "f3g125_n10", "select_down")}
HELD_STEP = 0.01  # V, either side of the control voltage in each ring_point pair
HELD_FIELDS = ("band", "vctrl", "kvco", "icp", "margin", "bandwidth")


@dataclass(frozen=True)
class Row:
    block: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    serves: str

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()
        if self.low is not None:
            return f">= {self.low:g} {self.unit}".rstrip()
        return f"<= {self.high:g} {self.unit}".rstrip()

    def passes(self, value):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


ROWS = (
    Row("ring", "fmin_ghz", None, 3.125, "GHz", "range, lowest band at the bottom of the window"),
    Row("ring", "fmax_ghz", 3.75, None, "GHz", "range, highest band at the top of the window"),
    Row("ring", "overlap_pct", 20, None, "%", "band overlap"),
    Row("startup", "startup_ns", None, 10, "ns", "start-up, later of supply ramp and latched state"),
    Row("tail", "tail_rejection_db", 23, None, "dB", "tail rejection at 20 MHz, lower of AC and transient"),
    Row("tail_ring", "tail_ring_rejection_db", 23, None, "dB", "tail rejection at 20 MHz into the running ring at 3.75 GHz"),
    Row("pump", "pump_mismatch_pct", None, 5, "%", "up/down mismatch, worst across the window"),
    Row("pump", "pump_gain_min", 0.5, None, "", "no dead zone, least charge slope within 10 ps over icp"),
    Row("dividers", "ratio_n12", 11.95, 12.05, "", "division by 6 after div2"),
    Row("dividers", "ratio_n10", 9.95, 10.05, "", "division by 5 after div2"),
    Row("dividers", "div2_ratio", 1.99, 2.01, "", "div2 at 3.125 and 3.75 GHz"),
    Row("dividers", "fmax_ghz", 5.0, None, "GHz", "div2 and div56 at speed, highest unbroken sweep point"),
    Row("outbuf", "duty_pct", 48, 52, "%", "duty untrimmed, without mismatch"),
    Row("outbuf", "trim_step_deg", None, 0.5, "deg", "largest trim step measured"),
    Row("outbuf", "trim_range_deg", 8, None, "deg", "trim reach in the weaker direction"),
    Row("qpd_comp", "qpd_gain_mv_per_deg", 2, None, "mV/deg", "detector sign and gain"),
    Row("qpd_comp", "comp_errors", None, 0, "", "wrong comparator decisions of 32, both swap states"),
    Row("held_margin", "held_pm_deg", 55, None, "deg", "phase margin of the band chosen at one temperature end and "
        "held at the other, pump and Kvco at the loop's control voltage"),
)
BLOCKS = tuple(dict.fromkeys(row.block for row in ROWS))
CELLS = {"ring": "v2i, delay_cell, band_cap, restore", "startup": "v2i, delay_cell, restore",
         "tail": "v2i with the pump's copy load", "tail_ring": "v2i, delay_cell, band_cap, restore, outbuf", "pump": "pfd, cp", "dividers": "div2, div56",
         "outbuf": "outbuf, restore, trim_driver, trim_load", "qpd_comp": "qpd, thr_dac, comp",
         "held_margin": "v2i, delay_cell, band_cap, restore, pfd, cp, div2, div56"}
DECKS = {"ring": "`ring_tuning`, three runs", "startup": "`ring_tuning`, three runs, and `ring_startup`, two runs",
         "tail": "`v2i_tail`", "tail_ring": "`ring_tuning`, three runs, `osc_trim` and `tail_rejection`", "pump": "`pfd_cp`", "dividers": "`dividers`", "outbuf": "`outbuf_trim`",
         "qpd_comp": "`qpd_comp`",
         "held_margin": "`ring_tuning`, three runs at each end, `ring_point`, two runs a case, `pump`, one run a case, "
                        "and `path_delay`, one run at each end"}


# FIGURES FROM PRINTED VALUES

def _need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    numbers = [values[name] for name in names]
    if not all(math.isfinite(value) for value in numbers):
        raise MeasureError(f"the deck printed a value that is not finite among {', '.join(names)}")
    return numbers


def worst(values, centre=0.0):
    """The value furthest from the centre, keeping its sign."""
    return max(values, key=lambda value: abs(value - centre))


def tail_figures(values):
    return {"tail_rejection_db": min(_need(values, ("rejection_ac_db", "rejection_tran_db")))}


def pump_figures(values, shifts=PFD_SHIFTS, pump=PFD_PUMP):
    """Worst up/down mismatch, and the least slope of pumped charge against phase error over icp between
    neighbouring shifts. A dead zone or a swapped sign gives a slope near zero or below it."""
    mismatch = _need(values, ("mismatch_020_pct", "mismatch_035_pct", "mismatch_050_pct"))
    charges = [value * 1e-15 for value in _need(values, PFD_CHARGES)]
    slopes = [(second - first) / (later - earlier) / pump
              for first, second, earlier, later in zip(charges, charges[1:], shifts, shifts[1:])]
    return {"pump_mismatch_pct": abs(worst(mismatch)), "pump_gain_min": min(slopes)}


def divider_figures(values):
    """Ratio furthest from 12 and from 10 over the cases at each ratio, div2's ratio furthest from 2, and the
    highest sweep frequency reached without a failed point."""
    figures = {}
    for ratio, cases in DIVIDER_CASES.items():
        figures[f"ratio_n{ratio}"] = worst(_need(values, [f"ratio_{case}" for case in cases]), ratio)
    every = DIVIDER_CASES[12] + DIVIDER_CASES[10]
    figures["div2_ratio"] = worst(_need(values, [f"div2_ratio_{case}" for case in every]), 2)
    figures["fmax_ghz"] = _need(values, ("fmax_hz",))[0] / 1e9
    return figures


def buffer_figures(values):
    duty = _need(values, ("duty_i_3750", "duty_q_3750", "duty_i_3125", "duty_q_3125"))
    return {"duty_pct": worst(duty, 50), "trim_step_deg": max(_need(values, ("trim_step_max_3750", "trim_step_max_3125"))),
            "trim_range_deg": min(_need(values, ("trim_reach_3750", "trim_reach_3125")))}


def detector_figures(values):
    gain, decisions, errors = _need(values, ("qpd_gain_mv_per_deg", "comp_decisions", "comp_errors"))
    if decisions != 32:
        raise MeasureError(f"the comparator took {decisions:g} decisions, not 32")
    return {"qpd_gain_mv_per_deg": gain, "comp_errors": errors}


def secant(first, second, target):
    """The control voltage at which the line through two (voltage, frequency) points reaches the target, and the
    line's gain (Hz/V)."""
    (vfirst, ffirst), (vsecond, fsecond) = first, second
    if not all(math.isfinite(value) for value in (vfirst, ffirst, vsecond, fsecond, target)) or vfirst == vsecond:
        raise MeasureError("the secant needs two finite points at different control voltages")
    gain = (fsecond - ffirst) / (vsecond - vfirst)
    if gain <= 0:
        raise MeasureError(f"the ring frequency falls with the control voltage ({gain / 1e9:.3g} GHz/V)")
    return vfirst + (target - ffirst) / gain, gain


def first_guess(row, target):
    """The control voltage at the target on a band's tuning row, piecewise linear through the window points. nan
    where the row does not reach the target."""
    row = np.asarray(row, dtype=float)
    if row.shape != (len(WINDOW),) or not np.all(np.isfinite(row)) or np.any(np.diff(row) <= 0):
        raise MeasureError("the band's tuning row is garbled or does not rise across the window")
    if not row[0] <= target <= row[-1]:
        return math.nan
    return float(np.interp(target, row, WINDOW))


def held_tag(start, target):
    return f"{drift.end_label(start)}_{target / 1e9:.3f}".replace(".", "p")


def held_figures(cases):
    """The lowest phase margin over every case, and for each direction and ratio its lowest case with the loop's
    operating point. A case that the loop cannot hold has a nan margin, which is lower than any other."""
    for case in cases:
        missing = [name for name in ("start", "ratio") + HELD_FIELDS if name not in case]
        if missing:
            raise MeasureError(f"a held case lacks its {', '.join(missing)}")
        if not all(isinstance(case[name], (int, float)) for name in HELD_FIELDS):
            raise MeasureError("a held case carries a value that is not a number")

    def margin(case):
        return -math.inf if math.isnan(case["margin"]) else case["margin"]

    figures = {}
    for start, ratio in itertools.product(drift.ENDS, TARGETS):
        own = [case for case in cases if (case["start"], case["ratio"]) == (start, ratio)]
        if not own:
            raise MeasureError(f"no held case for the band chosen at {start:g} C at N = {ratio}")
        lowest = min(own, key=margin)
        tag = held_tag(start, TARGETS[ratio])
        figures |= {f"held_pm_deg_{tag}": lowest["margin"], f"held_band_{tag}": lowest["band"],
                    f"held_vctrl_{tag}": lowest["vctrl"], f"held_kvco_ghz_per_v_{tag}": lowest["kvco"] / 1e9,
                    f"held_icp_ua_{tag}": lowest["icp"] * 1e6, f"held_bandwidth_mhz_{tag}": lowest["bandwidth"] / 1e6}
    figures["held_pm_deg"] = min(cases, key=margin)["margin"]
    return figures


# RUNS

def run_deck(run, deck):
    return spice.values(run.deck_log(deck, {}))


def run_ring(run):
    run.settle_bias()
    return band_figures(tuning(run))


def run_startup(run):
    # Band 0 with vctrl at the preset's mid-supply is where the sequencer checks the ring for activity.
    point = {"band": 0, "vcontrol": run.vdd / 2}
    run.settle_bias()
    table = tuning(run)
    ramp, latched = (startup(run, point, state, table) * 1e9 for state in (0, 1))
    later = math.nan if math.isnan(ramp) or math.isnan(latched) else max(ramp, latched)
    return {"startup_ramp_ns": ramp, "startup_latched_ns": latched, "startup_ns": later}


def run_tail_ring(run):
    # The v2i_tail deck holds the tail on a fixed 400 ohm load, which sits higher than the running ring where a
    # crossing's tail current is large, so the row is read into the ring at its 3.75 GHz point as well.
    run.settle_bias()
    point = ring_points(run, tuning(run))[12]
    return {"tail_ring_rejection_db": tail.tail_rejection(run, point), "tail_ring_vring_v": point["vring"]}


def held_case(run, row, band, ratio, tag, delays, passives):
    """The sampled loop's margins with the band held at the run's temperature, from the ring, pump and paths at
    the control voltage that gives the target there."""
    target = TARGETS[ratio]
    case = dict.fromkeys(HELD_FIELDS, math.nan) | {"band": band}
    guess = first_guess(row, target)
    if math.isnan(guess):
        return case

    # SECANT TO THE TARGET
    (low, high), _ = ring_pair(run, band, guess - HELD_STEP, guess + HELD_STEP, f"{tag}_guess")
    vloop, _ = secant((guess - HELD_STEP, low), (guess + HELD_STEP, high), target)
    case["vctrl"] = vloop
    if not WINDOW[0] <= vloop <= WINDOW[2]:
        return case

    # LOCAL GAIN AND PUMP
    (low, high), vring = ring_pair(run, band, vloop - HELD_STEP, vloop + HELD_STEP, f"{tag}_local")
    _, kvco = secant((vloop - HELD_STEP, low), (vloop + HELD_STEP, high), target)
    icp = pump(run, vloop, float(np.mean(vring)))["icp"]

    resistance, c1, c2 = passives
    loop = model.Loop(icp=icp, kvco=kvco, resistance=resistance, c1=c1, c2=c2, ratio=ratio, fref=FREF,
                      delay=delays["divider_delay"] + delays["pfd_delay"])
    result = model.margins(loop)
    return case | {"kvco": kvco, "icp": icp, "margin": result["phase_margin_deg"], "bandwidth": result["bandwidth_hz"]}


def run_held_margin(run):
    run.settle_bias()
    tables = drift.end_tables(run, tuning(run))
    vpreset = run.vdd / 2
    passives = filter_of(run)

    ends = {}
    for temperature in drift.ENDS:
        other = drift.run_at(run, temperature)
        other.settle_bias()
        ends[temperature] = other, path_delays(other)

    cases = []
    for start, end in itertools.permutations(drift.ENDS):
        other, delays = ends[end]
        for ratio, target in TARGETS.items():
            for band in drift.chosen_bands(tables[start], target, vpreset):
                tag = f"{held_tag(start, target)}_b{band}"
                case = held_case(other, tables[end][band], band, ratio, tag, delays, passives)
                cases.append(case | {"start": start, "ratio": ratio})
    return held_figures(cases)


RUNNERS = {"ring": run_ring, "startup": run_startup, "tail_ring": run_tail_ring,
           "tail": lambda run: tail_figures(run_deck(run, "v2i_tail")),
           "pump": lambda run: pump_figures(run_deck(run, "pfd_cp")),
           "dividers": lambda run: divider_figures(run_deck(run, "dividers")),
           "outbuf": lambda run: buffer_figures(run_deck(run, "outbuf_trim")),
           "qpd_comp": lambda run: detector_figures(run_deck(run, "qpd_comp")),
           "held_margin": run_held_margin}


def run_block(block, corner, folder):
    """One block's deck at one corner. Every failure is kept in the result, never raised, so that the table
    shows it as a fail."""
    folder = spice.prepare(folder, corner)
    run = Run(folder, spice.CORNERS[corner]["vdd"], corner)
    result = {"block": block, "corner": corner, "figures": {}, "error": None}
    try:
        result["figures"] = RUNNERS[block](run)
    except (SimulationError, MeasureError, OSError, ValueError, ArithmeticError) as error:
        result["error"] = " ".join(f"{type(error).__name__}: {error}".replace(str(spice.ROOT) + "/", "").split())
    result["cpu_s"] = sum(run.seconds.values())
    return result


# TABLE

def judge(result):
    """(row, value, passed) for every row of the result's block. A failed run fails each of its rows."""
    if set(result) < {"block", "corner", "figures", "error"}:
        raise MeasureError("a crossing result lacks its block, corner, figures or error")
    rows = [row for row in ROWS if row.block == result["block"]]
    if not rows:
        raise MeasureError(f"no rows for block {result['block']}")
    judged = []
    for row in rows:
        value = None if result["error"] else result["figures"].get(row.figure)
        judged.append((row, value, row.passes(value)))
    return judged


def load(folder, corners, blocks=BLOCKS):
    """Every expected result, with a missing or unreadable file standing as a failed run."""
    results = []
    for corner in corners:
        for block in blocks:
            path = Path(folder) / corner / f"{block}.json"
            try:
                result = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                result = {"block": block, "corner": corner, "figures": {}, "error": f"no result: {error}", "cpu_s": 0.0}
            if (result.get("block"), result.get("corner")) != (block, corner):
                result = {"block": block, "corner": corner, "figures": {}, "error": f"{path} holds another run",
                          "cpu_s": 0.0}
            results.append(result)
    return results


def corner_line(name):
    values = spice.CORNERS[name]
    return (f"| {name} | {values['process'].upper()} | {values['vdd']:.3f} | {values['temp']} | "
            f"{values['rscale']:g} | {values['cscale']:g} |")


def number(value):
    if value is None:
        return "none"
    return f"{value:.4g}"


def document(results):
    corners = list(dict.fromkeys(result["corner"] for result in results))
    lines = ["# Crossing corners", "",
             f"Generated by `{COMMAND}` (`python -m quadrant.crossings`). Do not edit by hand.", "",
             "The signoff corners pair slow transistors with a hot, low supply and fast ones with a cold, high one. "
             "These runs take each block's shortest deck to the crossings that the specification's ranges also "
             "allow, once and outside CI. Every figure is from the schematic with the wire loads as drawn "
             "(0.15 fF a net), and the run folder of each is `build/crossings/CORNER/BLOCK`.", "",
             "| Corner | Process | VDD (V) | Temperature (C) | rscale | cscale |", "|---|---|---|---|---|---|"]
    lines += [corner_line(name) for name in corners]
    lines += ["", "## Blocks", "", "| Block | Cells | Deck |", "|---|---|---|"]
    lines += [f"| {block} | {CELLS[block]} | {DECKS[block]} |" for block in BLOCKS]
    lines += ["", "## Results", "", "| Block | Corner | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    failures, errors = 0, []
    for block in BLOCKS:
        for result in (result for result in results if result["block"] == block):
            if result["error"]:
                errors.append(f"- {block} at {result['corner']}: {' '.join(str(result['error']).split())}")
            for row, value, passed in judge(result):
                failures += not passed
                lines.append(f"| {block} | {result['corner']} | {row.figure} | {number(value)} | {row.limit()} | "
                             f"{'pass' if passed else 'FAIL'} |")
    lines += ["", "Rows served:", ""]
    lines += [f"- `{row.figure}` ({row.block}): {row.serves}." for row in ROWS]
    if errors:
        lines += ["", "## Runs that failed", "", "Each row of a failed run counts as a fail.", ""] + errors
    lines += ["", "## CPU time", "", "ngspice CPU seconds on one thread, summed over each corner's runs.", "",
              "| Corner | CPU (s) |", "|---|---|"]
    total = 0.0
    for corner in corners:
        seconds = sum(result.get("cpu_s", 0.0) for result in results if result["corner"] == corner)
        total += seconds
        lines.append(f"| {corner} | {seconds:.0f} |")
    lines += [f"| all | {total:.0f} |", "", f"{failures} of {sum(len(judge(result)) for result in results)} rows fail."]
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one block at one corner, result as JSON")
    one.add_argument("corner", choices=sorted(spice.CORNERS))
    one.add_argument("block", choices=BLOCKS)
    one.add_argument("--folder", default=FOLDER)
    table = commands.add_parser("report", help="judge every result and write the table")
    table.add_argument("--folder", default=FOLDER)
    table.add_argument("--output", default=DOCUMENT)
    table.add_argument("--corners", nargs="+", default=list(spice.CROSSINGS))
    args = parser.parse_args(argv)

    if args.command == "run":
        result = run_block(args.block, args.corner, Path(args.folder) / args.corner / args.block)
        (Path(args.folder) / args.corner / f"{args.block}.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{args.block} at {args.corner}: {result['error'] or 'ran'}, {result['cpu_s']:.0f} CPU-s")
        return 0

    text, failures = document(load(args.folder, args.corners))
    Path(args.output).write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
