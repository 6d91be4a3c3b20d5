import dataclasses
import re

import numpy as np

from . import measure, model, plots
from .measure import MeasureError
from .params import FREF, LEAD_CYCLES, LOOP_VECTORS, PHASE_STEP
from .paths import loop_delays
from .pump import filter_of, pump
from .ring import band_middles, loop_point, refined_point
from .run import I0_GATE, read_snapshot
from .spice import SimulationError

# The run after the step lasts until the model of this corner's loop has brought the step within 2 ps
SETTLED_WITHIN = 2e-12
SETTLE_CYCLES_MAX = 128
MEASURED_CYCLES = 16
# The run-in's last moves show how well the run starts settled, and its last edges give the model its start.
LEAD_MOVES = 3
LEAD_FIT = 4
LEAD_AIM = 0.25e-12
# A run-in whose last moves centre within LEAD_GAIN of zero has no drift left that vstart can take out: another
# run would move its largest move by under LEAD_GAIN, less than the solver moves an edge at ff.
LEAD_GAIN = 0.1e-12
START_PROBES = 3
SECANT_RANGE = 3
# A run held in lock with no step measures the cycles after the first, whose edge still carries the start.
HELD_LEAD_CYCLES = 1
SNAPSHOT_STEP = 0.1e-9
KICK_RUN = 0.25e-9
KICK_WINDOW = (0.1e-9, 0.2e-9)
# Supply branches of the core, as spice/quadrant.spice names them: tail, output buffers with their dummies,
# phase detector and pump, dividers, and the quadrature and duty detectors with the comparator
POWER_BLOCKS = ("osc", "buf", "pump", "div", "cal")
SNAPSHOT_SKIP = ("time", "xq.vctrl", "xq.xlpf.zero", "ref", "refin", "refmid", "refsrc", "refa", "refb", "xq.up", "xq.upb",
                 "xq.dn", "xq.dnb")


def loop(run, plot=None):
    run.settle_bias()
    return stepped_lock(run, loop_point(run, 12), 12, plot)


def loop_n10(run):
    run.settle_bias()
    return held_lock(run, refined_point(run, loop_point(run, 10), 10), 10)


