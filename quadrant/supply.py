import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import measure, model, spice
from . import tail as tail_block
from .measure import MeasureError
from .params import TARGETS, CoreFigures, ParameterError
from .run import Run

AMPLITUDE = 5e-3
STEP = 10e-3                # V, each way from the nominal supply in the delay benches
RING_NODE_SETTLE = 3.5e-9   # the restoring stage's self-bias settles in about 3 ns
REFERENCE_STEP = 7e-9
FEEDBACK_STEP = 10e-9
BUFFER_STEP = 6e-9
RESETTLE = 0.3e-9           # after a supply step, before the first measured edge


def tones(low=1e6, high=200e6, per_decade=10):
    """Supply tones from low to high, every 10^(1/per_decade) step from low, ending on high itself."""
    count = int(np.floor(per_decade * np.log10(high / low) + 1e-9))
    grid = low * 10 ** (np.arange(count + 1) / per_decade)
    if high / grid[-1] > 1.02:
        return np.append(grid, high)
    grid[-1] = high
    return grid


def tone_name(frequency):
    return f"{frequency / 1e6:.3g}".replace(".", "p") + "mhz"


# TAIL

def interpolate_response(frequency, response, points):
    """A complex small-signal response at points inside its grid: log magnitude and unwrapped phase,
    each linear in log frequency."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise MeasureError("the response needs matching frequency and value arrays")
    if not (np.all(np.isfinite(response)) and np.all(np.abs(response) > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasureError("the response is garbled")
    if points.min() < frequency[0] * 0.999 or points.max() > frequency[-1] * 1.001:
        raise MeasureError("the tones lie outside the response's frequency grid")
    grid, where = np.log(frequency), np.log(points)
    magnitude = np.interp(where, grid, np.log(np.abs(response)))
    phase = np.interp(where, grid, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def rejection_db(current, admittance, vdd):
    """20 log10 of (dVDD/VDD) / (dI/I) for a tail current I and its supply admittance dI/dVDD."""
    admittance = np.abs(np.asarray(admittance, dtype=complex))
    if not (current > 0 and vdd > 0) or not np.all(np.isfinite(admittance)) or np.any(admittance <= 0):
        raise MeasureError("the tail current, supply and admittance must be positive")
    return 20 * np.log10(current / (vdd * admittance))


def current_gain(kvco, carrier, gm, current):
    """alpha = d ln f / d ln I, from the oscillator gain and the tail's Gm at the same control voltage."""
    if not all(np.isfinite(value) and value > 0 for value in (kvco, carrier, gm, current)):
        raise MeasureError("alpha needs a positive oscillator gain, carrier, Gm and tail current")
    return (kvco / carrier) / (gm / current)


# DELAY SENSITIVITIES

def paired_delay(causes, effects, start, stop, window):
    """Mean delay from each effect between start and stop back to the last cause ahead of it within the window."""
    causes, effects = np.asarray(causes, dtype=float), np.asarray(effects, dtype=float)
    if not (np.all(np.isfinite(causes)) and np.all(np.isfinite(effects))):
        raise MeasureError("edge times must be finite")
    delays = []
    for effect in effects[(effects > start) & (effects < stop)]:
        ahead = causes[causes < effect]
        if len(ahead) and effect - ahead[-1] < window:
            delays.append(effect - ahead[-1])
    if not delays:
        raise MeasureError(f"no edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns follows its cause")
    return float(np.mean(delays))


def step_sensitivity(causes, effects, step, spans, window, swing=2 * STEP):
    """Delay change per volt across a supply step of swing at step: spans holds (start, stop) before the step
    and after it, each measured from the step time."""
    if not swing > 0:
        raise MeasureError("the supply step must be positive")
    (low_start, low_stop), (high_start, high_stop) = spans
    low = paired_delay(causes, effects, step + low_start, step + low_stop, window)
    high = paired_delay(causes, effects, step + high_start, step + high_stop, window)
    return (high - low) / swing, (low + high) / 2


