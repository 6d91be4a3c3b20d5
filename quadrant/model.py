import re
from dataclasses import dataclass
from pathlib import Path

import control
import numpy as np
from scipy import linalg, optimize

from .params import TARGETS

ALIASES = 400


class ModelError(ValueError):
    pass


@dataclass
class Loop:
    icp: float                # A
    kvco: float               # Hz/V
    resistance: float         # ohm
    c1: float                 # F, in series with the resistor
    c2: float                 # F, across vctrl, zero allowed
    ratio: int
    fref: float = 312.5e6     # Hz
    delay: float = 0.0        # s, reference edge to pump charge, divider delay included

    def __post_init__(self):
        for name in ("icp", "kvco", "resistance", "c1", "fref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value}")
        if not np.isfinite(self.c2) or self.c2 < 0:
            raise ModelError(f"c2 must not be negative, not {self.c2}")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio < 1:
            raise ModelError(f"the ratio must be a whole number of at least 1, not {self.ratio}")
        if not np.isfinite(self.delay) or not 0 <= self.delay < 1 / self.fref:
            raise ModelError(f"the delay must lie inside one reference period, not {self.delay}")


def loop_from_core(core, ratio):
    """Loop at the operating point that a set of core figures gives for one ratio."""
    if ratio not in TARGETS:
        raise ModelError(f"the ratio must be one of {sorted(TARGETS)}, not {ratio}")
    band, vctrl = core.operating_point(TARGETS[ratio])
    return Loop(icp=core.icp, kvco=core.kvco(band, vctrl), resistance=core.resistance, c1=core.c1, c2=core.c2,
                ratio=ratio, fref=core.fref, delay=core.loop_delay)


# CONTINUOUS LOOP

def filter_impedance(loop, s):
    series = loop.resistance + 1 / (s * loop.c1)
    return series / (1 + s * loop.c2 * series)


def continuous_gain(loop, frequency):
    """Icp/(2 pi) Z(s) 2 pi Kvco/(N s) e^(-s delay)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return loop.icp * filter_impedance(loop, s) * loop.kvco / (loop.ratio * s) * np.exp(-s * loop.delay)


def sampled_gain(loop, frequency):
    """The impulse-invariant gain on the unit circle as the sum of the continuous gain over its aliases."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0) or np.any(frequency >= loop.fref / 2):
        raise ModelError("frequencies must lie between 0 and half the reference")
    aliases = np.arange(-ALIASES, ALIASES + 1) * loop.fref
    return continuous_gain(loop, frequency[:, None] + aliases[None, :]).sum(axis=1)


# SAMPLED LOOP

def loop_states(loop):
    """Filter and oscillator between pump charges, as dx/dt = A x with a jump of B per coulomb.

    The states are vzero, vctrl and the advance of the feedback edge (s). Without C2 there is no vctrl state, and
    a charge moves the advance at once through R.
    """
    advance = loop.kvco / (loop.ratio * loop.fref)
    if loop.c2 == 0:
        a = np.array([[0.0, 0.0],
                      [advance, 0.0]])
        b = np.array([[1 / loop.c1], [advance * loop.resistance]])
        return a, b, np.array([[0.0, 1.0]])
    rc1, rc2 = loop.resistance * loop.c1, loop.resistance * loop.c2
    a = np.array([[-1 / rc1, 1 / rc1, 0.0],
                  [1 / rc2, -1 / rc2, 0.0],
                  [0.0, advance, 0.0]])
    b = np.array([[0.0], [1 / loop.c2], [0.0]])
    return a, b, np.array([[0.0, 0.0, 1.0]])


def sampled_states(loop):
    """State-space form of G(z), sampled at the reference edges."""
    period = 1 / loop.fref
    a, b, c = loop_states(loop)
    transition = linalg.expm(a * period)
    charge = linalg.expm(a * (period - loop.delay)) @ b * loop.icp
    return control.ss(transition, charge, c, 0, dt=period)


def discrete_loop(loop):
    """Open-loop gain G(z) from the edge error e = t_fb - t_ref to the advance of the feedback edge."""
    return control.ss2tf(sampled_states(loop))


