import argparse
import os
import re
import sys

import numpy as np

from . import measure, spice
from .measure import MeasureError
from .mismatch import SEEDS, operating_point
from .params import FREF
from .run import BENCHES, DUTY_OUTPUTS, Run, code_sources, deck_value, duty_sources, gate_start, prepared, report
from .seeds import MismatchError, personalize
from .spice import SimulationError
from .trim import settling, span_mean

DECK = "duty_sense"
RING = spice.ROOT / "spice" / "ring.spice"
PINS = {"i": "clk_i", "ib": "clk_ib", "q": "clk_q", "qb": "clk_qb"}
# I and Ib are compared with the inverting stage that each drives, Q and Qb with I and Ib. The searched output
# is on the comparator's positive input, so its side of the difference rises with its duty.
INVERTED = {"i": "xmux.xsensei.inverted", "ib": "xmux.xsenseib.inverted"}
REFERENCES = {"q": "i", "qb": "ib"}
VECTORS = ["clk_i", "clk_ib", "clk_q", "clk_qb", INVERTED["i"], INVERTED["ib"], "inp", "inn"]

PHASE_CODE = 128
LOW_CODE, HIGH_CODE = 10, 22
# Holds at tt, lengthened by rscale * cscale where that is above 1. A duty code settles in the restoring stage
# with a time constant of about 0.8 ns, and each read pairs a pin's crossing duty with the means over the same
# whole periods. The ring and the restoring stages start in the first hold, which is never shortened.
HOLD = 6.0e-9
WINDOW_PERIODS = 12
# Settling: the averaging starts at mid-supply and the ring's start-up moves it by about 40 mV, which decays on
# the slowest pole, 6.6 ns at ss in a development run. The hold before the step leaves about 0.1 mV of it there,
# a seventh of a quarter code.
SETTLE_BEFORE = 32e-9
SETTLE_AFTER = 40e-9
STEPS = {"duty": {"sense": "sense1", "codes": 16}, "phase": {"sense": "sense0", "codes": 64}}


# NETLIST

def _resistance(body, name):
    found = re.search(rf"(?im)^{name}\s+(\S+)\s+(\S+)\s+\{{?([0-9.]+(?:[eE][-+]?\d+)?)(k?)\*rscale\}}?\s*$", body)
    if not found:
        raise MeasureError(f"duty_sense has no {name} of the form value*rscale")
    return found[1].lower(), found[2].lower(), float(found[3]) * (1e3 if found[4] else 1.0)


def offset_share(library):
    """The share of the supply that the inverted side's averaging is raised by, per share of the supply left above
    that side's mean: Rinv1 / (Rinv1 + Roff), read from duty_sense in the netlist. The stage's own output
    resistance, a few hundred ohms in series with Rinv1, is left out."""
    match = re.search(r"(?ims)^\.subckt\s+duty_sense\b(.*?)^\.ends", library)
    if not match:
        raise MeasureError("the netlist holds no duty_sense")
    first = _resistance(match[1], "Rinv1")
    pull = _resistance(match[1], "Roff")
    if "vdd" not in pull[:2] or first[1] not in pull[:2]:
        raise MeasureError("Roff does not join vdd to the node after Rinv1")
    return first[2] / (first[2] + pull[2])


# MEASUREMENTS

def window(time, waves, stop, vdd, periods=WINDOW_PERIODS):
    """Each pin's crossing duty (share of a period) over its last whole periods before stop, with the mean of every
    node (share of the supply) over the same periods."""
    missing = [node for node in [*PINS.values(), *INVERTED.values()] if node not in waves]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    result = {}
    for name, pin in PINS.items():
        rises = measure.edges(time, waves[pin], vdd / 2, "rise")
        rises = rises[rises < stop]
        if len(rises) < periods + 1:
            raise MeasureError(f"too few {pin} periods before {stop * 1e9:.2f} ns")
        start, end = rises[-periods - 1], rises[-1]
        margin = 0.1 * (end - start) / periods
        inside = (time > start - margin) & (time < end + margin)
        duty = measure.duty(time[inside], waves[pin][inside], vdd / 2).percent / 100
        means = {node: span_mean(time, values, start, end) / vdd for node, values in waves.items()}
        result[name] = {"duty": duty, "means": means}
    return result


