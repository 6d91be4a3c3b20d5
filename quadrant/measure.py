from dataclasses import dataclass
import math
import os
import warnings

import numpy as np


class MeasureError(ValueError):
    """A waveform or input that cannot give a trustworthy measurement."""


def _check(time, *signals):
    """Return float arrays; time strictly increasing, all finite, same length."""
    t = np.asarray(time, dtype=float)
    out = [np.asarray(s, dtype=float) for s in signals]
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a 1-D array of at least 2 samples")
    for s in out:
        if s.shape != t.shape:
            raise MeasureError(f"signal has {s.size} samples, time has {t.size}")
    for a in (t, *out):
        if not np.all(np.isfinite(a)):
            raise MeasureError("waveform contains NaN or inf")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    return (t, *out)


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into (time, {name: values}).

    Columns are time, value, time, value, ... one pair per vector, in the order
    of the wrdata command; `names` labels them in that order (they need not
    match the header). A header line (`set wr_vecnames`) is accepted but not
    required. `set wr_singlescale` files are not supported. All time columns
    must be identical and strictly increasing.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"names must be non-empty and unique: {names}")
    if not os.path.isfile(path):
        raise MeasureError(f"no such wrdata file: {path}")
    with open(path) as f:
        first = next((line for line in f if line.strip()), "")
    if not first:
        raise MeasureError(f"empty wrdata file: {path}")
    tokens = first.split()
    try:
        [float(x) for x in tokens]
        header = False
    except ValueError:
        header = True
        if len(tokens) != 2 * len(names) or len(set(tokens[::2])) != 1:
            raise MeasureError(f"{path}: header {tokens} does not fit {len(names)} vectors")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # loadtxt warns on header-only files
            data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    except ValueError as e:
        raise MeasureError(f"{path}: unparsable wrdata: {e}") from None
    if data.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, "
                           f"expected {2 * len(names)} for {names}")
    time = data[:, 0]
    if not np.array_equal(data[:, ::2], np.repeat(time[:, None], len(names), axis=1)):
        raise MeasureError(f"{path}: time columns differ between vectors")
    try:
        _check(time, *data[:, 1::2].T)
    except MeasureError as e:
        raise MeasureError(f"{path}: {e}") from None
    return time, {n: data[:, 2 * k + 1] for k, n in enumerate(names)}


def edges(time, signal, threshold, direction, hysteresis=0.0):
    """Times where `signal` crosses `threshold` going "rise" or "fall".

    With hysteresis h > 0 a Schmitt trigger decides the edges: a rise counts
    only once the signal has gone below threshold - h/2 and then above
    threshold + h/2 (a fall the mirror image). Its time is the last crossing
    of `threshold` itself before the far band edge was reached, so noise around
    the threshold gives one edge, not several.
    """
    t, s = _check(time, signal)
    if direction not in ("rise", "fall"):
        raise MeasureError(f'direction must be "rise" or "fall", not {direction!r}')
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis must be >= 0, got {hysteresis}")
    if direction == "fall":
        s, threshold = -s, -threshold
    lo, hi = threshold - hysteresis / 2, threshold + hysteresis / 2
    mark = np.where(s >= hi, 1, np.where(s < lo, -1, 0))
    held = np.maximum.accumulate(np.where(mark != 0, np.arange(s.size), 0))
    state = mark[held]                      # last band the signal left: -1, +1 (0 before any)
    switch = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1
    up = np.flatnonzero((s[:-1] < threshold) & (s[1:] >= threshold))
    if switch.size == 0:
        raise MeasureError(f"signal never {direction}s through {abs(threshold)} "
                           f"(hysteresis {hysteresis})")
    k = up[np.searchsorted(up, switch) - 1]  # last threshold crossing before each switch
    return t[k] + (threshold - s[k]) * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def _edge_times(edge_times, least, purpose):
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or e.size < least:
        raise MeasureError(f"need at least {least} edges for {purpose}, got {e.size}")
    if not np.all(np.isfinite(e)) or not np.all(np.diff(e) > 0):
        raise MeasureError("edge times must be finite and strictly increasing")
    return e


def period(edge_times):
    """Mean period over the given edges (first to last / number of cycles)."""
    e = _edge_times(edge_times, 2, "a period")
    return (e[-1] - e[0]) / (e.size - 1)


def frequency(edge_times):
    """Mean frequency over the given edges, 1 / period(edge_times)."""
    return 1.0 / period(edge_times)


@dataclass
class Duty:
    percent: float          # mean of the per-cycle values
    per_cycle: np.ndarray   # percent, one per whole period (rise to rise)


