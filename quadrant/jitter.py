import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, spice
from .measure import MeasureError
from .params import FREF, TARGETS
from .ring import loop_point
from .run import Run, drive_lines, read_snapshot

BOLTZMANN = 1.380649e-23
LOW, HIGH = 1e4, 1e8
OFFSETS = np.logspace(4, 8, 401)
NODES = 8
SOURCES = ("ring", "tail", "pump", "paths", "buffer")

# RING KICKS
# Kicks fall 3.382 periods apart, so successive kicks step through the cycle by the golden fraction.
KICK_CHARGE = 0.5e-15
KICK_PERIODS = 3.382
KICK_COUNT = 16
KICK_CENTRE = 5e-12     # middle of the 2 ps, 6 ps, 2 ps pulse
KICK_LEAD = 3e-9
SWITCH_SETTLE = 2e-9
SETTLE_PERIODS = 2.0
BIAS_POINTS = 16

# NOISE GRID
NOISE_START, NOISE_STOP, PER_DECADE = 1e3, 1e9, 10
WHITE_BAND = (1e8, 1e9)

# EDGE CHAINS
EDGE_WINDOW = 3.5e-9
BUFFER_WINDOW = 0.12e-9
CHAIN_MARGIN = 0.12e-9
HELD_TOP = ("ph0", "clk_i", "divclk", "half", "halfb", "fb", "ref", "up", "upb", "dn", "dnb", "tail", "vctrl") + tuple(
    f"ti{bit}" for bit in range(8))
HELD_CELLS = ("xbufi.", "xbufdiv.", "xdiv2.", "xdiv56.", "xpfd.", "xcp.")


class JitterError(model.ModelError):
    pass


# SPECTRA

def checked_spectrum(frequency, density, low=LOW, high=HIGH):
    """A one-sided density against frequency that covers the band, as float arrays."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise JitterError("a spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise JitterError("the spectrum is garbled: a density is negative or not finite, or the frequencies do not rise")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise JitterError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    return frequency, density


def resample(frequency, density, offsets=OFFSETS):
    """A density on the offset grid, interpolated on log scales, or on a log frequency scale alone where it
    touches zero."""
    frequency, density = checked_spectrum(frequency, density, offsets[0], offsets[-1])
    if np.all(density > 0):
        return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density)))
    return np.interp(np.log(offsets), np.log(frequency), density)


def error_transfer(loop, offsets):
    """1/(1 + G) of the sampled loop."""
    return 1 / (1 + model.discrete_gain(loop, offsets))


def closed_transfer(loop, offsets):
    """G/(1 + G) of the sampled loop, from the PFD input's edge time to the output's."""
    gain = model.discrete_gain(loop, offsets)
    return gain / (1 + gain)


def control_phase(loop, offsets, density):
    """Output phase noise (rad²/Hz) from a voltage density at vctrl (V²/Hz): Kvco² Sv / f² |1/(1+G)|²."""
    return loop.kvco ** 2 * density / offsets ** 2 * np.abs(error_transfer(loop, offsets)) ** 2


def pump_phase(loop, offsets, density):
    """Output phase noise from a current density into the filter (A²/Hz), through Z(s)."""
    impedance = model.filter_impedance(loop, 2j * np.pi * offsets)
    return control_phase(loop, offsets, density * np.abs(impedance) ** 2)


def resistor_phase(loop, offsets, temperature):
    """Output phase noise from the thermal noise 4kTR of the filter resistor, divided onto vctrl by C1 and C2."""
    s = 2j * np.pi * offsets
    if loop.c2 == 0:
        divider = np.ones_like(s)
    else:
        divider = (1 / (s * loop.c2)) / (loop.resistance + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    density = 4 * BOLTZMANN * temperature * loop.resistance * np.abs(divider) ** 2
    return control_phase(loop, offsets, density)


def timing_phase(loop, offsets, density, carrier):
    """Output phase noise from an edge-time density at the PFD input (s²/Hz), through the closed loop N·H."""
    return (2 * np.pi * carrier) ** 2 * density * np.abs(closed_transfer(loop, offsets)) ** 2


def pin_phase(offsets, density, carrier):
    """Phase noise of an edge-time density added at the pins, unshaped."""
    return (2 * np.pi * carrier) ** 2 * density * np.ones_like(offsets)


def sampled_white(variance, rate):
    """One-sided density (s²/Hz) of independent edge-time errors of the given variance, one an edge at rate."""
    return 2 * variance / rate


def integrated(offsets, phase, carrier, low=LOW, high=HIGH):
    """Rms jitter (s) of a phase noise density (rad²/Hz) integrated from low to high."""
    offsets, phase = checked_spectrum(offsets, phase, low, high)
    if not carrier > 0:
        raise JitterError(f"the carrier must be positive, not {carrier}")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    values = np.interp(np.log(grid), np.log(offsets), phase)
    return float(np.sqrt(np.trapezoid(values, grid)) / (2 * np.pi * carrier))


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise JitterError("every jitter share must be a finite, non-negative number")
    return float(np.sqrt(np.sum(values ** 2)))


def white_level(frequency, density, band=WHITE_BAND):
    """The white floor of a device-noise density: its median over the band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise JitterError("the spectrum holds too few points in the white band")
    return float(np.median(density[inside]))


