import argparse
import os
import re
import sys

import numpy as np

from . import measure, spice, thr
from .measure import MeasureError
from .params import TARGETS
from .ring import loop_point, window_frequency
from .run import BENCHES, DUTY_OUTPUTS, Run, code_sources, deck_value, duty_sources, gate_start, prepared, report
from .seeds import SIGMA_ONE_FIN, MismatchError, personalize
from .spice import SimulationError
from .trim import span_mean

RING = spice.ROOT / "spice" / "ring.spice"
SEEDS = {f"seed{number}": number for number in range(1, 9)}

UNTRIMMED = 128
SECOND_CODE = 160
DUTY_CENTRE = 16
DUTY_SECOND = 24
DUTY_BITS = 5
# The threshold DAC: zero shift at code 32, and each order's trip code sits half a code below its trip
THR_BITS = 6
THR_ZERO = 32
THR_BALANCE = 63
THR_DEAD = 2
LOCK_CODES = 4
# Carries into the trim bits behind the local drivers (4 to 7) are read on both sides where the trip codes straddle one
CARRY_BIT = 4
# The duty search compares I and Ib each with an inverting stage on its own pin, then Q with I and Qb with Ib at
# their applied codes.
DUTY_REFERENCES = {"i": None, "ib": None, "q": "i", "qb": "ib"}
# Hold times at tt, scaled by rscale * cscale because the restoring stages' RC sets the settling. The duty
# at the pins is within 0.02 % of its final value 4.5 ns after start-up at tt, a duty code step settles with a
# time constant of about 0.8 ns through the restoring stage's feedback, and a phase code step in 0.5 ns.
FIRST_HOLD = 6.0e-9
SECOND_HOLD = 4.0e-9
THIRD_HOLD = 2.0e-9
CURVE_HOLD = 3.0e-9
VERIFY_HOLD = 5.0e-9
WINDOW_PERIODS = 4
# Every trip lies within 15 mV at every corner and wire load in the CI run on a clean clone of commit ad35f2c,
# so the search covers +/-24 mV in 256 cells, the 0.1875 mV cell of nine decisions over +/-48 mV. The trip in
# the second order lay within a cell of the first one's negative in all of that run's 48 seeds and corners.
COMPARATOR_SPAN = 24e-3
COMPARATOR_CELLS = 128
COMPARATOR_CELL = COMPARATOR_SPAN / COMPARATOR_CELLS
COMPARATOR_WALK = 2
PINS = ("clk_i", "clk_q", "clk_ib", "clk_qb")
PINS_BY_OUTPUT = ("clk_i", "clk_ib", "clk_q", "clk_qb")
# The inverting stages on I and Ib, as the oscillator deck writes them
SENSED_NODES = {"inverted_i": "i", "inverted_ib": "ib"}
RING_STOP, RING_WINDOW = 4e-9, 1.2e-9
RING_LOADS = {"xr0": "xbufi.xrestore", "xr2": "xbufq.xrestore", "xr4": "xbufib.xrestore", "xr6": "xbufqb.xrestore"}


# INTEGRATOR

def trip_code(decide, bits=8):
    """The integrator's search in one comparator order, as the logic does it for the phase and for each duty:
    bits from the MSB, each kept when the decision at the trial code is 0 (Q not late, or the output's duty not
    long), then one more decision at the end code. Returns the trip code and whether the order is out of range."""
    top = (1 << bits) - 1
    result = 0
    for bit in range(bits - 1, -1, -1):
        trial = result | (1 << bit)
        if not decide(trial):
            result = trial
    out = (result == top and not decide(top)) or (result == 0 and decide(0))
    return result, out


def applied_code(first, second):
    return (first + second + 1) >> 1


def calibrate(detector, slope, trips):
    """Trip codes in both orders and the code applied, for a detector whose output (V) is detector at code
    128 and moves by slope a code, and a comparator whose decision d (Q late) turns to 1 above trips[order]
    (V) of detector output."""
    if not all(np.isfinite(value) for value in (detector, slope)):
        raise MeasureError("a calibration input is missing or not a finite number")
    return phase_search(lambda trial: detector + slope * (trial - UNTRIMMED), trips)


def phase_search(level_at, trips):
    """calibrate on any detector curve: level_at(code) is the detector output (V) at that phase code."""
    if len(trips) != 2 or not all(np.isfinite(trip) for trip in trips):
        raise MeasureError("a calibration input is missing or not a finite number")
    codes, outs = [], []
    for trip in trips:
        code, out = trip_code(lambda trial: level_at(trial) > trip)
        codes.append(code)
        outs.append(out)
    return {"trip0": codes[0], "trip1": codes[1], "code": applied_code(*codes), "out_of_range": any(outs)}


