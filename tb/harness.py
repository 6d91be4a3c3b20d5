import os
from dataclasses import dataclass

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from quadrant.logic import CORE_VARIABLE
from quadrant.params import CoreFigures, design
from quadrant.plant import THR_MIDDLE, Plant

# REGISTER MAP
CTRL, BAND, TRIM, STATUS, LOCKCFG, TRIP0, TRIP1, DUTYI, DUTYIB, DUTYQ, DUTYQB, CALSTAT = range(12)
DUTY_REGISTERS = (DUTYI, DUTYIB, DUTYQ, DUTYQB)
ENABLE, RATIO, FREEZE_BAND, FREEZE_TRIM, RESTART, FREEZE_DUTY = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20
PHASE_OUT, I_OUT, IB_OUT, Q_OUT, QB_OUT, TRACK_END, TRACK_OUT = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x40
IDLE, BIAS, SEARCH, ACQUIRE, CAL, LOCKED, CAL_FAIL, DEAD = range(8)
STATE_NAMES = ("IDLE", "BIAS", "SEARCH", "ACQUIRE", "CAL", "LOCKED", "CAL_FAIL", "DEAD")

# SEQUENCE DEFAULTS
KICKS = 3
WINDOW = 64
# Cycles that each threshold code of one tracking order is held, the end decision last, and one round of both orders
TRACK_HOLDS = (11, 9, 8, 7, 5, 4, 4)
ROUND = 2 * sum(TRACK_HOLDS)

CMP_DELAY_PS = 300
JITTER_SEED = 7
DUTY_PINS = ("dutyi", "dutyib", "dutyq", "dutyqb")
OUTPUTS = ("reg_rdata", "band", "trimq", "trimi", *DUTY_PINS, "sense", "thr", "ratio", "preset", "kick", "swap",
           "locked", "cal_fail")
SENSE_RESET = 1


class CaseFailure(Exception):
    pass


def core_figures():
    path = os.environ.get(CORE_VARIABLE)
    return CoreFigures.load(path) if path else design()