def stepped_lock(run, point, ratio, plot=None):
    """The loop from a start in lock, a reference phase step after LEAD_CYCLES, and the run on until the model
    of this corner's loop has settled the step: lock error, power, spur and the comparison with the model."""
    pumped = pump(run, point["vstart"], point["vring"])
    settled = pumped["bias"][I0_GATE]
    with run.counted_as("_start"):
        feedback, chain, vkick = first_edges(run, point, dict(pumped["bias"]), ratio)
    resistance, c1, c2 = filter_of(run)

    # The delays are not known before the run; they move the slowest pole by well under a cycle.
    undelayed = model.Loop(icp=pumped["icp"], kvco=point["kvco"], resistance=resistance, c1=c1, c2=c2, ratio=ratio,
                           fref=FREF, delay=0.0)
    settle = settle_time(undelayed)
    period = 1 / FREF
    start = feedback - chain
    step_at = start + (LEAD_CYCLES - 0.5) * period
    stop = start + LEAD_CYCLES * period + settle + (MEASURED_CYCLES + 0.5) * period
    params = {"band": point["band"], "vstart": point["vstart"], "ctlkick": vkick, "copy": 0, "tref0": start,
              "tstep": step_at, "phasestep": PHASE_STEP, "tstop": stop, "divide": ratio}
    with run.counted_as("_lead"):
        params, probes = settled_start(run, params, undelayed)
    (t, waves), _ = run.deck("loop", params, LOOP_VECTORS)
    ref, fb = loop_edges(t, waves, stop, run.vdd)
    error = measure.lock_error(ref, fb, period, last=MEASURED_CYCLES)
    gate_error = i0_gate_kick(t, waves["pgate0"], settled, ref[-MEASURED_CYCLES - 1])
    kick_left = vctrl_kick(t, waves["vctrl"], params["vstart"])
    if abs(gate_error) > 1e-3:
        raise MeasureError(f"the I0 gate sits {gate_error * 1e3:.2f} mV from its operating point in the measured cycles")
    delays = loop_delays(t, waves, ref, fb, stop - (MEASURED_CYCLES + 0.5) * period, run.vdd)

    loop_model = dataclasses.replace(undelayed, delay=delays["divider_delay"] + delays["pfd_delay"])
    comparison = step_comparison(ref, fb, start - 0.25 * period, step_at, period, loop_model)
    if plot:
        plots.plot_lock_comparison(plot, t, waves, ref, fb, step_at, comparison, run.corner)
    window = ref[-MEASURED_CYCLES - 1], ref[-1]
    power = measure.average_power(t, waves["isupply"], run.vdd, *window)
    # The core's supply monitors carry current into the core, the opposite sign of the bench's supply.
    blocks = {name: measure.average_power(t, -waves[f"i{name}"], run.vdd, *window) for name in POWER_BLOCKS}
    spur = measure.reference_spur_dbc(t, waves["vctrl"], ref[-MEASURED_CYCLES - 1], MEASURED_CYCLES, FREF, point["kvco"])
    return {"lock_error_ps": error * 1e12, "power_mw": power * 1e3, "model_error_pct": comparison["model_error_pct"],
            **{f"power_{name}_mw": value * 1e3 for name, value in blocks.items()},
            "power_bias_mw": (power - sum(blocks.values())) * 1e3,
            "spur_dbc": spur, "clk_i_edges": clock_count(t, waves, ref, ratio, run.vdd),
            "static_offset_ps": comparison["static_offset_ps"], "lead_residual_ps": comparison["lead_residual_ps"],
            "lead_move_ps": comparison["lead_move_ps"], "lead_frequency_ppm": comparison["lead_frequency_ppm"], "start_probes": probes,
            "vstart_shift_mv": (params["vstart"] - point["vstart"]) * 1e3,
            "i0_gate_error_mv": gate_error * 1e3, "vctrl_kick_mv": vkick * 1e3, "vctrl_kick_left_mv": kick_left * 1e3,
            "loop_settle_ns": settle * 1e9,
            "loop_band": point["band"], "loop_vstart": params["vstart"], "loop_kvco_ghz_per_v": point["kvco"] / 1e9,
            "loop_icp_ua": pumped["icp"] * 1e6, "reference_start_ns": start * 1e9,
            "divider_delay_ps": delays["divider_delay"] * 1e12, "pfd_delay_ps": delays["pfd_delay"] * 1e12,
            "vctrl_final": float(np.interp(ref[-1], t, waves["vctrl"])),
            "output_ghz": ratio * measure.frequency(fb[-MEASURED_CYCLES:]) / 1e9}


