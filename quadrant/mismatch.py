import argparse
import os
import sys

import numpy as np

from . import measure, spice
from .measure import MeasureError
from .params import TARGETS
from .ring import loop_point, window_frequency
from .run import BENCHES, Run, code_sources, deck_value, gate_start, prepared, report
from .seeds import SIGMA_ONE_FIN, MismatchError, personalize
from .spice import SimulationError
from .trim import span_mean

RING = spice.ROOT / "spice" / "ring.spice"
SEEDS = {f"seed{number}": number for number in range(1, 9)}

UNTRIMMED = 128
SECOND_CODE = 160
# Hold times at tt, scaled by rscale * cscale because the restoring stages' RC sets the settling. The duty
# at the pins is within 0.02 % of its final value 4.5 ns after start-up at tt, and a code step settles in 0.5 ns.
FIRST_HOLD = 6.0e-9
SECOND_HOLD = 2.0e-9
VERIFY_HOLD = 5.0e-9
WINDOW_PERIODS = 4
COMPARATOR_SPAN = 48e-3
COMPARATOR_TRIALS = 9
PINS = ("clk_i", "clk_q", "clk_ib", "clk_qb")
RING_STOP, RING_WINDOW = 4e-9, 1.2e-9
RING_LOADS = {"xr0": "xbufi.xrestore", "xr2": "xbufq.xrestore", "xr4": "xbufib.xrestore", "xr6": "xbufqb.xrestore"}


# INTEGRATOR

def trip_code(decide):
    """The integrator's search in one comparator order, as quadrant_integrator does it: bits from the MSB,
    each kept when the decision at the trial code is 0 (Q not late), then one more decision at the end code.
    Returns the trip code and whether the order is out of range."""
    result = 0
    for bit in range(7, -1, -1):
        trial = result | (1 << bit)
        if not decide(trial):
            result = trial
    out = (result == 255 and not decide(255)) or (result == 0 and decide(0))
    return result, out


def applied_code(first, second):
    return (first + second + 1) >> 1


def calibrate(detector, slope, trips):
    """Trip codes in both orders and the code applied, for a detector whose output (V) is detector at code
    128 and moves by slope a code, and a comparator whose decision d (Q late) turns to 1 above trips[order]
    (V) of detector output."""
    if not all(np.isfinite(value) for value in (detector, slope, *trips)) or len(trips) != 2:
        raise MeasureError("a calibration input is missing or not a finite number")
    codes, outs = [], []
    for trip in trips:
        code, out = trip_code(lambda trial: detector + slope * (trial - UNTRIMMED) > trip)
        codes.append(code)
        outs.append(out)
    return {"trip0": codes[0], "trip1": codes[1], "code": applied_code(*codes), "out_of_range": any(outs)}


# MEASUREMENTS

def edge_errors(time, waves, vdd):
    """Q against I and Qb against Ib, rising and falling edges (deg, positive for Q late)."""
    first = measure.iq_error_deg(time, waves["clk_i"], waves["clk_q"], vdd / 2)
    second = measure.iq_error_deg(time, waves["clk_ib"], waves["clk_qb"], vdd / 2)
    return {"q_rise": first.rising_deg, "q_fall": first.falling_deg,
            "qb_rise": second.rising_deg, "qb_fall": second.falling_deg}


def window(time, waves, stop, vdd, periods=WINDOW_PERIODS):
    """The waveforms over the last whole periods of clk_i before stop, from one rising edge to another, with
    a few samples to spare on each side for the edge search."""
    rises = measure.edges(time, waves["clk_i"], vdd / 2, "rise")
    rises = rises[rises < stop]
    if len(rises) < periods + 1:
        raise MeasureError("too few clk_i periods before the end of the window")
    start, end = rises[-periods - 1], rises[-1]
    period = (end - start) / periods
    inside = (time > start - 0.1 * period) & (time < end + 0.1 * period)
    if np.count_nonzero(inside) < 40 * periods:
        raise MeasureError("too few samples in the window")
    return start, end, time[inside], {name: values[inside] for name, values in waves.items()}