def resolved(handle):
    """Integer value of a port, or None when any bit is X or Z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


@dataclass
class Sample:
    """The outputs read after one ref_clk rising edge."""

    cycle: int
    time_ps: int
    band: int
    trimq: int
    trimi: int
    dutyi: int
    dutyib: int
    dutyq: int
    dutyqb: int
    sense: int
    thr: int
    ratio: int
    preset: int
    kick: int
    swap: int
    locked: int
    cal_fail: int
    status: int | None          # None while the register port is busy
    applied: int | None         # the integrator's applied code, which TRIM reads

    @property
    def state(self):
        return None if self.status is None else self.status >> 5

    def bit(self, index):
        return None if self.status is None else (self.status >> index) & 1

    @property
    def duty(self):
        return tuple(getattr(self, pin) for pin in DUTY_PINS)


class Harness:
    """Closes the RTL around the plant, one plant step per reference period, whether or not ref_clk runs.

    With jitter_ps set, every fb edge is moved by a uniform random offset of up to that many picoseconds either way,
    from a fixed seed. The edges are then driven one reference period late, so that an edge moved earlier still lies
    ahead of the step that places it. A delay of exactly one period leaves every edge where it was against the
    reference edges, and the logic compares only differences of counts, so it changes no judgement.
    """

    def __init__(self, dut, core=None, plant=None, seed=1, jitter_ps=0, jitter_seed=JITTER_SEED):
        self.dut = dut
        self.core = core or core_figures()
        self.plant = plant or Plant(self.core, seed=seed)
        self.period_ps = round(1e12 / self.core.fref)
        # The simulator clock runs on whole picoseconds, so the plant takes the same rounded period.
        self.plant.period = self.period_ps * 1e-12
        if jitter_ps < 0 or jitter_ps >= self.period_ps // 2:
            raise ValueError(f"jitter of {jitter_ps} ps is outside 0 to half a reference period")
        self.jitter_ps = jitter_ps
        self.jitter = np.random.default_rng(jitter_seed) if jitter_ps else None
        self.edge_ps = None      # time of the last step's rising edge
        self.reference = True
        self.cycle = 0
        self.samples = []
        self.violations = {}
        self.failures = []
        self.fb_override = None          # when set, takes the plant's fb edges and returns the ones to drive
        self.control = ENABLE | RATIO
        self.release_ps = None
        self.lock_time = None
        self.known_state = None          # the last state that STATUS read
        self.locked_entry = None         # cycle of the present stretch of LOCKED
        self.trim_frozen_at = 0          # cycle of the CTRL write that last set freeze_trim
        self.kicks = []
        self.mid_cycle = False
        self.busy = False
        self.tasks = []
        self.last = None
        self.clock = None

    # START AND RESET

    def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.cmp_out.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        self.clock = Clock(dut.ref_clk, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        # The clock starts low and first rises half a period from now
        self.edge_ps = get_sim_time("ps") - self.period_ps // 2

    async def stop_reference(self):
        """Stop ref_clk low from the middle of the present cycle. The plant steps on with no reference edge at its
        pump, so its PFD holds DN and vctrl falls while the ring runs on."""
        if not self.reference:
            raise CaseFailure("the reference is already stopped")
        await self._between_edges()
        self.clock.stop()
        self.dut.ref_clk.value = 0
        self.reference = self.plant.reference = False

    async def start_reference(self):
        """Start ref_clk again from the middle of the present cycle, so that it rises on the next step's edge."""
        if self.reference:
            raise CaseFailure("the reference is already running")
        await self._between_edges()
        self.clock = Clock(self.dut.ref_clk, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        self.reference = self.plant.reference = True

    async def reset(self, cycles=4):
        """Hold rst_n low for some cycles and release it between two rising edges."""
        if self.clock is None:
            self.start()
        else:
            await self._between_edges()
            self.dut.rst_n.value = 0
        for _ in range(cycles):
            await self.step()
        await self._between_edges()
        self.dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")
        self.lock_time = None
        self.control = ENABLE | RATIO

    def finish(self):
        for task in self.tasks:
            task.cancel()
        if self.clock is not None:
            self.clock.stop()

    # ONE CYCLE

    async def step(self):
        """Advance to the next rising edge of the reference, read the outputs, check them and advance the plant.
        The edges lie on a fixed grid, so a stopped reference does not stop the plant."""
        dut = self.dut
        self.edge_ps += self.period_ps
        await Timer(self.edge_ps - get_sim_time("ps"), unit="ps")
        await ReadOnly()
        self.mid_cycle = False
        self.cycle += 1
        now = get_sim_time("ps")

        values = {name: resolved(getattr(dut, name)) for name in OUTPUTS}
        applied = resolved(dut.integrator.applied)
        if self.release_ps is not None and now > self.release_ps + 3 * self.period_ps:
            for name in OUTPUTS:
                if values[name] is None:
                    self.violation(f"unknown {name}", f"{name} is X or Z")
        previous = self.last
        status = values.pop("reg_rdata")
        for name, value in values.items():
            if value is None:
                values[name] = getattr(previous, name, {"sense": SENSE_RESET, "thr": THR_MIDDLE}.get(name, 0))
        if self.busy:
            status = None
        sample = Sample(cycle=self.cycle, time_ps=now, status=status, applied=applied, **values)
        self._check(sample, previous)
        self.samples.append(sample)
        self.last = sample

        edges, decision = self.plant.step(sample.band, sample.trimq, sample.ratio, sample.preset, sample.kick,
                                          sample.swap, sample.duty, sample.sense, sample.thr)
        if self.fb_override is not None:
            edges = self.fb_override(edges)
        events = [(CMP_DELAY_PS, dut.cmp_out, decision)]
        half = round(self.plant.fb_period * 5e11) if self.plant.running else self.period_ps // 2
        for edge in edges:
            place = edge * 1e12
            if self.jitter is not None:
                place += self.period_ps + self.jitter.uniform(-self.jitter_ps, self.jitter_ps)
            rise = max(1, round(place))
            events += [(rise, dut.fb_clk, 1), (rise + half, dut.fb_clk, 0)]
        events.sort(key=lambda event: event[0])
        self.tasks = [task for task in self.tasks if not task.done()]
        self.tasks.append(cocotb.start_soon(self._drive(events)))
        return sample

    async def _drive(self, events):
        elapsed = 0
        for delay, handle, value in events:
            if delay > elapsed:
                await Timer(delay - elapsed, unit="ps")
                elapsed = delay
            handle.value = value

    def _check(self, sample, previous):
        if sample.trimi != (~sample.trimq & 0xFF):
            self.violation("trimi", f"trimi {sample.trimi} is not the complement of trimq {sample.trimq}")
        if sample.sense not in (1, 2, 4, 8, 16):
            self.violation("sense", f"sense {sample.sense:#07b} is not one-hot")
        if sample.kick:
            if previous is not None and previous.kick:
                self.violation("kick width", "kick high for more than one cycle")
            else:
                self.kicks.append(sample.cycle)
        if sample.locked and sample.status is not None and not sample.bit(2):
            self.violation("locked early", "locked high while STATUS.cal_done is low")
        if sample.locked and sample.state is not None and sample.state not in (LOCKED, CAL_FAIL):
            self.violation("locked outside lock", f"locked high in {STATE_NAMES[sample.state]}")
        earlier = self.known_state
        if sample.state is not None:
            self.known_state = sample.state
            if sample.state != LOCKED:
                self.locked_entry = None
            elif self.locked_entry is None:
                self.locked_entry = sample.cycle
        # Only a tracking round that ended in LOCKED may raise cal_fail under a high locked
        tracked = self.locked_entry is not None and sample.cycle - self.locked_entry >= ROUND
        if sample.locked and sample.cal_fail and not self.control & (FREEZE_TRIM | FREEZE_DUTY) and not tracked:
            self.violation("locked with cal_fail", "locked high together with cal_fail and nothing frozen")
        # The threshold moves only while tracking searches it in LOCKED, and returns on the edge after it stops
        frozen = self.control & FREEZE_TRIM and sample.cycle > self.trim_frozen_at
        if sample.thr != THR_MIDDLE and (sample.sense != 1 or earlier != LOCKED or frozen):
            self.violation("threshold", f"thr {sample.thr} outside tracking (sense {sample.sense})")
        if sample.state in (LOCKED, CAL_FAIL) and sample.trimq != sample.applied:
            self.violation("trimq in lock", f"trimq {sample.trimq} is not the applied code {sample.applied} in "
                                            f"{STATE_NAMES[sample.state]}")
        if sample.locked and (previous is None or not previous.locked) and self.lock_time is None \
                and self.release_ps is not None:
            self.lock_time = (sample.time_ps - self.release_ps) * 1e-12

    def transitions(self, handle):
        """A list that collects (ps, value) at every change of a signal from now on."""
        changes = []

        async def follow():
            while True:
                await handle.value_change
                changes.append((get_sim_time("ps"), resolved(handle)))

        self.tasks.append(cocotb.start_soon(follow()))
        return changes

    def violation(self, kind, message):
        if kind not in self.violations:
            self.violations[kind] = f"{message} at cycle {self.cycle}"

    def fail(self, message):
        self.failures.append(message)

    def note(self, message):
        cocotb.log.info(f"cycle {self.cycle}: {message}")

    # WAITING

    async def run(self, cycles, watch=None):
        sample = self.last
        for _ in range(cycles):
            sample = await self.step()
            if watch is not None:
                watch(sample)
        return sample

    async def until(self, condition, limit):
        """Step until condition(sample) holds; the sample, or None after limit cycles."""
        for _ in range(limit):
            sample = await self.step()
            if condition(sample):
                return sample
        return None

    async def lock(self, limit):
        sample = await self.until(lambda sample: sample.locked, limit)
        if sample is None:
            raise CaseFailure(f"locked did not rise within {limit} cycles (last state {self.state_name()}, "
                              f"band {self.last.band})")
        return sample

    def state_name(self, sample=None):
        sample = sample or self.last
        return "unknown" if sample is None or sample.state is None else STATE_NAMES[sample.state]

    def seen(self, state, after=0):
        """First cycle after the given one in which STATUS.state read state, or None."""
        return next((sample.cycle for sample in self.samples if sample.cycle > after and sample.state == state), None)

    # REGISTER PORT

    async def _between_edges(self):
        """To the middle of the present cycle, where ref_clk falls when it runs."""
        if not self.mid_cycle:
            middle = self.edge_ps + self.period_ps // 2
            now = get_sim_time("ps")
            if middle > now:
                await Timer(middle - now, unit="ps")
            self.mid_cycle = True

    async def write(self, address, data):
        """Write on the next rising edge. Returns the sample of that edge."""
        dut = self.dut
        await self._between_edges()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        self.busy = True
        sample = await self.step()
        await self._between_edges()
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        self.busy = False
        if address == CTRL:
            if data & FREEZE_TRIM and not self.control & FREEZE_TRIM:
                self.trim_frozen_at = sample.cycle
            self.control = data & ~RESTART
        return sample

    async def read(self, address):
        dut = self.dut
        await self._between_edges()
        dut.reg_addr.value = address
        await ReadOnly()
        value = resolved(dut.reg_rdata)
        await Timer(1, unit="ps")
        dut.reg_addr.value = STATUS
        if value is None:
            raise CaseFailure(f"register {address} reads X or Z")
        return value