def duty(time, signal, threshold, hysteresis=0.0):
    """Duty cycle in percent over whole periods, rise to rise."""
    rise = edges(time, signal, threshold, "rise", hysteresis)
    fall = edges(time, signal, threshold, "fall", hysteresis)
    if rise.size < 3:
        raise MeasureError(f"need 2 whole periods for duty, got {max(rise.size - 1, 0)}")
    j = np.searchsorted(fall, rise[:-1])   # first fall after each rise
    if np.any(j >= fall.size) or np.any(fall[np.minimum(j, fall.size - 1)] >= rise[1:]):
        raise MeasureError("rising and falling edges do not alternate")
    f = fall[j]
    per_cycle = 100.0 * (f - rise[:-1]) / np.diff(rise)
    return Duty(float(per_cycle.mean()), per_cycle)


@dataclass
class IQError:
    rising_deg: float   # mean (Q rise - I rise) phase - 90 deg; positive = Q late
    falling_deg: float  # same on falling edges
    worst_deg: float    # whichever of the two has the larger magnitude, signed


def _iq_phase_error(time, i, q, threshold, direction, hysteresis):
    ie = edges(time, i, threshold, direction, hysteresis)
    qe = edges(time, q, threshold, direction, hysteresis)
    pi, pq = period(ie), period(qe)
    if abs(pq / pi - 1) > 0.01:
        raise MeasureError(f"I period {pi:.6g} s and Q period {pq:.6g} s differ by more than 1 %")
    k = np.searchsorted(ie, qe, side="right") - 1   # nearest preceding I edge
    inside = (k >= 0) & (k < ie.size - 1)          # Q edge within a whole I period
    qe, k = qe[inside], k[inside]
    if k.size == 0 or np.any(np.diff(k) != 1):
        raise MeasureError(f"ambiguous I/Q pairing on {direction} edges "
                           "(an I period holds no Q edge or more than one)")
    phase = 360.0 * (qe - ie[k]) / (ie[k + 1] - ie[k])
    return float(np.mean(phase - 90.0))


def iq_error_deg(time, i, q, threshold, hysteresis=0.0):
    """Deviation from 90 deg of Q lagging I, on rising and on falling edges.

    Each Q edge is paired with the nearest preceding I edge of the same kind
    and its delay is taken as a phase of that I period. Q leading I by 90 deg
    (I and Q swapped) therefore reads as +180 deg. A duty-cycle difference
    between I and Q gives opposite errors on rising and falling edges.
    """
    rising = _iq_phase_error(time, i, q, threshold, "rise", hysteresis)
    falling = _iq_phase_error(time, i, q, threshold, "fall", hysteresis)
    worst = rising if abs(rising) >= abs(falling) else falling
    return IQError(rising, falling, worst)


def edge_error(ref_edges, fb_edges, period):
    """For each reference edge the signed time (fb - ref) to the nearest
    feedback edge; NaN where no feedback edge lies strictly within half a
    reference period (e.g. before the divider starts, or a cycle slip)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if not period > 0:
        raise MeasureError(f"period must be > 0, got {period}")
    if fb.size == 0 or not np.all(np.diff(fb) > 0) or not np.all(np.isfinite(fb)):
        raise MeasureError("feedback edges must be non-empty, finite and increasing")
    if not np.all(np.isfinite(ref)):
        raise MeasureError("reference edges must be finite")
    j = np.searchsorted(fb, ref)
    before = fb[np.maximum(j - 1, 0)] - ref
    after = fb[np.minimum(j, fb.size - 1)] - ref
    err = np.where(np.abs(before) <= np.abs(after), before, after)
    return np.where(np.abs(err) < period / 2, err, np.nan)


def lock_error(ref_edges, fb_edges, period, last=16):
    """Largest |fb - ref| edge error (seconds, >= 0) over the last `last`
    reference edges. Fails on a cycle slip in that window: a reference edge
    without a feedback edge within half a period, or extra feedback edges."""
    ref = np.asarray(ref_edges, dtype=float)
    if last < 1 or ref.size < last:
        raise MeasureError(f"need {last} reference edges, got {ref.size}")
    ref = ref[-last:]
    err = edge_error(ref, fb_edges, period)
    if np.any(np.isnan(err)):
        raise MeasureError(f"cycle slip: {np.count_nonzero(np.isnan(err))} reference edge(s) "
                           "without a feedback edge within half a period")
    fb = np.asarray(fb_edges, dtype=float)
    n_fb = np.count_nonzero((fb >= ref[0] - period / 2) & (fb < ref[-1] + period / 2))
    if n_fb != last:
        raise MeasureError(f"cycle slip: {n_fb} feedback edges for {last} reference edges")
    return float(np.max(np.abs(err)))


def edges_per_cycle(ref_edges, clock_edges):
    """Clock edges in each reference cycle, one count for each pair of consecutive reference edges.

    Every cycle's bounds are moved by the same amount, to half a clock period before the clock edge nearest
    the first reference edge, so that a clock edge that sits on a reference edge in lock falls in one cycle
    every time and not by chance in the one before.
    """
    ref = _edge_times(ref_edges, 2, "a cycle count")
    clock = _edge_times(clock_edges, 2, "a clock period")
    half = np.median(np.diff(clock)) / 2
    nearest = clock[np.argmin(np.abs(clock - ref[0]))]
    bounds = ref + (nearest - ref[0]) - half
    return np.diff(np.searchsorted(clock, bounds))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], in watts.

    `current` is ngspice's branch current of the supply source, i(vsupply):
    it flows from + to - through the source, so it is NEGATIVE when the source
    delivers current to the circuit. Power drawn = -vdd * mean(current), which
    is positive for a normally loaded supply. Trapezoidal integral, with the
    window ends interpolated.
    """
    t, i = _check(time, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window [{start}, {stop}] empty or outside data [{t[0]}, {t[-1]}]")
    inner = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inner], [stop]))
    iw = np.concatenate(([np.interp(start, t, i)], i[inner], [np.interp(stop, t, i)]))
    charge = np.sum((iw[1:] + iw[:-1]) * np.diff(tw)) / 2
    return float(-vdd * charge / (stop - start))


