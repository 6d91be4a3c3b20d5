import numpy as np
import pytest

from quadrant import loop, model
from quadrant.loop import PHASE_STEP, divider_start, free_response, step_comparison
from quadrant.measure import MeasureError
from quadrant.params import LOOP_VECTORS
from quadrant.run import BENCHES


def stepped_edges(loop, scale=1.0, offset=5e-12, cycles=80, step_index=10, slip=False, residual=0.0):
    period = 1 / loop.fref
    ref = 1e-9 + np.arange(cycles) * period
    ref[step_index:] += PHASE_STEP
    response = model.phase_step_response(loop, PHASE_STEP, cycles - step_index)
    pole = model.slowest_mode(loop)["pole"].real
    errors = np.concatenate([np.zeros(step_index), scale * response]) + offset + residual * pole ** np.arange(cycles)
    fb = ref + errors
    if slip:
        fb = np.delete(fb, cycles - 5)
    return ref, fb, ref[0] - period / 4, ref[step_index] - period / 2


LOOP = model.Loop(icp=28e-6, kvco=2.2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=82e-12)


def test_step_comparison_known_answers():
    ref, fb, begin, step_at = stepped_edges(LOOP)
    result = step_comparison(ref, fb, begin, step_at, 1 / LOOP.fref, LOOP)
    assert result["model_error_pct"] == pytest.approx(0, abs=0.5)
    assert result["static_offset_ps"] == pytest.approx(5, abs=0.1)
    ref, fb, begin, step_at = stepped_edges(LOOP, scale=1.2)
    assert step_comparison(ref, fb, begin, step_at, 1 / LOOP.fref, LOOP)["model_error_pct"] == pytest.approx(20, abs=1)
    ref, fb, begin, step_at = stepped_edges(LOOP, scale=-1.0)
    assert step_comparison(ref, fb, begin, step_at, 1 / LOOP.fref, LOOP)["model_error_pct"] > 150


def test_step_comparison_carries_the_start_residual():
    for residual in (8e-12, -8e-12):
        ref, fb, begin, step_at = stepped_edges(LOOP, residual=residual)
        result = step_comparison(ref, fb, begin, step_at, 1 / LOOP.fref, LOOP)
        assert result["model_error_pct"] == pytest.approx(0, abs=0.5)
        assert result["lead_residual_ps"] == pytest.approx(residual * 1e12 * model.slowest_mode(LOOP)["pole"].real ** 10, abs=0.1)


def test_step_comparison_leaves_out_the_restart_before_the_fitted_edges():
    ref, fb, begin, step_at = stepped_edges(LOOP, residual=3e-12)
    for jump in (4e-12, -4e-12):
        restarted = fb.copy()
        restarted[:10 - loop.LEAD_FIT] += jump
        result = step_comparison(ref, restarted, begin, step_at, 1 / LOOP.fref, LOOP)
        assert result["model_error_pct"] == pytest.approx(0, abs=0.5)


def test_step_comparison_reads_the_lead_frequency_with_its_sign():
    period = 1 / LOOP.fref
    for ppm in (100, -100):
        ref = 1e-9 + np.arange(80) * period
        # fb running fast by ppm moves earlier each cycle, so the loop starts with vctrl above its lock point
        free = free_response(LOOP, 80)
        vctrl = ppm * 1e-6 / (LOOP.kvco / (LOOP.ratio * LOOP.fref))
        errors = free @ np.array([vctrl, vctrl, 0.0])
        ref[10:] += PHASE_STEP
        errors[10:] += model.phase_step_response(LOOP, PHASE_STEP, 70)
        result = step_comparison(ref, ref + errors, ref[0] - period / 4, ref[10] - period / 2, period, LOOP)
        assert result["model_error_pct"] == pytest.approx(0, abs=0.5)
        assert np.sign(result["lead_frequency_ppm"]) == np.sign(ppm)


def test_lead_move_takes_the_largest_of_the_last_moves():
    assert loop.lead_move(np.array([9.0, 1.0, 1.1, 0.9, 1.25]) * 1e-12) == pytest.approx(0.35e-12)
    assert loop.lead_move(np.array([9.0, 1.25, 0.9, 1.1, 1.0]) * 1e-12) == pytest.approx(0.35e-12)


def test_lead_move_of_a_short_or_garbled_lead_fails():
    with pytest.raises(MeasureError):
        loop.lead_move(np.array([1.0, 1.1, 1.2]) * 1e-12)
    with pytest.raises(MeasureError):
        loop.lead_move(np.array([1.0, np.nan, 1.1, 1.2]) * 1e-12)


def test_step_comparison_with_a_slip_fails():
    ref, fb, begin, step_at = stepped_edges(LOOP, slip=True)
    with pytest.raises(MeasureError):
        step_comparison(ref, fb, begin, step_at, 1 / LOOP.fref, LOOP)


def test_divider_start_after_irregular_power_up():
    rises = np.array([0.414, 1.497, 3.630, 6.836]) * 1e-9
    falls = np.array([0.978, 2.041, 5.246]) * 1e-9
    start = divider_start(rises, falls, falls + 13e-12, 3.2e-9)
    assert start["first"] == pytest.approx(3.630e-9)
    assert start["next"] == pytest.approx(6.836e-9)
    assert start["quiet"] == pytest.approx(5.259e-9 + 0.15e-9)


