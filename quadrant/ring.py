import numpy as np

from . import measure
from .measure import MeasureError
from .params import TARGETS, WINDOW
from .run import PHASES

TUNING_FIRST, TUNING_DWELL = 4.5e-9, 1.4e-9
PULL_WINDOWS = ((3.3e-9, 5.0e-9), (5.3e-9, 7.0e-9), (7.3e-9, 9.0e-9))
PULL_OFFSET = 7e-9
REFINE_STEP = 0.01     # V

# START-UP
# Started means full-swing edges within 10 % of the period that the band table gives for the deck's band and held
# control voltage. The I0 gate and vring settle for over 10 ns after a supply ramp, so a reference taken from the
# run's own last edges moved the figure with the run's length.
STEADY_SHARE = 0.1
STEADY_PERIODS = 4
CONTROL_WINDOW = (1.5e-9, 2.5e-9)
# The ramp run holds a start at the row's 10 ns with four periods after it, and every latched start so far came
# within 0.8 ns.
RAMP_STOP = 11.5e-9
LATCHED_STOP = 3e-9


# TUNING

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


def tuning_figures(table):
    figures = {}
    for band, row in table.items():
        for label, value in zip(("low", "mid", "high"), row):
            figures[f"band{band}_{label}_ghz"] = value / 1e9
    for band, row in table.items():
        figures[f"band{band}_kvco_ghz_per_v"] = (row[2] - row[0]) / (WINDOW[2] - WINDOW[0]) / 1e9
    return figures | band_figures(table)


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


# TRIM PULL AND RECORDED PERIOD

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


# LOOP OPERATING POINT

def band_middles(run):
    """Ring frequency of every band at mid-window (Hz), with its real loads."""
    (t, waves), _ = run.deck("ring_tuning", {"vcontrol": WINDOW[1], "first": TUNING_FIRST, "dwell": TUNING_DWELL},
                             ["ph0", "ph4", "vring"])
    return plateau_frequencies(t, waves["ph0"] - waves["ph4"], TUNING_FIRST, TUNING_DWELL)


def loop_point(run, ratio, middles=None):
    """Band and control voltage that give the target, from the ring with its real loads: the band whose
    mid-window frequency lies nearest, then a secant step from two control voltages in that band. The
    mid-window frequencies serve both ratios, so a bench that closes both passes them in."""
    target = TARGETS[ratio]
    if middles is None:
        middles = band_middles(run)
    band = int(np.argmin([abs(value - target) for value in middles]))
    first = WINDOW[1]
    second = float(np.clip(first + (target - middles[band]) / 2.2e9, WINDOW[0], WINDOW[2]))
    if abs(second - first) < 0.01:
        second = first + 0.02
    (low, high), vring = ring_pair(run, band, first, second)
    kvco = (high - low) / (second - first)
    vstart = second + (target - high) / kvco
    return {"band": band, "vstart": vstart, "kvco": kvco, "vring": vring[1], "middles": middles}


def refined_point(run, point, ratio):
    """The loop point with vstart moved by one more secant step, from the ring at vstart and REFINE_STEP above it.
    A band's tuning bows between the two control voltages of loop_point, so its vstart can miss the target by a
    few tenths of a percent, and a run held in lock with no start search of its own then measures a pull-in."""
    first = point["vstart"]
    second = first + REFINE_STEP
    (low, high), vring = ring_pair(run, point["band"], first, second, "refined")
    vstart = first + (TARGETS[ratio] - low) * (second - first) / (high - low)
    return point | {"vstart": vstart, "vring": vring[0]}


def ring_pair(run, band, first, second, tag=None):
    """Ring frequency and mean vring at the control voltage first, then at second after the deck's switch."""
    switch, stop = 4.5e-9, 7e-9
    (t, waves), _ = run.deck("ring_point", {"band": band, "vcontrola": first, "vcontrolb": second, "tswitch": switch,
                                            "tstop": stop}, ["ph0", "ph4", "vring"], tag)
    rises = measure.edges(t, waves["ph0"] - waves["ph4"], 0.0, "rise")
    low, high = window_frequency(rises, switch - 1.2e-9, switch), window_frequency(rises, switch + 1.0e-9, stop)
    if (high - low) * (second - first) <= 0:
        raise MeasureError("the ring frequency does not rise with the control voltage")
    held = [(t > switch - 1.2e-9) & (t < switch), t > switch + 1.0e-9]
    return (low, high), [float(np.mean(waves["vring"][inside])) for inside in held]


# START-UP

def startup(run, point, latched, table):
    """Time from the start of the supply ramp (or from the latched state) to the first of a run of full-swing
    edges at a restoring stage's output whose period lies within STEADY_SHARE of the ring's own period at the
    deck's band and control voltage, read from the band table."""
    stop = LATCHED_STOP if latched else RAMP_STOP
    (t, waves), _ = run.deck("ring_startup", {"band": point["band"], "vcontrol": point["vcontrol"], "latched": latched,
                                              "tstop": stop}, ["s0", "vctrl"], f"latched{latched}")
    frequency = table_frequency(table, point["band"], held_control(t, waves["vctrl"]))
    return start_time(t, waves["s0"], run.vdd, 1 / frequency)


def held_control(time, vcontrol):
    """The control voltage that preset holds, from a fixed window after the supply ramp."""
    inside = (time > CONTROL_WINDOW[0]) & (time < CONTROL_WINDOW[1])
    if time[-1] < CONTROL_WINDOW[1] or not inside.any():
        raise MeasureError("the start-up run ends before its control voltage is read")
    return float(np.mean(vcontrol[inside]))


def table_frequency(table, band, vcontrol):
    """Ring frequency of a band at a control voltage inside the window, from the band table."""
    if not WINDOW[0] <= vcontrol <= WINDOW[2]:
        raise MeasureError(f"the control voltage {vcontrol:.3f} V lies outside the tuning window")
    return float(np.interp(vcontrol, WINDOW, table[band]))


def start_time(time, clock, vdd, period):
    """The first full-swing rising edge from which every later period lies within STEADY_SHARE of period, with at
    least STEADY_PERIODS of them; nan where the clock never starts or the run ends before that."""
    clock = np.asarray(clock, dtype=float)
    if not np.all(np.isfinite(clock)) or len(clock) != len(time):
        raise MeasureError("the clock waveform is garbled")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"the ring period {period} is not a period")
    if clock.max() < 0.9 * vdd or clock.min() > 0.1 * vdd:
        return float("nan")
    rises = measure.edges(time, clock, vdd / 2, "rise", hysteresis=0.8 * vdd)
    steady = np.abs(np.diff(rises) - period) < STEADY_SHARE * period
    first = len(steady)
    while first > 0 and steady[first - 1]:
        first -= 1
    if len(steady) - first < STEADY_PERIODS:
        return float("nan")
    return float(rises[first])
