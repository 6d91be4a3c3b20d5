import dataclasses
import itertools
import os
import traceback

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer
from cocotb.types import Logic, LogicArray

from quadrant.logic import CASES, RESET, RESULTS_VARIABLE, record
from quadrant.params import TARGETS
from quadrant.plant import MIDSCALE, THR_MIDDLE, Plant
from quadrant.plant import OUTPUTS as DUTY_OUTPUTS
from tb.harness import (ACQUIRE, BAND, BIAS, CAL, CAL_FAIL, CALSTAT, CTRL, DEAD, DUTY_REGISTERS, ENABLE, FREEZE_BAND,
                        FREEZE_DUTY, FREEZE_TRIM, KICKS, LOCKCFG, LOCKED, OUTPUTS, PHASE_OUT, Q_OUT, RATIO, RESTART,
                        ROUND, SEARCH, STATE_NAMES, STATUS, TRACK_END, TRACK_HOLDS, TRACK_OUT, TRIM, TRIP0, TRIP1,
                        WINDOW, CaseFailure, Harness, core_figures, resolved)

LOCK_LIMIT = 2500              # cycles from reset release to locked in cases that only need a lock
START_LOCK_US = 5.0
AVERAGE_CYCLES = 512
QUADRATURE_REACH = 4.0         # deg, half the specified trim reach of 8 deg
RAMP_CYCLES = 200
JITTER_PS = 30
JITTER_CYCLES = 10000
JITTER_ORDER_SHARE = 0.4       # least share of fb edges on either side of the reference edge
STOP_CYCLES = 320              # reference periods without an edge, 1.024 us
ALARM_FALLS = 5                # fb_clk falling edges from the first missing reference edge to the alarm
RELEASE_FALLS = 3              # fb_clk falling edges from the fall of watch to the release of the alarm
LOSS_EDGES = 3                 # rising edges from the return of the reference to the loss path
RELEASE_WRITES = 4             # starts, each with its CTRL write one rising edge later
DUTY_TOLERANCE = 0.005         # share of the period either side of 50 % after the duty search
DUTY_OFFSET = 2e-3             # V at the comparator
DUTY_LARGE_OFFSET = 10e-3
SENSE_ORDER = [1, 2, 4, 8, 16, 1]  # phase, then I, Ib, Q and Qb, then phase
DUTY_SENSES = [2, 4, 8, 16]
DUTY_ORDERS = [(sense, swap) for sense in DUTY_SENSES for swap in (0, 1)]
# Cycles that each trial code of one search order is held, the end decision last. Each is the settling of the
# step before it at ss, rounded up, and one more because cmp_out is read an edge after the comparator latches.
PHASE_HOLDS = (15, 14, 12, 11, 9, 8, 7, 5, 5)
DUTY_HOLDS = (11, 9, 8, 7, 5, 5)
LONG_LOCK_WINDOWS = 15
ACQUIRE_WINDOWS = 16           # lock windows before the acquisition gives up
TRACK_OFFSET = 2.0             # deg of comparator offset in the tracking cases
TRACK_DRIFT = 1.0              # deg, in equal steps a window
TRACK_STEPS = 20
TRACK_SETTLE = 8               # windows after the last step
RANGE_START = 3                # true code at the calibration
RANGE_DRIFT = 1.2              # deg, about seven codes past code 0, in equal steps a round
RANGE_STEPS = 12
RANGE_RETURN = 0.5             # deg beyond the start on the way back
RANGE_RETURN_ROUNDS = 14
DAC_OFFSET = 5.0               # deg, 36.5 mV against the threshold DAC's 30.7 mV
INPUTS = ("ref_clk", "fb_clk", "cmp_out", "reg_addr", "reg_wdata", "reg_we")


def report(name, passed, reason, cycles, lock_time=None):
    path = os.environ.get(RESULTS_VARIABLE)
    if not path:
        raise RuntimeError(f"{RESULTS_VARIABLE} is not set, so no result can be recorded")
    record(path, {"case": name, "passed": passed, "reason": reason, "cycles": cycles, "lock_time_s": lock_time})


async def run_case(name, harness, body, part=False):
    """Run one case to its end and record it, whatever happens inside."""
    assert name in CASES
    start, failure = harness.cycle, None
    try:
        await body(harness)
    except CaseFailure as error:
        failure = str(error)
    except Exception as error:
        frame = traceback.extract_tb(error.__traceback__)[-1]
        failure = f"bench error {type(error).__name__}: {error} ({os.path.basename(frame.filename)}:{frame.lineno})"
    reasons = ([failure] if failure else []) + harness.failures + list(harness.violations.values())
    report(name, not reasons, "; ".join(reasons), harness.cycle - start, None if part else harness.lock_time)
    return reasons


async def case(dut, name, body, plant=None, core=None, harness=None):
    harness = harness or Harness(dut, core=core, plant=plant)
    try:
        reasons = await run_case(name, harness, body)
    finally:
        harness.finish()
    assert not reasons, f"{name}: {'; '.join(reasons)}"


# HELPERS

def target(ratio):
    return TARGETS[10 if ratio == 0 else 12]


async def start_at(harness, ratio, freeze_duty=False):
    """Reset, and write CTRL on the first rising edge after the release when N = 10 or freeze_duty is asked for,
    which is the earliest write the register block must keep."""
    await harness.reset()
    control = ENABLE | (RATIO if ratio else 0) | (FREEZE_DUTY if freeze_duty else 0)
    if control != harness.control:
        await harness.write(CTRL, control)


async def lock_at(harness, ratio, limit=LOCK_LIMIT, freeze_duty=False):
    await start_at(harness, ratio, freeze_duty)
    return await harness.lock(limit)


async def average_frequency(harness, cycles):
    """Relative error of the mean fb frequency against the reference over some cycles, with locked held high."""
    plant = harness.plant
    lag = plant.phase_lag
    falls = []
    await harness.run(cycles, watch=lambda sample: falls.append(sample.cycle) if not sample.locked else None)
    if falls:
        harness.fail(f"locked fell at cycle {falls[0]} while the loop held its lock")
    return -(plant.phase_lag - lag) / cycles


def senses(samples):
    """The sense values in the order they were held, each once per stretch."""
    order = []
    for sample in samples:
        if not order or sample.sense != order[-1]:
            order.append(sample.sense)
    return order


def calibration_samples(harness, after=0):
    """The samples of the first calibration after the given cycle, from the entry to CAL to the first sample in
    LOCKED or CAL_FAIL."""
    samples = [sample for sample in harness.samples if sample.cycle > after]
    entry = next((index for index, sample in enumerate(samples) if sample.state == CAL), None)
    if entry is None:
        raise CaseFailure(f"no CAL state after cycle {after}")
    end = next((index for index in range(entry, len(samples)) if samples[index].state in (LOCKED, CAL_FAIL)), None)
    if end is None:
        raise CaseFailure(f"the calibration that started at cycle {samples[entry].cycle} did not end")
    return samples[entry:end + 1]


def holds_check(harness, after=0, duty=True):
    """Each search order of the first calibration after the given cycle holds its trial codes for their decision
    times."""
    searched = [(1, 0), (1, 1)] + (DUTY_ORDERS if duty else [])
    order_holds(harness, calibration_samples(harness, after), searched)


def order_holds(harness, samples, searched):
    """The samples run through the given (sense, swap) orders, each holding its trial codes for their decision
    times. The last trial code can equal the end code, so it is judged with the end decision through the sum."""
    stretches = [(key, list(group)) for key, group in itertools.groupby(samples,
                                                                        lambda sample: (sample.sense, sample.swap))]
    if [key for key, _ in stretches[:len(searched)]] != searched:
        harness.fail(f"sense and swap went through {[key for key, _ in stretches]}, not {searched} and then phase")
        return
    for (sense, swap), stretch in stretches[:len(searched)]:
        table = PHASE_HOLDS if sense == 1 else DUTY_HOLDS
        codes = [sample.trimq if sense == 1 else sample.duty[DUTY_SENSES.index(sense)] for sample in stretch]
        holds = [len(list(group)) for _, group in itertools.groupby(codes)]
        if holds[:len(table) - 2] != list(table[:-2]) or len(stretch) != sum(table):
            harness.fail(f"sense {sense} with swap {swap} held its trial codes {holds} cycles, {len(stretch)} in "
                         f"all, not {list(table)} ({sum(table)})")
            return


