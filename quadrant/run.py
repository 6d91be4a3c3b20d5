import contextlib
import os
import re
import resource
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError

BENCHES = spice.ROOT / "benches"
HARMONICS = 7
PHASES = ("ph0", "ph2", "ph4", "ph6")
DUTY_OUTPUTS = ("i", "ib", "q", "qb")
I0_GATE = "xq.xosc.xv2i.pgate0"
# Oscillator decks whose start under uic moves the I0 gate, by how they start. The devices start with their
# zero-bias charge, and the gate's filter holds the move for microseconds, so a 1 ns run measures it and the deck's
# run allows for it. The tail rejection deck holds preset for its first 2 ns. The kick deck keeps its own search
# from the last deck's answer, because its ring noise figures moved by up to 3 dB at ff between two starts that
# were both within the search's tolerance.
GATED_DECKS = {"ring_tuning": "free", "ring_point": "free", "osc_trim": "free", "ring_kicks": "kicks",
               "tail_rejection": "preset"}
GATE_TOLERANCE = 0.1e-3     # V, where the search stops


class Run:
    """One bench run at one corner: a folder, the corner's supply, and the CPU time spent."""

    def __init__(self, folder, vdd, corner):
        self.folder, self.vdd, self.corner, self.seconds, self.fixed = Path(folder), vdd, corner, {}, {}
        self.gate_offset, self.gate_offsets = 0.0, {}
        self.suffix = ""

    def deck_log(self, name, params):
        if name not in GATED_DECKS:
            return self.simulate(name, params)
        target, kind = self.fixed["pgate0"], GATED_DECKS[name]

        # KNOWN START
        # Decks that start alike move the gate by the same amount to within the search's tolerance: at ff, tt and
        # ss every such deck after the first needed one short run. Once the offset is known the whole deck runs
        # from it, and its first nanosecond is that short run's.
        known = self.gate_offsets.get(kind)
        if known is not None:
            log = self.simulate(name, params | {"gate0": target + known})
            if abs(deck_value(log, "gate_start") - target) < GATE_TOLERANCE:
                return log

        # SEARCH
        first = target + (self.gate_offset if known is None else known)
        start = gate_start(lambda gate: deck_value(self.simulate(name, params | {"gate0": gate, "tkick": 1e-9}),
                                                   "gate_start"), target, name, first=first)
        self.gate_offset = self.gate_offsets[kind] = start - target
        log = self.simulate(name, params | {"gate0": start})
        error = deck_value(log, "gate_start") - target
        if abs(error) > 0.5e-3:
            raise MeasureError(f"{name}: the I0 gate starts {error * 1e3:.2f} mV from its operating point")
        return log

    def simulate(self, name, params, deck=None):
        """Run the bench deck of that name, or the given deck in its place, and count its CPU time under the name."""
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return spice.run(deck or BENCHES / f"{name}.sp", self.folder, self.fixed | (params or {}))
        finally:
            end = resource.getrusage(resource.RUSAGE_CHILDREN)
            key = name + self.suffix
            self.seconds[key] = self.seconds.get(key, 0) + end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime

    @contextlib.contextmanager
    def counted_as(self, suffix):
        """Count the decks run inside under their names with the suffix, so that one part of a bench shows its own CPU."""
        self.suffix = suffix
        try:
            yield self
        finally:
            self.suffix = ""

    def deck(self, name, params, vectors, tag=None):
        log = self.deck_log(name, params)
        output = self.folder / f"{name}.txt"
        if tag:
            output = output.rename(self.folder / f"{name}_{tag}.txt")
        return measure.read_wrdata(output, vectors), log

    def settle_bias(self):
        """The operating point of the tail's filtered I0 gate. The gate settles through its filter in
        microseconds, too slow to wait out in a bench, so every oscillator deck starts it there."""
        values = node_values(self.deck_log("bias", {}))
        if "pgate0" not in values:
            raise MeasureError("the bias bench printed no I0 gate voltage")
        self.fixed["pgate0"] = values["pgate0"]

    def scale(self, name):
        return float(os.environ.get(f"SIGNOFF_{name.upper()}") or spice.CORNERS[self.corner][name])

    def hold(self, length):
        return length * self.scale("rscale") * self.scale("cscale")


def gate_start(started, target, name, runs=4, first=None):
    """The initial value of the I0 gate that makes it start at target, from short runs beginning at first
    (target unless given): started(initial) gives where the gate sits after the start. It follows its initial
    value by about half, so secant steps."""
    start, previous = target if first is None else first, None
    for _ in range(runs):
        error = started(start) - target
        if abs(error) < GATE_TOLERANCE:
            return start
        slope = 1.0 if previous is None else (error - previous[1]) / (start - previous[0])
        if not 0.1 < slope < 2:
            raise MeasureError(f"{name}: the I0 gate's start does not follow its initial value (slope {slope:.3g})")
        previous = (start, error)
        start -= error / slope
    return start


# DECK OUTPUT

def deck_value(log, name):
    values = spice.values(log)
    if name not in values:
        raise MeasureError(f"the deck printed no {name}")
    return values[name]