def straddled_carries(result, bit=CARRY_BIT):
    """Both codes of every carry into the given bit or above that lies at or between a search's two trip codes."""
    low, high = sorted((result["trip0"], result["trip1"]))
    return [code + side for code in range(low, min(high, 254) + 1) if (code + 1) % (1 << bit) == 0 for side in (0, 1)]


def phase_curve(readings, slope):
    """The detector output at any phase code from {code: output} read at the pins: a code read gives its reading, a
    code between two codes read lies on the straight line between them, and a code beyond them on the line of the
    given slope through the nearest. A carry read on both sides keeps its own step."""
    codes = sorted(readings)
    values = [readings[code] for code in codes]
    if not codes or not all(np.isfinite([*values, slope])):
        raise MeasureError("no detector reading, or one that is not a finite number")

    def level_at(code):
        if code <= codes[0]:
            return values[0] + slope * (code - codes[0])
        if code >= codes[-1]:
            return values[-1] + slope * (code - codes[-1])
        return float(np.interp(code, codes, values))
    return level_at



# TRACKING IN LOCK
# The logic's rule: with Q held, the threshold DAC is searched in both comparator orders, and the applied code
# moves by one when the two trip codes' sum leaves the dead zone about its balance.

def tracking_round(level, shift, trips, code):
    """One round at phase code `code`, whose detector puts level (V) on the comparator before the DAC's shift[c].
    Returns the code the round leaves and why it could not move (None, "dac_range" or "trim_end")."""
    if len(shift) != 1 << THR_BITS or len(trips) != 2:
        raise MeasureError("the threshold DAC needs one shift a code and the comparator one trip an order")
    found = []
    for trip in trips:
        result, out = trip_code(lambda trial: level + shift[trial] > trip, THR_BITS)
        if out:
            return code, "dac_range"
        found.append(result)
    error = sum(found) - THR_BALANCE
    move = -1 if error <= -THR_DEAD else 1 if error >= THR_DEAD else 0
    if not 0 <= code + move <= 255:
        return code, "trim_end"
    return code + move, None


def lock_codes(level_at, shift, trips, start, limit):
    """The phase codes that the pins visit in lock from the calibrated code, round after round until a code comes
    again. level_at(code) is the detector's part of the comparator input there. Returns the codes in the order
    visited and the reason the last round could not move, if any."""
    codes, code = [start], start
    while True:
        following, reason = tracking_round(level_at(code), shift, trips, code)
        if reason or following == code or following in codes:
            return codes, reason
        if len(codes) == limit:
            raise MeasureError(f"tracking left the calibrated code {start} by more than {limit - 1} codes")
        codes.append(following)
        code = following

def sense_share(library):
    """The inverting stage's share of its comparison input: its filter's first node sits between the stage's output
    through Rinv1 and the supply through Roff, read from duty_sense in the netlist."""
    match = re.search(r"(?ims)^\.subckt\s+duty_sense\b(.*?)^\.ends", library)
    if not match:
        raise MeasureError("the netlist holds no duty_sense")
    values = {}
    for name in ("Rinv1", "Roff"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{?([0-9.e+-]+)(k?)\*rscale\}}?\s*$", match[1])
        if not found:
            raise MeasureError(f"duty_sense has no {name} of the form value*rscale")
        values[name] = float(found[1]) * (1e3 if found[2] else 1.0)
    return values["Roff"] / (values["Rinv1"] + values["Roff"])


