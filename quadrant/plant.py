import heapq
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from quadrant.params import WINDOW, CoreFigures

KNEE = WINDOW[1]
MIDSCALE = 128
DUTY_MIDDLE = 16
DUTY_TOP = 31
THR_MIDDLE = 32          # threshold DAC code with no shift
THR_TOP = 63
SUPPLY = 0.7             # V
# I and Ib are compared with an inverting stage on their own pin, whose mean falls as theirs rises, so their
# comparison moves twice as far a duty step as Q's and Qb's against I and Ib
SENSED_GAIN = 2.0
OUTPUTS = ("i", "ib", "q", "qb")
SOURCES = ("phase",) + OUTPUTS  # in the order of the sense bits
ROOT_TOLERANCE = 1e-17  # s, well under the 0.1 ps that an edge must be right to


class PlantError(ValueError):
    pass


def _phi1(rate, t):
    """Integral of exp(rate s) from 0 to t."""
    x = rate * t
    if x == 0.0:
        return t
    if abs(x) < 1e-6:
        return t * (1 + x / 2 + x * x / 6)
    return math.expm1(x) / rate


def _phi2(rate, t):
    """Integral of _phi1(rate, s) from 0 to t."""
    x = rate * t
    if x == 0.0:
        return t * t / 2
    if abs(x) < 1e-4:
        return t * t * (0.5 + x / 6 + x * x / 24)
    return (math.expm1(x) - x) / (rate * rate)


class Filter:
    """R to C1 with C2 across vctrl, and under preset a conductance from vctrl to vpreset.

    The state is (vctrl, vc1). With a constant pump current the solution is a sum of the two natural modes,
    kept in eigen coordinates so that the state and the integral of vctrl are closed forms of time.
    """

    def __init__(self, resistance, c1, c2, conductance, vpreset):
        self.resistance, self.c1, self.c2, self.conductance, self.vpreset = resistance, c1, c2, conductance, vpreset
        a = -(1 / resistance + conductance) / c2
        b = 1 / (resistance * c2)
        c = 1 / (resistance * c1)
        d = -1 / (resistance * c1)
        trace, determinant = a + d, conductance / (resistance * c1 * c2)
        fast = (trace - math.sqrt(trace * trace - 4 * determinant)) / 2
        self.rates = (fast, determinant / fast)      # exactly zero without preset
        self.vectors = [[rate - d, c] for rate in self.rates]  # columns of V
        (v00, v10), (v01, v11) = self.vectors
        scale = v00 * v11 - v01 * v10
        self.inverse = ((v11 / scale, -v01 / scale), (-v10 / scale, v00 / scale))

    def modes(self, vctrl, vc1, current):
        """Mode amplitudes (w) and mode inputs (u) for a start state and a pump current."""
        (i00, i01), (i10, i11) = self.inverse
        drive = (current + self.conductance * self.vpreset) / self.c2
        return (i00 * vctrl + i01 * vc1, i10 * vctrl + i11 * vc1), (i00 * drive, i10 * drive)

    def state(self, modes, t):
        """vctrl, vc1 and the integral of vctrl, t after the start."""
        (w0, w1), (u0, u1) = modes
        (v00, v10), (v01, v11) = self.vectors
        r0, r1 = self.rates
        m0 = math.exp(r0 * t) * w0 + _phi1(r0, t) * u0
        m1 = math.exp(r1 * t) * w1 + _phi1(r1, t) * u1
        area0 = _phi1(r0, t) * w0 + _phi2(r0, t) * u0
        area1 = _phi1(r1, t) * w1 + _phi2(r1, t) * u1
        return v00 * m0 + v01 * m1, v10 * m0 + v11 * m1, v00 * area0 + v01 * area1

    def vctrl(self, modes, t):
        return self.state(modes, t)[0]

    def turning_point(self, modes, span):
        """The one time inside (0, span) where d(vctrl)/dt is zero, if there is one."""
        (w0, w1), (u0, u1) = modes
        (v00, _), (v01, _) = self.vectors
        r0, r1 = self.rates
        first, second = v00 * (r0 * w0 + u0), v01 * (r1 * w1 + u1)
        if first == 0 or second == 0 or -second / first <= 0:
            return None
        t = math.log(-second / first) / (r0 - r1)
        return t if 0 < t < span else None