def rail_edges(time, wave, supply, direction):
    """Edges of a logic signal on the stepped rail, at half of the rail's own level at each sample."""
    time, wave, supply = measure._check(time, wave, supply)
    return measure.edges(time, wave - supply / 2, 0.0, direction)


def reference_sensitivity(run):
    """PFD delays against the supply: reference to up (the reference path) and fb to dn (s/V)."""
    (t, waves), _ = run.deck("reference_supply", {"dsupply": STEP, "tstep": REFERENCE_STEP},
                             ["ref", "fb", "up", "dn", "vdd"])
    level = run.vdd / 2
    reference, feedback = (measure.edges(t, waves[name], level, "rise") for name in ("ref", "fb"))
    up, down = (rail_edges(t, waves[name], waves["vdd"], "rise") for name in ("up", "dn"))
    # The first edge comes before the pump's nodes have settled from the uic start.
    spans = ((-REFERENCE_STEP + 1e-9, 0.0), (RESETTLE, t[-1] - REFERENCE_STEP))
    reference_path, reference_delay = step_sensitivity(reference, up, REFERENCE_STEP, spans, 150e-12)
    detector, detector_delay = step_sensitivity(feedback, down, REFERENCE_STEP, spans, 150e-12)
    return {"reference": reference_path, "detector": detector, "reference_delay": reference_delay,
            "detector_delay": detector_delay}


def feedback_sensitivity(run, vring, detector):
    """Ring node through the divider buffer, div2 and div56 to fb, then fb to dn from the PFD bench (s/V)."""
    (t, waves), _ = run.deck("feedback_supply", {"dsupply": STEP, "tstep": FEEDBACK_STEP, "vring": vring},
                             ["ph1", "divclk", "fb", "vdd"])
    node = measure.edges(t, waves["ph1"], vring / 2, "rise")
    clock, feedback = (rail_edges(t, waves[name], waves["vdd"], "rise") for name in ("divclk", "fb"))
    spans = ((-FEEDBACK_STEP + RING_NODE_SETTLE, 0.0), (RESETTLE, t[-1] - FEEDBACK_STEP))
    period = node[-1] - node[-2]
    buffer, buffer_delay = step_sensitivity(node, clock, FEEDBACK_STEP, spans, period)
    dividers, divider_delay = step_sensitivity(clock, feedback, FEEDBACK_STEP, spans, period)
    return {"feedback": buffer + dividers + detector, "divider_buffer": buffer, "dividers": dividers,
            "divider_buffer_delay": buffer_delay, "divider_delay": divider_delay}


def buffer_sensitivity(run, vring):
    """Ring node to the loaded pin at trim codes 0 and 255, rising and falling edges: the largest change (s/V)."""
    (t, waves), _ = run.deck("buffer_supply", {"dsupply": STEP, "tstep": BUFFER_STEP, "vring": vring},
                             ["node", "pinlow", "pinhigh", "vdd"])
    spans = ((-BUFFER_STEP + RING_NODE_SETTLE, 0.0), (RESETTLE, t[-1] - BUFFER_STEP))
    node = {direction: measure.edges(t, waves["node"], vring / 2, direction) for direction in ("rise", "fall")}
    period = node["rise"][-1] - node["rise"][-2]
    found = {}
    for pin in ("pinlow", "pinhigh"):
        for direction, opposite in (("rise", "fall"), ("fall", "rise")):
            pins = rail_edges(t, waves[pin], waves["vdd"], direction)
            found[(pin, direction)] = step_sensitivity(node[direction], pins, BUFFER_STEP, spans, period)
    worst = max(found, key=lambda key: abs(found[key][0]))
    return {"buffer": found[worst][0], "buffer_delay": found[worst][1], "worst": worst,
            "all": {key: value[0] for key, value in found.items()}}


# LOOP TRANSFERS

