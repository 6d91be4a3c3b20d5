from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError

RIPPLE = 20e6


# SUPPLY RIPPLE IN TRANSIENT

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


# SMALL SIGNAL

def read_tail_ac(folder):
    """Tail current, Gm and the supply admittance against frequency from the tail_ac run."""
    log = (Path(folder) / "tail_ac.log").read_text()
    values = spice.values(log)
    if "tail_current" not in values or "tail_gm" not in values:
        raise MeasureError("the tail bench printed no tail current or Gm")
    try:
        data = np.loadtxt(Path(folder) / "tail_ac.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read tail_ac.txt: {error}") from None
    if data.shape[1] != 4 or not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasureError("tail_ac.txt does not hold one complex response")
    return {"current": values["tail_current"], "gm": values["tail_gm"], "frequency": data[:, 0],
            "admittance": data[:, 1] + 1j * data[:, 3]}


def tail_response(run, point):
    run.deck_log("tail_ac", {"vcontrol": point["vcontrol"], "vringbias": point["vring"]})
    return read_tail_ac(run.folder)


# NOISE

def tail_noise(run, vcontrol, vring):
    """The tail current's noise referred to the control voltage by .noise: frequency (Hz) and density (V/sqrt(Hz))."""
    run.deck_log("tail_noise", {"vcontrol": vcontrol, "vringbias": vring})
    data = np.loadtxt(run.folder / "tail_noise.txt", ndmin=2)
    if data.shape[1] != 4:
        raise MeasureError("tail_noise.txt does not hold two noise spectra")
    return data[:, 0], data[:, 1]
