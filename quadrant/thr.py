import argparse
import os
import re
import sys

import numpy as np

from . import measure
from .measure import MeasureError
from .params import FREF
from .run import BENCHES, Run, bit_source, deck_value, prepared, report
from .spice import SimulationError
from .trim import settling

DECK = "thr_dac"
SETTLING_DECK = "thr_settling"
CODES = 64
ZERO_CODE = 32
# One step of 32 codes, from 16 to 48, measured. The network is linear, so each smaller step is the same
# response scaled down.
SETTLING_CODES = (16, 48)
SETTLING_STEPS = (32, 16, 8, 4, 2, 1)
# Holds at tt, scaled by rscale * cscale. The detector starts at mid-supply, and the DAC at code 16 moves it by
# 12 mV, which decays on the slowest pole, 6.4 ns at ss in a development run.
SETTLE_BEFORE = 32e-9
SETTLE_AFTER = 40e-9
REPORT = re.compile(r"(?m)^\s*(thr_shift|thr_share)\b(.*)$")


# LOG

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"the DAC deck printed {what} as '{text}'") from None
    if not np.isfinite(value):
        raise MeasureError(f"the DAC deck printed {what} as {value}")
    return value


def transfer(log):
    """The DAC's transfer from its deck's log: the detector's share of a differential at its XOR outputs, and the
    differential output (V) at each code with the XOR outputs equal, which is the DAC's shift."""
    shifts, shares = {}, []
    for name, rest in REPORT.findall(log):
        words = rest.split()
        if name == "thr_share":
            if len(words) != 2 or words[0] != "=":
                raise MeasureError(f"garbled line in the DAC deck's log: thr_share{rest}")
            shares.append(_number(words[1], "the detector's share"))
            continue
        if len(words) != 2 or not words[0].isdigit():
            raise MeasureError(f"garbled line in the DAC deck's log: thr_shift{rest}")
        code = int(words[0])
        if code >= CODES or code in shifts:
            raise MeasureError(f"the DAC deck printed code {code} twice or out of range")
        shifts[code] = _number(words[1], f"the shift at code {code}")
    missing = sorted(set(range(CODES)) - set(shifts))
    if missing:
        raise MeasureError(f"the DAC deck printed no shift at code {', '.join(map(str, missing))}")
    if len(shares) != 1:
        raise MeasureError(f"the DAC deck printed the detector's share {len(shares)} times")
    if not 0 < shares[0] < 1:
        raise MeasureError(f"the detector's share {shares[0]:.4g} lies outside 0 to 1")
    return {"share": shares[0], "shift": [shifts[code] for code in range(CODES)]}


def figures(dac):
    """Step (straight-line fit over the codes), shift at code 32, worst step against the mean step, reach in
    the weaker direction from code 32, and the detector gain that the DAC takes."""
    shift = np.asarray(dac["shift"], dtype=float)
    if shift.shape != (CODES,) or not np.all(np.isfinite(shift)):
        raise MeasureError(f"the transfer needs {CODES} finite shifts")
    steps = np.diff(shift)
    mean = (shift[-1] - shift[0]) / (CODES - 1)
    if mean <= 0:
        raise MeasureError("the shift falls as the code rises: the ladders are swapped")
    if np.any(steps <= 0):
        code = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"the shift does not rise from code {code} to {code + 1}")
    slope = np.polyfit(np.arange(CODES), shift, 1)[0]
    return {"thr_step_mv": slope * 1e3, "thr_zero_mv": shift[ZERO_CODE] * 1e3,
            "thr_dnl_codes": float(np.max(np.abs(steps - mean)) / mean),
            "thr_range_mv": min(shift[ZERO_CODE] - shift[0], shift[-1] - shift[ZERO_CODE]) * 1e3,
            "thr_load_pct": (1 - dac["share"]) * 100}


def settling_cycles(time, value, step, stop, period, codes, sizes=SETTLING_STEPS):
    """Reference cycles from a step of the given codes until the comparator's input, averaged over a ring period,
    stays within a quarter code of its final value, for each step size of a linear network. Returns the cycles
    by size, and the code (V), the final value (V) and the peak ripple (V) of the measured step."""
    if codes not in sizes:
        raise MeasureError("the measured step must be one of the sizes, so that its own drift check applies")
    _, code, final, ripple = settling(time, value, step, stop, period, codes)
    cycles = {}
    for size in sizes:
        # A step of size codes gives this response scaled by size / codes, so it settles where this one comes
        # within 1 / (4 size) of its whole move, which is a quarter code of a step of size codes.
        seconds, _, _, _ = settling(time, value, step, stop, period, size)
        cycles[size] = seconds * FREF
    return cycles, code, final, ripple


# RUNS

def simulate(run):
    """The DAC deck on the drawn cells: its log."""
    text = (BENCHES / f"{DECK}.sp").read_text().replace("seed_cells.spice", "cells.spice")
    path = run.folder / f"{DECK}_drawn.sp"
    path.write_text(text)
    return run.simulate(DECK, {}, deck=path)


def step_response(run):
    """Settling of the comparator's inputs after a 32-code step of the DAC, in reference cycles for each step."""
    before, after = run.hold(SETTLE_BEFORE), run.hold(SETTLE_AFTER)
    step, stop = before, before + after
    lines = []
    for bit in range(6):
        states = [(0.0, (SETTLING_CODES[0] >> bit) & 1), (step, (SETTLING_CODES[1] >> bit) & 1)]
        lines += bit_source(f"thr{bit}", states, 0.0, run.vdd, 30e-12, 1e3)
    (run.folder / "thr_code.spice").write_text("\n".join(lines) + "\n")
    run.simulate(SETTLING_DECK, {"tstop": stop})
    output = run.folder / f"{SETTLING_DECK}.txt"
    time, waves = measure.read_wrdata(output, ["inp", "inn", "clk_i"])
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"the settling run ended at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    stop = min(stop, float(time[-1]))
    rises = measure.edges(time, waves["clk_i"], run.vdd / 2, "rise")
    period = float(np.median(np.diff(rises)))
    codes = SETTLING_CODES[1] - SETTLING_CODES[0]
    cycles, code, final, ripple = settling_cycles(time, waves["inp"] - waves["inn"], step, stop, period, codes)
    return {f"thr_settling_cycles_{size}": value for size, value in cycles.items()} | {
        "thr_code_mv": code * 1e3, "thr_final_mv": final * 1e3, "thr_ripple_codes": ripple / code}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.thr")
    parser.add_argument("measurement", choices=["transfer", "settling"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, f"thr_{args.measurement}"), args.corner)
    try:
        if args.measurement == "settling":
            result = step_response(run)
        else:
            log = simulate(run)
            result = figures(transfer(log)) | {"thr_supply_ua": deck_value(log, "thr_supply_ua")}
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(result, run.seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
