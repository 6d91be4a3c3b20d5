import argparse
import dataclasses
import os
import re
import resource
import sys

import numpy as np

from . import jitter, measure, model, spice, supply
from .measure import MeasureError
from .params import FREF, TARGETS, WINDOW, CoreFigures
from .run import I0_GATE, PHASES, Run, drive_lines, node_values, prepared, read_snapshot, report
from .spice import SimulationError

TRIM_CODES = (0, 1, 127, 128, 129, 254, 255)
# Every carry of the binary trim, where a step is largest, measured at the higher frequency where a step is most degrees.
CARRY_CODES = (2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64)
DETECTOR_CODES = (128, 144)
TUNING_FIRST, TUNING_DWELL = 4.5e-9, 1.4e-9
PULL_WINDOWS = ((3.3e-9, 5.0e-9), (5.3e-9, 7.0e-9), (7.3e-9, 9.0e-9))
PULL_OFFSET = 7e-9
RIPPLE = 20e6
PHASE_STEP = 50e-12
LEAD_CYCLES = 6
# The run after the step lasts until the model of this corner's loop has brought the step within 2 ps
SETTLED_WITHIN = 2e-12
SETTLE_CYCLES_MAX = 128
MEASURED_CYCLES = 16
LOOP_VECTORS = ["ref", "fb", "vctrl", "isupply", "divclk", "up", "dn", "pgate0"]
SNAPSHOT_STEP = 0.1e-9


# OSCILLATOR

def plateau_frequencies(time, differential, first, dwell, count=8, settle=0.3e-9):
    """Ring frequency on each plateau of a run whose first plateau ends at first and the others last dwell.
    Each is taken over the whole periods between settle after the plateau starts and its end."""
    rises = measure.edges(time, differential, 0.0, "rise")
    if time[-1] < first + (count - 1) * dwell * 0.999:
        raise MeasureError("the run ends before its last plateau")
    result = []
    for k in range(count):
        stop = first + k * dwell
        start = max(stop - dwell + settle, 0.0) if k else stop - dwell
        inside = rises[(rises > start) & (rises < stop)]
        if len(inside) < 2:
            raise MeasureError(f"plateau {k} holds {len(inside)} ring edges, too few for a frequency")
        result.append(measure.frequency(inside))
    return result


def tuning(run, levels=WINDOW):
    """Frequency of each band at each control voltage (Hz), band code 0 the fastest."""
    table = {band: [] for band in range(8)}
    for vcontrol in levels:
        (t, waves), _ = run.deck("ring_tuning", {"vcontrol": vcontrol, "first": TUNING_FIRST, "dwell": TUNING_DWELL},
                                 ["ph0", "ph4", "vring"], f"{vcontrol * 1e3:.0f}mv")
        for band, frequency in enumerate(plateau_frequencies(t, waves["ph0"] - waves["ph4"], TUNING_FIRST, TUNING_DWELL)):
            table[band].append(frequency)
    return table


def band_figures(table):
    """Overlap of each band with the next code's band, which the binary band search relies on (code 0 is the fastest)."""
    ranges = [(min(table[band]), max(table[band])) for band in sorted(table)]
    overlaps = []
    for (low_fast, high_fast), (low_slow, high_slow) in zip(ranges, ranges[1:]):
        overlaps.append(100 * (high_slow - low_fast) / min(high_fast - low_fast, high_slow - low_slow))
    return {"fmin_ghz": min(low for low, _ in ranges) / 1e9, "fmax_ghz": max(high for _, high in ranges) / 1e9,
            "overlap_pct": min(overlaps)}


def operating_point(table, target):
    """The band whose window centre lies nearest the target, and the control voltage that gives it."""
    inside = {band: row for band, row in table.items() if min(row) <= target <= max(row)}
    if not inside:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    band = min(inside, key=lambda band: abs(inside[band][1] - target))
    row = inside[band]
    order = np.argsort(row)
    return band, float(np.interp(target, np.array(row)[order], np.array(WINDOW)[order]))