def test_divider_start_not_yet_regular_or_without_its_copy_fails():
    rises = np.array([0.414, 1.497, 3.630]) * 1e-9
    falls = np.array([0.978, 2.041]) * 1e-9
    with pytest.raises(MeasureError):
        divider_start(rises, falls, falls + 13e-12, 3.2e-9)
    rises = np.array([0.414, 1.497, 3.630, 6.836]) * 1e-9
    falls = np.array([0.978, 2.041, 5.246]) * 1e-9
    with pytest.raises(MeasureError):
        divider_start(rises, falls, falls[:2] + 13e-12, 3.2e-9)


def test_free_response_of_the_closed_loop_decays_from_each_state():
    free = free_response(LOOP, 200)
    assert free.shape == (200, 3)
    assert np.all(np.abs(free[-1]) < 0.02 * np.max(np.abs(free), axis=0))
    assert free[0] == pytest.approx([0, 0, -1])


# kick reader, run length, time of the jump, value before and after it
KICKS = [(loop.i0_gate_kick, 2e-9, 0.1e-9, 0.4620, 0.4725), (loop.vctrl_kick, 0.25e-9, 0.05e-9, 0.4031, 0.4184)]


@pytest.mark.parametrize("reader, length, jump, before, after", KICKS)
def test_start_kick_read_after_the_jump(reader, length, jump, before, after):
    time = np.linspace(0, length, 201)
    value = np.where(time < jump, before, after)
    assert reader(time, value, before) == pytest.approx(after - before, abs=1e-6)
    assert reader(time, 0.9 - value, before) == pytest.approx(0.9 - after - before, abs=1e-6)


@pytest.mark.parametrize("reader, length, jump, before, after", KICKS)
def test_start_kick_without_samples_fails(reader, length, jump, before, after):
    short = np.linspace(0, jump, 40)
    with pytest.raises(MeasureError):
        reader(short, np.full_like(short, before), before)
    time = np.linspace(0, length, 50)
    with pytest.raises(MeasureError):
        reader(time, np.full_like(time, np.nan), before)


def test_bias_lines_set_the_supply_first():
    lines = loop.bias_lines({"xq.xosc.xv2i.pgate0": 0.4612, "ibias": 0.34}, 0.665)
    assert lines[1] == ".ic v(vdd)=0.665"
    assert ".ic v(xq.xosc.xv2i.pgate0)=0.4612" in lines and ".ic v(ibias)=0.34" in lines


def test_settle_time_follows_the_slowest_mode():
    mode = model.slowest_mode(LOOP)
    expected = mode["time_constant_s"] * np.log(mode["weight"] * loop.PHASE_STEP / loop.SETTLED_WITHIN)
    settle = loop.settle_time(LOOP)
    assert settle == pytest.approx(expected, abs=2 / LOOP.fref)
    error = model.phase_step_response(LOOP, loop.PHASE_STEP, loop.SETTLE_CYCLES_MAX)
    first = round(settle * LOOP.fref)
    assert np.all(np.abs(error[first:]) <= loop.SETTLED_WITHIN) and abs(error[first - 1]) > loop.SETTLED_WITHIN


def test_settle_time_is_shorter_for_the_faster_loop():
    faster = model.Loop(icp=2 * 28e-6, kvco=2.2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=82e-12)
    assert loop.settle_time(faster) < loop.settle_time(LOOP)


def test_loop_that_never_settles_fails():
    slow = model.Loop(icp=28e-6 / 50, kvco=2.2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=82e-12)
    with pytest.raises(MeasureError):
        loop.settle_time(slow)


def deck_vectors(text, command):
    """The vectors of the first control-section line that starts with command, continuation lines included."""
    lines = text.split("\n")
    first = next(index for index, line in enumerate(lines) if line.strip().startswith(command + " "))
    words = lines[first].split()[1:]
    for line in lines[first + 1:]:
        if not line.strip().startswith("+"):
            break
        words += line.split()[1:]
    return words


def test_loop_deck_saves_what_it_writes():
    text = (BENCHES / "loop.sp").read_text()
    saved, written = deck_vectors(text, "save"), deck_vectors(text, "wrdata")
    assert written[0] == "loop.txt"
    assert saved == written[1:] and len(saved) == len(LOOP_VECTORS)


@pytest.mark.parametrize("counts, worst", [([10, 10, 9, 10], 9), ([9, 10, 10], 9), ([10, 12, 10], 12), ([12, 10], 12),
                                           ([10] * 16, 10), ([5, 10], 5)])
def test_worst_count_is_the_furthest_from_the_ratio(counts, worst):
    assert loop.worst_count(np.array(counts), 10) == worst


def test_worst_count_without_cycles_fails():
    with pytest.raises(MeasureError):
        loop.worst_count(np.array([], dtype=int), 10)