def held_lock(run, point, ratio):
    """The loop from a start in lock, held with no step for HELD_LEAD_CYCLES and the measured cycles: lock error,
    clk_i edges a reference cycle and power. The figures carry the ratio in their names."""
    pumped = pump(run, point["vstart"], point["vring"])
    settled = pumped["bias"][I0_GATE]
    label = f"n{ratio}"
    with run.counted_as("_start"):
        feedback, chain, vkick = first_edges(run, point, dict(pumped["bias"]), ratio, label + "_")
    period = 1 / FREF
    start = feedback - chain
    stop = start + (HELD_LEAD_CYCLES + MEASURED_CYCLES - 0.5) * period
    params = {"band": point["band"], "vstart": point["vstart"], "ctlkick": vkick, "copy": 0, "tref0": start,
              "tstep": 1, "phasestep": 0, "tstop": stop, "divide": ratio}
    (t, waves), _ = run.deck("loop", params, LOOP_VECTORS, label)
    ref, fb = loop_edges(t, waves, stop, run.vdd)
    error = measure.lock_error(ref, fb, period, last=MEASURED_CYCLES)
    gate_error = i0_gate_kick(t, waves["pgate0"], settled, ref[-MEASURED_CYCLES - 1])
    if abs(gate_error) > 1e-3:
        raise MeasureError(f"the I0 gate sits {gate_error * 1e3:.2f} mV from its operating point in the measured "
                           f"cycles at N = {ratio}")
    window = ref[-MEASURED_CYCLES - 1], ref[-1]
    power = measure.average_power(t, waves["isupply"], run.vdd, *window)
    offsets = measure.edge_error(ref[-MEASURED_CYCLES:], fb, period)
    return {f"lock_error_{label}_ps": error * 1e12, f"clk_i_edges_{label}": clock_count(t, waves, ref, ratio, run.vdd),
            f"edge_error_mean_{label}_ps": float(np.mean(offsets)) * 1e12, f"power_{label}_mw": power * 1e3,
            f"output_{label}_ghz": ratio * measure.frequency(fb[-MEASURED_CYCLES:]) / 1e9,
            f"i0_gate_error_{label}_mv": gate_error * 1e3, f"vctrl_kick_{label}_mv": vkick * 1e3,
            f"vctrl_final_{label}": float(np.interp(ref[-1], t, waves["vctrl"])),
            f"loop_band_{label}": point["band"], f"loop_vstart_{label}": point["vstart"],
            f"loop_kvco_{label}_ghz_per_v": point["kvco"] / 1e9, f"loop_icp_{label}_ua": pumped["icp"] * 1e6,
            f"reference_start_{label}_ns": start * 1e9}


def loop_edges(time, waves, stop, vdd):
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"the loop run ended at {time[-1] * 1e9:.1f} ns of {stop * 1e9:.0f} ns")
    return (measure.edges(time, waves["ref"], vdd / 2, "rise"),
            measure.edges(time, waves["fb"], vdd / 2, "rise", hysteresis=0.1 * vdd))