def reference_spur_dbc(time, vctrl, start, cycles, fref, kvco):
    """Reference spur (dBc) from the control-voltage ripple over `cycles` whole reference periods from `start`.

    The ripple's component at fref is fitted together with a line, so a slow drift of vctrl does not leak into it,
    and is taken as narrow-band FM of the oscillator: a deviation kvco * A at fref gives each sideband
    kvco * A / (2 * fref) of the carrier. The fit weighs each sample by its trapezoid share of the window, so the
    simulator's uneven time steps count by their length.
    """
    t, v = _check(time, vctrl)
    if not (fref > 0 and kvco > 0):
        raise MeasureError(f"fref and kvco must be > 0, got {fref} and {kvco}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"need a whole number of reference cycles, got {cycles}")
    stop = start + cycles / fref
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasureError(f"window [{start}, {stop}] outside data [{t[0]}, {t[-1]}]")
    inner = (t > start) & (t < stop)
    if np.count_nonzero(inner) < 8 * cycles:
        raise MeasureError("too few samples in the window to resolve the reference ripple")
    tw = np.concatenate(([start], t[inner], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    if np.ptp(vw) == 0:
        raise MeasureError("the control voltage is flat, with no ripple to measure")

    steps = np.diff(tw)
    weights = np.concatenate((steps, [0])) / 2 + np.concatenate(([0], steps)) / 2
    phase = 2 * np.pi * fref * (tw - start)
    basis = np.column_stack([np.ones_like(tw), (tw - start) * fref, np.cos(phase), np.sin(phase)])
    gram = basis.T @ (basis * weights[:, None])
    fit = np.linalg.solve(gram, basis.T @ (vw * weights))
    return 20 * math.log10(kvco * math.hypot(fit[2], fit[3]) / (2 * fref))


def settling_time(time, value, final, tolerance):
    """First time after which |value - final| stays below `tolerance`
    (interpolated entry into the band for the last time)."""
    t, v = _check(time, value)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be > 0, got {tolerance}")
    err = v - final
    out = np.flatnonzero(np.abs(err) >= tolerance)
    if out.size == 0:
        return float(t[0])
    k = out[-1]
    if k == t.size - 1:
        raise MeasureError(f"never settles within {tolerance} of {final}")
    edge = math.copysign(tolerance, err[k])
    return float(t[k] + (err[k] - edge) / (err[k] - err[k + 1]) * (t[k + 1] - t[k]))


def time_interval_error(edge_times):
    """Each edge's departure from the straight line fitted through all edges (s), and that line's period."""
    e = _edge_times(edge_times, 16, "a time-interval error")
    intervals = np.diff(e)
    typical = np.median(intervals)
    if np.any(np.abs(intervals / typical - 1) > 0.25):
        raise MeasureError("an interval differs from the median period by more than 25 %: a missing or extra edge")
    count = np.arange(e.size)
    slope, offset = np.polyfit(count, e, 1)
    return e - (offset + slope * count), float(slope)


def integrated_jitter(edge_times, low, high):
    """Rms jitter (s) between offsets low and high (Hz), from the edges of one clock, one edge a period.

    The time-interval error is Hann-windowed and its periodogram summed over the band. The record must hold
    at least four cycles of the lowest offset, and the band must stay below half the clock frequency.
    """
    error, spacing = time_interval_error(edge_times)
    rate = 1 / spacing
    if not 0 < low < high or not np.isfinite(high):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not an interval of positive offsets")
    if low < 4 * rate / error.size:
        raise MeasureError(f"the record of {error.size} edges is too short for offsets down to {low:g} Hz")
    if high > rate / 2:
        raise MeasureError(f"the band reaches past half the clock frequency ({rate / 2:g} Hz)")

    # ONE-SIDED PERIODOGRAM
    window = np.hanning(error.size)
    spectrum = np.fft.rfft(error * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    offsets = np.fft.rfftfreq(error.size, spacing)

    inside = (offsets >= low) & (offsets <= high)
    return float(np.sqrt(np.sum(density[inside]) * rate / error.size))