def alias_gains(loop, frequency, aliases=model.ALIASES):
    """The continuous gain at frequency itself, and the sum of its magnitudes at the other aliases."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise model.ModelError("tone frequencies must be positive")
    shifts = np.arange(-aliases, aliases + 1)
    shifts = shifts[shifts != 0] * loop.fref
    own = model.continuous_gain(loop, frequency)
    others = np.abs(model.continuous_gain(loop, np.abs(frequency[:, None] + shifts[None, :]))).sum(axis=1)
    return own, others


def ring_transfer(loop, frequency):
    """Output phase per unit of ring phase at a tone: |1 - Gc(f)/(1 + G(z))| at the tone itself, which is the
    error transfer 1/(1 + G) below fref/2, plus the images that the sampled correction puts at f + m fref."""
    own, others = alias_gains(loop, frequency)
    loop_gain = 1 + model.discrete_gain(loop, frequency)
    return np.abs(1 - own / loop_gain) + others / np.abs(loop_gain)


def path_transfer(loop, frequency):
    """Output phase per unit of edge-time change at the PFD, which the loop sees only at reference edges:
    |Gc(f + m fref)| / |1 + G(z)| summed over every image, the closed-loop transfer G/(1 + G) below fref/2."""
    own, others = alias_gains(loop, frequency)
    return (np.abs(own) + others) / np.abs(1 + model.discrete_gain(loop, frequency))


# SUPPLY JITTER

def ring_time_error(loop, frequency, kvdd, amplitude, carrier):
    """Peak-to-peak time error at the pins from the ring's frequency modulation: a supply sine of amplitude A
    moves the ring by |Kvdd| A, its phase by |Kvdd| A / f rad and its edges by |Kvdd| A / (2 pi f0 f) s."""
    raw = np.abs(kvdd) * amplitude / (2 * np.pi * carrier * np.asarray(frequency, dtype=float))
    return 2 * raw * ring_transfer(loop, frequency)


def path_time_error(loop, frequency, sensitivity, amplitude):
    """Peak-to-peak time error at the pins from a delay change of sensitivity (s/V) at the PFD."""
    return 2 * abs(sensitivity) * amplitude * path_transfer(loop, frequency)


def buffer_time_error(frequency, sensitivity, amplitude):
    """The buffers sit after the loop, so their delay change reaches the pins whole."""
    return np.full(len(np.atleast_1d(frequency)), 2 * abs(sensitivity) * amplitude)


def supply_jitter(loop, frequency, kvdd, paths, buffer, amplitude=AMPLITUDE, carrier=None):
    """Each part's peak-to-peak time error at every tone, their sum, and the worst tone.

    kvdd is the ring's complex frequency sensitivity to the supply at each tone (Hz/V). paths is the net delay
    sensitivity of the reference path less the feedback path (s/V): both respond to the same rail within one
    path delay of each other, so their signs are kept. The three parts' magnitudes are then summed, which
    bounds any phase between them.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    kvdd = np.atleast_1d(np.asarray(kvdd, dtype=complex))
    if kvdd.shape != frequency.shape or len(frequency) < 1:
        raise model.ModelError("the ring sensitivity needs one value a tone")
    if not (np.all(np.isfinite(kvdd)) and np.isfinite(paths) and np.isfinite(buffer)):
        raise model.ModelError("a supply sensitivity is missing or not finite")
    carrier = carrier or loop.ratio * loop.fref
    parts = {"ring": ring_time_error(loop, frequency, kvdd, amplitude, carrier),
             "paths": path_time_error(loop, frequency, paths, amplitude),
             "buffer": buffer_time_error(frequency, buffer, amplitude)}
    total = parts["ring"] + parts["paths"] + parts["buffer"]
    worst = int(np.argmax(total))
    return {"frequency": frequency, "total": total, "parts": parts, "worst": worst,
            "worst_tone": float(frequency[worst]), "jitter": float(total[worst])}


def ring_sensitivity(tail, tones_hz, kvco, carrier):
    """Complex Kvdd at each tone: alpha f0 (dI/dVDD) / I, with alpha from the oscillator gain and the tail's Gm."""
    alpha = current_gain(kvco, carrier, tail["gm"], tail["current"])
    admittance = interpolate_response(tail["frequency"], tail["admittance"], tones_hz)
    return alpha, alpha * carrier * admittance / tail["current"]


# BLOCK BENCH