def clock_count(time, waves, ref, ratio, vdd):
    """clk_i's rising edges in each of the measured reference cycles, the count furthest from the ratio."""
    clock = measure.edges(time, waves["clk_i"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    return worst_count(measure.edges_per_cycle(ref[-MEASURED_CYCLES - 1:], clock), ratio)


def worst_count(counts, ratio):
    if not len(counts):
        raise MeasureError("no reference cycle to count clock edges in")
    return int(max(counts, key=lambda count: abs(count - ratio)))


# START FROM A SNAPSHOT

def settled_start(run, params, loop_model, label=""):
    """The run's parameters with the filter's start voltage that starts it settled, and the runs spent on it.

    Short runs of the run-in alone, from the same snapshot, give the movement of its edges a cycle. The
    model's response to both filter nodes gives the first step of vstart and the runs the secant steps after it,
    until the run-in moves by under LEAD_AIM a cycle, or its moves centre within LEAD_GAIN of zero, so that what
    is left is their own curve, or START_PROBES runs are spent. The run takes the start whose run-in moved least.
    """
    period = 1 / FREF
    modelled = np.diff(free_response(loop_model, LEAD_CYCLES) @ np.array([1.0, 1.0, 0.0]))[-LEAD_MOVES:]
    slope = float(modelled[0] + modelled[-1]) / 2
    stop = params["tref0"] + (LEAD_CYCLES - 0.75) * period
    tried, best = [], None
    for probe in range(START_PROBES):
        (t, waves), _ = run.deck("loop", params | {"tstep": 1, "tstop": stop}, LOOP_VECTORS, f"{label}lead{probe}")
        ref, fb = loop_edges(t, waves, stop, run.vdd)
        errors = measure.edge_error(ref, fb, period)
        if len(errors) != LEAD_CYCLES or np.any(np.isnan(errors)):
            raise MeasureError(f"the short run-in run at vstart {params['vstart']:.5f} V holds {len(errors)} reference edges "
                               f"or a slip, not {LEAD_CYCLES} locked edges")
        # Midrange of the run-in's last moves: the restart leaves a curve in them that vstart cannot straighten,
        # and centring it keeps the largest move smallest.
        moves = np.diff(errors[-LEAD_MOVES - 1:])
        centre = float(moves[0] + moves[-1]) / 2
        tried.append((params["vstart"], centre))
        if best is None or lead_move(errors) < best[0]:
            best = (lead_move(errors), params)
        if best[0] < LEAD_AIM or abs(centre) < LEAD_GAIN:
            break

        # A secant through edges that the solver moves by a few tenths of a picosecond can point anywhere, so it
        # is taken only within a factor SECANT_RANGE of the model's slope.
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            secant = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            if 1 / SECANT_RANGE < secant / slope < SECANT_RANGE:
                slope = secant
        params = params | {"vstart": params["vstart"] - centre / slope}
    return best[1], len(tried)


def first_edges(run, point, bias, ratio, label="", length=8e-9):
    """The oscillator and dividers running regularly, with the filter at vstart and nothing pumped.

    A first run from power-up, whose reference copies fb so that the dividers' irregular first edges pump
    nothing, gives a snapshot of every node in the low half of a regular feedback period. A second run from
    that snapshot, with the reference held, gives the next feedback edge and the delay of the reference chain.
    Two runs of KICK_RUN from the snapshot before it measure how far the start under uic kicks vctrl, and the
    second run and the loop run start vctrl that much lower. Returns the time of that edge in the second run's
    time, the chain delay and the kick. The label goes ahead of each run's tag.
    """
    params = {"band": point["band"], "vstart": point["vstart"], "copy": 1, "tref0": 1, "tstep": 1, "tstop": length,
              "tprint": SNAPSHOT_STEP, "snapshot": 1, "divide": ratio}

    # The I0 gate's move at the start is measured in a 1 ns run first, so that the start run's ring runs at its
    # settled current, and again in the start run for the runs from the snapshot.
    settled = bias[I0_GATE]
    for tag, stop in (("kick", 1e-9), ("start", length)):
        cold = bias_lines(bias, run.vdd) + [".ic v(xq.xosc.ph0)=0 v(xq.xosc.ph4)=0.3"]
        (run.folder / "state.spice").write_text("\n".join(cold) + "\n")
        (t, waves), _ = run.deck("loop", params | {"tstop": stop, "snapshot": int(tag == "start")}, LOOP_VECTORS, label + tag)
        bias[I0_GATE] -= i0_gate_kick(t, waves["pgate0"], settled)
    level, hysteresis = run.vdd / 2, 0.1 * run.vdd
    start = divider_start(measure.edges(t, waves["fb"], level, "rise", hysteresis),
                          measure.edges(t, waves["fb"], level, "fall", hysteresis),
                          measure.edges(t, waves["ref"], level, "fall", hysteresis), 1 / FREF)
    times, state = read_snapshot(run.folder / "snapshot.txt")
    index = int(np.searchsorted(times, start["quiet"]))
    if index >= len(times) or times[index] > start["next"] - 0.3e-9:
        raise MeasureError("no snapshot time falls in the low half of the regular feedback period")
    warm = bias_lines(bias, run.vdd) + snapshot_lines(state, index, bias)
    (run.folder / "state.spice").write_text("\n".join(warm) + "\n")

    # The devices' charges start from zero under uic, and within 50 ps the devices on vctrl put about 4 fC on
    # the filter's shunt capacitor at tt. Left there, it runs the ring fast for the few nanoseconds that the
    # filter's zero takes to spread it, and the feedback edges start about 20 ps early. The kick changes with the
    # start voltage, so a second run from the lowered start corrects it.
    vkick = 0.0
    for tag in ("vkick", "vkick2"):
        params = {"band": point["band"], "vstart": point["vstart"], "ctlkick": vkick, "copy": 0, "tref0": 1,
                  "tstep": 1, "tstop": KICK_RUN, "divide": ratio}
        (t, waves), _ = run.deck("loop", params, LOOP_VECTORS, label + tag)
        vkick += vctrl_kick(t, waves["vctrl"], point["vstart"])

    # A snapshot restarts the ring and the dividers within a cycle or two of where they were, so the
    # second run finds the edge anew, with its reference test edge well after it.
    expected = start["next"] - times[index]
    test = expected + 0.5 / FREF
    params = {"band": point["band"], "vstart": point["vstart"], "ctlkick": vkick, "copy": 0, "tref0": test,
              "tstep": 1, "tstop": test + 0.2e-9, "divide": ratio}
    (t, waves), _ = run.deck("loop", params, LOOP_VECTORS, label + "first")
    feedback = measure.edges(t, waves["fb"], level, "rise", hysteresis)
    reference = measure.edges(t, waves["ref"], level, "rise", hysteresis)
    feedback = feedback[feedback < test]
    if len(feedback) != 1 or abs(feedback[0] - expected) > 0.4 / FREF or not len(reference):
        raise MeasureError("the run from the snapshot does not give one feedback edge near the expected time")
    return float(feedback[0]), float(reference[0] - test), vkick


def vctrl_kick(time, vctrl, initial, window=KICK_WINDOW):
    """How far vctrl stands above its initial value (V) once the start's kick is over, from its mean over the
    window (s). The filter's zero spreads the kick over nanoseconds, so the window comes early."""
    time, vctrl = np.asarray(time), np.asarray(vctrl)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(vctrl[inside])):
        raise MeasureError("the run holds too few vctrl samples in the kick window")
    return float(np.mean(vctrl[inside])) - initial


def i0_gate_kick(time, gate, settled, start=0.5e-9):
    """How far the start of a run under uic moves the filtered I0 gate from its initial value (V). The devices
    start with their zero-bias charge, and the gate's filter holds the move for microseconds, so later runs
    start the gate that much lower."""
    after = np.asarray(gate)[np.asarray(time) > start]
    if len(after) < 10 or not np.all(np.isfinite(after)):
        raise MeasureError("the run holds too few I0 gate samples")
    return float(np.mean(after)) - settled


def divider_start(rises, falls, reference_falls, period):
    """The first regular feedback period after power-up (two rising edges within 2 % of the reference period
    apart), the time from which both fb and its copy at the reference input have been low for 0.15 ns, and the
    rising edge that ends the period."""
    rises, falls, reference_falls = (np.asarray(edges) for edges in (rises, falls, reference_falls))
    regular = np.flatnonzero(np.abs(np.diff(rises) / period - 1) < 0.02)
    if not len(regular):
        raise MeasureError("the divider gave no regular period after power-up")
    first, following = rises[regular[0]], rises[regular[0] + 1]
    low = falls[(falls > first) & (falls < following)]
    copy = reference_falls[(reference_falls > first) & (reference_falls < following)]
    if not len(low) or not len(copy):
        raise MeasureError("fb or its copy does not fall inside the regular period")
    return {"first": float(first), "next": float(following), "quiet": float(max(low[0], copy[0]) + 0.15e-9)}


def snapshot_lines(state, index, bias):
    """.ic lines for the snapshot's node voltages at one time, leaving out device-internal nodes, branch currents,
    the bench's sources, the filter, the PFD, every node that the settled bias sets and the time vector."""
    lines = []
    for name, values in sorted(state.items()):
        if "#" in name or name.startswith(("xq.xpfd.", "v(")) or name in SNAPSHOT_SKIP or name in bias:
            continue
        if not re.fullmatch(r"[a-z_][\w.]*", name):
            continue
        lines.append(f".ic v({name})={values[index]:.6g}")
    if len(lines) < 100:
        raise MeasureError(f"the snapshot holds {len(lines)} node voltages, too few for the whole core")
    return lines


def bias_lines(bias, vdd):
    """The supply node is set too, so the I0 gate filter's capacitor to vdd starts with its settled voltage."""
    return ["* settled bias of the tail and the pump, from the pump bench's operating point", f".ic v(vdd)={vdd:.6g}"] + [
        f".ic v({name})={value:.9g}" for name, value in sorted(bias.items())]


# MODEL

def closed_states(loop):
    """Transition of the closed sampled loop's states from one reference edge to the next."""
    system = model.sampled_states(loop)
    return np.asarray(system.A) - np.asarray(system.B) @ np.asarray(system.C)


def free_response(loop, cycles):
    """Edge error of the closed sampled loop from each state alone, one column a state, with no reference change."""
    closed, output = closed_states(loop), np.asarray(model.sampled_states(loop).C)
    rows, power = [], np.eye(len(closed))
    for _ in range(cycles):
        rows.append(-(output @ power).ravel())
        power = closed @ power
    return np.array(rows)


def step_comparison(ref, fb, begin, step_at, period, loop):
    """The transistor loop's edge errors against the model's, for a reference phase step at step_at.

    The errors are taken from the first reference edge after begin. The run starts settled, and what is left of
    its start is the model's state (the filter's two nodes and the edge's advance) that the run-in's last LEAD_FIT
    edges measure, which holds its residual phase and frequency error. The run-in's earlier edges carry the ring's
    own restart from the snapshot and are left out. The model carries that state through the step, and the static
    offset is what it leaves unexplained over the last 16 cycles. Returns the largest difference after the step
    as a share of the step.
    """
    first = int(np.searchsorted(ref, begin))
    errors = measure.edge_error(ref, fb, period)[first:]
    lead = int(np.searchsorted(ref[first:], step_at))
    if lead < LEAD_FIT or len(errors) - lead < MEASURED_CYCLES + 10 or np.any(np.isnan(errors)):
        raise MeasureError("the loop slipped a cycle, or ran too short before or after the phase step")
    predicted = np.concatenate([np.zeros(lead), model.phase_step_response(loop, PHASE_STEP, len(errors) - lead)])

    fit = lead - LEAD_FIT
    free = free_response(loop, len(errors) - fit)
    offset, start = float(np.mean(errors[-MEASURED_CYCLES:])), np.full(len(errors), np.nan)
    for _ in range(6):
        state, *_ = np.linalg.lstsq(free[:LEAD_FIT], errors[fit:lead] - offset, rcond=None)
        start[fit:] = free @ state
        offset = float(np.mean((errors - predicted - start)[-MEASURED_CYCLES:]))
    difference = (errors - offset - start - predicted)[lead:]
    at_step = np.linalg.matrix_power(closed_states(loop), LEAD_FIT) @ state
    advance = loop.kvco / (loop.ratio * loop.fref)
    return {"model_error_pct": 100 * float(np.max(np.abs(difference))) / PHASE_STEP, "static_offset_ps": offset * 1e12,
            "lead_residual_ps": start[lead] * 1e12, "lead_frequency_ppm": 1e6 * advance * float(at_step[1]),
            "lead_move_ps": lead_move(errors[:lead]) * 1e12, "expected": offset + start + predicted, "begin": first}


def lead_move(lead):
    """Largest movement of the edge error from one cycle to the next over the run-in's last LEAD_MOVES cycles (s)."""
    lead = np.asarray(lead, dtype=float)
    if len(lead) < LEAD_MOVES + 1 or not np.all(np.isfinite(lead)):
        raise MeasureError(f"the run-in holds fewer than {LEAD_MOVES + 1} edge errors, or a garbled one")
    return float(np.max(np.abs(np.diff(lead[-LEAD_MOVES - 1:]))))


def settle_time(loop_model):
    """Time after the step from which the model's phase-step error stays within SETTLED_WITHIN."""
    error = np.abs(model.phase_step_response(loop_model, PHASE_STEP, SETTLE_CYCLES_MAX))
    outside = np.flatnonzero(error > SETTLED_WITHIN)
    if outside.size and outside[-1] == SETTLE_CYCLES_MAX - 1:
        raise MeasureError(f"the model's loop does not settle within {SETTLE_CYCLES_MAX} reference cycles")
    return (outside[-1] + 1 if outside.size else 0) / loop_model.fref