def detector_mean(time, waves, start, end):
    """The detector's settled output: the mean of its XOR and XNOR outputs' difference over whole periods.
    Its RC sections are linear and pass no DC current, so their output settles to exactly this."""
    return span_mean(time, waves["x"] - waves["xb"], start, end)


def skew_of(errors):
    """The skew that the XOR detector nulls: the mean of the four edge errors."""
    return float(np.mean(list(errors.values())))


def worst_error(errors):
    """The edge error of largest magnitude, signed."""
    if set(errors) != {"q_rise", "q_fall", "qb_rise", "qb_fall"}:
        raise MeasureError("an edge error is missing")
    values = list(errors.values())
    if not all(np.isfinite(values)):
        raise MeasureError("an edge error is not a finite number")
    return max(values, key=abs)


def duties(time, waves, vdd):
    return {name: measure.duty(time, waves[name], vdd / 2).percent for name in PINS}


def farthest(values, centre=50.0):
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no duty to judge, or one that is not a finite number")
    return max(values, key=lambda value: abs(value - centre))


# RUNS

def seeded_log(run, name, seed, params=None, alias=None, tag=None, extra=None):
    """Run the seed's own copy of a bench deck, with its cells written beside it. Returns the log and the devices."""
    text = (BENCHES / f"{name}.sp").read_text().replace("$ROOT", str(spice.ROOT))
    library = (run.folder / "cells.spice").read_text() + "\n" + RING.read_text()
    deck, cells, devices = personalize(text, library, SEEDS[seed], alias)
    stem = f"{name}_{seed}" + (f"_{tag}" if tag else "")
    (run.folder / f"{stem}_cells.spice").write_text(cells)
    for file, content in (extra or {}).items():
        (run.folder / file).write_text(content)
    path = run.folder / f"{stem}.sp"
    path.write_text(deck.replace("seed_cells.spice", f"{stem}_cells.spice"))
    return run.simulate(name, params, deck=path), devices


def trim_lines(sequence, vdd):
    return "\n".join(code_sources(sequence, vdd)) + "\n"


def oscillator(run, seed, point, sequence, stop, tag):
    """The tail, ring, buffers and detector at the seed's draw, trim codes as given: the pins and the XOR outputs."""
    log, devices = seeded_log(run, "mismatch_osc", seed, {"band": point["band"], "vcontrol": point["vcontrol"],
                                                          "tstop": stop, "gate0": point["gate0"]}, tag=tag,
                              extra={"trim.spice": trim_lines(sequence, run.vdd)})
    error = deck_value(log, "gate_start") - point["gate"]
    if abs(error) > 1e-3:
        raise MeasureError(f"{seed}: the I0 gate starts {error * 1e3:.2f} mV from its operating point")
    output = run.folder / "mismatch_osc.txt"
    time, waves = measure.read_wrdata(output, list(PINS) + ["x", "xb"])
    output.rename(run.folder / f"mismatch_osc_{seed}_{tag}.txt")
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{seed}: the oscillator run ended at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return time, waves, devices


def at_code(time, waves, stop, vdd):
    start, end, inside, pins = window(time, waves, stop, vdd)
    return {"period": (end - start) / WINDOW_PERIODS, "errors": edge_errors(inside, pins, vdd),
            "duty": duties(inside, pins, vdd), "detector": detector_mean(time, waves, start, end)}


def first_run(run, seed, point):
    """Skew, duty and detector output at code 128, then skew and detector output at the second code."""
    first_hold, second_hold = run.hold(FIRST_HOLD), run.hold(SECOND_HOLD)
    stop = first_hold + second_hold
    time, waves, devices = oscillator(run, seed, point, [(0.0, UNTRIMMED), (first_hold, SECOND_CODE)], stop, "first")
    first, second = at_code(time, waves, first_hold, run.vdd), at_code(time, waves, stop, run.vdd)
    skews = skew_of(first["errors"]), skew_of(second["errors"])
    if skews[1] == skews[0]:
        raise MeasureError(f"{seed}: the trim does not move Q")
    return {"period": first["period"], "errors": first["errors"], "duty": first["duty"], "skew": skews[0],
            "step": (skews[1] - skews[0]) / (SECOND_CODE - UNTRIMMED), "detector": first["detector"],
            "detector_step": (second["detector"] - first["detector"]) / (SECOND_CODE - UNTRIMMED),
            "detector_gain": (second["detector"] - first["detector"]) / (skews[1] - skews[0]),
            "devices": len(devices)}