def test_loop_deck_takes_the_ratio_as_a_parameter():
    text = (BENCHES / "loop.sp").read_text()
    assert "vratio ratio 0 {divide == 12 ? vdd : 0}" in text
    assert any(line.startswith(".param") and "divide=12" in line.split() for line in text.split("\n"))


class LeadRun:
    """Lead runs whose edges drift by 1.2 ps a cycle for every mV of vstart below 0.4 V, on a fixed restart curve."""

    vdd = 0.7

    def __init__(self, curve=(0.0, 1.1, 1.4, 1.5, 1.52, 1.5), slip=False, jitter=None):
        self.curve, self.slip, self.starts = np.array(curve) * 1e-12, slip, []
        # Solver noise: the last edge of the k-th run moved by jitter[k] ps, as the 5 ps grid moves edges at ff
        self.jitter = jitter

    def deck(self, name, params, vectors, tag=None):
        self.starts.append(params["vstart"])
        period = 1 / LOOP.fref
        ref = params["tref0"] + np.arange(loop.LEAD_CYCLES) * period
        errors = self.curve + np.arange(loop.LEAD_CYCLES) * 1.2e-12 * (0.4 - params["vstart"]) / 1e-3
        if self.jitter is not None:
            errors = errors + np.eye(loop.LEAD_CYCLES)[-1] * self.jitter[len(self.starts) - 1] * 1e-12
        fb = ref + errors
        if self.slip:
            fb = np.delete(fb, 3)
        return (ref, fb), ""


@pytest.fixture
def lead_edges(monkeypatch):
    monkeypatch.setattr(loop, "loop_edges", lambda time, waves, stop, vdd: (time, waves))


@pytest.mark.parametrize("offset", (1.5e-3, -1.5e-3))
def test_settled_start_finds_vstart_from_either_side(lead_edges, offset):
    run = LeadRun()
    params, probes = loop.settled_start(run, {"vstart": 0.4 + offset, "tref0": 1e-9}, LOOP)
    assert probes <= loop.START_PROBES
    assert params["vstart"] == pytest.approx(0.4, abs=0.1e-3)
    assert run.starts[0] == 0.4 + offset


def test_settled_start_keeps_a_settled_start(lead_edges):
    run = LeadRun()
    params, probes = loop.settled_start(run, {"vstart": 0.4, "tref0": 1e-9}, LOOP)
    assert probes == 1 and params["vstart"] == 0.4


def test_settled_start_with_a_slip_fails(lead_edges):
    with pytest.raises(MeasureError):
        loop.settled_start(LeadRun(slip=True), {"vstart": 0.4, "tref0": 1e-9}, LOOP)


def test_settled_start_keeps_the_best_lead_when_the_runs_are_spent(lead_edges):
    # A restart curve no vstart can flatten, every lead moving by at least 0.3 ps, and a last edge that the solver
    # moves by 0.8, -0.9 and 0.7 ps from run to run, so that no run centres its moves within LEAD_GAIN
    jitter = (0.8, -0.9, 0.7)
    run = LeadRun(curve=(0.0, 1.0, 2.0, 1.5, 2.2, 1.7), jitter=jitter)
    params, probes = loop.settled_start(run, {"vstart": 0.4 + 1e-3, "tref0": 1e-9}, LOOP)
    assert probes == loop.START_PROBES
    assert params["vstart"] in run.starts
    moves = [np.max(np.abs(np.diff((np.array(run.curve) + np.arange(6) * 1.2e-12 * (0.4 - start) / 1e-3
                                    + np.eye(6)[-1] * shift * 1e-12)[-4:])))
             for start, shift in zip(run.starts, jitter)]
    assert params["vstart"] == run.starts[int(np.argmin(moves))]
    assert moves[int(np.argmin(moves))] < max(moves)


@pytest.mark.parametrize("curve, probes", [((0.0, 1.1, 1.4, 1.0, 1.5, 1.9), 1), ((0.0, 1.1, 1.4, 1.0, 1.5, 2.2), 2)])
def test_settled_start_stops_when_no_drift_is_left(lead_edges, curve, probes):
    # Moves -0.4, 0.5 and 0.4 ps centre on zero: the largest is over LEAD_AIM, but no vstart makes it smaller.
    # With the last move 0.7 ps they centre 0.15 ps off, over LEAD_GAIN: one more run centres them, and is kept.
    run = LeadRun(curve=curve)
    params, taken = loop.settled_start(run, {"vstart": 0.4, "tref0": 1e-9}, LOOP)
    assert taken == probes and params["vstart"] == run.starts[-1]


def test_snapshot_lines_leave_out_time_and_the_settled_bias():
    state = {f"xq.node{index}": np.array([0.1, 0.2]) for index in range(120)}
    state |= {"time": np.array([1e-9, 2e-9]), "xq.vctrl": np.array([0.3, 0.3]), "ibias": np.array([0.35, 0.35])}
    lines = loop.snapshot_lines(state, 1, {"ibias": 0.34})
    assert len(lines) == 120 and ".ic v(xq.node7)=0.2" in lines
    assert not any("time" in line or "vctrl" in line or "ibias" in line for line in lines)