def calibration_check(harness, after=0, duty=True):
    """The first calibration after the given cycle: the phase searched first and then the duty of each output,
    every duty decision at the phase code that the phase search left. Returns that code."""
    calibration = calibration_samples(harness, after)
    searching = [index for index, sample in enumerate(calibration) if sample.sense != 1]
    code = calibration[-1].trimq
    if len({sample.trimq for sample in calibration[:searching[0] if searching else None]}) < 2:
        harness.fail("no phase search before the duty search")
    if not duty:
        if searching:
            harness.fail(f"sense {calibration[searching[0]].sense} at cycle {calibration[searching[0]].cycle} "
                         f"with freeze_duty set")
        return code
    order = senses(calibration[searching[0]:]) if searching else []
    if order != DUTY_SENSES + [1]:
        harness.fail(f"sense went through {order} after the phase search, not {DUTY_SENSES + [1]}")
    moved = [sample for sample in calibration[searching[0]:] if sample.trimq != code] if searching else []
    if moved:
        harness.fail(f"trimq {moved[0].trimq} at cycle {moved[0].cycle} during the duty search, not the applied "
                     f"code {code}")
    return code


async def applied_code_check(harness):
    code = await harness.read(TRIM)
    true = harness.plant.true_code
    harness.note(f"applied code {code}, true code {true:.2f}")
    if abs(code - true) > 1:
        harness.fail(f"applied code {code} is more than one step from the true code {true:.2f}")
    return code


# RESET

@cocotb.test()
async def reset_outputs(dut):
    dut.rst_n.value = 0
    for name in INPUTS:
        handle = getattr(dut, name)
        width = len(handle)
        handle.value = LogicArray("X" * width) if width > 1 else Logic("X")
    await Timer(10 * 3200, unit="ps")

    reference = Clock(dut.ref_clk, 3200, unit="ps")
    feedback = Clock(dut.fb_clk, 3300, unit="ps")
    reference.start()
    feedback.start()
    for name in INPUTS[2:]:
        getattr(dut, name).value = 0
    await ClockCycles(dut.ref_clk, 5)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 5)
    await ReadOnly()

    unknown = sum(str(getattr(dut, name).value).upper().count("X") + str(getattr(dut, name).value).upper().count("Z")
                  for name in OUTPUTS)
    path = os.environ.get(RESULTS_VARIABLE)
    if not path:
        raise RuntimeError(f"{RESULTS_VARIABLE} is not set, so no result can be recorded")
    record(path, {"case": RESET, "unknown_outputs": unknown})
    await Timer(1, unit="ps")
    reference.stop()
    feedback.stop()
    assert unknown == 0, f"{unknown} output bits X or Z after reset"


# START

async def start_body(harness, ratio):
    await start_at(harness, ratio)
    await harness.lock(LOCK_LIMIT)
    if harness.lock_time * 1e6 > START_LOCK_US:
        harness.fail(f"locked rose {harness.lock_time * 1e6:.2f} us after reset, over {START_LOCK_US} us")
    lock_cycle = harness.last.cycle
    for state in (SEARCH, CAL):
        if harness.seen(state) is None or harness.seen(state) > lock_cycle:
            harness.fail(f"no {STATE_NAMES[state]} state before lock")
    if harness.last.ratio != ratio:
        harness.fail(f"ratio pin {harness.last.ratio}, not {ratio}")
    closed, calibration = harness.seen(ACQUIRE), harness.seen(CAL)
    if closed is not None and calibration is not None and calibration - closed > WINDOW + 2:
        harness.fail(f"the calibration started {calibration - closed} cycles after the loop closed, not after the "
                     f"first window of {WINDOW}")
    code = calibration_check(harness)
    holds_check(harness)
    harness.note(f"locked after {harness.lock_time * 1e6:.3f} us on band {harness.last.band}, calibration from "
                 f"cycle {calibration}, {calibration - closed} cycles after the loop closed")
    if await applied_code_check(harness) != code:
        harness.fail(f"TRIM reads another code than the {code} of the duty search")
    error = await average_frequency(harness, AVERAGE_CYCLES)
    if abs(error) > 1e-5:
        harness.fail(f"mean fb frequency {error:+.2e} from the reference after lock")
    harness.note(f"mean fb frequency {error:+.2e} from the reference")
    await applied_code_check(harness)


@cocotb.test()
async def start_n10(dut):
    await case(dut, "start_n10", lambda harness: start_body(harness, 0))


@cocotb.test()
async def start_n12(dut):
    await case(dut, "start_n12", lambda harness: start_body(harness, 1))


async def start_frozen_duty_body(harness):
    await start_at(harness, 1, freeze_duty=True)
    await harness.lock(LOCK_LIMIT)
    harness.note(f"locked after {harness.lock_time * 1e6:.3f} us with freeze_duty set")
    if harness.lock_time * 1e6 > START_LOCK_US:
        harness.fail(f"locked rose {harness.lock_time * 1e6:.2f} us after reset, over {START_LOCK_US} us")
    calibration_check(harness, duty=False)
    holds_check(harness, duty=False)
    moved = [sample for sample in harness.samples if sample.duty != (16,) * 4]
    if moved:
        harness.fail(f"duty pins {moved[0].duty} at cycle {moved[0].cycle} with freeze_duty set")
    await applied_code_check(harness)


@cocotb.test()
async def start_freeze_duty(dut):
    await case(dut, "start_freeze_duty", start_frozen_duty_body)


# CALIBRATION BEFORE FREQUENCY LOCK (J2)

async def early_body(harness):
    """Fifteen lock windows, so the calibration ends long before frequency lock, which locked must still wait for."""
    await harness.reset()
    await harness.write(LOCKCFG, (1 << 4) | LONG_LOCK_WINDOWS)
    await harness.lock(LOCK_LIMIT + LONG_LOCK_WINDOWS * WINDOW)
    closed, calibration = harness.seen(ACQUIRE), harness.seen(CAL)
    if closed is None or calibration is None:
        raise CaseFailure("no ACQUIRE or no CAL state before lock")
    lock_cycle = harness.last.cycle
    ended = max((sample.cycle for sample in harness.samples if sample.sense == 16), default=None)
    harness.note(f"loop closed at cycle {closed}, calibration from cycle {calibration}, Qb searched until cycle "
                 f"{ended}, locked at cycle {lock_cycle}")
    if calibration - closed > WINDOW + 2:
        harness.fail(f"the calibration started {calibration - closed} cycles after the loop closed")
    if ended is None or ended > closed + LONG_LOCK_WINDOWS * WINDOW:
        harness.fail("the duty search did not end before the lock windows")
    if lock_cycle < closed + LONG_LOCK_WINDOWS * WINDOW:
        harness.fail(f"locked rose {lock_cycle - closed} cycles after the loop closed, before "
                     f"{LONG_LOCK_WINDOWS} windows of {WINDOW}")
    early = [sample for sample in harness.samples if sample.cycle < lock_cycle - 1 and sample.state == LOCKED]
    if early:
        harness.fail(f"LOCKED at cycle {early[0].cycle}, before frequency lock")
    calibration_check(harness)
    holds_check(harness)


@cocotb.test()
async def cal_before_lock(dut):
    await case(dut, "cal_before_lock", early_body)


# COMPARATOR OFFSET (R3)

async def offset_body(harness, sign):
    # The offset lies beyond the duty trim's reach of about 21 mV, so the duty search is frozen and the case judges
    # the phase search alone.
    harness.plant.offset = sign * QUADRATURE_REACH * harness.core.qpd_gain
    await lock_at(harness, 1, freeze_duty=True)
    await applied_code_check(harness)
    trips = [await harness.read(TRIP0), await harness.read(TRIP1)]
    true = harness.plant.true_code
    harness.note(f"TRIP0 {trips[0]}, TRIP1 {trips[1]}")
    # With a positive offset the comparator trips early in order 0, so TRIP0 lies below the true code.
    below, above = trips if sign > 0 else trips[::-1]
    if not below < true < above:
        harness.fail(f"TRIP0 {trips[0]} and TRIP1 {trips[1]} are not on the expected sides of the true code {true:.2f}")


@cocotb.test()
async def offset_plus(dut):
    await case(dut, "offset_plus", lambda harness: offset_body(harness, +1))


@cocotb.test()
async def offset_minus(dut):
    await case(dut, "offset_minus", lambda harness: offset_body(harness, -1))


# MISMATCH BEYOND THE TRIM RANGE

async def calibration_failure(harness, reason):
    """Run from reset at N = 12 until cal_fail rises, then check the state, the pins and the reason in CALSTAT."""
    highs = []
    await start_at(harness, 1)
    watch = lambda sample: highs.append(sample.cycle) if sample.locked else None
    for _ in range(LOCK_LIMIT):
        sample = await harness.step()
        watch(sample)
        if sample.cal_fail:
            break
    else:
        raise CaseFailure(f"cal_fail did not rise within {LOCK_LIMIT} cycles (last state {harness.state_name()})")
    harness.note("cal_fail rose")
    await harness.run(100, watch=watch)
    status = await harness.read(STATUS)
    if status >> 5 != CAL_FAIL or not status & 0x08:
        harness.fail(f"STATUS reads {status:#04x}, not CAL_FAIL with cal_fail")
    if not harness.last.cal_fail:
        harness.fail("cal_fail pin fell again")
    if highs:
        harness.fail(f"locked high at cycle {highs[0]} with the trim out of range")
    calstat = await harness.read(CALSTAT)
    if calstat != reason:
        harness.fail(f"CALSTAT reads {calstat:#04x}, not {reason:#04x}")