def duty_calibrate(levels, slopes, trips, references):
    """Duty codes that the logic's search finds in both orders. levels[name] is the mean of that output's pin
    (V) at code 16 and slopes[name] its change a code; the comparator's positive input is the output's filtered
    mean. Its negative input is, for I and Ib, the filtered output of the inverting stage on the same pin, whose
    level at code 16 and change a code are references[name], and for Q and Qb the reference output's mean at
    its applied code."""
    sensed = [value for name in DUTY_OUTPUTS if DUTY_REFERENCES[name] is None for value in references.get(name, ())]
    values = [*levels.values(), *slopes.values(), *trips, *sensed]
    own = [name for name in DUTY_OUTPUTS if DUTY_REFERENCES[name] is None]
    if (set(levels) != set(DUTY_OUTPUTS) or set(slopes) != set(DUTY_OUTPUTS) or len(trips) != 2
            or any(len(references.get(name, ())) != 2 for name in own)):
        raise MeasureError("a duty level, slope, sensed reference or comparator trip is missing")
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a duty calibration input is not a finite number")
    results = {}
    for name in DUTY_OUTPUTS:
        output = DUTY_REFERENCES[name]
        if output is None:
            level, slope = references[name]
            other = lambda trial, level=level, slope=slope: level + slope * (trial - DUTY_CENTRE)
        else:
            fixed = levels[output] + slopes[output] * (results[output]["code"] - DUTY_CENTRE)
            other = lambda trial, fixed=fixed: fixed
        codes, outs = [], []
        for trip in trips:
            code, out = trip_code(
                lambda trial: levels[name] + slopes[name] * (trial - DUTY_CENTRE) - other(trial) > trip, DUTY_BITS)
            codes.append(code)
            outs.append(out)
        code = applied_code(*codes)
        results[name] = {"trip0": codes[0], "trip1": codes[1], "code": code, "out_of_range": any(outs),
                         "input": other(code)}
    return results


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
    """Sources for (start, phase code, {output: duty code}) steps."""
    phase = [(start, code) for start, code, _ in sequence]
    duty = [(start, codes) for start, _, codes in sequence]
    return "\n".join(code_sources(phase, vdd) + duty_sources(duty, vdd)) + "\n"


def oscillator(run, seed, point, sequence, stop, tag):
    """The tail, ring, buffers and detector at the seed's draw, trim codes as given: the pins and the XOR outputs."""
    log, devices = seeded_log(run, "mismatch_osc", seed, {"band": point["band"], "vcontrol": point["vcontrol"],
                                                          "tstop": stop, "gate0": point["gate0"]}, tag=tag,
                              extra={"trim.spice": trim_lines(sequence, run.vdd)})
    error = deck_value(log, "gate_start") - point["gate"]
    if abs(error) > 1e-3:
        raise MeasureError(f"{seed}: the I0 gate starts {error * 1e3:.2f} mV from its operating point")
    output = run.folder / "mismatch_osc.txt"
    time, waves = measure.read_wrdata(output, list(PINS) + ["x", "xb"] + list(SENSED_NODES))
    output.rename(run.folder / f"mismatch_osc_{seed}_{tag}.txt")
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{seed}: the oscillator run ended at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return time, waves, devices


def pin_means(time, waves, start, end):
    """Each pin's mean over whole periods (V), which its duty filter settles to."""
    return {name: span_mean(time, waves[pin], start, end) for name, pin in zip(DUTY_OUTPUTS, PINS_BY_OUTPUT)}


def sensed_means(time, waves, start, end, share, vdd):
    """The DC level of each inverting stage's comparison input (V), from the stage's mean output over whole
    periods and its filter's pull to the supply."""
    return {name: share * span_mean(time, waves[node], start, end) + (1 - share) * vdd
            for node, name in SENSED_NODES.items()}


def at_code(time, waves, stop, vdd, share):
    start, end, inside, pins = window(time, waves, stop, vdd)
    return {"period": (end - start) / WINDOW_PERIODS, "errors": edge_errors(inside, pins, vdd),
            "duty": duties(inside, pins, vdd), "detector": detector_mean(time, waves, start, end),
            "means": pin_means(time, waves, start, end), "sensed": sensed_means(time, waves, start, end, share, vdd)}


def every(code):
    return dict.fromkeys(DUTY_OUTPUTS, code)