def node_values(log):
    """Every 'name = number' line of an operating point, hierarchical names included."""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    return {match[1].lower(): float(match[2]) for match in re.finditer(rf"(?m)^\s*([A-Za-z_][\w.#]*)\s*=\s*({number})\s*$", log)}


def read_snapshot(path):
    """Every node voltage of a linearized run written by wrdata with vector names: times and {node: values}."""
    try:
        with open(path) as file:
            names = file.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the snapshot {path}: {error}") from None
    if len(names) < 4 or len(names) % 2 or data.shape[1] != len(names) or names[0] != "time":
        raise MeasureError(f"{path} is not a snapshot of named vectors")
    return data[:, 0], {name.lower(): data[:, column] for column, name in enumerate(names) if column % 2}


# DRIVE SOURCES

def harmonics(time, value, period, count=HARMONICS):
    """DC and the first count harmonics of one period of a waveform: (harmonic, amplitude, phase in degrees) of
    amplitude * sin(2 pi h t / period + phase)."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 4 * count or not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise MeasureError("the period is garbled or too coarse for its harmonics")
    if abs(time[0]) > 1e-15 or abs(time[-1] - period) > 1e-3 * period:
        raise MeasureError("the samples do not span exactly one period")
    grid = np.linspace(0, period, 1024, endpoint=False)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / len(grid)
    terms = [(0, float(spectrum[0].real), 0.0)]
    for harmonic in range(1, count + 1):
        terms.append((harmonic, 2 * float(abs(spectrum[harmonic])), float(np.degrees(np.angle(spectrum[harmonic]))) + 90))
    return terms


def bit_source(pin, steps, skew, vdd, edge, resistance):
    """A PWL source for one code bit through the resistance of a register output, from (start, 0 or 1) steps."""
    level, points = None, []
    for start, value in steps:
        if level is None:
            points.append(f"0 {value * vdd:g}")
        elif value != level:
            points.append(f"{start + skew:.6e} {level * vdd:g} {start + skew + edge:.6e} {value * vdd:g}")
        level = value
    return [f"v{pin} {pin}s 0 pwl({' '.join(points)})", f"r{pin} {pin}s {pin} {resistance:g}"]


def code_sources(sequence, vdd, edge=30e-12, resistance=1e3):
    """One PWL source a trim bit, Q bits on tq0..7 and their complements on ti0..7, for (start, code) steps.
    Each bit reaches its pin through the resistance of a register output. The bits move in 30 ps, 2 ps apart
    from bit to bit (1 ps between Q and I), because coincident edges of several sources stopped the ss run on
    its time step."""
    lines = []
    for bit in range(8):
        for prefix, invert in (("tq", 0), ("ti", 1)):
            steps = [(start, ((code >> bit) & 1) ^ invert) for start, code in sequence]
            lines += bit_source(f"{prefix}{bit}", steps, 2e-12 * bit + 1e-12 * invert, vdd, edge, resistance)
    return lines


def duty_sources(sequence, vdd, edge=30e-12, resistance=1e3):
    """One PWL source a duty bit, on di0..4, dib0..4, dq0..4 and dqb0..4, for (start, {output: code}) steps.
    The bits move 20 ps after the trim bits, 4 ps apart from bit to bit and 1 ps from output to output."""
    lines = []
    for index, name in enumerate(DUTY_OUTPUTS):
        for bit in range(5):
            steps = [(start, (codes[name] >> bit) & 1) for start, codes in sequence]
            lines += bit_source(f"d{name}{bit}", steps, 20e-12 + 4e-12 * bit + 1e-12 * index, vdd, edge, resistance)
    return lines


def drive_lines(drive, period, sequence, vdd):
    """Ring phases as series sine sources of their harmonics (no breakpoints, unlike a PWL), then the trim bits."""
    lines = []
    for index, name in enumerate(PHASES):
        node = f"src{2 * index}"
        terms = harmonics(*drive[name], period)
        previous = "0"
        for harmonic, amplitude, phase in terms:
            following = node if harmonic == terms[-1][0] else f"{node}_{harmonic}"
            if harmonic == 0:
                lines.append(f"v{node}_dc {following} {previous} {amplitude:.6f}")
            else:
                lines.append(f"v{node}_{harmonic} {following} {previous} sin(0 {amplitude:.6f} {harmonic / period:.8e} 0 0 {phase:.4f})")
            previous = following
    return lines + code_sources(sequence, vdd)


# COMMAND LINE

def prepared(args, name):
    """The bench's folder, prepared from signoff's files where it runs the bench, and the corner's supply."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.BUILD / "bench" / name / args.corner)
    changes = {"cwire": args.cwire} if args.cwire else {}
    spice.prepare(folder, args.corner, header, netlist, **changes)
    return folder, float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[args.corner]["vdd"])


def report(figures, seconds):
    """Print the figures and the CPU seconds of each deck, one 'name = value' a line."""
    figures = figures | {f"cpu_{name}_s": value for name, value in seconds.items()}
    figures["cpu_total_s"] = sum(seconds.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