class Plant:
    """The analog core, one reference period per step, around which the control logic closes its loops."""

    def __init__(self, core, seed=1, phase=None, dead=False, needs_kick=False):
        if not isinstance(core, CoreFigures):
            raise PlantError(f"the plant needs CoreFigures, not {type(core).__name__}")
        self.core = core
        self._check_figures()

        # case knobs
        self.scale = {}          # band: factor on the ring frequency
        self.drift = 0.0         # deg, added to the Q-against-I phase error
        self.offset = 0.0        # V, comparator input offset
        self.untrimmed = dict.fromkeys(OUTPUTS, 0.5)  # share of the period high at duty code 16
        self.reference = True    # False stops the reference edges at the pump, while the ring runs on
        self.dead = dead
        self.running = not dead and not needs_kick

        self.period = 1 / core.fref
        self.sink = 1 + core.pump_mismatch
        self.filters = {preset: Filter(core.resistance, core.c1, core.c2, 1 / core.preset_resistance if preset else 0.0,
                                       core.vpreset) for preset in (False, True)}

        # detector sections over one period, input held
        tau1, tau2 = core.qpd_tau
        system = np.array([[-1 / tau1, 0, 1 / tau1], [1 / tau2, -1 / tau2, 0], [0, 0, 0]])
        self.detector_step = expm(system * self.period)[:2].tolist()

        # start state
        generator = np.random.default_rng(seed)
        self.vctrl = self.vc1 = core.vpreset
        self.phase = float(generator.uniform(0, 10)) if phase is None else float(phase)  # ring cycles since the last fb
        self.sources = {source: [0.0, 0.0] for source in SOURCES}
        self.now = 0.0
        self.band, self.ratio = 0, None
        self.swap = 0
        self.sense = 1
        self.codes = dict.fromkeys(OUTPUTS, DUTY_MIDDLE)
        self.pfd = 0
        self.events = []         # (time, count, +1 reference or -1 feedback) at the pump
        self.edges = []          # fb rising edges not yet reported
        self.event_count = 0
        self.reference_edges = 0
        self.feedback_edges = 0

    def _check_figures(self):
        core = self.core
        values = [core.icp, core.resistance, core.c1, core.c2, core.divider_delay, core.pfd_delay, core.vpreset,
                  core.vlow, core.vhigh, core.preset_resistance, core.pump_mismatch, core.qpd_gain, core.trim_step,
                  core.iq_skew, core.duty_step, core.thr_step, core.fref, *core.qpd_tau]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise PlantError("the core figures hold a value that is not a finite number")
        if min(core.icp, core.resistance, core.c1, core.c2, core.fref, core.preset_resistance, core.thr_step,
               *core.qpd_tau) <= 0:
            raise PlantError("pump current, filter, reference, detector and threshold figures must be positive")
        if not 0 < core.vlow < core.vpreset < core.vhigh or core.pump_mismatch <= -1:
            raise PlantError("the plant needs vlow < vpreset < vhigh and a down current above zero")
        if core.divider_delay < 0 or core.pfd_delay < 0 or core.trim_step == 0 or core.duty_step <= 0:
            raise PlantError("delays must not be negative, the trim step must not be zero and the duty step must be "
                             "positive")
        # The ring phase is integrated in closed form on two straight segments, so any other tuning curve must fail here.
        self.curves = {}
        for band in range(8):
            try:
                centre = core.frequency(band, KNEE)
                low, high = core.kvco(band, KNEE - 0.05), core.kvco(band, KNEE + 0.05)
            except (KeyError, TypeError) as error:
                raise PlantError(f"band {band} is missing or garbled: {error}") from None
            for v in (core.vlow, WINDOW[0], WINDOW[2], core.vhigh):
                line = centre + (low if v < KNEE else high) * (v - KNEE)
                if not math.isfinite(line) or abs(core.frequency(band, v) - line) > 1e-9 * abs(centre):
                    raise PlantError(f"band {band}: the tuning curve is not two straight segments about {KNEE} V")
            if min(core.frequency(band, core.vlow), core.frequency(band, core.vhigh)) <= 0:
                raise PlantError(f"band {band} does not run at every vctrl from vlow to vhigh")
            self.curves[band] = (centre, low, high)

    # OSCILLATOR

    def ring_frequency(self, band, vctrl):
        vctrl = min(max(vctrl, self.core.vlow), self.core.vhigh)
        return self.core.frequency(band, vctrl) * self.scale.get(band, 1.0)

    @property
    def divide(self):
        return 12 if self.ratio else 10

    @property
    def fb_period(self):
        return self.divide / self.ring_frequency(self.band, self.vctrl)

    @property
    def divider_cycles(self):
        """Divider cycles since the start, counted at the ring, fractions included."""
        return self.feedback_edges + self.phase / self.divide

    @property
    def phase_lag(self):
        """Reference cycles minus divider cycles; it grows by one for every cycle slipped."""
        return self.reference_edges - self.divider_cycles

    @property
    def railed(self):
        return self.vctrl >= self.core.vhigh - 1e-9 or self.vctrl <= self.core.vlow + 1e-9

    # QUADRATURE

    @property
    def true_code(self):
        """The Q trim code at which the Q-against-I phase error is zero (not limited to the code range)."""
        return MIDSCALE - (self.core.iq_skew + self.drift) / self.core.trim_step

    def quadrature_error(self, trimq):
        return self.core.iq_skew + self.drift + self.core.trim_step * (trimq - MIDSCALE)

    @property
    def detector(self):
        """The quadrature detector's two sections."""
        return self.sources["phase"]

    # DUTY

    def duty(self, output, code=None):
        """Share of the period for which an output is high, at its present code or at the one given."""
        code = self.codes[output] if code is None else code
        return self.untrimmed[output] + self.core.duty_step * (code - DUTY_MIDDLE)

    @property
    def duties(self):
        return {output: self.duty(output) for output in OUTPUTS}

    def settled_inputs(self, trimq, thr):
        """The comparator's differential input from each source once its filter has settled (V). The threshold DAC
        shifts the detector's output ahead of its two sections, a higher code as a later Q would."""
        duty, core = self.duties, self.core
        return {"phase": core.qpd_gain * self.quadrature_error(trimq) + core.thr_step * (thr - THR_MIDDLE),
                "i": SENSED_GAIN * SUPPLY * (duty["i"] - 0.5), "ib": SENSED_GAIN * SUPPLY * (duty["ib"] - 0.5),
                "q": SUPPLY * (duty["q"] - duty["i"]), "qb": SUPPLY * (duty["qb"] - duty["ib"])}

    # COMPARATOR

    def decision(self):
        source = self.sources[SOURCES[self.sense.bit_length() - 1]]
        difference = -source[1] if self.swap else source[1]
        return int(difference + self.offset > 0)

    # STEP

    def step(self, band, trimq, ratio, preset, kick, swap, duty, sense, thr, period=None):
        """Advance one reference period from a reference edge with the controls held.

        duty holds the codes of clk_i, clk_ib, clk_q and clk_qb, sense is the one-hot choice of the comparator's
        source (bit 0 the detector, bits 1 to 4 the outputs in that order) and thr the threshold DAC's code. Returns
        the fb rising edges inside the period (s after the reference edge) and the comparator decision taken at the
        reference edge. With `reference` cleared the period brings no reference edge to the pump.
        """
        if not isinstance(duty, (tuple, list)) or len(duty) != len(OUTPUTS):
            raise PlantError(f"duty must hold {len(OUTPUTS)} codes, not {duty!r}")
        for name, value, top in (("band", band, 7), ("trimq", trimq, 255), ("ratio", ratio, 1), ("preset", preset, 1),
                                 ("kick", kick, 1), ("swap", swap, 1), ("sense", sense, 31), ("thr", thr, THR_TOP),
                                 *((f"duty{output}", code, DUTY_TOP) for output, code in zip(OUTPUTS, duty))):
            if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise PlantError(f"{name} must be an integer from 0 to {top}, not {value!r}")
        if sense & (sense - 1) or not sense:
            raise PlantError(f"sense must have exactly one bit set, not {sense:#07b}")
        if not all(isinstance(value, (int, float)) and 0 < value < 1 for value in self.untrimmed.values()):
            raise PlantError(f"untrimmed duties must lie between 0 and 1, not {self.untrimmed}")
        period = self.period if period is None else period
        if not period > 0:
            raise PlantError("the period must be positive")

        # The comparator latches at this edge with the swap and sense that were held over the period just ended.
        decision = self.decision()

        if self.ratio is not None and ratio != self.ratio:
            self.phase %= 12 if ratio else 10
        self.band, self.ratio, self.swap, self.sense = int(band), int(ratio), int(swap), int(sense)
        self.codes = {output: int(code) for output, code in zip(OUTPUTS, duty)}
        start, end = self.now, self.now + period
        # Without a reference edge the PFD holds DN from the next fb edge, so vctrl falls to its rail
        if self.reference:
            self.reference_edges += 1
            self._event(start + self.core.pfd_delay, +1)
        network = self.filters[bool(preset)]
        t = start
        while t < end:
            while self.events and self.events[0][0] <= t:
                _, _, change = heapq.heappop(self.events)
                self.pfd = max(-1, min(1, self.pfd + change))
            stop = min(self.events[0][0], end) if self.events else end
            t = self._advance(network, t, stop)
        self.now = end

        # every source's filter with the codes held
        for source, target in self.settled_inputs(trimq, thr).items():
            state = self.sources[source]
            self.sources[source] = [row[0] * state[0] + row[1] * state[1] + row[2] * target
                                    for row in self.detector_step]

        if kick and not self.dead:
            self.running = True
        edges = [edge - start for edge in self.edges if edge < end]
        self.edges = [edge for edge in self.edges if edge >= end]
        return edges, decision

    def _event(self, time, change):
        heapq.heappush(self.events, (time, self.event_count, change))
        self.event_count += 1

    # INTEGRATION

    def _current(self):
        if self.pfd > 0:
            return self.core.icp
        if self.pfd < 0:
            return -self.core.icp * self.sink
        return 0.0

    def _advance(self, network, t, stop):
        """Integrate from t towards stop over one piece on which the filter mode and the tuning segment hold.

        Returns the time reached: stop, a rail or knee crossing, or the moment a new fb edge reaches the pump.
        """
        core, current = self.core, self._current()
        modes = network.modes(self.vctrl, self.vc1, current)
        high = self.vctrl >= core.vhigh - 1e-12 and current > 0
        low = self.vctrl <= core.vlow + 1e-12 and current < 0
        if (high or low) and self._outward(network, modes, high):
            rail = core.vhigh if high else core.vlow
            frequency = self.ring_frequency(self.band, rail)
            reached = self._ring(t, stop - t, lambda s: frequency * s)
            self.vctrl = rail
            self.vc1 = rail + (self.vc1 - rail) * math.exp(-reached / (core.resistance * core.c1))
            return t + reached

        boundary, level = self._boundary(network, modes, stop - t)
        centre, low_slope, high_slope = self.curves[self.band]
        slope = low_slope if network.vctrl(modes, boundary / 2) < KNEE else high_slope
        factor = self.scale.get(self.band, 1.0)

        def turns(s):
            area = network.state(modes, s)[2]
            return factor * (centre * s + slope * (area - KNEE * s))

        reached = self._ring(t, boundary, turns)
        self.vctrl, self.vc1, _ = network.state(modes, reached)
        if level is not None and reached == boundary:
            self.vctrl = level
        return t + reached

    def _outward(self, network, modes, high):
        (w0, w1), (u0, u1) = modes
        (v00, _), (v01, _) = network.vectors
        r0, r1 = network.rates
        slope = v00 * (r0 * w0 + u0) + v01 * (r1 * w1 + u1)
        return slope > 0 if high else slope < 0

    def _boundary(self, network, modes, span):
        """First crossing of the knee or a rail inside (0, span], and its level."""
        core = self.core
        turning = network.turning_point(modes, span)
        pieces = [(0.0, turning), (turning, span)] if turning else [(0.0, span)]
        for left, right in pieces:
            start = self.vctrl if left == 0 else network.vctrl(modes, left)
            end = network.vctrl(modes, right)
            found = []
            for level in (KNEE, core.vlow, core.vhigh):
                # A piece that starts on a level must not find it again through rounding in the mode transform.
                if abs(start - level) > 1e-12 and (start - level) * (end - level) < 0:
                    crossing = brentq(lambda s: network.vctrl(modes, s) - level, left, right, xtol=ROOT_TOLERANCE)
                    found.append((crossing, level))
            if found:
                return min(found)
        return span, None

    def _ring(self, t, piece, turns):
        """Ring phase over a piece, with a fb edge every N turns. Returns the piece, cut short where a new fb edge
        reaches the pump, so that the pump current changes at the right moment."""
        if not self.running:
            return piece
        delay = self.core.divider_delay + self.core.pfd_delay
        needed = self.divide - self.phase
        while turns(piece) >= needed:
            crossing = brentq(lambda s: turns(s) - needed, 0.0, piece, xtol=ROOT_TOLERANCE)
            piece = min(piece, crossing + delay)
            self.feedback_edges += 1
            self.edges.append(t + crossing + self.core.divider_delay)
            self._event(t + crossing + delay, -1)
            needed += self.divide
        self.phase = min(max(turns(piece) - needed + self.divide, 0.0), self.divide * (1 - 1e-15))
        return piece