# RING

def ring_derivative(isf, densities, frequency):
    """One-sided density of the phase's rate of change (rad²/s²/Hz) from noise currents into the eight nodes.

    isf holds the phase step per unit charge (rad/C) at each bias point of the cycle, and densities the noise
    current into the held node there (A²/Hz against frequency, one row a point). The white floor W(θ) passes
    through the rms of the effective ISF isf·√W, and the flicker excess F(θ, f) through the mean of isf·√F.
    """
    isf = np.asarray(isf, dtype=float)
    densities = np.atleast_2d(np.asarray(densities, dtype=float))
    if densities.shape[0] != isf.size or isf.size < 8 or not np.all(np.isfinite(isf)):
        raise JitterError("the ISF and the noise need one value a bias point, at eight points or more")
    for row in densities:
        checked_spectrum(frequency, row, frequency[0], frequency[-1])
    white = np.array([white_level(frequency, row) for row in densities])
    flicker = np.clip(densities - white[:, None], 0, None)
    effective_white = isf * np.sqrt(white)
    effective_flicker = isf[:, None] * np.sqrt(flicker)
    return NODES * (np.mean(effective_white ** 2) + np.mean(effective_flicker, axis=0) ** 2)


def free_running(offsets, frequency, derivative):
    """Free-running phase noise (rad²/Hz): the rate's density over (2π f)²."""
    return resample(frequency, derivative, offsets) / (2 * np.pi * offsets) ** 2


def dbc(phase):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase) / 2)


def crossing_series(time, waves):
    """Rising and falling zero crossings of the four differential phase pairs, eight series of one edge a period."""
    series = []
    for stage in range(4):
        difference = waves[f"ph{stage}"] - waves[f"ph{stage + 4}"]
        for direction in ("rise", "fall"):
            series.append(measure.edges(time, difference, 0.0, direction, hysteresis=0.02))
    return series