def first_run(run, seed, point, share):
    """Skew, duty, pin means and detector output at phase code 128 and duty code 16, then with every duty code
    at 24, then with the phase code at 160 as well."""
    holds = [run.hold(FIRST_HOLD), run.hold(SECOND_HOLD), run.hold(THIRD_HOLD)]
    ends = np.cumsum(holds)
    sequence = [(0.0, UNTRIMMED, every(DUTY_CENTRE)), (ends[0], UNTRIMMED, every(DUTY_SECOND)),
                (ends[1], SECOND_CODE, every(DUTY_SECOND))]
    time, waves, devices = oscillator(run, seed, point, sequence, ends[2], "first")
    first, second, third = (at_code(time, waves, end, run.vdd, share) for end in ends)
    skews = skew_of(first["errors"]), skew_of(second["errors"]), skew_of(third["errors"])
    if skews[2] == skews[1]:
        raise MeasureError(f"{seed}: the trim does not move Q")
    steps = {name: (second["means"][name] - first["means"][name]) / (DUTY_SECOND - DUTY_CENTRE) for name in DUTY_OUTPUTS}
    if not all(step > 0 for step in steps.values()):
        raise MeasureError(f"{seed}: a duty code does not lengthen its output")
    pulls = {name: (third["means"][name] - second["means"][name]) / (SECOND_CODE - UNTRIMMED) for name in DUTY_OUTPUTS}
    sensed_steps = {name: (second["sensed"][name] - first["sensed"][name]) / (DUTY_SECOND - DUTY_CENTRE)
                    for name in first["sensed"]}
    sensed_pulls = {name: (third["sensed"][name] - second["sensed"][name]) / (SECOND_CODE - UNTRIMMED)
                    for name in first["sensed"]}
    if not all(step < 0 for step in sensed_steps.values()):
        raise MeasureError(f"{seed}: a duty code does not lower its inverting stage's mean")
    return {"period": first["period"], "errors": first["errors"], "duty": first["duty"], "skew": skews[0],
            "step": (skews[2] - skews[1]) / (SECOND_CODE - UNTRIMMED), "detector": first["detector"],
            "detector_step": (third["detector"] - second["detector"]) / (SECOND_CODE - UNTRIMMED),
            "detector_duty_step": (second["detector"] - first["detector"]) / (DUTY_SECOND - DUTY_CENTRE),
            "detector_gain": (third["detector"] - second["detector"]) / (skews[2] - skews[1]),
            "means": first["means"], "mean_steps": steps, "phase_pulls": pulls,
            "sensed": first["sensed"], "sensed_steps": sensed_steps, "sensed_pulls": sensed_pulls,
            "skew_duty_step": (skews[1] - skews[0]) / (DUTY_SECOND - DUTY_CENTRE),
            "duty_steps": {name: (second["duty"][pin] - first["duty"][pin]) / (DUTY_SECOND - DUTY_CENTRE)
                           for name, pin in zip(DUTY_OUTPUTS, PINS_BY_OUTPUT)},
            "devices": len(devices)}


def threshold(run, seed):
    """The threshold DAC with the seed's draw: the detector's share of the comparator input and the shift at each
    code, from operating points of one ngspice run."""
    log, _ = seeded_log(run, thr.DECK, seed)
    return thr.transfer(log)


def comparator(run, seed):
    """Detector output (V) above which the decision d = cmp_out xor swap turns to 1 (Q late), in each order,
    by a search over single decisions in one ngspice run."""
    log, _ = seeded_log(run, "mismatch_comp", seed, {"cell": COMPARATOR_CELL, "cells": COMPARATOR_CELLS,
                                                     "walk": COMPARATOR_WALK})
    return comparator_trips(log, run.vdd, seed)


def trip_search(decide, guess=None, walk=COMPARATOR_WALK, bound=COMPARATOR_CELLS):
    """The comparator deck's search in one order, in whole cells of input: decide(step) is the decision (Q late)
    at step cells. Without a guess it halves the span each time. From a guess it steps one cell at a time the
    way the first decision points, up to walk steps, then halves what is left. Returns the cell (low, high)
    holding the trip."""
    low, high, direction = -bound, bound, None
    step, moves = (0, walk) if guess is None else (guess, 0)
    while True:
        late = decide(step)
        low, high = (low, step) if late else (step, high)
        if high - low <= 1:
            return low, high
        direction = late if direction is None else direction
        if moves < walk and late == direction:
            moves += 1
            step = high - 1 if late else low + 1
        else:
            moves = walk
            step = (low + high) // 2