def figures(run, core, points):
    """Supply-induced jitter at both ratios, each at its own operating point and loop gain; the worse is kept."""
    grid = tones()
    reference = reference_sensitivity(run)
    feedback = feedback_sensitivity(run, points[12]["vring"], reference["detector"])
    buffer = buffer_sensitivity(run, points[12]["vring"])
    paths = reference["reference"] - feedback["feedback"]
    result, curves = {}, {}
    for ratio in TARGETS:
        loop = model.loop_from_core(core, ratio)
        tail = tail_block.tail_response(run, points[ratio])
        alpha, kvdd = ring_sensitivity(tail, grid, loop.kvco, TARGETS[ratio])
        jitter = supply_jitter(loop, grid, kvdd, paths, buffer["buffer"], carrier=TARGETS[ratio])
        curves[ratio] = jitter
        worst = jitter["worst"]
        rejection = rejection_db(tail["current"], interpolate_response(tail["frequency"], tail["admittance"], grid),
                                 run.vdd)
        suffix = f"_n{ratio}"
        result |= {f"supply_jitter_ps{suffix}": jitter["jitter"] * 1e12,
                   f"supply_worst_tone_mhz{suffix}": jitter["worst_tone"] / 1e6,
                   f"supply_ring_ps{suffix}": jitter["parts"]["ring"][worst] * 1e12,
                   f"supply_paths_ps{suffix}": jitter["parts"]["paths"][worst] * 1e12,
                   f"supply_buffer_ps{suffix}": jitter["parts"]["buffer"][worst] * 1e12,
                   f"ring_current_gain{suffix}": alpha,
                   f"ring_kvdd_mhz_per_v{suffix}": abs(kvdd[0]) / 1e6}
        result |= {f"tail_rejection_db_{tone_name(tone)}{suffix}": value for tone, value in zip(grid, rejection)}
    worse = max(TARGETS, key=lambda ratio: result[f"supply_jitter_ps_n{ratio}"])
    for name in [name for name in result if name.endswith(f"_n{worse}")]:
        result[name[:-len(f"_n{worse}")]] = result[name]
    result |= {"supply_worst_ratio": worse, "buffer_delay_ps_per_mv": buffer["buffer"] * 1e9,
               "reference_delay_ps_per_mv": reference["reference"] * 1e9,
               "feedback_delay_ps_per_mv": feedback["feedback"] * 1e9,
               "divider_buffer_delay_ps_per_mv": feedback["divider_buffer"] * 1e9,
               "path_delay_ps_per_mv": paths * 1e9}
    return result, curves


# TRANSIENT CHECK OF THE REJECTION

# Below 10 MHz half a period of the tone is fitted, to keep the run short.
CHECK_PERIODS = {2e6: 0.5, 6e6: 0.5, 20e6: 1.0, 60e6: 1.0}


def ring_kvdd(time, differential, rail, tone, start, periods):
    """The ring's frequency change per volt of a supply tone, from its own edges: each period's frequency and
    the rail at its centre, both fitted to the tone over the given periods from start."""
    time, differential, rail = measure._check(time, differential, rail)
    rises = measure.edges(time, differential, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= start + periods / tone)]
    if len(rises) < 20:
        raise MeasureError("too few ring periods inside the tone's window")
    centres = (rises[1:] + rises[:-1]) / 2
    angle = 2 * np.pi * tone * (centres - start)
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (_, *frequency), *_ = np.linalg.lstsq(basis, 1 / np.diff(rises), rcond=None)
    (_, *supply_tone), *_ = np.linalg.lstsq(basis, np.interp(centres, time, rail), rcond=None)
    if np.hypot(*supply_tone) < 1e-6:
        raise MeasureError("the rail carries no tone")
    return float(np.hypot(*frequency) / np.hypot(*supply_tone))