async def beyond_body(harness):
    core = harness.core
    # true code -30, out of reach of code 0
    harness.plant.drift = (128 + 30) * core.trim_step - core.iq_skew
    await calibration_failure(harness, PHASE_OUT)
    # The duty is searched after the phase search even though that ended out of range
    calibration_check(harness)
    holds_check(harness)
    await duty_codes(harness)
    duty_check(harness, DUTY_OUTPUTS)


@cocotb.test()
async def beyond_range(dut):
    await case(dut, "beyond_range", beyond_body)


# DUTY SEARCH

async def duty_codes(harness):
    """The DUTYI to DUTYQB registers, which must match the pins."""
    codes = tuple([await harness.read(address) for address in DUTY_REGISTERS])
    if codes != harness.last.duty:
        harness.fail(f"duty registers {codes} differ from the pins {harness.last.duty}")
    return codes


def duty_check(harness, outputs):
    """Each given output within the tolerance of 50 %, and each Q output within one step of its I output."""
    duties, step = harness.plant.duties, harness.core.duty_step
    for output in outputs:
        if not abs(duties[output] - 0.5) <= DUTY_TOLERANCE:
            harness.fail(f"clk_{output} duty {duties[output] * 100:.2f} % after the search")
    for first, second in (("q", "i"), ("qb", "ib")):
        difference = duties[first] - duties[second]
        if {first, second} <= set(outputs) and not abs(difference) <= step * (1 + 1e-9):
            harness.fail(f"clk_{first} and clk_{second} duties differ by {difference * 100:+.3f} %, over one step")


async def duty_body(harness, offset=DUTY_OFFSET):
    plant = harness.plant
    plant.untrimmed.update(i=0.509, ib=0.494, q=0.488, qb=0.506)
    plant.offset = offset

    await lock_at(harness, 1)
    held = senses(harness.samples)
    codes = await duty_codes(harness)
    duties = ", ".join(f"{output} {duty * 100:.2f} %" for output, duty in plant.duties.items())
    harness.note(f"duty codes {codes}, duties {duties}, sense {held}")
    if held != SENSE_ORDER:
        harness.fail(f"sense went through {held}, not {SENSE_ORDER}")
    calibration_check(harness)
    holds_check(harness)
    duty_check(harness, DUTY_OUTPUTS)
    if harness.last.cal_fail or await harness.read(CALSTAT):
        harness.fail("cal_fail or CALSTAT set with every duty inside the trim's reach")

    moved = []
    await harness.run(4 * WINDOW, watch=lambda sample: moved.append(sample) if sample.duty != codes else None)
    if moved:
        harness.fail(f"duty codes moved to {moved[0].duty} at cycle {moved[0].cycle} in LOCKED")


@cocotb.test()
async def duty_trim(dut):
    await case(dut, "duty_trim", duty_body)


@cocotb.test()
async def duty_offset(dut):
    # twice the largest comparator offset of the mismatch bench's seeds, less than the duty trim's reach in
    # each order once the largest duty error of these outputs is taken off
    await case(dut, "duty_offset", lambda harness: duty_body(harness, DUTY_LARGE_OFFSET))


async def duty_beyond_body(harness):
    # Q needs 23 codes above the middle, and the trim reaches 15
    harness.plant.untrimmed["q"] = 0.470
    await calibration_failure(harness, Q_OUT)
    codes = await duty_codes(harness)
    harness.note(f"duty codes {codes}")
    if codes[2] != 31:
        harness.fail(f"DUTYQ reads {codes[2]}, not the top code 31 that both orders ended on")
    duty_check(harness, ("i", "ib", "qb"))


@cocotb.test()
async def duty_beyond_range(dut):
    await case(dut, "duty_beyond_range", duty_beyond_body)


# A DUTY FAILURE UNDER EACH FREEZE (J6)

async def duty_freeze_body(harness, freezes):
    """Q beyond the duty trim's reach, then each freeze in turn. The trim is calibrated in range, so locked must
    rise exactly when freeze_duty is set, whatever freeze_trim is."""
    harness.plant.untrimmed["q"] = 0.470
    await calibration_failure(harness, Q_OUT)
    for freeze in freezes:
        written = (await harness.write(CTRL, harness.control | freeze)).cycle
        highs = []
        await harness.run(2 * WINDOW, watch=lambda sample: highs.append(sample.cycle) if sample.locked else None)
        expected = bool(harness.control & FREEZE_DUTY)
        name = "freeze_duty" if freeze == FREEZE_DUTY else "freeze_trim"
        harness.note(f"{name} set at cycle {written}, locked high from cycle {highs[0] if highs else None}")
        if expected and (not highs or highs[0] > written + 2 or not harness.last.locked):
            harness.fail(f"locked not high within two cycles of {name} with the duty failure frozen")
        if not expected and highs:
            harness.fail(f"locked high at cycle {highs[0]} after {name} with the duty failure not frozen")
    status = await harness.read(STATUS)
    if status >> 5 != CAL_FAIL or not harness.last.cal_fail:
        harness.fail(f"STATUS reads {status:#04x} and cal_fail {harness.last.cal_fail}, not CAL_FAIL with cal_fail")
    if await harness.read(CALSTAT) != Q_OUT:
        harness.fail("CALSTAT lost the duty failure of clk_q under the freezes")


@cocotb.test()
async def duty_fail_freeze_trim(dut):
    await case(dut, "duty_fail_freeze_trim", lambda harness: duty_freeze_body(harness, [FREEZE_TRIM]))


@cocotb.test()
async def duty_fail_freeze_duty(dut):
    await case(dut, "duty_fail_freeze_duty", lambda harness: duty_freeze_body(harness, [FREEZE_DUTY]))


@cocotb.test()
async def duty_fail_freeze_both(dut):
    await case(dut, "duty_fail_freeze_both", lambda harness: duty_freeze_body(harness, [FREEZE_TRIM, FREEZE_DUTY]))


# TRIM WRITE UNDER FREEZE_TRIM (K5)

async def trim_write_body(harness):
    plant = harness.plant
    await lock_at(harness, 1)
    search = sum(1 for sample in calibration_samples(harness) if sample.sense != 1)
    before = await duty_codes(harness)
    trips = (await harness.read(TRIP0), await harness.read(TRIP1))
    await harness.write(CTRL, harness.control | FREEZE_TRIM)
    await harness.run(2)
    if not harness.last.locked:
        harness.fail("locked fell when freeze_trim was set")

    # The written code's pull on each output's duty stands in the plant as new untrimmed duties
    plant.untrimmed.update(i=0.506, ib=0.495, q=0.492, qb=0.507)
    code = (await harness.read(TRIM) + 24) % 256
    written = (await harness.write(TRIM, code)).cycle
    relock = await harness.until(lambda sample: sample.locked, search + 8)
    rerun = [sample for sample in harness.samples if sample.cycle >= written]
    if relock is None:
        raise CaseFailure(f"locked not high again within {search + 8} cycles of the TRIM write "
                          f"(state {harness.state_name()})")
    ended = next(index for index, sample in enumerate(rerun) if sample.state not in (None, CAL))
    harness.note(f"TRIM {code} written at cycle {written}, {harness.state_name(rerun[ended])} at cycle "
                 f"{rerun[ended].cycle}, locked again at cycle {relock.cycle} ({relock.cycle - written} cycles, the "
                 f"first duty search took {search})")
    if rerun[ended].state != LOCKED or relock.cycle != rerun[ended].cycle + 1:
        harness.fail(f"{harness.state_name(rerun[ended])} at cycle {rerun[ended].cycle} after the duty search, not "
                     f"LOCKED a cycle before locked rose")
    rerun = rerun[:ended]
    if any(sample.locked for sample in rerun):
        harness.fail("locked high during the duty search after the TRIM write")
    moved = [sample for sample in rerun + [relock] if sample.trimq != code]
    if moved:
        harness.fail(f"trimq {moved[0].trimq} at cycle {moved[0].cycle}, not the written {code}")
    if senses(rerun + [relock]) != DUTY_SENSES + [1]:
        harness.fail(f"sense went through {senses(rerun + [relock])} after the TRIM write, not {DUTY_SENSES + [1]}")
    order_holds(harness, rerun + [relock], DUTY_ORDERS)
    for index, output in enumerate(DUTY_OUTPUTS):
        if not any(sample.duty[index] == 16 for sample in rerun):
            harness.fail(f"clk_{output} never took its first trial code 16 after the TRIM write")
    codes = await duty_codes(harness)
    harness.note(f"duty codes {before} before the write, {codes} after it")
    duty_check(harness, DUTY_OUTPUTS)
    if codes == before:
        harness.fail(f"duty codes {codes} unchanged by the search at the written code")
    if (await harness.read(TRIP0), await harness.read(TRIP1)) != trips:
        harness.fail("TRIP0 or TRIP1 moved, so the phase was searched again")

    # With the duty frozen as well a TRIM write only moves the code
    await harness.write(CTRL, harness.control | FREEZE_DUTY)
    held = harness.last.duty
    code = (code + 5) % 256
    written = (await harness.write(TRIM, code)).cycle
    await harness.run(WINDOW)
    after = [sample for sample in harness.samples if sample.cycle >= written]
    wrong = [sample for sample in after if not sample.locked or sample.sense != 1 or sample.duty != held
             or sample.trimq != code]
    if wrong:
        harness.fail(f"locked {wrong[0].locked}, sense {wrong[0].sense}, duty {wrong[0].duty} and trimq "
                     f"{wrong[0].trimq} at cycle {wrong[0].cycle} after a TRIM write with both codes frozen")


