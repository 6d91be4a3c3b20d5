import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ALIASES = 400


class ModelError(ValueError):
    pass


@dataclass
class Loop:
    """Loop parameters at one corner: charge-pump current (A), oscillator gain (Hz/V), filter (ohm, F), ratio,
    reference (Hz) and the delay from the reference edge to the pump current plus from the ring to the divider output (s)."""

    icp: float
    kvco: float
    resistance: float
    c1: float
    c2: float
    ratio: int
    fref: float = 312.5e6
    delay: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "resistance", "c1", "c2", "fref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value}")
        if self.ratio < 1 or self.delay < 0:
            raise ModelError("the ratio must be at least 1 and the delay not negative")


def filter_impedance(loop, s):
    """R in series with C1, all in parallel with C2."""
    series = loop.resistance + 1 / (s * loop.c1)
    return series / (1 + s * loop.c2 * series)


def continuous_gain(loop, frequency):
    """Open-loop phase gain of the continuous-time loop, Icp/(2 pi) Z(s) 2 pi Kvco/(N s) e^(-s delay)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return loop.icp * filter_impedance(loop, s) * loop.kvco / (loop.ratio * s) * np.exp(-s * loop.delay)


def sampled_gain(loop, frequency):
    """Open-loop gain of the sampled loop on the unit circle: the pump delivers one impulse of charge a reference
    period, so the discrete gain is the impulse-invariant transform, the sum of the continuous gain over its aliases."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0) or np.any(frequency >= loop.fref / 2):
        raise ModelError("frequencies must lie between 0 and half the reference")
    aliases = np.arange(-ALIASES, ALIASES + 1) * loop.fref
    return continuous_gain(loop, frequency[:, None] + aliases[None, :]).sum(axis=1)


def _crossing(frequency, values, level):
    """First frequency where values falls through level, by log interpolation."""
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the response does not cross the level inside the grid")
    k = below[0]
    weight = (np.log(values[k - 1]) - np.log(level)) / (np.log(values[k - 1]) - np.log(values[k]))
    return float(np.exp(np.log(frequency[k - 1]) + weight * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def margins(loop, sampled=True, points=4000):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
    frequency = np.logspace(4, np.log10(0.499 * loop.fref), points)
    gain = sampled_gain(loop, frequency) if sampled else continuous_gain(loop, frequency)
    crossover = _crossing(frequency, np.abs(gain), 1.0)
    at = sampled_gain(loop, crossover)[0] if sampled else continuous_gain(loop, crossover)
    margin = 180 + np.degrees(np.angle(at))
    closed = np.abs(gain / (1 + gain))
    bandwidth = _crossing(frequency, closed, 10 ** (-3 / 20))
    return {"crossover_hz": crossover, "phase_margin_deg": float(margin), "bandwidth_hz": bandwidth}


# FILTER FROM ITS NETLIST

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, parameters):
    """A value such as 6p, {250f*cscale} or {10k * rscale} with the given parameters."""
    expression = text.strip().strip("{}'").lower()

    def number(match):
        scale = SUFFIXES.get(match[2], 1.0) if match[2] else 1.0
        return repr(float(match[1]) * scale)

    expression = re.sub(r"(?<![a-z_])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![a-z_])", number, expression)
    if not re.fullmatch(r"[\d.e+\-*/() a-z_]+", expression):
        raise ModelError(f"can't read the value {text!r}")
    names = set(re.findall(r"[a-z_]\w*", expression)) - {"e"}
    if missing := names - set(parameters):
        raise ModelError(f"the value {text!r} needs {', '.join(sorted(missing))}")
    try:
        value = eval(expression, {"__builtins__": {}}, dict(parameters))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise ModelError(f"can't read the value {text!r}: {error}") from None
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"the value {text!r} is not positive")
    return float(value)


def filter_values(path, rscale, cscale):
    """R, C1 and C2 of the lpf subcircuit: the resistor, the capacitor in series with it, and the one across vctrl."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+lpf\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{path} has no .subckt lpf")
    output, ground = body[1].lower(), body[2].lower()
    parameters = {"rscale": rscale, "cscale": cscale}
    resistors, capacitors = [], []
    for line in body[3].split("\n"):
        words = line.split(None, 3)
        if len(words) < 4 or words[0][0] in "*.":
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if words[0][0].lower() == "r":
            resistors.append((nodes, spice_value(words[3], parameters)))
        elif words[0][0].lower() == "c" and "cwire" not in words[3].lower():
            capacitors.append((nodes, spice_value(words[3], parameters)))
    if len(resistors) != 1 or len(capacitors) != 2:
        raise ModelError(f"the lpf in {path} is not one resistor and two capacitors")
    (resistor_nodes, resistance), = resistors
    middle = (resistor_nodes - {output}).pop()
    across = [value for nodes, value in capacitors if nodes == {output, ground}]
    series = [value for nodes, value in capacitors if nodes == {middle, ground}]
    if output not in resistor_nodes or len(across) != 1 or len(series) != 1:
        raise ModelError(f"the lpf in {path} is not wired as R in series with C1, and C2 across the output")
    return resistance, series[0], across[0]


# NOISE

def vco_jitter(loop, frequency, control_noise, carrier, low=1e4, high=1e8, points=2000):
    """Integrated jitter (s rms) from a noise density referred to the control voltage (V/sqrt(Hz), against
    frequency), shaped by the loop's error transfer 1/(1 + G) and integrated from low to high."""
    frequency, control_noise = np.asarray(frequency, dtype=float), np.asarray(control_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != control_noise.shape or len(frequency) < 2:
        raise ModelError("the noise density needs matching frequency and value arrays")
    if not (np.all(np.isfinite(control_noise)) and np.all(control_noise > 0) and np.all(np.diff(frequency) > 0)):
        raise ModelError("the noise density is garbled")
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError("the noise density does not span the integration band")
    offsets = np.logspace(np.log10(low), np.log10(high), points)
    density = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(control_noise ** 2)))
    phase = loop.kvco ** 2 * density / offsets ** 2 * np.abs(1 / (1 + sampled_gain(loop, offsets))) ** 2
    return float(np.sqrt(np.trapezoid(phase, offsets)) / (2 * np.pi * carrier))