def rejection_check(run, core):
    """Tail rejection from .ac and from transients of the running ring at a few tones, at N = 12, and the
    ring's supply sensitivity that the model takes from them against the one its edges show."""
    band, vcontrol = core.operating_point(TARGETS[12])
    if "vring" not in core.extra:
        raise MeasureError("the core figures hold no ring voltage")
    point = {"band": band, "vcontrol": vcontrol, "vring": core.extra["vring"]}
    tail = tail_block.tail_response(run, point)
    _, kvdd = ring_sensitivity(tail, list(CHECK_PERIODS), core.kvco(band, vcontrol), TARGETS[12])
    rows = []
    for (tone, periods), model_kvdd in zip(CHECK_PERIODS.items(), kvdd):
        admittance = interpolate_response(tail["frequency"], tail["admittance"], tone)
        transient = tail_block.tail_rejection(run, point, tone, periods)
        name = "tail_rejection.txt" if tone == tail_block.RIPPLE else f"tail_rejection_{tone / 1e6:.0f}mhz.txt"
        time, waves = measure.read_wrdata(run.folder / name, ["itail", "vdd", "ph0", "ph4"])
        edges = ring_kvdd(time, waves["ph0"] - waves["ph4"], waves["vdd"], tone, 3e-9, periods)
        rows.append((tone, float(rejection_db(tail["current"], admittance, run.vdd)[0]), transient,
                     abs(model_kvdd), edges))
    return rows


# CURVES AND PLOT

def save_curve(path, jitter, corner, ratio):
    parts = {name: list(values * 1e12) for name, values in jitter["parts"].items()}
    Path(path).write_text(json.dumps({"corner": corner, "ratio": ratio, "tone_hz": list(jitter["frequency"]),
                                      "total_ps": list(jitter["total"] * 1e12), "parts_ps": parts}, indent=1) + "\n")


def load_curve(path):
    try:
        data = json.loads(Path(path).read_text())
        curve = {"corner": str(data["corner"]), "ratio": int(data["ratio"]), "tone_hz": np.array(data["tone_hz"], dtype=float),
                 "total_ps": np.array(data["total_ps"], dtype=float)}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"can't read a supply-jitter curve from {path}: {error}") from None
    if curve["tone_hz"].shape != curve["total_ps"].shape or len(curve["tone_hz"]) < 2:
        raise MeasureError(f"{path} does not hold one jitter value a tone")
    return curve


def plot(path, curves, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for curve in curves:
        axes.semilogx(curve["tone_hz"] / 1e6, curve["total_ps"], "o-", markersize=3,
                      label=f"{curve['corner']}, N = {curve['ratio']}")
    axes.axhline(10, color="grey", linewidth=0.6, linestyle="--", label="limit")
    axes.axhline(6, color="grey", linewidth=0.6, linestyle=":", label="stretch")
    axes.set_xlabel("supply tone (MHz), 5 mV")
    axes.set_ylabel("time error at the pins (ps p-p)")
    axes.set_title("Supply-induced jitter, model with schematic sensitivities", fontsize=9)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, "runs: " + ", ".join(runs), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.supply")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("rejection", help="tail rejection from .ac against transients of the running ring")
    check.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    check.add_argument("--core", required=True, help="core.json from a blocks run at the same corner")
    check.add_argument("--folder")
    drawing = commands.add_parser("plot", help="supply-induced jitter against tone from blocks runs")
    drawing.add_argument("folders", nargs="+", help="blocks run folders holding supply_jitter.json")
    drawing.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "plot":
            plot(args.output, [load_curve(Path(folder) / "supply_jitter.json") for folder in args.folders], args.folders)
            return 0
        folder = Path(args.folder or spice.BUILD / "bench" / "rejection" / args.corner)
        spice.prepare(folder, args.corner)
        run = Run(folder, spice.CORNERS[args.corner]["vdd"], args.corner)
        rows = rejection_check(run, CoreFigures.load(args.core))
    except (spice.SimulationError, MeasureError, model.ModelError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'tone (MHz)':>10} {'.ac (dB)':>9} {'transient (dB)':>15} {'Kvdd model (MHz/V)':>19} {'Kvdd edges (MHz/V)':>19}")
    for tone, ac, transient, model_kvdd, edges in rows:
        print(f"{tone / 1e6:10.1f} {ac:9.2f} {transient:15.2f} {model_kvdd / 1e6:19.1f} {edges / 1e6:19.1f}")
    for name, seconds in run.seconds.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