@cocotb.test()
async def trim_write_rerun(dut):
    await case(dut, "trim_write_rerun", trim_write_body)


async def freeze_mid_body(harness):
    """freeze_trim set during the phase search: the duty is searched at the code it left, and once freeze_trim is
    cleared nothing vouches for that code."""
    await start_at(harness, 1)
    if await harness.until(lambda sample: sample.state == CAL, LOCK_LIMIT) is None:
        raise CaseFailure(f"no CAL state (state {harness.state_name()})")
    # a few cycles into the second trial code of the phase search
    if await harness.until(lambda sample: sample.trimq != 128, LOCK_LIMIT) is None:
        raise CaseFailure("trimq never left its first trial code 128")
    await harness.run(3)
    if harness.last.sense != 1 or harness.last.state != CAL:
        raise CaseFailure(f"sense {harness.last.sense} in {harness.state_name()}, not the phase search")
    written = (await harness.write(CTRL, harness.control | FREEZE_TRIM)).cycle
    await harness.lock(LOCK_LIMIT)
    code = await harness.read(TRIM)
    after = [sample for sample in harness.samples if sample.cycle > written]
    moved = [sample for sample in after if sample.trimq != code]
    harness.note(f"freeze_trim set at cycle {written} on code {code}, locked at cycle {harness.last.cycle}")
    if moved:
        harness.fail(f"trimq {moved[0].trimq} at cycle {moved[0].cycle}, not the frozen code {code}")
    if senses(after) != DUTY_SENSES + [1]:
        harness.fail(f"sense went through {senses(after)} after freeze_trim, not {DUTY_SENSES + [1]}")
    if harness.last.cal_fail or await harness.read(CALSTAT):
        harness.fail("cal_fail or CALSTAT set by a phase search cut short")

    await harness.write(CTRL, harness.control & ~FREEZE_TRIM)
    highs = []
    await harness.run(2 * WINDOW, watch=lambda sample: highs.append(sample.cycle) if sample.locked else None)
    if highs:
        harness.fail(f"locked high at cycle {highs[0]} with freeze_trim cleared after a phase search cut short")


@cocotb.test()
async def trim_freeze_mid_search(dut):
    await case(dut, "trim_freeze_mid_search", freeze_mid_body)


# DEAD RING (R6)

async def dead_body(harness):
    await start_at(harness, 1)
    await harness.run(600)
    harness.note(f"kicks at cycles {harness.kicks}")
    if len(harness.kicks) != KICKS:
        harness.fail(f"{len(harness.kicks)} kicks, not {KICKS}")
    status = await harness.read(STATUS)
    if status >> 5 != DEAD or not status & 0x10:
        harness.fail(f"STATUS reads {status:#04x}, not DEAD with dead_ring")
    flagged = next((sample.cycle for sample in harness.samples if sample.bit(4)), None)
    if harness.kicks and flagged is not None and flagged < harness.kicks[-1]:
        harness.fail(f"dead_ring set at cycle {flagged}, before the last kick at cycle {harness.kicks[-1]}")
    if not harness.last.preset:
        harness.fail("preset low on a dead ring")
    if any(sample.locked for sample in harness.samples):
        harness.fail("locked high on a dead ring")


@cocotb.test()
async def dead_ring(dut):
    core = core_figures()
    await case(dut, "dead_ring", dead_body, core=core, plant=Plant(core, dead=True))


async def kick_body(harness):
    await lock_at(harness, 1)
    harness.note(f"kicks at cycles {harness.kicks}, locked after {harness.lock_time * 1e6:.3f} us")
    if len(harness.kicks) != 1:
        harness.fail(f"{len(harness.kicks)} kicks before lock, not one")
    if any(sample.bit(4) for sample in harness.samples):
        harness.fail("dead_ring set on a ring that started after its kick")


@cocotb.test()
async def kick_start(dut):
    core = core_figures()
    await case(dut, "kick_start", kick_body, core=core, plant=Plant(core, needs_kick=True))


# FB EDGES AROUND THE REFERENCE EDGE (R7, H5)

def edge_offsets(times, edge_ps, period_ps):
    """Each time (ps) against the nearest rising edge of a reference whose edges lie on edge_ps + k * period_ps."""
    times = np.asarray(times, dtype=float)
    return (times - edge_ps + period_ps / 2) % period_ps - period_ps / 2


