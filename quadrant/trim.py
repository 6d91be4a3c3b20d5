import numpy as np

from . import measure
from .measure import MeasureError
from .run import drive_lines
from .spice import SimulationError

TRIM_CODES = (0, 1, 127, 128, 129, 254, 255)
# Every carry of the binary trim, where a step is largest, measured at the higher frequency where a step is most degrees.
CARRY_CODES = (2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 191, 192)
# The code below each carry into the driven bits 4 to 7, and 191 to 192, read at both frequencies.
DRIVEN_CARRIES = (15, 31, 63, 127, 191)
SLOW_CODES = TRIM_CODES + (15, 16, 31, 32, 63, 64, 191, 192)
DETECTOR_CODES = (128, 144)


# BUFFER RUN

def buffer_sequence(period, codes, first, hold=()):
    """(start, code) steps: each held code for its own time, then each code for six ring periods. A code step
    settles in about 0.5 ns at ss, so the phase is read over the last four periods of each."""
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


# DETECTOR OUTPUT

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


# SETTLING

def moving_mean(time, value, period):
    """The mean over the period before each sample, from the first sample a period after the start."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    inside = time >= time[0] + period
    return time[inside], (integral[inside] - np.interp(time[inside] - period, time, integral)) / period


def settling(time, value, step, stop, period, codes):
    """Time from the step until the difference, averaged over a ring period, stays within a quarter code of its
    final value, with the code taken as the whole move over the codes stepped. Returns (s, code in V, final V,
    peak ripple in V)."""
    span = max(round(2e-9 / period), 1) * period
    if not (time[0] + 2 * span < step < stop - 6 * span and stop <= time[-1] and codes > 0):
        raise MeasureError("the run does not cover the step and its settling")
    before = span_mean(time, value, step - span, step)
    earlier = span_mean(time, value, step - 2 * span, step - span)
    final, _ = settled_value(time, value, (step + stop) / 2, stop, period)
    code = abs(final - before) / codes
    if code == 0:
        raise MeasureError("the step does not move the comparator's inputs")
    if abs(before - earlier) > code / 40:
        raise MeasureError("the comparator's inputs are still moving when the step comes")
    smooth_time, smooth = moving_mean(time, value, period)
    after = smooth_time >= step
    entered = measure.settling_time(smooth_time[after], smooth[after], final, code / 4)
    last = (time > stop - span) & (time <= stop)
    ripple = float(np.max(np.abs(value[last] - np.interp(time[last], smooth_time, smooth))))
    return entered - step, code, final, ripple


# BUFFERS AND TRIM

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


def carry_steps(phases, carries=DRIVEN_CARRIES):
    """Step across each carry, from the code below it, signed so that a step in the trim's own direction (its
    slope from code 0 to 255) is positive. A backward step leaves two codes where tracking can rest."""
    needed = {0, 255} | {code + offset for code in carries for offset in (0, 1)}
    missing = sorted(needed - set(phases))
    if missing:
        raise MeasureError(f"trim codes {missing} were not measured")
    direction = np.sign(phases[255] - phases[0])
    if direction == 0:
        raise MeasureError("the trim does not move Q from code 0 to 255")
    return {code: float(direction * (phases[code + 1] - phases[code])) for code in carries}


def carry_figures(phases_by_tag):
    """Smallest signed carry step at each frequency (tag), the code below it, and the smallest over all."""
    figures = {}
    for tag, phases in phases_by_tag.items():
        steps = carry_steps(phases)
        code = min(steps, key=steps.get)
        figures |= {f"trim_carry_step_deg_{tag}": steps[code], f"trim_carry_code_{tag}": code}
    if not figures:
        raise MeasureError("no trim run to read the carries from")
    figures["trim_carry_step_deg"] = min(figures[f"trim_carry_step_deg_{tag}"] for tag in phases_by_tag)
    return figures