def window_frequency(rises, start, stop):
    inside = rises[(rises > start) & (rises < stop)]
    if len(inside) < 3:
        raise MeasureError(f"too few ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return measure.frequency(inside)


def pull_ppm(frequencies):
    """Ring frequency change at Q code 255 against code 0, from windows at codes 0, 255 and 0, so a linear drift cancels."""
    before, during, after = frequencies
    return (during - (before + after) / 2) / during * 1e6


def one_period(time, waves, stop):
    """The ring phases over the last whole period before stop, from a ph0-ph4 rising crossing to the next."""
    rises = measure.edges(time, waves["ph0"] - waves["ph4"], 0.0, "rise")
    rises = rises[rises < stop]
    if len(rises) < 2:
        raise MeasureError("no whole ring period before the end of the window")
    start, end = rises[-2], rises[-1]
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return end - start, {name: (grid - start, np.interp(grid, time, waves[name])) for name in PHASES}


def ring_points(run, table):
    """Both operating points in one run of the ring with its I and Q buffers: the ring pull of the trim, the ring
    voltage, and one recorded period of the ring phases for the buffer bench."""
    points = {ratio: operating_point(table, target) for ratio, target in TARGETS.items()}
    params = {"banda": points[12][0], "vcontrola": points[12][1], "bandb": points[10][0], "vcontrolb": points[10][1]}
    (t, waves), _ = run.deck("osc_trim", params, ["ph0", "ph2", "ph4", "ph6", "vring"])
    rises = measure.edges(t, waves["ph0"] - waves["ph4"], 0.0, "rise")
    result = {}
    for ratio, offset in ((12, 0.0), (10, PULL_OFFSET)):
        frequencies = [window_frequency(rises, start + offset, stop + offset) for start, stop in PULL_WINDOWS]
        start, stop = (value + offset for value in PULL_WINDOWS[2])
        period, drive = one_period(t, waves, stop)
        inside = (t > start) & (t < stop)
        result[ratio] = {"band": points[ratio][0], "vcontrol": points[ratio][1], "pull_ppm": pull_ppm(frequencies),
                         "frequency": frequencies[2], "vring": float(np.mean(waves["vring"][inside])),
                         "period": period, "drive": drive}
    return result


def buffer_sequence(period, codes, first, hold=()):
    """(start, code) steps: each held code for its own time, then each code for six ring periods. A code step
    settles in about 0.5 ns at ss, so the phase is read over the last four periods of each, which also averages
    the edges' interpolation error of a few hundredths of a degree."""
    sequence, now = [], 0.0
    for code, length in hold:
        sequence.append((now, code))
        now += length
    if not hold:
        sequence.append((0.0, codes[0]))
        now = first
        codes = codes[1:]
    for code in codes:
        sequence.append((now, code))
        now += 6 * period
    return sequence, now


def segment_phases(time, waves, sequence, stop, period, vdd):
    """Q-against-I phase error (mean of rising and falling edges) over the last four periods of each step."""
    ends = [start for start, _ in sequence[1:]] + [stop]
    phases = {}
    for (start, code), end in zip(sequence, ends):
        inside = (time > max(start + period * 1.95, end - 4.05 * period)) & (time <= end)
        error = measure.iq_error_deg(time[inside], waves["clk_i"][inside], waves["clk_q"][inside], vdd / 2)
        phases[code] = (error.rising_deg + error.falling_deg) / 2
    return phases


def span_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settled_value(time, value, start, stop, period):
    """Final value of an output settling on one slow pole, and that pole's time constant: Aitken's extrapolation
    from its means over three equal spans of whole ring periods between start and stop. The detector's slowest
    pole is about 4 ns at tt and 9 ns at ss, too slow to wait out on every run."""
    span = max(round((stop - start) / 3 / period), 1) * period
    if time[0] > stop - 3 * span or time[-1] < stop:
        raise MeasureError("the run does not cover the settling window")
    first, second, third = (span_mean(time, value, stop - (3 - k) * span, stop - (2 - k) * span) for k in range(3))
    if abs(third - second) < 1e-6:
        return third, 0.0
    ratio = (third - second) / (second - first) if second != first else np.inf
    # A ratio of 0.9 between spans is a time constant of about 9.5 spans.
    if not 0 < ratio < 0.9:
        raise MeasureError(f"the output is not settling on one pole (ratio {ratio:.3g} between spans)")
    return third + (third - second) * ratio / (1 - ratio), span / np.log(1 / ratio)


def detector_output(time, difference, start, stop, period, length=2e-9):
    """Settled mean of the detector's differential output from a hold between start and stop, and its peak
    ripple (half the peak-to-peak over the last whole ring periods, after a quadratic trend of the settling
    is taken out)."""
    inside = (time > stop - round(length / period) * period) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few detector samples in the window")
    trend = np.polyval(np.polyfit(time[inside], difference[inside], 2), time[inside])
    mean, constant = settled_value(time, difference, start + 0.4 * (stop - start), stop, period)
    return mean, float(np.ptp(difference[inside] - trend) / 2), constant


def detector_figures(first, second):
    """Each of first and second is (mean output V, peak ripple V, phase deg) at one trim code."""
    if first[2] == second[2]:
        raise MeasureError("the two trim codes give the same phase")
    gain = (second[0] - first[0]) / (second[2] - first[2])
    if gain == 0:
        raise MeasureError("the detector output does not move with the trim")
    return {"qpd_gain_mv_per_deg": gain * 1e3, "qpd_ripple_deg": first[1] / abs(gain)}


def buffers(run, point, codes, detector=False):
    """The I and Q output buffers with the detector, driven by the recorded ring phases, trim code stepped."""
    period = point["period"]
    if detector:
        hold = ((DETECTOR_CODES[0], 16e-9), (DETECTOR_CODES[1], 12e-9))
        sequence, stop = buffer_sequence(period, codes, 0.0, hold)
    else:
        sequence, stop = buffer_sequence(period, (128,) + tuple(codes), 3e-9)
    lines = drive_lines(point["drive"], period, sequence, run.vdd)
    (run.folder / "drive.spice").write_text("\n".join(lines) + "\n")
    tag = f"{1e-6 / period:.0f}mhz"
    names = ["clk_i", "clk_q", "clk_ib", "clk_qb", "avg_x", "avg_xn"]
    (t, waves), _ = run.deck("buffers", {"tstop": stop}, names, tag)
    if t[-1] < 0.999 * stop:
        raise SimulationError(f"the buffer run ended at {t[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    phases = segment_phases(t, waves, sequence, stop, period, run.vdd)
    duty_i = measure.duty(t[t > stop / 2], waves["clk_i"][t > stop / 2], run.vdd / 2).percent
    result = {"phases": phases, "duty_i_pct": duty_i}
    if detector:
        difference = waves["avg_x"] - waves["avg_xn"]
        outputs = []
        for (start, code), length in zip(sequence, (hold[0][1], hold[1][1])):
            mean, ripple, constant = detector_output(t, difference, start, start + length, period)
            inside = (t > start + length - 3 * period) & (t <= start + length)
            error = measure.iq_error_deg(t[inside], waves["clk_i"][inside], waves["clk_q"][inside], run.vdd / 2)
            outputs.append((mean, ripple, (error.rising_deg + error.falling_deg) / 2))
        # The step from the first code to the second settles on the detector's slowest pole alone.
        result |= detector_figures(*outputs) | {"qpd_offset_mv": outputs[0][0] * 1e3, "qpd_tau_ns": constant * 1e9}
    return result


def trim_figures(phases, frequency_pull=None):
    """Largest step between neighbouring codes that were measured, reach in the weaker direction, skew at 128."""
    steps = [abs(phases[code + 1] - phases[code]) for code in phases if code + 1 in phases]
    if not steps:
        raise MeasureError("no two neighbouring trim codes were measured")
    if (phases[255] - phases[128]) * (phases[0] - phases[128]) >= 0:
        raise MeasureError("the trim does not move Q in opposite directions from the middle code")
    reach = min(abs(phases[0] - phases[128]), abs(phases[255] - phases[128]))
    slope = (phases[255] - phases[0]) / 255
    return {"step": max(steps), "reach": reach, "skew": phases[128], "slope": slope}


def cycle_tone(time, value, rises, frequency, start, periods=1.0):
    """Amplitude and mean of one sine tone in a signal that also carries the ring's ripple. The signal is
    averaged over each ring period first, and the tone is fitted over the given periods of it from start."""
    time, value = measure._check(time, value)
    stop = start + periods / frequency
    rises = np.asarray(rises)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 20 or rises[0] - start > 0.02 / frequency or stop - rises[-1] > 0.02 / frequency:
        raise MeasureError("the ring edges do not cover one period of the tone")
    centres, means = [], []
    for left, right in zip(rises[:-1], rises[1:]):
        inside = (time > left) & (time < right)
        grid = np.concatenate(([left], time[inside], [right]))
        samples = np.interp(grid, time, value)
        centres.append((left + right) / 2)
        means.append(np.trapezoid(samples, grid) / (right - left))
    angle = 2 * np.pi * frequency * (np.array(centres) - start)
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (mean, sine, cosine), *_ = np.linalg.lstsq(basis, np.array(means), rcond=None)
    return float(np.hypot(sine, cosine)), float(mean)


def tail_rejection(run, point, ripple=RIPPLE, periods=0.5):
    """20 log10 of (dVDD/VDD) / (dI/I) for the tail current into the running ring, 5 mV at 20 MHz unless told.
    Half a period of the tone holds about a hundred ring periods, enough for the fit."""
    settle = 3e-9
    (t, waves), _ = run.deck("tail_rejection", {"band": point["band"], "vcontrol": point["vcontrol"], "settle": settle,
                                                "fripple": ripple, "periods": periods}, ["itail", "vdd", "ph0", "ph4"],
                             None if ripple == RIPPLE else f"{ripple / 1e6:.0f}mhz")
    rises = measure.edges(t, waves["ph0"] - waves["ph4"], 0.0, "rise")
    current, mean_current = cycle_tone(t, waves["itail"], rises, ripple, settle, periods)
    rail, mean_rail = cycle_tone(t, waves["vdd"], rises, ripple, settle, periods)
    if mean_current <= 0 or current <= 0:
        raise MeasureError("the tail current does not flow into the ring")
    return 20 * np.log10((rail / mean_rail) / (current / mean_current))


def startup(run, point, latched):
    """Time from the start of the supply ramp (or from the latched state) to the first of a run of full-swing
    edges at a restoring stage's output."""
    (t, waves), _ = run.deck("ring_startup", {"band": point["band"], "vcontrol": point["vcontrol"], "latched": latched,
                                              "tstop": 10e-9}, ["s0", "ph0", "ph4"], f"latched{latched}")
    return start_time(t, waves["s0"], run.vdd)


def start_time(time, clock, vdd):
    """The first of the full-swing rising edges that run on steadily to the end; nan where the clock never starts."""
    clock = np.asarray(clock, dtype=float)
    if not np.all(np.isfinite(clock)) or len(clock) != len(time):
        raise MeasureError("the clock waveform is garbled")
    if clock.max() < 0.9 * vdd or clock.min() > 0.1 * vdd:
        return float("nan")
    rises = measure.edges(time, clock, vdd / 2, "rise", hysteresis=0.8 * vdd)
    if len(rises) < 6:
        return float("nan")
    final = np.median(np.diff(rises[-4:]))
    steady = np.abs(np.diff(rises) - final) < 0.1 * final
    first = len(steady)
    while first > 0 and steady[first - 1]:
        first -= 1
    return float(rises[first])


# LOOP INPUTS

def pump(run, vcontrol, vring):
    """Pump currents at the operating point from their operating points, and the idle bias of the tail and pump."""
    log = run.deck_log("pump", {"vcontrol": vcontrol, "vringbias": vring})
    values = node_values(log)
    missing = {"pump_up", "pump_down"} - set(values)
    if missing:
        raise MeasureError(f"the pump bench printed no {', '.join(sorted(missing))}")
    return pump_figures(values["pump_up"], values["pump_down"]) | {"bias": bias_voltages(values)}


def pump_figures(up, down):
    """The bench source takes the up current (positive) and gives the down current (negative)."""
    if up <= 0 or down >= 0:
        raise MeasureError(f"pump currents of the wrong sign: up {up:.3g} A, down {down:.3g} A")
    return {"icp": (up - down) / 2, "mismatch_pct": 100 * (up + down) / ((up - down) / 2)}


def bias_voltages(values):
    """Node voltages of the idle tail and pump, named as they sit in the analog core."""
    mapping = {"xv2ii.": "xq.xosc.xv2i.", "xcpi.": "xq.xcp."}
    found = {}
    for name, value in values.items():
        for prefix, target in mapping.items():
            if name.startswith(prefix) and "#" not in name:
                found[target + name[len(prefix):]] = value
    for name, target in (("ibiasi", "ibias"), ("itaili", "xq.itail"), ("vringi", "xq.xosc.vring")):
        if name in values:
            found[target] = values[name]
    if len(found) < 20 or "ibias" not in found:
        raise MeasureError(f"the pump bench gave {len(found)} bias voltages, too few to start the loop from")
    return found


def path_delays(run):
    """Divider clock to fb, and PFD input to its pump drive, at 3.75 GHz (s)."""
    (t, waves), _ = run.deck("path_delay", {}, ["divclk", "fb", "ref", "up", "dn"])
    keep = t > 3e-9
    t = t[keep]
    level = run.vdd / 2
    clock = measure.edges(t, waves["divclk"][keep], level, "rise")
    feedback = measure.edges(t, waves["fb"][keep], level, "rise")
    reference = measure.edges(t, waves["ref"][keep], level, "rise")
    up = measure.edges(t, waves["up"][keep], level, "rise")
    down = measure.edges(t, waves["dn"][keep], level, "rise")
    return {"divider_delay": following_delay(clock, feedback, 150e-12, before=True),
            "pfd_delay": np.mean([following_delay(reference, up, 150e-12), following_delay(feedback, down, 150e-12)])}


def loop_delays(time, waves, ref, fb, start, vdd):
    """Divider and PFD delays in lock, from the loop's own waveforms after start (s)."""
    keep = time > start
    level = vdd / 2
    clock = measure.edges(time[keep], waves["divclk"][keep], level, "rise")
    up = measure.edges(time[keep], waves["up"][keep], level, "rise")
    down = measure.edges(time[keep], waves["dn"][keep], level, "rise")
    ref, fb = ref[ref > start], fb[fb > start]
    return {"divider_delay": following_delay(clock, fb, 150e-12, before=True),
            "pfd_delay": np.mean([following_delay(ref, up, 150e-12), following_delay(fb, down, 150e-12)])}


def following_delay(causes, effects, window, before=False):
    """Mean delay from each cause to the effect that follows it within the window. With before, each effect is
    paired with the last cause ahead of it instead (a divider output follows one of many clock edges)."""
    causes, effects = np.asarray(causes), np.asarray(effects)
    delays = []
    if before:
        for effect in effects:
            ahead = causes[causes < effect]
            if len(ahead) and effect - ahead[-1] < window:
                delays.append(effect - ahead[-1])
    else:
        for cause in causes:
            after = effects[effects > cause]
            if len(after) and after[0] - cause < window:
                delays.append(after[0] - cause)
    if not delays:
        raise MeasureError("no effect follows its cause within the window")
    return float(np.mean(delays))


def tail_noise(run, vcontrol, vring):
    """The tail current's noise referred to the control voltage by .noise: frequency (Hz) and density (V/sqrt(Hz))."""
    run.deck_log("tail_noise", {"vcontrol": vcontrol, "vringbias": vring})
    data = np.loadtxt(run.folder / "tail_noise.txt", ndmin=2)
    if data.shape[1] != 4:
        raise MeasureError("tail_noise.txt does not hold two noise spectra")
    return data[:, 0], data[:, 1]


def filter_of(run):
    return model.filter_values(spice.ROOT / "spice" / "lpf.spice", run.scale("rscale"), run.scale("cscale"))


# MODEL

def core_figures(run, table, point, pumped, delays, trim, detector):
    """The corner's figures for the model and the plant, every one measured in this run but the detector's fast
    pole, which is the first RC section's design value."""
    resistance, c1, c2 = filter_of(run)
    scale = run.scale("rscale") * run.scale("cscale")
    return CoreFigures(bands=table, icp=pumped["icp"], resistance=resistance, c1=c1, c2=c2,
                       divider_delay=delays["divider_delay"], pfd_delay=delays["pfd_delay"], vpreset=run.vdd / 2,
                       vhigh=run.vdd - 0.05, pump_mismatch=-pumped["mismatch_pct"] / 100,
                       qpd_gain=detector["qpd_gain_mv_per_deg"] * 1e-3,
                       qpd_tau=(max(detector["qpd_tau_ns"] * 1e-9, 0.1e-9), 0.9e-9 * scale),
                       trim_step=trim["slope"], iq_skew=trim["skew"],
                       source=f"schematic, block bench at {run.corner}", extra={"vring": point["vring"]})


def loop_figures(core):
    """Phase margin and bandwidth of the sampled loop at both ratios."""
    figures = {}
    for ratio in TARGETS:
        loop = model.loop_from_core(core, ratio)
        result = model.margins(loop)
        figures |= {f"kvco_ghz_per_v_n{ratio}": loop.kvco / 1e9, f"phase_margin_deg_n{ratio}": result["phase_margin_deg"],
                    f"bandwidth_mhz_n{ratio}": result["bandwidth_hz"] / 1e6, f"crossover_mhz_n{ratio}": result["crossover_hz"] / 1e6}
    figures["phase_margin_deg"] = min(figures["phase_margin_deg_n10"], figures["phase_margin_deg_n12"])
    figures["bandwidth_mhz"] = max((figures["bandwidth_mhz_n10"], figures["bandwidth_mhz_n12"]), key=lambda value: abs(value - 20))
    return figures


def lock_time(run, core):
    """Reset to the locked pin, the RTL closed around the plant at this corner's figures, worse ratio (s)."""
    from . import logic

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return logic.lock_time(core, run.folder / "logic")
    except logic.LogicError as error:
        print(f"lock time: {error}", file=sys.stderr)
        return float("nan")
    finally:
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        run.seconds["logic"] = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


# LOOP

def loop_point(run, ratio):
    """Band and control voltage that give the target, from the ring with its real loads: the band whose
    mid-window frequency lies nearest, then a secant step from two control voltages in that band."""
    target = TARGETS[ratio]
    (t, waves), _ = run.deck("ring_tuning", {"vcontrol": WINDOW[1], "first": TUNING_FIRST, "dwell": TUNING_DWELL},
                             ["ph0", "ph4", "vring"])
    middles = plateau_frequencies(t, waves["ph0"] - waves["ph4"], TUNING_FIRST, TUNING_DWELL)
    band = int(np.argmin([abs(value - target) for value in middles]))
    first, switch, stop = WINDOW[1], 4.5e-9, 7e-9
    second = float(np.clip(first + (target - middles[band]) / 2.2e9, WINDOW[0], WINDOW[2]))
    if abs(second - first) < 0.01:
        second = first + 0.02
    (t, waves), _ = run.deck("ring_point", {"band": band, "vcontrola": first, "vcontrolb": second, "tswitch": switch,
                                            "tstop": stop}, ["ph0", "ph4", "vring"])
    rises = measure.edges(t, waves["ph0"] - waves["ph4"], 0.0, "rise")
    low, high = window_frequency(rises, switch - 1.2e-9, switch), window_frequency(rises, switch + 1.0e-9, stop)
    kvco = (high - low) / (second - first)
    if kvco <= 0:
        raise MeasureError("the ring frequency does not rise with the control voltage")
    vstart = second + (target - high) / kvco
    inside = t > switch + 1.0e-9
    return {"band": band, "vstart": vstart, "kvco": kvco, "vring": float(np.mean(waves["vring"][inside])),
            "middles": middles}


def first_edges(run, point, bias, length=8e-9):
    """The oscillator and dividers running regularly, with the filter at vstart and nothing pumped.

    A first run from power-up, whose reference copies fb so that the dividers' irregular first edges pump
    nothing, gives a snapshot of every node in the low half of a regular feedback period. A second run from
    that snapshot, with the reference held, gives the next feedback edge and the delay of the reference chain.
    Returns the time of that edge in the second run's time, and the chain delay.
    """
    params = {"band": point["band"], "vstart": point["vstart"], "copy": 1, "tref0": 1, "tstep": 1, "tstop": length,
              "tprint": SNAPSHOT_STEP, "snapshot": 1}

    # The I0 gate's move at the start is measured in a 1 ns run first, so that the start run's ring runs at its
    # settled current, and again in the start run for the runs from the snapshot.
    settled = bias[I0_GATE]
    for tag, stop in (("kick", 1e-9), ("start", length)):
        cold = bias_lines(bias, run.vdd) + [".ic v(xq.xosc.ph0)=0 v(xq.xosc.ph4)=0.3"]
        (run.folder / "state.spice").write_text("\n".join(cold) + "\n")
        (t, waves), _ = run.deck("loop", params | {"tstop": stop, "snapshot": int(tag == "start")}, LOOP_VECTORS, tag)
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

    # A snapshot restarts the ring and the dividers within a cycle or two of where they were, so the
    # second run finds the edge anew, with its reference test edge well after it.
    expected = start["next"] - times[index]
    test = expected + 0.5 / FREF
    params = {"band": point["band"], "vstart": point["vstart"], "copy": 0, "tref0": test, "tstep": 1,
              "tstop": test + 0.2e-9}
    (t, waves), _ = run.deck("loop", params, LOOP_VECTORS, "first")
    feedback = measure.edges(t, waves["fb"], level, "rise", hysteresis)
    reference = measure.edges(t, waves["ref"], level, "rise", hysteresis)
    feedback = feedback[feedback < test]
    if len(feedback) != 1 or abs(feedback[0] - expected) > 0.4 / FREF or not len(reference):
        raise MeasureError("the run from the snapshot does not give one feedback edge near the expected time")
    return float(feedback[0]), float(reference[0] - test)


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


SNAPSHOT_SKIP = ("xq.vctrl", "xq.xlpf.zero", "ref", "refin", "refmid", "refsrc", "refa", "refb", "xq.up", "xq.upb",
                 "xq.dn", "xq.dnb")


def snapshot_lines(state, index, bias):
    """.ic lines for the snapshot's node voltages at one time, leaving out device-internal nodes, branch currents,
    the bench's sources, the filter, the PFD and every node that the settled bias sets."""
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


def free_response(loop, cycles):
    """Edge error of the closed sampled loop from each state alone, one column a state, with no reference change."""
    system = model.sampled_states(loop)
    closed = np.asarray(system.A) - np.asarray(system.B) @ np.asarray(system.C)
    rows, power = [], np.eye(len(closed))
    for _ in range(cycles):
        rows.append(-(np.asarray(system.C) @ power).ravel())
        power = closed @ power
    return np.array(rows)


def step_comparison(ref, fb, begin, step_at, period, loop):
    """The transistor loop's edge errors against the model's, for a reference phase step at step_at.

    The errors are taken from the first reference edge after begin. The loop is still moving from its start to
    its static offset when the step comes, so the model's state at that first edge is fitted on the cycles before
    the step and carried through it, and the static offset is what the model leaves unexplained over the last
    16 cycles. Returns the largest difference after the step as a share of the step.
    """
    first = int(np.searchsorted(ref, begin))
    errors = measure.edge_error(ref, fb, period)[first:]
    lead = int(np.searchsorted(ref[first:], step_at))
    if lead < 4 or len(errors) - lead < MEASURED_CYCLES + 10 or np.any(np.isnan(errors)):
        raise MeasureError("the loop slipped a cycle, or ran too short before or after the phase step")
    predicted = np.concatenate([np.zeros(lead), model.phase_step_response(loop, PHASE_STEP, len(errors) - lead)])
    free = free_response(loop, len(errors))
    offset, start = float(np.mean(errors[-MEASURED_CYCLES:])), np.zeros(len(errors))
    for _ in range(6):
        state, *_ = np.linalg.lstsq(free[:lead], errors[:lead] - offset, rcond=None)
        start = free @ state
        offset = float(np.mean((errors - predicted - start)[-MEASURED_CYCLES:]))
    difference = (errors - offset - start - predicted)[lead:]
    return {"model_error_pct": 100 * float(np.max(np.abs(difference))) / PHASE_STEP, "static_offset_ps": offset * 1e12,
            "lead_residual_ps": start[lead] * 1e12, "expected": offset + start + predicted, "begin": first}


def bias_lines(bias, vdd):
    """The supply node is set too, so the I0 gate filter's capacitor to vdd starts with its settled voltage."""
    return ["* settled bias of the tail and the pump, from the pump bench's operating point", f".ic v(vdd)={vdd:.6g}"] + [
        f".ic v({name})={value:.9g}" for name, value in sorted(bias.items())]


def settle_time(loop_model):
    """Time after the step from which the model's phase-step error stays within SETTLED_WITHIN."""
    error = np.abs(model.phase_step_response(loop_model, PHASE_STEP, SETTLE_CYCLES_MAX))
    outside = np.flatnonzero(error > SETTLED_WITHIN)
    if outside.size and outside[-1] == SETTLE_CYCLES_MAX - 1:
        raise MeasureError(f"the model's loop does not settle within {SETTLE_CYCLES_MAX} reference cycles")
    return (outside[-1] + 1 if outside.size else 0) / loop_model.fref


def loop(run, ratio=12, plot=None):
    run.settle_bias()
    point = loop_point(run, ratio)
    pumped = pump(run, point["vstart"], point["vring"])
    settled = pumped["bias"][I0_GATE]
    feedback, chain = first_edges(run, point, dict(pumped["bias"]))
    resistance, c1, c2 = filter_of(run)

    # The delays are not known before the run; they move the slowest pole by well under a cycle.
    undelayed = model.Loop(icp=pumped["icp"], kvco=point["kvco"], resistance=resistance, c1=c1, c2=c2, ratio=ratio,
                           fref=FREF, delay=0.0)
    settle = settle_time(undelayed)
    period = 1 / FREF
    start = feedback - chain
    step_at = start + (LEAD_CYCLES - 0.5) * period
    stop = start + LEAD_CYCLES * period + settle + (MEASURED_CYCLES + 0.5) * period
    params = {"band": point["band"], "vstart": point["vstart"], "copy": 0, "tref0": start, "tstep": step_at,
              "phasestep": PHASE_STEP, "tstop": stop}
    (t, waves), _ = run.deck("loop", params, LOOP_VECTORS)
    if t[-1] < 0.999 * stop:
        raise SimulationError(f"the loop run ended at {t[-1] * 1e9:.1f} ns of {stop * 1e9:.0f} ns")
    ref = measure.edges(t, waves["ref"], run.vdd / 2, "rise")
    fb = measure.edges(t, waves["fb"], run.vdd / 2, "rise", hysteresis=0.1 * run.vdd)
    error = measure.lock_error(ref, fb, period, last=MEASURED_CYCLES)
    gate_error = i0_gate_kick(t, waves["pgate0"], settled, ref[-MEASURED_CYCLES - 1])
    if abs(gate_error) > 1e-3:
        raise MeasureError(f"the I0 gate sits {gate_error * 1e3:.2f} mV from its operating point in the measured cycles")
    delays = loop_delays(t, waves, ref, fb, stop - (MEASURED_CYCLES + 0.5) * period, run.vdd)

    loop_model = dataclasses.replace(undelayed, delay=delays["divider_delay"] + delays["pfd_delay"])
    comparison = step_comparison(ref, fb, start - 0.25 * period, step_at, period, loop_model)
    if plot:
        plot_lock(plot, t, waves, ref, fb, step_at, comparison, run.corner)
    power = measure.average_power(t, waves["isupply"], run.vdd, ref[-MEASURED_CYCLES - 1], ref[-1])
    spur = measure.reference_spur_dbc(t, waves["vctrl"], ref[-MEASURED_CYCLES - 1], MEASURED_CYCLES, FREF, point["kvco"])
    return {"lock_error_ps": error * 1e12, "power_mw": power * 1e3, "model_error_pct": comparison["model_error_pct"],
            "spur_dbc": spur,
            "static_offset_ps": comparison["static_offset_ps"], "lead_residual_ps": comparison["lead_residual_ps"],
            "i0_gate_error_mv": gate_error * 1e3, "loop_settle_ns": settle * 1e9,
            "loop_band": point["band"], "loop_vstart": point["vstart"], "loop_kvco_ghz_per_v": point["kvco"] / 1e9,
            "loop_icp_ua": pumped["icp"] * 1e6, "reference_start_ns": start * 1e9,
            "divider_delay_ps": delays["divider_delay"] * 1e12, "pfd_delay_ps": delays["pfd_delay"] * 1e12,
            "vctrl_final": float(np.interp(ref[-1], t, waves["vctrl"])),
            "output_ghz": ratio * measure.frequency(fb[-MEASURED_CYCLES:]) / 1e9}


# PLOTS

def plot_tuning(path, table, corner):
    from .plots import plot_tuning as draw

    draw(path, {corner: table}, f"development run at {corner}")


def plot_lock(path, t, waves, ref, fb, step_at, comparison, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    error = measure.edge_error(ref, fb, 1 / FREF)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(t * 1e9, waves["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref * 1e9, error * 1e12, ".", markersize=3, label="transistors")
    begin = comparison["begin"]
    bottom.plot(ref[begin:begin + len(comparison["expected"])] * 1e9, comparison["expected"] * 1e12, linewidth=0.8,
                label="model, with the static offset and the start's residual")
    bottom.axvline(step_at * 1e9, color="grey", linewidth=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    top.set_title(f"Closed loop in transistors at {corner}, N = 12, 50 ps reference step, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# DRIVER

def tuning_figures(table):
    figures = {}
    for band, row in table.items():
        for label, value in zip(("low", "mid", "high"), row):
            figures[f"band{band}_{label}_ghz"] = value / 1e9
    for band, row in table.items():
        figures[f"band{band}_kvco_ghz_per_v"] = (row[2] - row[0]) / (WINDOW[2] - WINDOW[0]) / 1e9
    return figures | band_figures(table)


def blocks(run, plot=None):
    run.settle_bias()
    table = tuning(run)
    if plot:
        plot_tuning(plot, table, run.corner)
    figures = tuning_figures(table)

    points = ring_points(run, table)
    figures["trim_pull_ppm"] = max(abs(points[ratio]["pull_ppm"]) for ratio in TARGETS)
    fast = buffers(run, points[12], TRIM_CODES + CARRY_CODES, detector=True)
    slow = buffers(run, points[10], TRIM_CODES)
    trims = {12: trim_figures(fast["phases"]), 10: trim_figures(slow["phases"])}
    for ratio, result in trims.items():
        tag = f"{TARGETS[ratio] / 1e9:.3f}".replace(".", "p")
        figures |= {f"trim_step_deg_{tag}": result["step"], f"trim_range_deg_{tag}": result["reach"],
                    f"iq_skew_deg_{tag}": result["skew"], f"trim_pull_ppm_{tag}": points[ratio]["pull_ppm"]}
    figures["trim_step_deg"] = max(result["step"] for result in trims.values())
    figures["trim_range_deg"] = min(result["reach"] for result in trims.values())
    figures |= {name: fast[name] for name in ("qpd_gain_mv_per_deg", "qpd_ripple_deg", "qpd_offset_mv", "qpd_tau_ns")}
    figures["duty_i_pct_3p750"] = fast["duty_i_pct"]

    figures["tail_rejection_db"] = tail_rejection(run, points[12])
    figures["startup_ramp_ns"] = startup(run, points[12], 0) * 1e9
    figures["startup_latched_ns"] = startup(run, points[12], 1) * 1e9
    times = (figures["startup_ramp_ns"], figures["startup_latched_ns"])
    figures["startup_ns"] = float("nan") if any(map(np.isnan, times)) else max(times)

    pumped = pump(run, points[12]["vcontrol"], points[12]["vring"])
    delays = path_delays(run)
    figures |= {"icp_ua": pumped["icp"] * 1e6, "pump_mismatch_pct": pumped["mismatch_pct"],
                "divider_delay_ps": delays["divider_delay"] * 1e12, "pfd_delay_ps": delays["pfd_delay"] * 1e12}
    core = core_figures(run, table, points[12], pumped, delays, trims[12], fast)
    core.save(run.folder / "core.json")
    figures |= loop_figures(core)
    tails = {}
    for ratio in TARGETS:
        tails[ratio] = tail_noise(run, points[ratio]["vcontrol"], points[ratio]["vring"])
    figures["tail_jitter_ps"] = model.vco_jitter(model.loop_from_core(core, 12), *tails[12], TARGETS[12]) * 1e12
    figures["lock_time_us"] = lock_time(run, core) * 1e6

    # SUPPLY-INDUCED JITTER
    rejection, curves = supply.figures(run, core, points)
    figures |= rejection
    worse = rejection["supply_worst_ratio"]
    supply.save_curve(run.folder / "supply_jitter.json", curves[worse], run.corner, worse)

    # INTEGRATED JITTER
    estimate = jitter.estimate(run, core, points, {ratio: (frequency, density ** 2)
                                                   for ratio, (frequency, density) in tails.items()})
    jitter.save(estimate, run.folder / "jitter.json")
    figures |= jitter.figures(estimate)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.bench")
    parser.add_argument("bench", choices=("blocks", "loop"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="PNG of the tuning curves (blocks) or of the lock transient (loop)")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, args.bench), args.corner)
    try:
        figures = blocks(run, plot=args.plot) if args.bench == "blocks" else loop(run, plot=args.plot)
    except (SimulationError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures, run.seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