def difference(read, name, share):
    """What the comparator of that output sees at the settled averaging, as a share of the supply."""
    means = read[name]["means"]
    positive = means[PINS[name]]
    if name in INVERTED:
        negative = (1 - share) * means[INVERTED[name]] + share
    else:
        negative = means[PINS[REFERENCES[name]]]
    return positive - negative


def line_balance(points):
    """The duty at which a difference that rises with it crosses zero, from (duty, difference) points."""
    values = np.asarray(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise MeasureError("the balance needs finite (duty, difference) points")
    if np.ptp(values[:, 0]) < 1e-3:
        raise MeasureError("the points hold no two duties 0.1 % apart")
    slope, offset = np.polyfit(values[:, 0], values[:, 1], 1)
    if slope <= 0:
        raise MeasureError("the difference falls as the searched output's duty rises: the comparison is swapped")
    return -offset / slope, slope


def plane_balance(points, other):
    """The duty at which a difference that rises with it and falls with a reference output's duty crosses zero,
    with the reference at the duty other, from (duty, reference duty, difference) points."""
    values = np.asarray(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 3 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("the balance needs at least three finite (duty, reference duty, difference) points")
    basis = np.column_stack([np.ones(len(values)), values[:, 0], values[:, 1]])
    if np.linalg.matrix_rank(basis, tol=1e-4) < 3:
        raise MeasureError("the points do not move the two duties apart")
    offset, slope, reference = np.linalg.lstsq(basis, values[:, 2], rcond=None)[0]
    if slope <= 0 or reference >= 0:
        raise MeasureError("the difference does not rise with the searched output and fall with its reference")
    return -(offset + reference * other) / slope, slope


def balances(reads, share):
    """Every output's crossing duty at balance, Q and Qb with I and Ib at theirs, from the reads of the holds."""
    figures = {}
    for name in DUTY_OUTPUTS:
        if name in INVERTED:
            duty, gain = line_balance([(read[name]["duty"], difference(read, name, share)) for read in reads])
        else:
            reference = REFERENCES[name]
            duty, gain = plane_balance([(read[name]["duty"], read[reference]["duty"], difference(read, name, share))
                                        for read in reads], figures[f"{reference}_balance_pct"] / 100)
            figures[f"{name}_against_{reference}_pct"] = 100 * duty - figures[f"{reference}_balance_pct"]
        figures[f"{name}_balance_pct"] = 100 * duty
        figures[f"{name}_error_pct"] = 100 * (duty - 0.5)
        figures[f"{name}_gain"] = gain
        # How far the pin's mean sits from its crossing duty, the term that the comparison must not read
        figures[f"{name}_shape_pct"] = 100 * (reads[-1][name]["means"][PINS[name]] - reads[-1][name]["duty"])
    figures["error_max_pct"] = max((figures[f"{name}_error_pct"] for name in DUTY_OUTPUTS), key=abs)
    return figures


# RUNS

def sequence(low=LOW_CODE, high=HIGH_CODE):
    """(duration at tt, phase code, duty codes) of the holds: every output low, every output high, then Q and Qb
    back low with I and Ib high."""
    return [(HOLD, PHASE_CODE, dict.fromkeys(DUTY_OUTPUTS, low)),
            (HOLD, PHASE_CODE, dict.fromkeys(DUTY_OUTPUTS, high)),
            (HOLD, PHASE_CODE, {"i": high, "ib": high, "q": low, "qb": low})]


def trim_lines(steps, vdd):
    phase = [(start, code) for start, code, _, _ in steps]
    duty = [(start, codes) for start, _, codes, _ in steps]
    return "\n".join(code_sources(phase, vdd) + duty_sources(duty, vdd)) + "\n"


def simulate(run, seed, params):
    """One run of the deck, with the cells as drawn or with the seed's draws on every device."""
    library = (run.folder / "cells.spice").read_text() + "\n" + RING.read_text()
    if seed is None:
        (run.folder / "sense_cells.spice").write_text(library)
        return run.simulate(DECK, params)
    deck, cells, _ = personalize((BENCHES / f"{DECK}.sp").read_text(), library, SEEDS[seed])
    stem = f"{DECK}_{seed}"
    (run.folder / f"{stem}_cells.spice").write_text(cells)
    path = run.folder / f"{stem}.sp"
    path.write_text(deck.replace("sense_cells.spice", f"{stem}_cells.spice"))
    return run.simulate(DECK, params, deck=path)


def oscillator(run, point, steps, seed=None, sense=None):
    """The deck through the holds given as (start, phase code, duty codes, length), with the I0 gate started at
    its operating point: the times and waveforms."""
    (run.folder / "trim.spice").write_text(trim_lines(steps, run.vdd))
    params = {"band": point["band"], "vcontrol": point["vcontrol"]} | ({sense: 1} if sense else {})
    name = f"{DECK} {seed or 'as drawn'}"
    gate = gate_start(lambda start: deck_value(simulate(run, seed, params | {"tstop": 1e-9, "gate0": start}),
                                               "gate_start"), point["gate"], name)
    stop = steps[-1][0] + steps[-1][3]
    log = simulate(run, seed, params | {"tstop": stop, "gate0": gate})
    if abs(deck_value(log, "gate_start") - point["gate"]) > 1e-3:
        raise MeasureError(f"{name}: the I0 gate starts more than 1 mV from its operating point")
    output = run.folder / f"{DECK}.txt"
    time, waves = measure.read_wrdata(output, VECTORS)
    output.rename(run.folder / f"{DECK}_{seed or 'drawn'}_{sense or 'balance'}.txt")
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{name}: the run ended at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return time, waves


def timed(holds, scale):
    """(start, phase code, duty codes, length) from (length at tt, phase code, duty codes)."""
    steps, now = [], 0.0
    for length, phase, duty in holds:
        steps.append((now, phase, duty, length * scale))
        now += length * scale
    return steps


def balance(run, point, seed=None):
    steps = timed(sequence(), max(run.hold(1.0), 1.0))
    time, waves = oscillator(run, point, steps, seed)
    reads = [window(time, waves, start + length, run.vdd) for start, _, _, length in steps]
    share = offset_share((run.folder / "cells.spice").read_text())
    return balances(reads, share) | {"offset_share_pct": 100 * share}


def step_response(run, point, kind):
    """Settling of the comparator's inputs after the search's first step of its kind, in reference cycles."""
    chosen = STEPS[kind]
    middle = dict.fromkeys(DUTY_OUTPUTS, 16)
    if kind == "duty":
        holds = [(SETTLE_BEFORE, PHASE_CODE, middle), (SETTLE_AFTER, PHASE_CODE, middle | {"i": 16 - chosen["codes"]})]
    else:
        holds = [(SETTLE_BEFORE, PHASE_CODE, middle), (SETTLE_AFTER, PHASE_CODE + chosen["codes"], middle)]
    steps = timed(holds, run.hold(1.0))
    time, waves = oscillator(run, point, steps, sense=chosen["sense"])
    step, stop = steps[1][0], steps[1][0] + steps[1][3]
    rises = measure.edges(time, waves["clk_i"], run.vdd / 2, "rise")
    period = float(np.median(np.diff(rises[rises > step])))
    seconds, code, final, ripple = settling(time, waves["inp"] - waves["inn"], step, stop, period, chosen["codes"])
    return {f"{kind}_settling_ns": seconds * 1e9, f"{kind}_settling_cycles": seconds * FREF,
            f"{kind}_code_mv": code * 1e3, f"{kind}_final_mv": final * 1e3, f"{kind}_ripple_codes": ripple / code}


def seeded(run, point, seeds):
    figures, errors = {}, {name: [] for name in DUTY_OUTPUTS}
    for seed in seeds:
        own = balance(run, point, seed)
        figures |= {f"{seed}_{name}": value for name, value in own.items() if name != "offset_share_pct"}
        for name in DUTY_OUTPUTS:
            errors[name].append(own[f"{name}_error_pct"])
    for name, values in errors.items():
        figures |= {f"{name}_error_mean_pct": float(np.mean(values)), f"{name}_error_sigma_pct": float(np.std(values, ddof=1)),
                    f"{name}_error_min_pct": min(values), f"{name}_error_max_pct": max(values)}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.sense")
    parser.add_argument("measurement", choices=["balance", "settling"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--seeds", nargs="*", choices=list(SEEDS), help="the balance with each seed's draws instead")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, "sense"), args.corner)
    try:
        point = operating_point(run)
        if args.measurement == "settling":
            figures = step_response(run, point, "duty") | step_response(run, point, "phase")
        elif args.seeds is not None:
            figures = seeded(run, point, args.seeds or list(SEEDS))
        else:
            figures = balance(run, point)
    except (SimulationError, MeasureError, MismatchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures, run.seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