def jitter_check(offsets, bound_ps, share=JITTER_ORDER_SHARE):
    """The reasons, if any, why the offsets are not spread over the bound either way in random order."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        return ["no fb edge offsets, or offsets that are not numbers"]
    reasons = []
    largest = np.max(np.abs(offsets))
    if not 0.8 * bound_ps <= largest <= bound_ps + 1:
        reasons.append(f"fb edges reach {largest:.1f} ps from the reference, not {bound_ps} ps")
    early, late = np.mean(offsets < 0), np.mean(offsets > 0)
    if min(early, late) < share:
        reasons.append(f"{early:.1%} of fb edges before the reference and {late:.1%} after it")
    # Random order: an edge after the reference is followed by one before it about as often as by one after it
    turns = np.mean(np.diff(np.sign(offsets)) != 0) if offsets.size > 1 else 0.0
    if not 0.4 <= turns <= 0.6:
        reasons.append(f"the order of fb and reference edges turns at {turns:.1%} of the edges, not at random")
    return reasons


async def jitter_body(harness):
    dut = harness.dut
    await lock_at(harness, 1)
    feedback = harness.transitions(dut.fb_clk)
    alarms = harness.transitions(dut.watchdog.alarm)
    start = harness.cycle
    problems, unarmed = [], []

    def watch(sample):
        if not sample.locked or sample.bit(1):
            problems.append(sample)
        if resolved(dut.watchdog.armed) != 1:
            unarmed.append(sample.cycle)

    await harness.run(JITTER_CYCLES, watch=watch)
    rises = [time for time, value in feedback if value == 1]
    offsets = edge_offsets(rises, harness.edge_ps, harness.period_ps)
    harness.note(f"{len(rises)} fb edges from {np.min(offsets):+.1f} to {np.max(offsets):+.1f} ps about the "
                 f"reference, {np.mean(offsets < 0):.1%} before it, {len(alarms)} alarm changes")
    for reason in jitter_check(offsets, JITTER_PS):
        harness.fail(reason)
    # The edges are driven a period late, so the first and last of the run may fall either side of its ends
    if abs(len(rises) - JITTER_CYCLES) > 1:
        harness.fail(f"{len(rises)} fb edges in {JITTER_CYCLES} cycles of lock")
    if unarmed:
        harness.fail(f"the watchdog was not armed at cycle {unarmed[0]}, so its silence proves nothing")
    if alarms:
        harness.fail(f"watchdog alarm at {alarms[0][0]} ps, {(alarms[0][0] - harness.samples[start].time_ps) / 1000:.1f} "
                     f"ns into the jittered edges")
    if problems:
        sample = problems[0]
        harness.fail(f"lock lost at cycle {sample.cycle}, {sample.cycle - start} cycles into the jittered edges "
                     f"(locked {sample.locked}, lost {sample.bit(1)}, state {harness.state_name(sample)})")


@cocotb.test()
async def edge_jitter(dut):
    await case(dut, "edge_jitter", jitter_body, harness=Harness(dut, jitter_ps=JITTER_PS))


# LOSS OF THE REFERENCE (G4, H5)

def first_change(changes, value, after):
    """Time of the first change to value after the given time, or None."""
    return next((time for time, level in changes if level == value and time > after), None)


def falls_between(changes, start, end):
    """Falling edges in (start, end]."""
    return sum(1 for time, level in changes if level == 0 and start < time <= end)


async def stop_body(harness, ratio):
    dut, plant, period = harness.dut, harness.plant, harness.period_ps
    await lock_at(harness, ratio)
    await harness.run(WINDOW)
    pin = harness.transitions(dut.locked)
    alarms = harness.transitions(dut.watchdog.alarm)
    watches = harness.transitions(dut.watchdog.watch)
    feedback = harness.transitions(dut.fb_clk)

    # REFERENCE STOPPED
    await harness.stop_reference()
    missing = harness.edge_ps + period
    rail = None
    for _ in range(STOP_CYCLES):
        sample = await harness.step()
        if rail is None and plant.vctrl <= harness.core.vlow + 1e-9:
            rail = sample.time_ps + period
    alarm = first_change(alarms, 1, missing)
    if alarm is None:
        raise CaseFailure(f"no alarm in {STOP_CYCLES} cycles without a reference (locked {harness.last.locked})")
    falls = falls_between(feedback, missing, alarm)
    fall = first_change(pin, 0, missing)
    railed = "not at its rail" if rail is None else f"at its rail by {(rail - missing) / 1000:.1f} ns"
    harness.note(f"N = {plant.divide}: alarm {(alarm - missing) / 1000:.2f} ns after the first missing reference edge, "
                 f"on falling fb edge {falls}; vctrl {railed}")
    if falls != ALARM_FALLS:
        harness.fail(f"alarm on falling fb edge {falls} after the first missing reference edge, not {ALARM_FALLS}")
    if fall != alarm:
        harness.fail(f"locked fell at {fall} ps, not with the alarm at {alarm} ps")
    stopped = [sample for sample in harness.samples if sample.time_ps > alarm]
    wrong = [sample for sample in stopped if sample.locked or sample.status != (LOCKED << 5) | 0x06]
    if wrong:
        harness.fail(f"locked {wrong[0].locked} and STATUS {wrong[0].status} at cycle {wrong[0].cycle} without a "
                     f"reference, not locked low and STATUS {(LOCKED << 5) | 0x06}")
    if rail is None:
        harness.fail(f"vctrl {plant.vctrl:.3f} V after {STOP_CYCLES} cycles without a reference, not at its rail")

    # REFERENCE BACK
    await harness.start_reference()
    back, cycle = harness.edge_ps + period, harness.cycle
    relock = await harness.until(lambda sample: sample.locked, LOCK_LIMIT)
    if relock is None:
        raise CaseFailure(f"no lock within {LOCK_LIMIT} cycles of the reference's return (state "
                          f"{harness.state_name()})")
    left = next((sample for sample in harness.samples if sample.cycle > cycle and sample.state != LOCKED), None)
    if left is None:
        raise CaseFailure("locked again without leaving LOCKED after the reference returned")
    cleared = first_change(alarms, 0, alarm)
    disarmed = first_change(watches, 0, back - period)
    rises = [time for time, level in pin if level == 1 and time > alarm]
    harness.note(f"loss path {left.cycle - cycle} edges after the reference returned, alarm cleared "
                 f"{(cleared - back) / 1000 if cleared else float('nan'):.1f} ns after it, locked again after "
                 f"{(relock.time_ps - back) / 1e6:.3f} us on band {relock.band}")
    if left.state != SEARCH or left.cycle - cycle != LOSS_EDGES:
        harness.fail(f"{harness.state_name(left)} {left.cycle - cycle} edges after the reference returned, not "
                     f"SEARCH after {LOSS_EDGES}")
    if cleared is None or disarmed is None or cleared < left.time_ps or \
            falls_between(feedback, disarmed, cleared) != RELEASE_FALLS:
        harness.fail(f"the alarm cleared at {cleared} ps, not on falling fb edge {RELEASE_FALLS} after watch fell at "
                     f"{disarmed} ps as the sequencer left LOCKED at {left.time_ps} ps")
    if rises[:1] != [relock.time_ps]:
        harness.fail(f"locked rose at {rises[:3]} ps after the alarm, not first at the relock at {relock.time_ps} ps")
    dropped = [sample for sample in harness.samples if sample.time_ps > alarm and sample.status is not None
               and not sample.bit(1)]
    if dropped:
        harness.fail(f"lost read 0 at cycle {dropped[0].cycle}, before the host cleared it")
    if (relock.time_ps - back) * 1e-6 > START_LOCK_US:
        harness.fail(f"locked again {(relock.time_ps - back) * 1e-6:.2f} us after the reference returned")
    if relock.ratio != ratio:
        harness.fail(f"ratio pin {relock.ratio} after the relock, not {ratio}")
    await harness.write(STATUS, 0x02)
    if await harness.read(STATUS) & 0x02:
        harness.fail("lost still reads 1 after the host cleared it, so the alarm still holds")
    error = await average_frequency(harness, 256)
    if abs(error) > 1e-5:
        harness.fail(f"mean fb frequency {error:+.2e} from the reference after the relock")


@cocotb.test()
async def ref_stop_n12(dut):
    await case(dut, "ref_stop_n12", lambda harness: stop_body(harness, 1))


@cocotb.test()
async def ref_stop_n10(dut):
    await case(dut, "ref_stop_n10", lambda harness: stop_body(harness, 0))


# TARGET IN THE FAR PART OF A BAND STEP (R2)

def far_band_core(core):
    """3.75 GHz 6 % below one band's preset frequency and 1.5 % above the next slower band's."""
    goal = TARGETS[12]
    fast = max(band for band in range(8) if core.frequency(band, core.vpreset) >= goal)
    if fast == 7:
        raise CaseFailure("the design table has no band slower than 3.75 GHz")
    bands = dict(core.bands)
    for band, ratio in ((fast, 1.06), (fast + 1, 0.985)):
        factor = goal * ratio / core.frequency(band, core.vpreset)
        bands[band] = tuple(value * factor for value in core.bands[band])
    middles = [bands[band][1] for band in range(8)]
    if any(later >= earlier for earlier, later in zip(middles, middles[1:])):
        raise CaseFailure("the far-band table is not in band order")
    return dataclasses.replace(core, bands=bands), fast + 1


async def far_body(harness, nearer):
    await lock_at(harness, 1)
    harness.note(f"locked on band {harness.last.band}, nearer band {nearer}")
    if harness.last.band != nearer:
        harness.fail(f"locked on band {harness.last.band}, not the nearer band {nearer}")
    if harness.seen(SEARCH) is None:
        harness.fail("no SEARCH state before lock")


@cocotb.test()
async def far_band(dut):
    try:
        core, nearer = far_band_core(core_figures())
    except CaseFailure as error:
        report("far_band", False, str(error), 0)
        raise AssertionError(str(error)) from None
    await case(dut, "far_band", lambda harness: far_body(harness, nearer), core=core)


# BAND TOO SLOW AFTER LOCK (S1) AND VCTRL RAILED (P4)

async def ramp_to_rail(harness, error, after):
    """Lock, then slow the band in use until even vhigh leaves it `error` below the target.

    The rail is taken as reached on the first cycle in which the band at vhigh runs below the target, because from
    then on the loop has no range left and must slip. after(sample, rail, band, slip) is called on every cycle from
    the start of the ramp, with the rail cycle (None before it) and the cycles slipped since the ramp began, until
    it returns True.
    """
    await lock_at(harness, 1)
    plant, core, band = harness.plant, harness.core, harness.last.band
    goal = target(plant.ratio)
    final = goal * (1 - error) / core.frequency(band, core.vhigh)
    scales = [1 + (final - 1) * (step + 1) / RAMP_CYCLES for step in range(RAMP_CYCLES)]
    start_lag, rail = plant.phase_lag, None
    for index in range(RAMP_CYCLES + 1000):
        if index < len(scales):
            plant.scale[band] = scales[index]
        sample = await harness.step()
        if rail is None and plant.ring_frequency(band, core.vhigh) < goal:
            rail = sample.cycle
        if after(sample, rail, band, plant.phase_lag - start_lag):
            return band, rail
    raise CaseFailure(f"the case ran {RAMP_CYCLES + 1000} cycles into the ramp without an end "
                      f"(rail {'reached' if rail else 'not reached'}, state {harness.state_name()})")


def early_fall(fall, rail):
    if rail is None or fall < rail:
        raise CaseFailure(f"locked fell at cycle {fall}, while the band could still reach the target")


async def slow_body(harness):
    fall = []

    def after(sample, rail, band, slip):
        if not fall and not sample.locked:
            fall.append(sample.cycle)
        return bool(fall)

    band, rail = await ramp_to_rail(harness, 0.0133, after)
    harness.note(f"band {band} out of range from cycle {rail}, locked fell at cycle {fall[0]}")
    early_fall(fall[0], rail)
    if fall[0] > rail + 3 * WINDOW:
        harness.fail(f"locked fell {fall[0] - rail} cycles after vctrl reached the rail, over {3 * WINDOW}")
    relock = await harness.until(lambda sample: sample.locked, LOCK_LIMIT)
    if harness.seen(SEARCH, after=fall[0] - 1) is None:
        harness.fail("no SEARCH state after the loss of lock")
    if relock is None:
        raise CaseFailure(f"no lock within {LOCK_LIMIT} cycles after the loss (state {harness.state_name()})")
    harness.note(f"locked again on band {relock.band}")
    if relock.band == band:
        harness.fail(f"locked again on the same band {band}")


@cocotb.test()
async def band_slow(dut):
    await case(dut, "band_slow", slow_body)


async def railed_body(harness):
    fall, high = [], []

    def after(sample, rail, band, slip):
        if not fall and not sample.locked:
            fall.append((sample.cycle, slip))
        if fall and sample.locked and sample.band == band:
            high.append((sample.cycle, slip))
        return bool(fall) and sample.cycle > fall[0][0] + 200 or not fall and slip > 4

    band, rail = await ramp_to_rail(harness, 0.01, after)
    if not fall:
        raise CaseFailure("locked still high after the plant slipped 4 cycles")
    harness.note(f"band {band} out of range from cycle {rail}, locked fell at cycle {fall[0][0]} "
                 f"after {fall[0][1]:.2f} cycles slipped")
    early_fall(fall[0][0], rail)
    if fall[0][1] >= 3:
        harness.fail(f"locked fell after the plant slipped {fall[0][1]:.2f} cycles")
    if high:
        harness.fail(f"locked high again at cycle {high[0][0]} on band {band}, which cannot reach the target, "
                     f"{high[0][1]:.2f} cycles slipped")


@cocotb.test()
async def railed_slip(dut):
    await case(dut, "railed_slip", railed_body)


# Q DRIFT UNDER THE COMPARATOR OFFSET (P5)

async def drift_body(harness):
    core, plant = harness.core, harness.plant
    plant.offset = 2.0 * core.qpd_gain
    await lock_at(harness, 1)
    start = await applied_code_check(harness)
    trips = (await harness.read(TRIP0), await harness.read(TRIP1))
    falls = []
    watch = lambda sample: falls.append(sample.cycle) if not sample.locked else None
    for _ in range(15):
        plant.drift += 0.1
        await harness.run(2 * WINDOW, watch=watch)
    await harness.run(8 * WINDOW, watch=watch)
    if falls:
        harness.fail(f"locked fell at cycle {falls[0]} during the drift")
    code = await applied_code_check(harness)
    harness.note(f"applied code {start} before the drift of 1.5 deg and {code} after it")
    # Tracking searches the threshold and leaves the calibration's trip codes alone
    if (await harness.read(TRIP0), await harness.read(TRIP1)) != trips:
        harness.fail(f"TRIP0 or TRIP1 moved from {trips} in LOCKED")


@cocotb.test()
async def q_drift(dut):
    await case(dut, "q_drift", drift_body)


# TRACKING WITH Q HELD ON THE APPLIED CODE (G1, H2)

def dead_zone(core):
    """The largest quadrature error (deg) that a tracking round may leave alone, one threshold code's worth."""
    return core.thr_step / core.qpd_gain