def comparator(run, seed):
    """Detector output (V) above which the decision d = cmp_out xor swap turns to 1 (Q late), in each order,
    by a binary search over single decisions."""
    trips = []
    for swap in (0, 1):
        low, high = -COMPARATOR_SPAN, COMPARATOR_SPAN
        for _ in range(COMPARATOR_TRIALS):
            middle = (low + high) / 2
            log, _ = seeded_log(run, "mismatch_comp", seed, {"vd": middle, "swap": swap}, tag=f"swap{swap}")
            found = spice.values(log)
            if "decision" not in found:
                raise MeasureError(f"{seed}: the comparator run printed no decision")
            out = found["decision"]
            if 0.2 * run.vdd < out < 0.8 * run.vdd:
                raise MeasureError(f"{seed}: the comparator output sits at {out:.3f} V, between the rails")
            if (out > run.vdd / 2) != bool(swap):
                high = middle
            else:
                low = middle
        if high == COMPARATOR_SPAN or low == -COMPARATOR_SPAN:
            raise MeasureError(f"{seed}: the comparator trips outside +/-{COMPARATOR_SPAN * 1e3:.0f} mV")
        trips.append((low + high) / 2)
    return trips


def verify(run, seed, point, code):
    """The pins at the applied code: the four edge errors and the four duties."""
    stop = run.hold(VERIFY_HOLD)
    time, waves, _ = oscillator(run, seed, point, [(0.0, code)], stop, "verify")
    return at_code(time, waves, stop, run.vdd)


def offset_check(values):
    """delvtrand must move a device's current exactly as the same rise of its gate-source voltage does, so a
    positive draw lowers the threshold of either polarity. Returns the current ratio of the offset device."""
    names = ("n_plain", "n_offset", "n_gate", "p_plain", "p_offset", "p_gate")
    if any(name not in values or not values[name] > 0 for name in names):
        raise MismatchError("the threshold offset check printed no current, or one of the wrong sign")
    ratios = {}
    for polarity in "np":
        plain, offset, gate = (values[f"{polarity}_{name}"] for name in ("plain", "offset", "gate"))
        if abs(offset / gate - 1) > 0.01 or offset / plain < 1.1:
            raise MismatchError(f"delvtrand does not act as a threshold offset on the {polarity}-channel device "
                                f"({plain:.4g}, {offset:.4g} and {gate:.4g} A)")
        ratios[polarity] = offset / plain
    return ratios


def threshold_check(run):
    return offset_check(spice.values(run.simulate("delvtrand", {"offset": SIGMA_ONE_FIN})))


def operating_point(run):
    """Band and control voltage for 3.75 GHz on the ring without mismatch, and the ring's gain there."""
    nominal = Run(run.folder, run.vdd, run.corner)
    nominal.settle_bias()
    point = loop_point(nominal, 12)
    for name, seconds in nominal.seconds.items():
        run.seconds[name] = run.seconds.get(name, 0.0) + seconds
    return {"band": point["band"], "vcontrol": point["vstart"], "kvco": point["kvco"], "gate": nominal.fixed["pgate0"]}


def ring_frequency(run, seed, point):
    """The seed's ring frequency at the nominal operating point, from the tail and ring alone."""
    # The I0 gate starts at the nominal operating point. The tail's own mismatch then only moves the ring's
    # frequency, which the control voltage takes up as the loop would.
    params = {"band": point["band"], "vcontrol": point["vcontrol"]}
    gate = gate_start(lambda start: deck_value(seeded_log(
        run, "mismatch_ring", seed, params | {"tstop": 1e-9, "gate0": start}, alias=RING_LOADS)[0], "gate_start"),
        point["gate"], f"{seed} ring")
    seeded_log(run, "mismatch_ring", seed, params | {"tstop": RING_STOP, "gate0": gate}, alias=RING_LOADS)
    output = run.folder / "mismatch_ring.txt"
    time, waves = measure.read_wrdata(output, ["ph0", "ph4"])
    output.rename(run.folder / f"mismatch_ring_{seed}.txt")
    rises = measure.edges(time, waves["ph0"] - waves["ph4"], 0.0, "rise")
    return window_frequency(rises, RING_STOP - RING_WINDOW, RING_STOP), gate