def discrete_gain(loop, frequency):
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) / loop.fref)
    system = sampled_states(loop)
    resolvent = z[:, None, None] * np.eye(system.nstates) - system.A
    return (system.C @ np.linalg.solve(resolvent, np.broadcast_to(system.B, resolvent.shape[:2] + (1,))))[:, 0, 0]


def _crossing(response, frequency, level):
    """First frequency where |response| falls through level: the grid brackets it, brentq places it."""
    values = np.abs(response(frequency))
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the response does not cross the level inside the grid")
    k = below[0]
    return optimize.brentq(lambda f: abs(response(f)[0]) - level, frequency[k - 1], frequency[k], xtol=1e-3)


def margins(loop, sampled=True, points=4000):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
    gain = (lambda f: discrete_gain(loop, f)) if sampled else (lambda f: np.atleast_1d(continuous_gain(loop, f)))
    frequency = np.logspace(4, np.log10(0.499 * loop.fref), points)
    crossover = _crossing(gain, frequency, 1.0)
    margin = (360 + np.degrees(np.angle(gain(crossover)[0]))) % 360 - 180
    bandwidth = _crossing(lambda f: gain(f) / (1 + gain(f)), frequency, 10 ** (-3 / 20))
    return {"crossover_hz": crossover, "phase_margin_deg": float(margin), "bandwidth_hz": bandwidth}


# STEP RESPONSES

def _edge_error(loop, delay):
    """Edge error e[k] when the reference edges move by delay[k]: e = -delay / (1 + G)."""
    error = control.feedback(1, sampled_states(loop))
    # forced_response cannot take a single time point, so one cycle is run as two and cut
    inputs = -np.append(delay, delay[-1]) if len(delay) == 1 else -np.asarray(delay)
    response = control.forced_response(error, timepts=np.arange(len(inputs)) / loop.fref, inputs=inputs)
    return np.asarray(response.outputs, dtype=float).ravel()[:len(delay)]


def _cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"the number of cycles must be a whole number of at least 1, not {cycles}")


def phase_step_response(loop, step, cycles):
    """e[k] = t_fb[k] - t_ref[k] (s) with every reference edge from k = 0 on delayed by step."""
    _cycles(cycles)
    if not np.isfinite(step):
        raise ModelError(f"the step must be finite, not {step}")
    return _edge_error(loop, np.full(cycles, float(step)))


def frequency_step_response(loop, step_hz, cycles):
    """e[k] with the reference frequency stepped by step_hz from the edge at k = 0."""
    _cycles(cycles)
    if not np.isfinite(step_hz) or loop.fref + step_hz <= 0:
        raise ModelError(f"the frequency step must be finite and leave a positive reference, not {step_hz}")
    shift = 1 / (loop.fref + step_hz) - 1 / loop.fref
    return _edge_error(loop, np.arange(cycles) * shift)


def slowest_mode(loop):
    """Closed-loop pole of largest magnitude, its time constant (s) and its weight in a phase step.

    The phase-step error is e[k] = sum of w_i p_i^k over the closed-loop poles, and the weight is |w| as a share
    of the step (both members of a complex pair counted).
    """
    system = sampled_states(loop)
    closed = system.A - system.B @ system.C
    try:
        final = -np.linalg.solve(np.eye(system.nstates) - closed, system.B)
    except np.linalg.LinAlgError:
        raise ModelError("the closed loop has a pole at z = 1") from None
    poles, vectors = np.linalg.eig(closed)
    weights = (system.C @ vectors).ravel() * np.linalg.solve(vectors, final).ravel()
    slowest = int(np.argmax(np.abs(poles)))
    pole = poles[slowest]
    if abs(pole) >= 1:
        raise ModelError(f"the closed loop is unstable, with a pole at {pole:.4f}")
    weight = abs(weights[slowest]) * (2 if pole.imag != 0 else 1)
    return {"poles": poles, "pole": pole, "time_constant_s": -1 / (loop.fref * np.log(abs(pole))), "weight": weight}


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
    phase = loop.kvco ** 2 * density / offsets ** 2 * np.abs(1 / (1 + discrete_gain(loop, offsets))) ** 2
    return float(np.sqrt(np.trapezoid(phase, offsets)) / (2 * np.pi * carrier))