def round_holds(harness, samples):
    """Each tracking order among the samples starts at the middle threshold and holds its codes for their decision
    times, the last trial judged with the end decision through the sum. The first and last orders may be cut short
    by the samples' ends, so they are left out."""
    orders = [list(group) for _, group in itertools.groupby(samples, lambda sample: sample.swap)][1:-1]
    if len(orders) < 2:
        harness.fail(f"{len(orders)} whole tracking orders, not at least two")
        return
    for stretch in orders:
        holds = [len(list(group)) for _, group in itertools.groupby(sample.thr for sample in stretch)]
        if stretch[0].thr != THR_MIDDLE or holds[:len(TRACK_HOLDS) - 2] != list(TRACK_HOLDS[:-2]) \
                or len(stretch) != sum(TRACK_HOLDS):
            harness.fail(f"the tracking order with swap {stretch[0].swap} from cycle {stretch[0].cycle} held "
                         f"thresholds from {stretch[0].thr} for {holds} cycles, {len(stretch)} in all, not "
                         f"{list(TRACK_HOLDS)} ({sum(TRACK_HOLDS)}) from {THR_MIDDLE}")
            return


def moves_check(harness, samples):
    """Q stays on the applied code at every sample, and moves by one code at most once a round."""
    apart = [sample for sample in samples if sample.trimq != sample.applied]
    if apart:
        harness.fail(f"trimq {apart[0].trimq} at cycle {apart[0].cycle}, not the applied code {apart[0].applied}")
    moves = [(later.cycle, later.trimq - earlier.trimq) for earlier, later in zip(samples, samples[1:])
             if later.trimq != earlier.trimq]
    jumps = [move for move in moves if abs(move[1]) != 1]
    if jumps:
        harness.fail(f"trimq moved by {jumps[0][1]} codes at cycle {jumps[0][0]}")
    close = [(first[0], second[0]) for first, second in zip(moves, moves[1:]) if second[0] - first[0] < ROUND]
    if close:
        harness.fail(f"trimq moved at cycles {close[0][0]} and {close[0][1]}, less than a round of {ROUND} apart")
    return moves


def lock_held(harness, samples, what):
    dropped = [sample for sample in samples if not sample.locked or sample.state not in (None, LOCKED)]
    if dropped:
        harness.fail(f"locked {dropped[0].locked} in {harness.state_name(dropped[0])} at cycle {dropped[0].cycle} "
                     f"{what}")


async def status_check(harness, calstat):
    """STATUS reads LOCKED with locked, cal_done and cal_fail as given, and CALSTAT the given bits."""
    expected = LOCKED << 5 | (0x08 if calstat else 0) | 0x04 | 0x01
    status = await harness.read(STATUS)
    if status != expected:
        harness.fail(f"STATUS reads {status:#04x}, not {expected:#04x}")
    if harness.last.cal_fail != bool(calstat):
        harness.fail(f"cal_fail pin {harness.last.cal_fail} with CALSTAT expected at {calstat:#04x}")
    if (read := await harness.read(CALSTAT)) != calstat:
        harness.fail(f"CALSTAT reads {read:#04x}, not {calstat:#04x}")


async def track_hold_body(harness, sign):
    """A drift of 1 deg under an offset of 2 deg, one step a window, which the applied code must follow with Q
    never leaving it."""
    core, plant = harness.core, harness.plant
    plant.offset = sign * TRACK_OFFSET * core.qpd_gain
    await lock_at(harness, 1)
    start = harness.last.trimq
    samples = []
    for _ in range(TRACK_STEPS):
        plant.drift += TRACK_DRIFT / TRACK_STEPS
        await harness.run(WINDOW, watch=samples.append)
    await harness.run(TRACK_SETTLE * WINDOW, watch=samples.append)

    lock_held(harness, samples, "during the drift")
    moves = moves_check(harness, samples)
    round_holds(harness, samples)
    final = harness.last.trimq
    error, unfollowed = plant.quadrature_error(final), plant.quadrature_error(start)
    bound = dead_zone(core) + abs(core.trim_step)
    harness.note(f"trimq {start} to {final} in {len(moves)} moves over {len(samples)} cycles; quadrature error "
                 f"{error:+.3f} deg at the pins against {bound:.3f} allowed, {unfollowed:+.3f} had the drift not been "
                 f"followed")
    if abs(unfollowed) <= bound:
        raise CaseFailure(f"an unfollowed drift would read {unfollowed:+.3f} deg, inside the {bound:.3f} deg allowed, "
                          f"so the case cannot tell")
    if not abs(error) <= bound:
        harness.fail(f"quadrature error {error:+.3f} deg at the pins after the drift, over {bound:.3f}")
    if await harness.read(TRIM) != final:
        harness.fail(f"TRIM is not the code {final} on the pins")
    await status_check(harness, 0)


@cocotb.test()
async def track_hold_plus(dut):
    await case(dut, "track_hold_plus", lambda harness: track_hold_body(harness, +1))


@cocotb.test()
async def track_hold_minus(dut):
    await case(dut, "track_hold_minus", lambda harness: track_hold_body(harness, -1))