def seed_figures(run, seed, point):
    """Every figure of one seed, and the duties seen. A seed whose trim search ends out of range has no
    error after trim."""
    # The loop would hold the ring at 3.75 GHz, so the control voltage is moved by the seed's frequency error
    # over the ring's gain, once from the ring alone and once more from the first run.
    ring, gate = ring_frequency(run, seed, point)
    point = point | {"vcontrol": point["vcontrol"] + (TARGETS[12] - ring) / point["kvco"], "gate0": gate}
    first = first_run(run, seed, point)
    trips = comparator(run, seed)
    result = calibrate(first["detector"], first["detector_step"], trips)
    gain = first["detector_gain"]
    figures = {"ring_ghz": ring / 1e9, "vcontrol": point["vcontrol"], "frequency_ghz": 1e-9 / first["period"],
               "skew_deg": first["skew"], "trim_step_deg": first["step"], "qpd_gain_mv_per_deg": gain * 1e3, "qpd_offset_deg": first["detector"] / gain - first["skew"],
               "comp_offset_deg": (trips[0] - trips[1]) / 2 / gain, "comp_trip0_mv": trips[0] * 1e3,
               "comp_trip1_mv": trips[1] * 1e3, "trip0": result["trip0"],
               "trip1": result["trip1"], "code": result["code"], "cal_fail": int(result["out_of_range"]),
               "devices": first["devices"]}
    figures |= {f"untrimmed_{name}_deg": value for name, value in first["errors"].items()}
    figures |= {f"duty_{name}_pct": value for name, value in first["duty"].items()}
    seen = list(first["duty"].values())
    if result["out_of_range"]:
        figures["iq_error_deg"] = float("nan")
        return figures, seen

    corrected = point | {"vcontrol": point["vcontrol"] + (TARGETS[12] - 1 / first["period"]) / point["kvco"]}
    checked = verify(run, seed, corrected, result["code"])
    figures["trimmed_frequency_ghz"] = 1e-9 / checked["period"]
    figures["trimmed_detector_mv"] = checked["detector"] * 1e3
    figures["trimmed_detector_deg"] = (checked["detector"] - (trips[0] + trips[1]) / 2) / gain
    figures |= {f"trimmed_{name}_deg": value for name, value in checked["errors"].items()}
    figures |= {f"trimmed_duty_{name}_pct": value for name, value in checked["duty"].items()}
    figures["iq_error_deg"] = abs(worst_error(checked["errors"]))
    return figures, seen + list(checked["duty"].values())


def mismatch(run, seeds=SEEDS):
    ratios = threshold_check(run)
    point = operating_point(run)
    figures = {"sigma_one_fin_mv": SIGMA_ONE_FIN * 1e3, "offset_current_ratio_n": ratios["n"],
               "offset_current_ratio_p": ratios["p"], "band": point["band"], "vcontrol": point["vcontrol"]}
    errors, every_duty, failed = [], [], 0
    for seed in seeds:
        own, seen = seed_figures(run, seed, point)
        figures |= {f"{seed}_{name}": value for name, value in own.items()}
        errors.append(own["iq_error_deg"])
        every_duty += seen
        failed += own["cal_fail"]
    # A seed out of the trim's reach has no error after trim, so the worst is not a number and the row fails.
    figures["iq_error_deg"] = float("nan") if failed else max(errors)
    figures["seeds_out_of_range"] = failed
    figures["duty_pct"] = farthest(every_duty)
    figures["duty_min_pct"] = min(every_duty)
    figures["duty_max_pct"] = max(every_duty)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.mismatch")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--seeds", nargs="+", choices=list(SEEDS), default=list(SEEDS), help="a subset, while designing")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, "mismatch"), args.corner)
    try:
        figures = mismatch(run, args.seeds)
    except (SimulationError, MeasureError, MismatchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures, run.seconds)
    return 0

if __name__ == "__main__":
    sys.exit(main())