def kick_steps(series, kicks, start, stop, settle=SETTLE_PERIODS):
    """Delay step of the ring edges at each kick (s), and the free-running period.

    Every edge between start and stop, except those inside a kick's settling window, is fitted as
    offset of its series + count·period + drift·count² + the sum of the steps of the kicks before it. The
    drift term takes up a tail that is still settling slowly.
    """
    kicks = np.asarray(kicks, dtype=float)
    edges = [np.asarray(one)[(one > start) & (one < stop)] for one in series]
    if any(len(one) < len(kicks) + 4 for one in edges):
        raise MeasureError("the kicked ring gives too few edges between its kicks")
    period = float(np.median(np.concatenate([np.diff(one) for one in edges])))
    rows, times = [], []
    for index, one in enumerate(edges):
        count = np.round((one - one[0]) / period)
        if np.any(np.diff(count) != 1):
            raise MeasureError("a ring edge is missing or doubled in the kicked run")
        for time, number in zip(one, count):
            if np.any((time > kicks - 0.1 * period) & (time < kicks + settle * period)):
                continue
            row = np.zeros(len(edges) + 2 + len(kicks))
            row[index], row[len(edges)], row[len(edges) + 1] = 1.0, number, number ** 2
            row[len(edges) + 2:] = time > kicks
            rows.append(row)
            times.append(time)
    rows, times = np.array(rows), np.array(times)
    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    residual = times - rows @ solution
    return solution[len(edges) + 2:], float(solution[len(edges)]), float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(reference, kicks, period):
    """Phase of each kick's centre in the cycle (0 to 1), from the ph0-ph4 rising crossing before it."""
    reference = np.asarray(reference)
    phases = []
    for kick in kicks:
        before = reference[reference <= kick]
        if not len(before):
            raise MeasureError("a kick comes before the first ring edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def isf_at(phases, isf, points):
    """ISF on the bias points' phases, interpolated around the cycle."""
    phases, isf = np.asarray(phases, dtype=float), np.asarray(isf, dtype=float)
    if phases.size < 8 or np.ptp(phases) < 0.5:
        raise JitterError("the kicks do not cover the cycle")
    order = np.argsort(phases)
    return np.interp(points, phases[order], isf[order], period=1.0)


def bias_points(time, waves, reference, before, count=BIAS_POINTS):
    """Node voltages at count evenly spaced phases of the last whole period before the given time."""
    rises = reference[reference < before]
    if len(rises) < 2:
        raise MeasureError("no whole ring period before the first kick")
    start, period = rises[-2], rises[-1] - rises[-2]
    phases = (np.arange(count) + 0.5) / count
    names = [f"ph{node}" for node in range(8)] + ["vring"]
    return phases, [{name: float(np.interp(start + phase * period, time, waves[name])) for name in names} for phase in phases]


def kick_plan(period, start):
    return {"kick": start, "spacing": KICK_PERIODS * period, "count": KICK_COUNT,
            "end": start + (KICK_COUNT + 1) * KICK_PERIODS * period}


def ring_sensitivity(run, points):
    """ISF at each operating point, from charge kicks in one run of the ring with its tail and loads.
    points is a list of one or two operating points ({band, vcontrol, period}) taken in turn."""
    first = kick_plan(points[0]["period"], KICK_LEAD)
    plans = [first]
    params = {"banda": points[0]["band"], "vcontrola": points[0]["vcontrol"], "qkick": KICK_CHARGE,
              "kicka": first["kick"], "spacinga": first["spacing"], "counta": first["count"]}
    if len(points) > 1:
        switch = first["end"]
        second = kick_plan(points[1]["period"], switch + SWITCH_SETTLE)
        plans.append(second)
        params |= {"bandb": points[1]["band"], "vcontrolb": points[1]["vcontrol"], "tswitch": switch,
                   "kickb": second["kick"], "spacingb": second["spacing"], "countb": second["count"],
                   "tstop": second["end"]}
    else:
        params |= {"bandb": points[0]["band"], "vcontrolb": points[0]["vcontrol"], "tswitch": first["end"] + 1e-9,
                   "kickb": first["end"] + 2e-9, "spacingb": 1e-9, "countb": 1, "tstop": first["end"]}
    names = [f"ph{node}" for node in range(8)] + ["vring"]
    (time, waves), _ = run.deck("ring_kicks", params, names)
    if time[-1] < 0.999 * params["tstop"]:
        raise spice.SimulationError(f"the kick run ended at {time[-1] * 1e9:.2f} ns of {params['tstop'] * 1e9:.2f} ns")

    series = crossing_series(time, waves)
    reference = series[0]
    results = []
    for plan, start in zip(plans, [0.0] + [plan["end"] for plan in plans[:-1]]):
        kicks = plan["kick"] + plan["spacing"] * np.arange(plan["count"]) + KICK_CENTRE
        steps, period, residual = kick_steps(series, kicks, plan["kick"] - 1.2e-9, plan["end"])
        isf = -2 * np.pi * steps / period / KICK_CHARGE
        phases = kick_phases(reference, kicks, period)
        bias_phases, bias = bias_points(time, waves, reference, plan["kick"] - 0.05e-9)
        results.append({"phases": phases, "isf": isf, "period": period, "residual": residual,
                        "bias_phases": bias_phases, "bias": bias})
    return results


def held_include(points, targets):
    """Node holds at the first point, then for each point the holds moved, the target node's capacitance to
    everything else (from its admittance at 1 GHz) and the noise current into it."""
    nodes = sorted(points[0])
    number = {node: index for index, node in enumerate(nodes)}
    lines = [f"vhold{number[node]} {node} 0 dc {points[0][node]:.9g}" for node in nodes]
    lines += ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k"]
    for target in sorted(set(targets)):
        lines.append(f"hsense{number[target]} sense{number[target]} 0 vhold{number[target]} 1")
    lines.append(".control")
    previous = points[0]
    for index, (point, target) in enumerate(zip(points, targets)):
        lines += [f"alter vhold{number[node]} dc = {point[node]:.9g}" for node in nodes if point[node] != previous[node]]
        previous = point
        probe = f"@vhold{number[target]}[acmag]"
        lines += ["op", f"alter {probe} = 1", "ac lin 1 1e9 1e9",
                  f"let held = abs(imag(i(vhold{number[target]}))) / (2 * pi * 1e9)",
                  f"echo held_capacitance_{index} = $&held", f"alter {probe} = 0",
                  f"noise v(sense{number[target]}) vnoisein dec {PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  f"wrdata held_{index}.txt noise{2 * index + 1}.onoise_spectrum"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines) + "\n"


def held_noise(run, deck, points, targets, params=None, tag=None):
    """Noise current density into each point's target node (A²/Hz), with every listed node held, and the
    node's capacitance (F)."""
    (run.folder / "held.spice").write_text(held_include(points, targets))
    log = run.deck_log(deck, params or {})
    found = spice.values(log)
    frequency, densities, capacitances = None, [], []
    for index in range(len(points)):
        path = run.folder / f"held_{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"can't read the noise of bias point {index}: {error}") from None
        if data.shape[1] != 2 or not found.get(f"held_capacitance_{index}", 0) > 0:
            raise MeasureError(f"{deck} gave no noise or no node capacitance at bias point {index}")
        frequency = data[:, 0]
        densities.append(data[:, 1] ** 2)
        capacitances.append(found[f"held_capacitance_{index}"])
        if tag:
            path.rename(run.folder / f"held_{tag}_{index}.txt")
    return frequency, np.array(densities), np.array(capacitances)


def ring_source(run, sensitivity, band):
    """Free-running phase-noise rate of the ring at one operating point, and its ISF figures."""
    held = sensitivity["bias"]
    frequency, densities, _ = held_noise(run, "ring_noise", held, ["ph0"] * len(held), {"band": band}, f"ring{band}")
    isf = isf_at(sensitivity["phases"], sensitivity["isf"], sensitivity["bias_phases"])
    return {"frequency": frequency, "derivative": ring_derivative(isf, densities, frequency),
            "isf_rms": float(np.sqrt(np.mean(sensitivity["isf"] ** 2))), "isf_mean": float(np.mean(isf)),
            "white": [white_level(frequency, row) for row in densities]}


# EDGE CHAINS

def crossings(time, value, level):
    """Times and slopes (V/s) of every crossing of level."""
    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return times, slopes


def chain_points(time, state, target, window, members, vdd, cells):
    """The switching points of a chain ending in a rising target edge: each member node that drives a gate
    (or the target itself) at its last crossing of mid-swing inside the window before that edge, with every
    node's voltage there. window gives the window's length for an edge time, and members names the chain's
    nets and cell prefixes. A node inside a series stack is left out, because its own crossing does not time
    the gate's output."""
    edges = measure.edges(time, state[target], vdd / 2, "rise")
    edges = [edge for edge in edges if edge - window(edge) > time[0] + 0.05e-9]
    if not edges:
        raise MeasureError(f"no rising edge of {target} with its whole chain in the recorded cycle")
    end = edges[0]
    begin = end - window(end)
    points = []
    for name in sorted(state):
        if name not in members and not name.startswith(tuple(member for member in members if member.endswith("."))):
            continue
        if name != target and not drives_gate(name, cells):
            continue
        value = state[name]
        swing = np.ptp(value)
        if swing < 0.3 * vdd:
            continue
        times, slopes = crossings(time, value, (value.max() + value.min()) / 2)
        inside = (times > begin) & (times <= end + 1e-13)
        if not np.any(inside):
            continue
        at, slope = times[inside][-1], abs(slopes[inside][-1])
        voltages = {node: float(np.interp(at, time, values)) for node, values in state.items()}
        points.append({"node": name, "time": float(at), "slew": float(slope), "window": swing / 2 / slope,
                       "voltages": voltages})
    if not points:
        raise MeasureError(f"no node of the chain to {target} switches before it")
    return points


def netlist_cells(text):
    """For the top level ("") and each subcircuit: its ports, the nets on a device gate, and its instances
    as (subcircuit, connected nets)."""
    cells = {"": {"ports": [], "gates": set(), "instances": []}}
    current = ""
    for line in text.replace("\n+", " ").lower().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "gates": set(), "instances": []}
        elif words[0].startswith(".ends"):
            current = ""
        elif words[0][0] == "n" and len(words) > 2:
            cells[current]["gates"].add(words[2])
        elif words[0][0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            cells[current]["instances"].append((words[0], nets[-1], nets[:-1]))
    return cells


def drives_gate(name, cells):
    """Whether a hierarchical net (xpfd.dn_n) reaches a device gate in its own cell or in a cell below it."""
    def reaches(cell, net):
        if cell not in cells:
            return False
        if net in cells[cell]["gates"]:
            return True
        return any(reaches(child, cells[child]["ports"][position]) for _, child, nets in cells[cell]["instances"]
                   for position, connected in enumerate(nets) if connected == net and child in cells
                   and position < len(cells[child]["ports"]))

    *path, net = name.lower().split(".")
    cell = ""
    for instance in path:
        found = [child for label, child, _ in cells.get(cell, {"instances": []})["instances"] if label == instance]
        if not found:
            return False
        cell = found[0]
    return reaches(cell, net)


def is_held(name):
    """Whether the held deck holds a recorded node: the chains' top-level nets and their cells' nodes."""
    return name in HELD_TOP or (name.startswith(HELD_CELLS) and "#" not in name)


def since(causes, margin=1e-12):
    """A window reaching back from an edge to the last cause before it."""
    causes = np.asarray(causes)

    def window(end):
        before = causes[causes < end]
        return (end - before[-1] if len(before) else np.inf) + margin
    return window


def edge_chains(time, state, vdd, cells):
    """Switching points of the I buffer, the feedback path (divider buffer to fb) and both PFD paths."""
    clock = measure.edges(time, state["divclk"], vdd / 2, "rise")
    feedback = measure.edges(time, state["fb"], vdd / 2, "rise")
    reference = measure.edges(time, state["ref"], vdd / 2, "rise")
    return {
        "buffer": chain_points(time, state, "clk_i", lambda end: BUFFER_WINDOW, ("xbufi.", "clk_i"), vdd, cells),
        "divider": chain_points(time, state, "fb", since(clock, CHAIN_MARGIN),
                                ("xbufdiv.", "divclk", "xdiv2.", "half", "halfb", "xdiv56.", "fb"), vdd, cells),
        "pfd_feedback": chain_points(time, state, "dn", since(feedback), ("xpfd.", "dn"), vdd, cells),
        "pfd_reference": chain_points(time, state, "up", since(reference), ("xpfd.", "up"), vdd, cells),
    }


def stage_timing(point, frequency, density, capacitance):
    """Edge-time variance (s²) of one switching node from its white noise over its transition window τ,
    σ² = W·τ / (2 I²), and its flicker excess as an edge-time density (τ/I)²·F(f) (s²/Hz). I = C·slew is the
    current that moves the node, because a noise charge q shifts its crossing by q/(C·slew)."""
    white = white_level(frequency, density)
    current = capacitance * point["slew"]
    scale = point["window"] / current
    return white * point["window"] / (2 * current ** 2), scale ** 2 * np.clip(density - white, 0, None)


def pulse_overlap(time, state, vdd):
    """The PFD's reset overlap: the shortest whole up or dn pulse, which runs from the later input edge to
    the reset."""
    widths = []
    for name in ("up", "dn"):
        rises = measure.edges(time, state[name], vdd / 2, "rise")
        falls = measure.edges(time, state[name], vdd / 2, "fall")
        widths += [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise MeasureError("no whole up or dn pulse in the recorded cycle")
    return float(min(widths))


def edge_sources(run, point):
    """Edge-time noise of the I buffer (at the pins) and of the feedback and PFD paths (at the PFD input),
    from the edge chains driven by the ring's recorded node, each switching node held in turn."""
    period = point["period"]
    lines = drive_lines(point["drive"], period, [(0.0, 128)], run.vdd)
    (run.folder / "drive.spice").write_text("\n".join(lines) + "\n")
    stop = 8e-9
    run.deck_log("edges", {"tstop": stop, "tstart": stop - EDGE_WINDOW})
    time, state = read_snapshot(run.folder / "edges.txt")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError("the edge run ended early")
    netlist = (run.folder / "cells.spice").read_text() + (spice.ROOT / "benches" / "edges_noise.sp").read_text()
    chains = edge_chains(time, state, run.vdd, netlist_cells(netlist))
    overlap = pulse_overlap(time, state, run.vdd)

    order = [(name, stage) for name, chain in chains.items() for stage in chain]
    held = [{node: value for node, value in stage["voltages"].items() if is_held(node)} for _, stage in order]
    frequency, densities, capacitances = held_noise(run, "edges_noise", held, [stage["node"] for _, stage in order],
                                                    tag="edges")

    variance = {name: 0.0 for name in chains}
    flicker = {name: np.zeros_like(frequency) for name in chains}
    stages = {name: [] for name in chains}
    for (name, stage), density, capacitance in zip(order, densities, capacitances):
        white, excess = stage_timing(stage, frequency, density, capacitance)
        variance[name] += white
        flicker[name] += excess
        stages[name].append({"node": stage["node"], "window_ps": stage["window"] * 1e12,
                             "capacitance_ff": capacitance * 1e15, "sigma_fs": math.sqrt(white) * 1e15})
    return {"frequency": frequency, "variance": variance, "flicker": flicker, "overlap": overlap, "stages": stages}


# PUMP

def pump_source(run, vcontrol, vring, overlap):
    """Pump noise current into the filter in lock: white floor with both switches on for the reset overlap,
    its flicker excess through the square of that duty, and the idle pump's noise throughout."""
    run.deck_log("pump_noise", {"vcontrol": vcontrol, "vringbias": vring})
    spectra = {}
    for name in ("on", "off"):
        try:
            data = np.loadtxt(run.folder / f"pump_noise_{name}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"can't read the pump noise: {error}") from None
        if data.shape[1] != 2:
            raise MeasureError("the pump noise file does not hold one spectrum")
        spectra[name] = data[:, 1] ** 2
    frequency = data[:, 0]
    duty = overlap * FREF
    if not 0 < duty < 1:
        raise MeasureError(f"the reset overlap {overlap * 1e12:.1f} ps is not a share of the reference period")
    white = white_level(frequency, spectra["on"])
    density = duty * white + duty ** 2 * np.clip(spectra["on"] - white, 0, None) + spectra["off"]
    return frequency, density, duty


# ESTIMATE

def phase_spectra(loop, carrier, ring, tail, pump, edges, temperature, offsets=OFFSETS):
    """Output phase noise (rad²/Hz) of every source on the offset grid, and the free-running ring's."""
    free = free_running(offsets, ring["frequency"], ring["derivative"])
    tail_frequency, tail_density = tail
    pump_frequency, pump_density = pump
    path_white = sum(edges["variance"][name] for name in ("divider", "pfd_feedback", "pfd_reference"))
    path_flicker = sum(edges["flicker"][name] for name in ("divider", "pfd_feedback", "pfd_reference"))
    path_density = sampled_white(path_white, loop.fref) + resample(edges["frequency"], path_flicker, offsets)
    buffer_density = sampled_white(edges["variance"]["buffer"], carrier) + resample(
        edges["frequency"], edges["flicker"]["buffer"], offsets)
    return {
        "ring": free * np.abs(error_transfer(loop, offsets)) ** 2,
        "tail": control_phase(loop, offsets, resample(tail_frequency, tail_density, offsets)),
        "pump": pump_phase(loop, offsets, resample(pump_frequency, pump_density, offsets))
        + resistor_phase(loop, offsets, temperature),
        "paths": timing_phase(loop, offsets, path_density, carrier),
        "buffer": pin_phase(offsets, buffer_density, carrier),
    }, free


def summary(spectra, carrier, offsets=OFFSETS):
    shares = {name: integrated(offsets, spectra[name], carrier) for name in SOURCES}
    return shares | {"total": root_sum_square(shares.values())}


def estimate(run, core, points, tails):
    """The jitter estimate at both ratios, each at its own loop gain and operating point."""
    ratios = sorted(TARGETS, reverse=True)
    sensitivities = ring_sensitivity(run, [points[ratio] for ratio in ratios])
    edges = edge_sources(run, points[12])
    temperature = spice.CORNERS[run.corner]["temp"] + 273.15
    result = {"corner": run.corner, "offsets": OFFSETS.tolist(), "ratios": {}}
    for ratio, sensitivity in zip(ratios, sensitivities):
        loop = model.loop_from_core(core, ratio)
        carrier = TARGETS[ratio]
        ring = ring_source(run, sensitivity, points[ratio]["band"])
        pump = pump_source(run, points[ratio]["vcontrol"], points[ratio]["vring"], edges["overlap"])
        spectra, free = phase_spectra(loop, carrier, ring, tails[ratio], pump[:2], edges, temperature)
        shares = summary(spectra, carrier)
        at_1mhz = float(dbc(free_running(np.array([1e6]), ring["frequency"], ring["derivative"]))[0])
        result["ratios"][ratio] = {"carrier": carrier, "shares": shares, "ring_1mhz_dbc": at_1mhz,
                                   "isf_rms": ring["isf_rms"], "kick_residual": sensitivity["residual"],
                                   "pump_duty": pump[2], "spectra": {name: value.tolist() for name, value in spectra.items()},
                                   "free_ring": free.tolist()}
    result["edges"] = {"stages": edges["stages"], "overlap": edges["overlap"],
                       "sigma": {name: math.sqrt(value) for name, value in edges["variance"].items()}}
    return result


def figures(result):
    """Printed figures: the total at the worse ratio, each source's share and the ring's phase noise there."""
    ratios = result["ratios"]
    worst = max(ratios, key=lambda ratio: ratios[ratio]["shares"]["total"])
    chosen = ratios[worst]
    found = {"jitter_ps": chosen["shares"]["total"] * 1e12}
    found |= {f"jitter_{name}_ps": chosen["shares"][name] * 1e12 for name in SOURCES}
    found |= {f"jitter_ps_n{ratio}": ratios[ratio]["shares"]["total"] * 1e12 for ratio in ratios}
    found |= {"jitter_worst_ratio": worst, "ring_phase_noise_1mhz_dbc": chosen["ring_1mhz_dbc"],
              "ring_isf_rms_rad_per_fc": chosen["isf_rms"] * 1e-15}
    return found


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1, default=float) + "\n")


# PLOT

def plot(result, path, run=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = result["ratios"]
    worst = max(ratios, key=lambda ratio: ratios[ratio]["shares"]["total"])
    chosen, offsets = ratios[worst], np.array(result["offsets"])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    total = np.zeros_like(offsets)
    for name in SOURCES:
        spectrum = np.array(chosen["spectra"][name])
        total += spectrum
        axes.semilogx(offsets, dbc(spectrum), linewidth=1, label=f"{name}, {chosen['shares'][name] * 1e12:.2f} ps")
    axes.semilogx(offsets, dbc(total), "k", linewidth=1.6, label=f"total, {chosen['shares']['total'] * 1e12:.2f} ps rms")
    axes.semilogx(offsets, dbc(chosen["free_ring"]), "k:", linewidth=1, label="ring, free-running")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(dbc(total).max() - 80, dbc(total).max() + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise by source at {result['corner']}, N = {worst}, estimate (model from ISF and .noise)", fontsize=9)
    if run:
        figure.text(0.01, 0.01, run, fontsize=6)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# CROSS-CHECK IN TRANSIENT

CHECK_SCALE = 25.0        # noise power of the transient's sources over the device noise
CHECK_STEP = 2e-12
CHECK_SETTLE = 3e-9
CHECK_LENGTH = 160e-9
CHECK_BAND = (40e6, 1e9)


def check(corner, folder, cwire=None):
    """The ring's ISF estimate against one transient of the ring with seeded white noise currents on its
    nodes, both at N = 12 and this corner, over a band that the transient's length resolves."""
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    changes = {"cwire": cwire} if cwire else {}
    run = Run(spice.prepare(folder / "estimate", corner, **changes), spice.CORNERS[corner]["vdd"], corner)
    run.settle_bias()
    point = loop_point(run, 12)
    operating = {"band": point["band"], "vcontrol": point["vstart"], "period": 1 / TARGETS[12]}
    sensitivity = ring_sensitivity(run, [operating])[0]
    ring = ring_source(run, sensitivity, point["band"])

    # STATIONARY SOURCES OF THE CYCLE'S MEAN WHITE DENSITY
    white = float(np.mean(ring["white"]))
    isf = isf_at(sensitivity["phases"], sensitivity["isf"], (np.arange(64) + 0.5) / 64)
    band = np.logspace(np.log10(CHECK_BAND[0]), np.log10(CHECK_BAND[1]), 401)
    stationary = NODES * np.mean(isf ** 2) * white * CHECK_SCALE / (2 * np.pi * band) ** 2
    expected = integrated(band, stationary, TARGETS[12], *CHECK_BAND)
    cyclostationary = integrated(band, CHECK_SCALE * free_running(band, ring["frequency"], ring["derivative"]),
                                 TARGETS[12], *CHECK_BAND)

    # TRANSIENTS WITH AND WITHOUT THE SOURCES
    sigma = math.sqrt(CHECK_SCALE * white / (2 * CHECK_STEP))
    params = {"band": point["band"], "vcontrol": point["vstart"], "step": CHECK_STEP,
              "tstop": CHECK_SETTLE + CHECK_LENGTH, "pgate0": run.fixed["pgate0"]}

    def transient(name, amplitude):
        where = spice.prepare(folder / name, corner, **changes)
        log = spice.run(spice.ROOT / "benches" / "ring_noise_tran.sp", where, params | {"sigma": amplitude})
        time, waves = measure.read_wrdata(where / "ring_noise_tran.txt", ["ph0", "ph4"])
        if time[-1] < 0.999 * params["tstop"]:
            raise spice.SimulationError(f"the {name} run ended early")
        edges = measure.edges(time, waves["ph0"] - waves["ph4"], 0.0, "rise", hysteresis=0.02)
        seconds = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log)
        return measure.integrated_jitter(edges[edges > CHECK_SETTLE], *CHECK_BAND), float(seconds[1]) if seconds else float("nan")

    with ThreadPoolExecutor(2) as pool:
        noisy, floor = pool.map(lambda job: transient(*job), [("noisy", sigma), ("noiseless", 0.0)])
    if noisy[0] <= floor[0]:
        raise MeasureError("the noisy transient shows no more jitter than the noiseless one")
    measured = math.sqrt(noisy[0] ** 2 - floor[0] ** 2)
    return {"check_band": point["band"], "check_vcontrol": point["vstart"], "check_white_a2_per_hz": white,
            "check_source_sigma_ua": sigma * 1e6, "check_isf_rms_rad_per_fc": float(np.sqrt(np.mean(isf ** 2))) * 1e-15,
            "check_transient_ps": noisy[0] * 1e12, "check_noiseless_ps": floor[0] * 1e12, "check_measured_ps": measured * 1e12,
            "check_isf_estimate_ps": expected * 1e12, "check_ratio": measured / expected,
            "check_cyclostationary_estimate_ps": cyclostationary * 1e12, "check_kick_cpu_s": run.seconds.get("ring_kicks", 0.0),
            "check_transient_cpu_s": noisy[1], "check_noiseless_cpu_s": floor[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.jitter")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("plot", help="phase noise by source from a blocks run's jitter.json")
    drawing.add_argument("result")
    drawing.add_argument("png")
    checking = commands.add_parser("check", help="the ISF estimate against a transient with seeded noise currents")
    checking.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    checking.add_argument("--cwire", type=float)
    checking.add_argument("--folder", default=str(spice.BUILD / "jitter_check"))
    args = parser.parse_args(argv)

    if args.command == "plot":
        try:
            result = json.loads(Path(args.result).read_text())
            result["ratios"] = {int(ratio): value for ratio, value in result["ratios"].items()}
        except (OSError, ValueError, KeyError) as error:
            print(f"error: can't read {args.result}: {error}", file=sys.stderr)
            return 1
        plot(result, args.png)
        return 0

    try:
        found = check(args.corner, Path(args.folder) / args.corner, args.cwire)
    except (spice.SimulationError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