async def range_end_body(harness):
    """A drift that carries the true code from 3 to about -4: the applied code stops at 0 with cal_fail and CALSTAT
    bit 5 set and locked high, comes back when the drift does, and keeps the flags until the next calibration."""
    core, plant = harness.core, harness.plant
    plant.drift = (MIDSCALE - RANGE_START) * core.trim_step - core.iq_skew
    await lock_at(harness, 1)
    await applied_code_check(harness)
    samples = []
    for _ in range(RANGE_STEPS):
        plant.drift += RANGE_DRIFT / RANGE_STEPS
        await harness.run(ROUND, watch=samples.append)
    await harness.run(4 * ROUND, watch=samples.append)

    lock_held(harness, samples, "while the code ran to its end")
    moves_check(harness, samples)
    bottom = next((sample.cycle for sample in samples if sample.trimq == 0), None)
    if bottom is None:
        raise CaseFailure(f"trimq never reached code 0 (trimq {harness.last.trimq}, true code "
                          f"{plant.true_code:.2f})")
    left = [sample for sample in samples if sample.cycle > bottom and sample.trimq != 0]
    if left:
        harness.fail(f"trimq {left[0].trimq} at cycle {left[0].cycle} after it reached code 0")
    rise = next((sample.cycle for sample in samples if sample.cal_fail), None)
    harness.note(f"trimq at code 0 from cycle {bottom}, cal_fail from cycle {rise}, true code "
                 f"{plant.true_code:.2f}")
    if rise is None or rise <= bottom:
        harness.fail(f"cal_fail rose at cycle {rise}, not after trimq reached code 0 at cycle {bottom}")
    await status_check(harness, TRACK_END)

    # back inside the range: the code follows and the flags stay
    plant.drift -= RANGE_DRIFT + RANGE_RETURN
    samples = []
    await harness.run(RANGE_RETURN_ROUNDS * ROUND, watch=samples.append)
    lock_held(harness, samples, "while the code came back")
    moves_check(harness, samples)
    await applied_code_check(harness)
    await status_check(harness, TRACK_END)

    # a restart clears cal_fail, and the calibration after it CALSTAT
    await harness.write(CTRL, harness.control | RESTART)
    await harness.run(2)
    if harness.last.cal_fail or await harness.read(STATUS) & 0x08:
        harness.fail("cal_fail still set after a restart")
    await harness.lock(LOCK_LIMIT)
    if await harness.read(CALSTAT):
        harness.fail("CALSTAT not cleared by the calibration after the restart")


@cocotb.test()
async def track_range_end(dut):
    await case(dut, "track_range_end", range_end_body)


async def dac_range_body(harness):
    """An offset beyond the threshold DAC's reach: tracking sets cal_fail and CALSTAT bit 6 and holds the code
    against a drift, with locked high. The offset lies beyond the duty trim's reach too, so the duty is frozen."""
    core, plant = harness.core, harness.plant
    plant.offset = DAC_OFFSET * core.qpd_gain
    await lock_at(harness, 1, freeze_duty=True)
    code = harness.last.trimq
    plant.drift += 3 * abs(core.trim_step)
    samples = []
    await harness.run(3 * ROUND, watch=samples.append)
    lock_held(harness, samples, "with the threshold out of range")
    moved = [sample for sample in samples if sample.trimq != code]
    if moved:
        harness.fail(f"trimq {moved[0].trimq} at cycle {moved[0].cycle}, not the code {code} that a search out of "
                     f"range must hold")
    harness.note(f"cal_fail from cycle {next((sample.cycle for sample in samples if sample.cal_fail), None)}")
    await status_check(harness, TRACK_OUT)


@cocotb.test()
async def track_dac_range(dut):
    await case(dut, "track_dac_range", dac_range_body)


async def trim_after_freeze_body(harness):
    """freeze_trim set while tracking holds a trial threshold code, and TRIM written on the very next edge. The CTRL
    write's edge still takes a tracking step, because freeze_trim is set on that edge, so thr holds the trial code
    in its cycle. The TRIM write's edge starts the duty search and returns thr to 32, which it keeps through the
    search and in LOCKED after it."""
    await lock_at(harness, 1)
    # the first cycle of a trial code other than 32, which is held at least four cycles
    trial = await harness.until(lambda sample: sample.state == LOCKED and sample.thr != THR_MIDDLE
                                and sample.thr != harness.samples[-2].thr, 2 * ROUND)
    if trial is None:
        raise CaseFailure(f"no trial threshold code within two tracking rounds (thr {harness.last.thr})")
    frozen = await harness.write(CTRL, harness.control | FREEZE_TRIM)
    if frozen.thr != trial.thr:
        raise CaseFailure(f"thr {frozen.thr} on the edge that set freeze_trim, not the trial code {trial.thr} of "
                          f"cycle {trial.cycle}, so the case did not cut tracking off on a trial code")
    code = (frozen.applied + 2) % 256
    written = (await harness.write(TRIM, code)).cycle
    relock = await harness.until(lambda sample: sample.locked, len(DUTY_SENSES) * 2 * sum(DUTY_HOLDS) + 8)
    if relock is None:
        raise CaseFailure(f"locked not high again after the TRIM write (state {harness.state_name()})")
    await harness.run(WINDOW)
    after = [sample for sample in harness.samples if sample.cycle >= written]
    harness.note(f"thr {trial.thr} from cycle {trial.cycle}, freeze_trim set at cycle {frozen.cycle}, TRIM {code} "
                 f"written at cycle {written}, locked again at cycle {relock.cycle}")
    if senses(after[:relock.cycle - written + 1]) != DUTY_SENSES + [1]:
        harness.fail(f"sense went through {senses(after)} after the TRIM write, not {DUTY_SENSES + [1]}")
    held = [sample for sample in after if sample.thr != THR_MIDDLE]
    if held:
        harness.fail(f"thr {held[0].thr} at cycle {held[0].cycle} and {len(held)} cycles in all from the TRIM write "
                     f"at cycle {written} on, not {THR_MIDDLE}")


@cocotb.test()
async def track_trim_after_freeze(dut):
    await case(dut, "track_trim_after_freeze", trim_after_freeze_body)


# NO FREQUENCY LOCK AFTER THE CALIBRATION STARTED

def edge_thief(share):
    """Passes the plant's fb edges on with one in every `share` dropped."""
    counter = itertools.count(1)
    return lambda edges: [edge for edge in edges if next(counter) % share]