def comparator_trips(log, vdd, seed=""):
    """The trips from the decisions that the comparator deck printed, each line 'decision order step input out'.
    The search is replayed here, and every decision must sit where the replay puts it."""
    printed = {0: [], 1: []}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "decision":
            continue
        try:
            order, step, given, out = int(words[1]), float(words[2]), float(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise MeasureError(f"{seed}: a garbled comparator decision: {line.strip()}") from None
        if len(words) != 5 or order not in printed or step != round(step):
            raise MeasureError(f"{seed}: a garbled comparator decision: {line.strip()}")
        printed[order].append((int(step), given, out))

    trips, guess = [], None
    for order in (0, 1):
        decisions = iter(printed[order])

        def decide(step):
            found = next(decisions, None)
            if found is None:
                raise MeasureError(f"{seed}: the comparator run stopped before its search in order {order} ended")
            shown, given, out = found
            if shown != step or abs(given - step * COMPARATOR_CELL) > 0.01 * COMPARATOR_CELL:
                raise MeasureError(f"{seed}: comparator decision in order {order} ran at {given * 1e3:.4f} mV "
                                   f"instead of {step * COMPARATOR_CELL * 1e3:.4f} mV")
            if 0.2 * vdd < out < 0.8 * vdd:
                raise MeasureError(f"{seed}: the comparator output sits at {out:.3f} V, between the rails")
            return (out > vdd / 2) != bool(order)

        low, high = trip_search(decide, guess)
        if next(decisions, None) is not None:
            raise MeasureError(f"{seed}: the comparator run made more decisions in order {order} than its search")
        if high == COMPARATOR_CELLS or low == -COMPARATOR_CELLS:
            raise MeasureError(f"{seed}: the comparator trips outside +/-{COMPARATOR_SPAN * 1e3:.0f} mV")
        trips.append((low + high) / 2 * COMPARATOR_CELL)
        guess = -low
    return trips


def detectors(readings):
    return {code: reading["detector"] for code, reading in readings.items()}


def with_carries(codes, result):
    """The codes, then both sides of each carry that the search's trip codes straddle, each once."""
    return list(codes) + [code for code in dict.fromkeys(straddled_carries(result)) if code not in codes]


def verify_codes(run, seed, point, codes, duty, share):
    """The pins at each phase code in turn, the duty codes held: the four edge errors, the four duties, the pin
    means and the sensed levels. The first code is held from the start, each further one as long as the first
    run's step of the phase code."""
    ends = np.cumsum([run.hold(VERIFY_HOLD)] + [run.hold(THIRD_HOLD)] * (len(codes) - 1))
    sequence = [(0.0 if index == 0 else ends[index - 1], code, duty) for index, code in enumerate(codes)]
    time, waves, _ = oscillator(run, seed, point, sequence, ends[-1], "verify")
    return {code: at_code(time, waves, end, run.vdd, share) for code, end in zip(codes, ends)}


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


def seed_start(run, seed, point):
    """The seed's ring frequency, its operating point, the first run, the comparator's trips and the inverting
    stages' share of their comparison inputs."""
    # The loop would hold the ring at 3.75 GHz, so the control voltage is moved by the seed's frequency error
    # over the ring's gain, once from the ring alone and once more from the first run.
    ring, gate = ring_frequency(run, seed, point)
    point = point | {"vcontrol": point["vcontrol"] + (TARGETS[12] - ring) / point["kvco"], "gate0": gate}
    share = sense_share((run.folder / "cells.spice").read_text())
    first = first_run(run, seed, point, share)
    trips = comparator(run, seed)
    return ring, point, first, trips, share, threshold(run, seed)


def comparator_input(dac, detector, code=THR_ZERO):
    """The comparator's input for a detector output (V, the XOR outputs' mean difference): the DAC's load takes its
    share of the detector, and its code adds its shift."""
    return dac["share"] * detector + dac["shift"][code]


def phase_then_duty(first, trips, detector, dac):
    """The logic's order: the phase search at duty code 16 on the detector, with the DAC at its zero, then the duty
    search of each output at the applied phase code, whose trim loads pull each pin's mean and each sensed level
    along the measured line. detector is the output read at code 128, on the line of the first run's step, or
    a curve of the phase code."""
    if callable(detector):
        result = phase_search(lambda trial: comparator_input(dac, detector(trial)), trips)
    else:
        result = calibrate(comparator_input(dac, detector), dac["share"] * first["detector_step"], trips)
    moved = result["code"] - UNTRIMMED
    levels = {name: first["means"][name] + first["phase_pulls"][name] * moved for name in DUTY_OUTPUTS}
    references = {name: (first["sensed"][name] + first["sensed_pulls"][name] * moved, first["sensed_steps"][name])
                  for name in first["sensed"]}
    return result, duty_calibrate(levels, first["mean_steps"], trips, references)


def seed_figures(run, seed, point):
    """Every figure of one seed, the untrimmed duties and the calibrated duties. A seed whose duty or phase search
    ends out of range has no error after trim."""
    ring, point, first, trips, share, dac = seed_start(run, seed, point)
    result, duty = phase_then_duty(first, trips, first["detector"], dac)
    duty_codes = {name: duty[name]["code"] for name in DUTY_OUTPUTS}
    gain = first["detector_gain"]
    figures = {"ring_ghz": ring / 1e9, "vcontrol": point["vcontrol"], "frequency_ghz": 1e-9 / first["period"],
               "skew_deg": first["skew"], "trim_step_deg": first["step"], "qpd_gain_mv_per_deg": gain * 1e3,
               "qpd_offset_deg": first["detector"] / gain - first["skew"],
               "skew_duty_step_deg": first["skew_duty_step"],
               "comp_offset_deg": (trips[0] - trips[1]) / 2 / (dac["share"] * gain), "comp_trip0_mv": trips[0] * 1e3,
               "comp_trip1_mv": trips[1] * 1e3, "thr_share": dac["share"], "thr_zero_mv": dac["shift"][THR_ZERO] * 1e3,
               "thr_step_mv": (dac["shift"][-1] - dac["shift"][0]) / ((1 << THR_BITS) - 1) * 1e3,
               "trip0": result["trip0"], "trip1": result["trip1"],
               "code": result["code"], "devices": first["devices"]}
    figures |= {f"untrimmed_{name}_deg": value for name, value in first["errors"].items()}
    figures |= {f"duty_{name}_pct": value for name, value in first["duty"].items()}
    # The duty codes that the applied phase code's trim loads are worth on each output, which a duty search
    # before the phase search would have left on the pins
    figures |= {f"phase_pull_{name}_codes": first["phase_pulls"][name] / first["mean_steps"][name]
                * (result["code"] - UNTRIMMED) for name in DUTY_OUTPUTS}

    def search_figures(result, duty):
        for name in DUTY_OUTPUTS:
            figures.update({f"duty_step_{name}_pct": first["duty_steps"][name],
                            f"duty_trip0_{name}": duty[name]["trip0"], f"duty_trip1_{name}": duty[name]["trip1"],
                            f"duty_code_{name}": duty[name]["code"]})
        failed = result["out_of_range"] or any(duty[name]["out_of_range"] for name in DUTY_OUTPUTS)
        figures["cal_fail"] = int(failed)
        if failed:
            figures["iq_error_deg"] = float("nan")
        return failed

    if search_figures(result, duty):
        return figures, list(first["duty"].values()), []

    corrected = point | {"vcontrol": point["vcontrol"] + (TARGETS[12] - 1 / first["period"]) / point["kvco"]}

    # Each reading at the pins takes with it the codes that tracking would visit from there on the detector's
    # line, one short step of the phase code each, so that most seeds need no run of their own for them.
    def line(detector, code):
        return lambda trial: dac["share"] * (detector + first["detector_step"] * (trial - code))

    def along(curve, offset=0.0):
        return lambda trial: dac["share"] * (curve(trial) + offset)

    def predicted(level_at, start):
        try:
            return lock_codes(level_at, dac["shift"], trips, start, LOCK_CODES)[0]
        except MeasureError:
            return [start]

    duty_shift = np.mean([code - DUTY_CENTRE for code in duty_codes.values()])
    guess = line(first["detector"] + first["detector_duty_step"] * duty_shift, UNTRIMMED)
    readings = verify_codes(run, seed, corrected, with_carries(predicted(guess, result["code"]), result), duty_codes,
                            share)
    checked = readings[result["code"]]
    # The lines through codes 128 and 160 and through duty codes 16 and 24 can miss a balance by a code or more,
    # because the trim's and the duty's binary weights are not exact. Each search's result is set by its decisions
    # next to the trip, so both are taken again from the detector and the pin means read at the applied codes,
    # with the measured slopes: the detector's curve through every code read (both sides of a straddled carry
    # among them) less the duty codes' pull on it, since the phase search runs at duty code 16, and each pin's
    # mean less its own duty code's and the phase code's moves.
    shift = np.mean([code - DUTY_CENTRE for code in duty_codes.values()])
    curve = phase_curve(detectors(readings), first["detector_step"])
    moved = result["code"] - UNTRIMMED
    means = {name: checked["means"][name] - first["mean_steps"][name] * (duty_codes[name] - DUTY_CENTRE)
             - first["phase_pulls"][name] * moved for name in DUTY_OUTPUTS}
    sensed = {name: checked["sensed"][name] - first["sensed_steps"][name] * (duty_codes[name] - DUTY_CENTRE)
              - first["sensed_pulls"][name] * moved for name in first["sensed"]}
    again, duty = phase_then_duty(first | {"means": means, "sensed": sensed}, trips,
                                  lambda code: curve(code) - first["detector_duty_step"] * shift, dac)
    figures["model_code"] = result["code"]
    figures["code"] = again["code"]
    figures["trip0"], figures["trip1"] = again["trip0"], again["trip1"]
    if search_figures(again, duty):
        return figures, list(first["duty"].values()), []
    new_codes = {name: duty[name]["code"] for name in DUTY_OUTPUTS}
    if new_codes != duty_codes:
        moved = np.mean([code - DUTY_CENTRE for code in new_codes.values()]) - duty_shift
        guess = along(curve, first["detector_duty_step"] * moved)
        duty_codes = new_codes
        readings = verify_codes(run, seed, corrected, with_carries(predicted(guess, again["code"]), again), duty_codes,
                                share)
    else:
        # Codes already read at these duty codes are not run again
        unread = [code for code in with_carries(predicted(along(curve), again["code"]), again) if code not in readings]
        if unread:
            readings |= verify_codes(run, seed, corrected, unread, duty_codes, share)
    checked = readings[again["code"]]
    shift = np.mean([code - DUTY_CENTRE for code in duty_codes.values()])
    at_phase = checked["detector"] - first["detector_duty_step"] * shift
    # The phase search once more on the curve of every code now read: the applied code if nothing moved it
    final = phase_curve(detectors(readings), first["detector_step"])
    figures["curve_code"] = phase_search(lambda trial: comparator_input(
        dac, final(trial) - first["detector_duty_step"] * shift), trips)["code"]
    figures["carries"] = len(straddled_carries(again)) // 2
    figures["trimmed_frequency_ghz"] = 1e-9 / checked["period"]
    figures["trimmed_detector_mv"] = checked["detector"] * 1e3
    middle = (trips[0] + trips[1]) / 2
    figures["trimmed_detector_deg"] = (comparator_input(dac, checked["detector"]) - middle) / (dac["share"] * gain)
    # How far the phase search's own decisions at the applied code, made at duty code 16, lie from the trip, in
    # codes: within one code, the applied code is the one the logic finds on these transistors.
    figures["trimmed_detector_codes"] = ((comparator_input(dac, at_phase) - middle)
                                         / (dac["share"] * first["detector_step"]))
    # The duty search runs at the applied phase code, so this reading at the applied codes is where its own
    # decisions at the applied duty codes fall.
    for name in DUTY_OUTPUTS:
        output = DUTY_REFERENCES[name]
        other = checked["sensed"][name] if output is None else checked["means"][output]
        slope = first["mean_steps"][name] - (first["sensed_steps"][name] if output is None else 0.0)
        figures[f"duty_offset_codes_{name}"] = (checked["means"][name] - other - (trips[0] + trips[1]) / 2) / slope
    figures |= {f"trimmed_{name}_deg": value for name, value in checked["errors"].items()}
    figures |= {f"trimmed_duty_{name}_pct": value for name, value in checked["duty"].items()}
    figures |= {f"trimmed_mean_{name}_pct": 100 * value / run.vdd for name, value in checked["means"].items()}
    figures["iq_error_deg"] = abs(worst_error(checked["errors"]))

    # Tracking in lock starts from the calibrated codes, and runs again on the readings until every code on its
    # path has been read at the pins.
    try:
        while True:
            codes, stop = lock_codes(along(phase_curve(detectors(readings), first["detector_step"])), dac["shift"],
                                     trips, again["code"], LOCK_CODES)
            unread = [code for code in codes if code not in readings]
            if not unread:
                break
            readings |= verify_codes(run, seed, corrected, unread, duty_codes, share)
    except MeasureError as error:
        raise MeasureError(f"{seed}: {error}") from None
    figures["lock_codes"] = len(codes)
    figures["lock_code_low"], figures["lock_code_high"] = min(codes), max(codes)
    figures["tracking_blind"] = int(stop == "dac_range")
    figures["tracking_at_end"] = int(stop == "trim_end")
    figures["iq_error_lock_deg"] = (float("nan") if stop == "dac_range" else
                                    max(abs(worst_error(readings[code]["errors"])) for code in codes))
    figures |= {f"lock_{name}_deg": max((readings[code]["errors"][name] for code in codes), key=abs)
                for name in checked["errors"]}
    calibrated = [value for code in codes for value in readings[code]["duty"].values()]
    return figures, list(first["duty"].values()), calibrated


def duty_curve(run, seed):
    """A check of the bench's duty codes on one seed: every duty code held in turn on all four outputs at phase
    code 128, and the logic's search run on that measured curve, against the codes from the two-code line."""
    _, point, first, trips, share, _ = seed_start(run, seed, operating_point(run))
    start, hold = run.hold(FIRST_HOLD), run.hold(CURVE_HOLD)
    codes = range(1 << DUTY_BITS)
    sequence = [(0.0, UNTRIMMED, every(0))] + [(start + hold * (code - 1), UNTRIMMED, every(code)) for code in codes[1:]]
    stop = start + hold * (len(codes) - 1)
    time, waves, _ = oscillator(run, seed, point, sequence, stop, "curve")
    readings = [at_code(time, waves, end, run.vdd, share) for end in [start + hold * k for k in range(len(codes))]]
    means = [reading["means"] for reading in readings]
    sensed = [reading["sensed"] for reading in readings]

    # The curve is held at phase code 128, so the line's codes are taken there too
    line = duty_calibrate(first["means"], first["mean_steps"], trips,
                          {name: (first["sensed"][name], first["sensed_steps"][name]) for name in first["sensed"]})
    figures = {}
    found = {}
    for name in DUTY_OUTPUTS:
        output = DUTY_REFERENCES[name]
        if output is None:
            other = lambda trial, name=name: sensed[trial][name]
        else:
            other = lambda trial, output=output: means[found[output]][output]
        results = [trip_code(lambda trial: means[trial][name] - other(trial) > trip, DUTY_BITS)[0] for trip in trips]
        found[name] = applied_code(*results)
        figures |= {f"curve_code_{name}": found[name], f"line_code_{name}": line[name]["code"],
                    f"curve_step_min_{name}_pct": 100 * min(np.diff([m[name] for m in means])) / run.vdd,
                    f"curve_step_max_{name}_pct": 100 * max(np.diff([m[name] for m in means])) / run.vdd}
    figures["largest_difference_codes"] = max(abs(figures[f"curve_code_{name}"] - figures[f"line_code_{name}"])
                                              for name in DUTY_OUTPUTS)
    return figures


def mismatch(run, seeds=SEEDS):
    ratios = threshold_check(run)
    point = operating_point(run)
    figures = {"sigma_one_fin_mv": SIGMA_ONE_FIN * 1e3, "offset_current_ratio_n": ratios["n"],
               "offset_current_ratio_p": ratios["p"], "band": point["band"], "vcontrol": point["vcontrol"]}
    errors, untrimmed, trimmed, steps, code_errors, failed = [], [], [], [], [], 0
    skew_steps, pulls, locked, spans = [], [], [], []
    for seed in seeds:
        own, seen, calibrated = seed_figures(run, seed, point)
        figures |= {f"{seed}_{name}": value for name, value in own.items()}
        errors.append(own["iq_error_deg"])
        untrimmed += seen
        trimmed += calibrated
        steps += [own[f"duty_step_{name}_pct"] for name in DUTY_OUTPUTS]
        code_errors += [own[key] for key in own if key == "trimmed_detector_codes"]
        skew_steps.append(own["skew_duty_step_deg"])
        pulls += [own[f"phase_pull_{name}_codes"] for name in DUTY_OUTPUTS]
        failed += own["cal_fail"]
        if not own["cal_fail"]:
            locked.append(own["iq_error_lock_deg"])
            spans.append(own["lock_codes"])
    # A seed out of the trim's reach has no error after trim, so the worst is not a number and the row fails.
    figures["iq_error_deg"] = float("nan") if failed else max(errors)
    # The worst edge over every code that tracking leaves on the pins in lock
    figures["iq_error_lock_deg"] = float("nan") if failed or not all(np.isfinite(locked)) else max(locked)
    figures["lock_codes_max"] = max(spans) if spans else float("nan")
    figures["seeds_out_of_range"] = failed
    figures["duty_pct"] = farthest(untrimmed)
    figures["duty_min_pct"] = min(untrimmed)
    figures["duty_max_pct"] = max(untrimmed)
    figures["duty_trimmed_pct"] = farthest(trimmed) if not failed else float("nan")
    figures["duty_step_max_pct"] = max(steps)
    figures["duty_step_min_pct"] = min(steps)
    figures["code_error_max"] = max(code_errors, key=abs) if code_errors else float("nan")
    figures["skew_duty_step_max_deg"] = max(skew_steps, key=abs)
    figures["phase_pull_max_codes"] = max(pulls, key=abs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.mismatch")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--seeds", nargs="+", choices=list(SEEDS), default=list(SEEDS), help="a subset, while designing")
    parser.add_argument("--duty-curve", choices=list(SEEDS), help="check the duty codes on one seed's measured curve")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, "mismatch"), args.corner)
    try:
        figures = duty_curve(run, args.duty_curve) if args.duty_curve else mismatch(run, args.seeds)
    except (SimulationError, MeasureError, MismatchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures, run.seconds)
    return 0

if __name__ == "__main__":
    sys.exit(main())