async def timeout_part(harness, start, window):
    """Two fb edges of every window are dropped from the entry to CAL, so each window ends two counts off its start
    value and the time-out after 16 windows must take the loss path. Returns the last sample in CAL and the first in
    SEARCH."""
    if await harness.until(lambda sample: sample.state == CAL, LOCK_LIMIT) is None:
        raise CaseFailure(f"no CAL state (state {harness.state_name()})")
    closed = harness.seen(ACQUIRE, after=start)
    harness.fb_override = edge_thief(window // 2)
    search = await harness.until(lambda sample: sample.state == SEARCH, (ACQUIRE_WINDOWS + 1) * window)
    harness.fb_override = None
    if search is None:
        raise CaseFailure(f"no SEARCH state within {ACQUIRE_WINDOWS + 1} windows of {window} after CAL (state "
                          f"{harness.state_name()})")
    before = harness.samples[-2]
    highs = [sample.cycle for sample in harness.samples if sample.cycle > start and sample.locked]
    harness.note(f"loop closed at cycle {closed}, SEARCH at cycle {search.cycle} with windows of {window}, sense "
                 f"{before.sense} before it")
    if highs:
        harness.fail(f"locked high at cycle {highs[0]} without frequency lock")
    if closed is None or search.cycle - closed != ACQUIRE_WINDOWS * window:
        harness.fail(f"SEARCH {search.cycle - closed if closed else None} cycles after the loop closed, not "
                     f"{ACQUIRE_WINDOWS} windows of {window}")
    if before.state != CAL:
        harness.fail(f"{harness.state_name(before)} before SEARCH, not CAL")
    if not await harness.read(STATUS) & 0x02:
        harness.fail("lost not set by the time-out")
    await harness.write(STATUS, 0x02)
    return before, search


async def timeout_body(harness):
    # The calibration ends long before the time-out and waits in CAL for frequency lock
    await start_at(harness, 1)
    before, _ = await timeout_part(harness, 0, WINDOW)
    if before.sense != 1 or not before.bit(2):
        harness.fail(f"sense {before.sense} and cal_done {before.bit(2)} before the time-out, not a finished "
                     f"calibration")
    await harness.lock(LOCK_LIMIT)

    # With windows of 32 the time-out drops the duty search that is still running
    await harness.write(LOCKCFG, 0x04)
    start = (await harness.write(CTRL, harness.control | RESTART)).cycle
    before, _ = await timeout_part(harness, start, WINDOW // 2)
    if before.sense == 1:
        harness.fail("no duty search running at the time-out with windows of 32")
    # the integrator sees the state leave CAL one edge after the sequencer
    after = await harness.step()
    if after.sense != 1 or after.thr != THR_MIDDLE or after.swap:
        harness.fail(f"sense {after.sense}, thr {after.thr} and swap {after.swap} a cycle into SEARCH, not a dropped "
                     f"calibration")
    if await harness.read(STATUS) & 0x04:
        harness.fail("cal_done set by a calibration that the time-out dropped")
    await harness.lock(LOCK_LIMIT)


@cocotb.test()
async def cal_timeout(dut):
    await case(dut, "cal_timeout", timeout_body)


# RATIO WRITTEN FROM THE RELEASE OF RST_N (G7)

async def release_body(harness):
    goal = target(0)
    for edge in range(1, RELEASE_WRITES + 1):
        await harness.reset()
        released = harness.cycle
        await harness.run(edge - 1)
        written = await harness.write(CTRL, ENABLE)
        if written.cycle - released != edge:
            raise CaseFailure(f"CTRL written on rising edge {written.cycle - released} after the release, not {edge}")
        await harness.lock(LOCK_LIMIT)
        error = await average_frequency(harness, 256)
        ring = harness.plant.divide * harness.core.fref * (1 + error)
        harness.note(f"ratio written on edge {edge}: locked after {harness.lock_time * 1e6:.3f} us, ring "
                     f"{ring / 1e9:.4f} GHz")
        if harness.last.ratio != 0 or harness.plant.divide != 10 or abs(ring / goal - 1) > 1e-5:
            harness.fail(f"ratio written on edge {edge}: ratio pin {harness.last.ratio} and the ring at "
                         f"{ring / 1e9:.4f} GHz, not 3.125 GHz")
        if harness.lock_time * 1e6 > START_LOCK_US:
            harness.fail(f"ratio written on edge {edge}: locked {harness.lock_time * 1e6:.2f} us after reset")


@cocotb.test()
async def ratio_from_release(dut):
    await case(dut, "ratio_from_release", release_body)


# MODE CHANGES

async def locked_at(harness, ratio):
    """Start a part from lock at the given ratio, resetting only when the part before left no lock."""
    if harness.last is not None and harness.last.locked and harness.last.ratio == ratio:
        return
    try:
        await lock_at(harness, ratio)
    except CaseFailure as error:
        raise CaseFailure(f"no lock to start the part from, even after a reset: {error}") from None


async def ratio_part(harness):
    await locked_at(harness, 1)
    # fb_clk runs 20 % fast from the write until the band search moves it, with the watchdog still armed
    armed = resolved(harness.dut.watchdog.armed)
    alarms = harness.transitions(harness.dut.watchdog.alarm)
    start = (await harness.write(CTRL, ENABLE)).cycle
    fell = await harness.until(lambda sample: not sample.locked, 4)
    if fell is None:
        harness.fail("locked still high four cycles after the ratio change")
    if harness.seen(SEARCH, after=start - 1) is None and not await harness.until(lambda sample: sample.state == SEARCH, 8):
        harness.fail("no SEARCH state after the ratio change")
    await harness.lock(LOCK_LIMIT)
    if harness.last.ratio != 0:
        harness.fail("ratio pin still high after the change to N = 10")
    lost = next((sample.cycle for sample in harness.samples if sample.cycle >= start and sample.bit(1)), None)
    if armed != 1 or alarms or lost is not None:
        harness.fail(f"watchdog armed {armed} before the ratio change, {len(alarms)} alarm changes and lost read at "
                     f"cycle {lost} after it")
    error = await average_frequency(harness, 256)
    if abs(error) > 1e-5:
        harness.fail(f"mean fb frequency {error:+.2e} from the reference at N = 10")


async def restart_part(harness):
    await locked_at(harness, 0)
    start = (await harness.write(CTRL, ENABLE | RESTART)).cycle
    await harness.lock(LOCK_LIMIT)
    if harness.seen(BIAS, after=start - 1) is None:
        harness.fail("no BIAS state after restart")
    cleared = [sample for sample in harness.samples if sample.cycle >= start and sample.bit(2) == 0]
    if not cleared:
        harness.fail("cal_done never cleared by restart")


async def freeze_trim_part(harness):
    await locked_at(harness, 0)
    await harness.write(CTRL, ENABLE | FREEZE_TRIM)
    await harness.run(2)
    held = await harness.read(TRIM)
    sample = await harness.step()
    if sample.trimq != held:
        harness.fail(f"trimq {sample.trimq} is not the TRIM register {held} after freeze_trim")
    code = (held + 90) % 256
    await harness.write(TRIM, code)
    wrong = []
    await harness.run(32, watch=lambda sample: wrong.append(sample) if sample.trimq != code else None)
    if wrong:
        harness.fail(f"trimq {wrong[0].trimq} at cycle {wrong[0].cycle}, not the written {code}")
    if harness.last.locked:
        harness.fail("locked high 32 cycles after a TRIM write that reruns the duty search")
    await harness.lock(LOCK_LIMIT)
    if harness.last.trimq != code:
        harness.fail(f"trimq {harness.last.trimq} after the duty search, not the written {code}")


async def freeze_duty_part(harness):
    await locked_at(harness, 0)
    held = harness.last.duty
    for address, code in zip(DUTY_REGISTERS, held):
        await harness.write(address, (code + 7) % 32)
    await harness.run(2)
    if harness.last.duty != held or await duty_codes(harness) != held:
        harness.fail(f"duty pins {harness.last.duty} after writes without freeze_duty, not the held {held}")

    await harness.write(CTRL, harness.control | FREEZE_DUTY)
    written = tuple((code + 11) % 32 for code in held)
    for address, code, index in zip(DUTY_REGISTERS, written, range(4)):
        sample = await harness.write(address, code)
        if sample.duty[index] != code:
            harness.fail(f"duty pin {index} reads {sample.duty[index]} on the edge that wrote {code}")
    if await duty_codes(harness) != written:
        harness.fail(f"duty registers do not hold the written codes {written}")

    # a restart with freeze_duty set runs no duty search
    start = (await harness.write(CTRL, harness.control | RESTART)).cycle
    await harness.lock(LOCK_LIMIT)
    samples = [sample for sample in harness.samples if sample.cycle >= start]
    wrong = [sample for sample in samples if sample.duty != written or sample.sense != 1]
    if wrong:
        harness.fail(f"duty pins {wrong[0].duty} and sense {wrong[0].sense} at cycle {wrong[0].cycle} after the "
                     f"restart with freeze_duty set")

    # freeze_duty set during the search of Q ends it on the present codes
    await harness.write(CTRL, harness.control & ~FREEZE_DUTY)
    await harness.write(CTRL, harness.control | RESTART)
    if await harness.until(lambda sample: sample.sense == 8, LOCK_LIMIT) is None:
        raise CaseFailure(f"no search of clk_q after the restart (state {harness.state_name()})")
    start = (await harness.write(CTRL, harness.control | FREEZE_DUTY)).cycle
    await harness.run(2)
    present = harness.last.duty
    await harness.lock(LOCK_LIMIT)
    samples = [sample for sample in harness.samples if sample.cycle > start + 1]
    wrong = [sample for sample in samples if sample.duty != present or sample.sense != 1]
    if wrong:
        harness.fail(f"duty pins {wrong[0].duty} and sense {wrong[0].sense} at cycle {wrong[0].cycle}, after "
                     f"freeze_duty ended the search on {present}")


async def freeze_band_part(harness):
    await locked_at(harness, 0)
    core = harness.core
    before = harness.last.band
    await harness.write(CTRL, ENABLE | FREEZE_BAND | (harness.control & FREEZE_TRIM))
    held = await harness.read(BAND)
    sample = await harness.step()
    if held != before or sample.band != before:
        harness.fail(f"band {sample.band} and BAND {held} after freeze_band, not the band in use {before}")

    # the band that misses the target by most even at the nearer rail, so the loop must lose lock
    goal = target(0)
    misses = {band: max(core.frequency(band, core.vlow) / goal - 1, 1 - core.frequency(band, core.vhigh) / goal)
              for band in range(8)}
    written = max(misses, key=misses.get)
    if misses[written] <= 0:
        raise CaseFailure("every band reaches 3.125 GHz, so no write can force a loss of lock")
    start = (await harness.write(BAND, written)).cycle
    await harness.run(800)
    samples = [sample for sample in harness.samples if sample.cycle > start]
    wrong = [sample for sample in samples if sample.band != written]
    if wrong:
        harness.fail(f"band {wrong[0].band} at cycle {wrong[0].cycle}, not the written {written}")
    fall = next((sample.cycle for sample in samples if not sample.locked), None)
    if fall is None:
        harness.fail(f"locked held on band {written}, which cannot reach the target")
    if any(sample.state == SEARCH for sample in samples):
        harness.fail("SEARCH state after a loss with freeze_band set")
    if fall is not None and harness.seen(ACQUIRE, after=fall - 1) is None:
        harness.fail("no ACQUIRE state after the loss with freeze_band set")


@cocotb.test()
async def mode_changes(dut):
    harness = Harness(dut)
    reasons = []
    try:
        for name, body in (("mode_ratio", ratio_part), ("mode_restart", restart_part),
                           ("mode_freeze_trim", freeze_trim_part), ("mode_freeze_band", freeze_band_part),
                           ("mode_freeze_duty", freeze_duty_part)):
            # each part is reported on its own, with its own checks
            harness.failures, harness.violations = [], {}
            part = await run_case(name, harness, body, part=True)
            reasons += [f"{name}: {reason}" for reason in part]
    finally:
        harness.finish()
    assert not reasons, "; ".join(reasons)
