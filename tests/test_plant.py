import dataclasses
import json
import math

import numpy as np
import pytest

from quadrant.params import TARGETS, CoreFigures, ParameterError, design
from quadrant.plant import SENSED_GAIN, SUPPLY, THR_MIDDLE, Filter, Plant, PlantError

PERIOD = 1 / 312.5e6
STEP = 50e-12
MIDDLE = (16, 16, 16, 16)
PHASE, SENSE_I, SENSE_IB, SENSE_Q, SENSE_QB = 1, 2, 4, 8, 16


def quiet(**changes):
    """Design figures with a pump too weak to move vctrl, so the ring runs at its preset frequency."""
    return dataclasses.replace(design(), icp=1e-15, **changes)


def run(plant, cycles, band, ratio=1, preset=0, trimq=128, swap=0, kick=0, duty=MIDDLE, sense=PHASE,
        thr=THR_MIDDLE):
    edges, decisions = [], []
    for _ in range(cycles):
        start = plant.now
        times, decision = plant.step(band, trimq, ratio, preset, kick, swap, duty, sense, thr)
        edges += [start + time for time in times]
        decisions.append(decision)
    return np.array(edges), decisions


def edge_errors(edges, reference):
    """Each fb edge against its nearest reference edge (s)."""
    nearest = np.round((edges - reference) / PERIOD)
    return edges - reference - nearest * PERIOD


def locked_plant(core, ratio=1, cycles=1500):
    band, _ = core.operating_point(TARGETS[12 if ratio else 10])
    plant = Plant(core, seed=5)
    run(plant, 100, band, ratio, preset=1)
    run(plant, cycles, band, ratio)
    return plant, band


# RING AND DIVIDER

@pytest.mark.parametrize("ratio, scale", [(1, 1.0), (0, 1.0), (1, 0.93)])
def test_open_loop_feedback_period(ratio, scale):
    core = quiet()
    plant = Plant(core, seed=2)
    plant.scale[3] = scale
    edges, _ = run(plant, 300, band=3, ratio=ratio, preset=1)
    expected = (12 if ratio else 10) / (core.frequency(3, core.vpreset) * scale)
    assert len(edges) > 250
    assert np.max(np.abs(np.diff(edges) - expected)) < 0.1e-12
    # edges stay on one grid across the whole run, so no error accumulates
    assert np.max(np.abs(edges - edges[0] - expected * np.arange(len(edges)))) < 0.1e-12


def test_first_edge_from_the_start_phase_and_divider_delay():
    core = quiet()
    plant = Plant(core, phase=4.0)
    edges, _ = run(plant, 5, band=2, ratio=0, preset=1)
    assert edges[0] == pytest.approx(6.0 / core.frequency(2, core.vpreset) + core.divider_delay, abs=0.1e-12)


def test_ring_phase_follows_a_moving_vctrl():
    """Pump held on from below the knee of a tuning curve with unequal segments: the fb edge must come where a fine
    trapezoid sum of f(vctrl) over the closed-form vctrl reaches N turns."""
    design_bands = design().bands
    core = dataclasses.replace(design(), bands={band: (row[1] * 0.85, row[1], row[1] * 1.05)
                                                for band, row in design_bands.items()})
    plant = Plant(core, phase=0.0)
    plant.vctrl = plant.vc1 = 0.25
    plant.pfd, plant.band, plant.ratio = 1, 4, 1
    network = plant.filters[False]
    modes = network.modes(plant.vctrl, plant.vc1, core.icp)
    times = np.linspace(0, 3e-9, 30001)
    vctrl = np.array([network.vctrl(modes, t) for t in times])
    assert vctrl[0] < 0.35 < vctrl[-1]
    assert network.state(modes, 3e-9)[2] == pytest.approx(np.sum((vctrl[1:] + vctrl[:-1]) / 2 * np.diff(times)), rel=1e-9)
    frequency = np.array([core.frequency(4, v) for v in vctrl])
    turns = np.sum((frequency[1:] + frequency[:-1]) / 2 * np.diff(times))
    plant.phase = 12 - turns + 1e-6

    t = 0.0
    while t < 3e-9:
        t = plant._advance(network, t, 3e-9)
    assert len(plant.edges) == 1 and plant.edges[0] == pytest.approx(3e-9 + core.divider_delay, abs=0.1e-12)
    # the upper segment alone would move the edge by more than a picosecond, so the knee is really crossed
    upper = core.frequency(4, 0.35) + core.kvco(4, 0.4) * (vctrl - 0.35)
    error = np.sum((upper[1:] + upper[:-1]) / 2 * np.diff(times)) - turns
    assert abs(error) / frequency[-1] > 1e-12


def test_filter_under_preset_settles_to_vpreset():
    core = design()
    network = Filter(core.resistance, core.c1, core.c2, 1 / core.preset_resistance, core.vpreset)
    modes = network.modes(0.5, 0.2, 0.0)
    vctrl, vc1, _ = network.state(modes, 5e-6)
    assert vctrl == pytest.approx(core.vpreset, abs=1e-9)
    assert vc1 == pytest.approx(core.vpreset, abs=1e-9)
    # with the pump on the divider sees Icp through the preset resistance
    vctrl, _, _ = network.state(network.modes(core.vpreset, core.vpreset, 32e-6), 5e-6)
    assert vctrl == pytest.approx(core.vpreset + 32e-6 * core.preset_resistance, rel=1e-6)


def test_dead_ring_gives_no_edge():
    plant = Plant(design(), dead=True)
    edges, _ = run(plant, 200, band=2, preset=1)
    assert len(edges) == 0
    edges, _ = run(plant, 50, band=2, preset=1, kick=1)
    assert len(edges) == 0


def test_ring_that_needs_a_kick():
    plant = Plant(design(), needs_kick=True)
    edges, _ = run(plant, 100, band=2, preset=1)
    assert len(edges) == 0
    run(plant, 1, band=2, preset=1, kick=1)
    edges, _ = run(plant, 100, band=2, preset=1)
    assert len(edges) > 90


# PUMP AND LOOP

def two_edges(late, mismatch=0.0):
    """fb edges at 100 ps and one ring period later, with the second reference edge placed 500 ps before or after
    the second fb edge. Returns the plant, the edge times and the charge that the pump should have delivered."""
    core = dataclasses.replace(design(), pump_mismatch=mismatch)
    phase = 12 - core.frequency(2, core.vpreset) * (100e-12 - core.divider_delay)
    probe = Plant(core, phase=phase)
    _, second = probe.step(2, 128, 1, 0, 0, 0, MIDDLE, PHASE, THR_MIDDLE, period=2 * probe.period)[0]
    plant = Plant(core, phase=phase)
    reference = second + (-500e-12 if late else 500e-12)
    times, _ = plant.step(2, 128, 1, 0, 0, 0, MIDDLE, PHASE, THR_MIDDLE, period=reference)
    later, _ = plant.step(2, 128, 1, 0, 0, 0, MIDDLE, PHASE, THR_MIDDLE, period=1e-9)
    edges = times + [reference + time for time in later]
    up = edges[0] + (edges[1] - reference if late else 0.0)
    down = 0.0 if late else reference - edges[1]
    return plant, edges, core.icp * (up - (1 + mismatch) * down)


@pytest.mark.parametrize("late", [True, False])
def test_pump_sign(late):
    plant, edges, charge = two_edges(late)
    core = plant.core
    assert len(edges) == 2
    assert edges[0] == pytest.approx(100e-12, abs=0.1e-12)
    # a late fb edge raises vctrl, an early one lowers it
    assert (plant.vctrl > core.vpreset) == late
    assert abs(plant.vctrl - core.vpreset) > 1e-3
    stored = core.c1 * (plant.vc1 - core.vpreset) + core.c2 * (plant.vctrl - core.vpreset)
    assert stored == pytest.approx(charge, rel=1e-3)


@pytest.mark.parametrize("mismatch", [0.0, -0.5, 0.3])
def test_pump_mismatch_scales_the_down_current(mismatch):
    plant, _, charge = two_edges(False, mismatch)
    core = plant.core
    stored = core.c1 * (plant.vc1 - core.vpreset) + core.c2 * (plant.vctrl - core.vpreset)
    assert stored == pytest.approx(charge, rel=1e-3)


@pytest.mark.parametrize("ratio", [1, 0])
def test_loop_locks_at_a_fixed_band(ratio):
    core = design()
    plant, band = locked_plant(core, ratio)
    start_lag, start_count = plant.phase_lag, plant.feedback_edges
    edges, _ = run(plant, 512, band, ratio)
    reference = plant.now - 512 * PERIOD
    assert plant.feedback_edges - start_count == 512
    assert (plant.phase_lag - start_lag) / 512 == pytest.approx(0, abs=1e-5)
    assert np.max(np.abs(edge_errors(edges[-64:], reference))) < 1e-12
    assert not plant.railed


def test_rail_holds_vctrl_and_the_loop_slips():
    core = design()
    plant, band = locked_plant(core)
    plant.scale[band] = 0.99 * TARGETS[12] / core.frequency(band, core.vhigh)
    run(plant, 900, band)
    assert plant.vctrl == pytest.approx(core.vhigh, abs=1e-9)
    assert plant.railed
    lag = plant.phase_lag
    run(plant, 300, band)
    # 1 % slow at the rail: a cycle slipped every 100
    assert plant.phase_lag - lag == pytest.approx(3.0, abs=0.01)


def test_stopped_reference_holds_the_pump_down():
    core = design()
    plant, band = locked_plant(core)
    references = plant.reference_edges
    plant.reference = False
    run(plant, 3, band)
    assert plant.vctrl == pytest.approx(core.vlow, abs=1e-9)
    start, vc1 = plant.now, plant.vc1
    edges, _ = run(plant, 40, band)
    # the ring runs on at the band's lowest frequency while C1 discharges into the railed vctrl through R
    assert plant.reference_edges == references
    assert np.max(np.abs(np.diff(edges) - 12 / core.frequency(band, core.vlow))) < 0.1e-12
    assert plant.vctrl == pytest.approx(core.vlow, abs=1e-9)
    decay = math.exp(-(plant.now - start) / (core.resistance * core.c1))
    assert plant.vc1 - core.vlow == pytest.approx((vc1 - core.vlow) * decay, rel=1e-6)
    plant.reference = True
    run(plant, 3, band)
    assert plant.reference_edges == references + 3
    assert plant.vctrl > core.vlow


def test_phase_step_matches_the_model():
    from quadrant.model import loop_from_core, phase_step_response

    core = design()
    plant, band = locked_plant(core, cycles=2000)
    before = edge_errors(run(plant, 20, band)[0], plant.now - 20 * PERIOD)
    start = plant.now
    times, _ = plant.step(band, 128, 1, 0, 0, 0, MIDDLE, PHASE, THR_MIDDLE, period=PERIOD + STEP)
    edges = np.array([start + time for time in times])
    after, _ = run(plant, 300, band)
    edges = np.concatenate([edges, after])
    errors = edge_errors(edges, start + STEP)
    # pair every delayed reference edge k with its nearest fb edge
    references = start + STEP + PERIOD * np.arange(1, 300)
    measured = np.array([errors[np.argmin(np.abs(edges - reference))] for reference in references])
    expected = phase_step_response(loop_from_core(core, 12), STEP, len(references))
    assert np.max(np.abs(before)) < 1e-12
    assert measured[0] == pytest.approx(-STEP, abs=0.1 * STEP)
    assert np.max(np.abs(measured - expected)) < 0.1 * STEP


# QUADRATURE DETECTOR AND COMPARATOR

def test_detector_sections_after_one_period():
    core = design()
    plant = Plant(core)
    plant.drift = 1.0
    plant.step(2, 128, 1, 1, 0, 0, MIDDLE, PHASE, THR_MIDDLE)
    tau1, tau2 = core.qpd_tau
    settled = core.qpd_gain * 1.0
    expected = settled * (1 - (tau1 * np.exp(-PERIOD / tau1) - tau2 * np.exp(-PERIOD / tau2)) / (tau1 - tau2))
    assert plant.detector[1] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("offset", [12e-3, -7e-3])
def test_comparator_flips_at_the_offset(swap, offset):
    core = design()
    # order 0 trips where the detector reads -offset, order 1 where it reads +offset
    trip = -offset if swap == 0 else offset
    decisions = {}
    for margin in (-1e-3, 1e-3):
        plant = Plant(core)
        plant.offset = offset
        plant.drift = (trip + margin) / core.qpd_gain
        _, taken = run(plant, 20, band=2, preset=1, swap=swap)
        assert plant.detector[1] == pytest.approx(trip + margin, abs=1e-6)
        decisions[margin] = taken[-1]
    low, high = (0, 1) if swap == 0 else (1, 0)
    assert decisions == {-1e-3: low, 1e-3: high}


def test_comparator_uses_the_swap_held_over_the_last_period():
    plant = Plant(design())
    plant.drift = 2.0
    _, taken = run(plant, 20, band=2, preset=1, swap=0)
    assert taken[-1] == 1
    _, flipped = plant.step(2, 128, 1, 1, 0, 1, MIDDLE, PHASE, THR_MIDDLE)
    assert flipped == 1
    _, flipped = plant.step(2, 128, 1, 1, 0, 1, MIDDLE, PHASE, THR_MIDDLE)
    assert flipped == 0


@pytest.mark.parametrize("code", [40, 21])
def test_threshold_shifts_the_detector_alone(code):
    core = dataclasses.replace(design(), thr_step=0.6e-3)
    plant = Plant(core)
    plant.drift = 0.5
    plant.untrimmed["q"] = 0.49
    run(plant, 30, band=2, preset=1, thr=code)
    assert plant.detector[1] == pytest.approx(core.qpd_gain * 0.5 + 0.6e-3 * (code - 32), abs=1e-9)
    assert plant.sources["q"][1] == pytest.approx(SUPPLY * -0.01, abs=1e-9)


@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("offset", [5e-3, -9e-3])
def test_threshold_code_reads_as_a_later_q(swap, offset):
    # With Q 0.5 deg late the comparator trips where the shift takes the detector to -offset (order 0) or +offset
    core = design()
    trip = 32 + ((-offset if swap == 0 else offset) - core.qpd_gain * 0.5) / core.thr_step
    decisions = {}
    for code in (int(np.floor(trip)), int(np.ceil(trip))):
        plant = Plant(core)
        plant.offset = offset
        plant.drift = 0.5
        _, taken = run(plant, 20, band=2, preset=1, swap=swap, thr=code)
        decisions[code - int(np.floor(trip))] = taken[-1]
    low, high = (0, 1) if swap == 0 else (1, 0)
    assert decisions == {0: low, 1: high}


def test_true_code():
    core = dataclasses.replace(design(), iq_skew=-3.0, trim_step=0.25)
    plant = Plant(core)
    plant.drift = 1.0
    assert plant.true_code == pytest.approx(136.0)
    assert plant.quadrature_error(136) == pytest.approx(0.0)


# DUTY SOURCES

def test_duty_of_an_output():
    plant = Plant(dataclasses.replace(design(), duty_step=0.0013))
    plant.untrimmed["i"] = 0.509
    assert plant.duty("i", 9) == pytest.approx(0.4999)
    assert plant.duty("i") == pytest.approx(0.509)
    plant.step(2, 128, 1, 1, 0, 0, (9, 20, 25, 31), PHASE, THR_MIDDLE)
    assert plant.duties == pytest.approx({"i": 0.4999, "ib": 0.5052, "q": 0.5117, "qb": 0.5195})


def test_every_source_settles_to_its_input():
    plant = Plant(dataclasses.replace(design(), duty_step=0.0013))
    plant.untrimmed.update(i=0.509, ib=0.494, q=0.488, qb=0.506)
    plant.drift = 1.0
    run(plant, 30, band=2, preset=1, duty=(12, 16, 20, 16))
    duty = plant.duties
    expected = {"phase": design().qpd_gain * 1.0, "i": 2 * SUPPLY * (duty["i"] - 0.5), "ib": 2 * SUPPLY * (duty["ib"] - 0.5),
                "q": SUPPLY * (duty["q"] - duty["i"]), "qb": SUPPLY * (duty["qb"] - duty["ib"])}
    assert expected["q"] == pytest.approx(0.7 * (0.488 + 0.0052 - 0.509 + 0.0052))
    for source, value in expected.items():
        assert plant.sources[source][1] == pytest.approx(value, abs=1e-9)


def test_phase_error_does_not_follow_the_duty():
    plants = [Plant(design()) for _ in range(2)]
    plants[1].untrimmed.update(q=0.47, qb=0.53)
    run(plants[0], 20, band=2, preset=1, trimq=140)
    run(plants[1], 20, band=2, preset=1, trimq=140, duty=(0, 31, 5, 27))
    assert plants[0].detector == plants[1].detector
    assert plants[0].quadrature_error(140) == plants[1].quadrature_error(140)


@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("offset", [2e-3, -3e-3])
@pytest.mark.parametrize("output, sense", [("i", SENSE_I), ("q", SENSE_Q)])
def test_duty_comparator_flips_at_the_offset(output, sense, swap, offset):
    # order 0 trips where the output's input reads -offset, order 1 where it reads +offset
    trip = -offset if swap == 0 else offset
    decisions = {}
    for margin in (-0.5e-3, 0.5e-3):
        plant = Plant(design())
        plant.offset = offset
        plant.untrimmed[output] = 0.5 + (trip + margin) / (SUPPLY * (SENSED_GAIN if output == "i" else 1.0))
        _, taken = run(plant, 20, band=2, preset=1, swap=swap, sense=sense)
        decisions[margin] = taken[-1]
    low, high = (0, 1) if swap == 0 else (1, 0)
    assert decisions == {-0.5e-3: low, 0.5e-3: high}


@pytest.mark.parametrize("first, second", [(PHASE, SENSE_IB), (SENSE_IB, PHASE)])
def test_comparator_uses_the_sense_held_over_the_last_period(first, second):
    # Q late reads 1 at the detector, and clk_ib short reads 0
    readings = {PHASE: 1, SENSE_IB: 0}
    plant = Plant(design())
    plant.drift = 2.0
    plant.untrimmed["ib"] = 0.49
    _, taken = run(plant, 20, band=2, preset=1, sense=first)
    assert taken[-1] == readings[first]
    _, kept = plant.step(2, 128, 1, 1, 0, 0, MIDDLE, second, THR_MIDDLE)
    assert kept == readings[first]
    _, moved = plant.step(2, 128, 1, 1, 0, 0, MIDDLE, second, THR_MIDDLE)
    assert moved == readings[second]


def test_figures_without_a_duty_step_load_with_the_design_value(tmp_path):
    path = tmp_path / "core.json"
    data = json.loads(json.dumps(dataclasses.asdict(design())))
    data["duty_step"] = 0.002
    path.write_text(json.dumps(data))
    assert CoreFigures.load(path).duty_step == 0.002
    del data["duty_step"]
    path.write_text(json.dumps(data))
    assert CoreFigures.load(path).duty_step == 0.0020


# GARBLED FIGURES AND INPUTS

def test_garbled_figures_fail(tmp_path):
    with pytest.raises(PlantError):
        Plant({"icp": 32e-6})
    core = design()
    core.icp = float("nan")
    with pytest.raises(PlantError):
        Plant(core)
    core = design()
    core.vpreset = 0.8
    with pytest.raises(PlantError):
        Plant(core)
    core = design()
    core.thr_step = float("nan")
    with pytest.raises(PlantError):
        Plant(core)
    core = design()
    core.bands[4] = (3.0e9, float("inf"), 3.4e9)
    with pytest.raises(PlantError):
        Plant(core)
    broken = tmp_path / "core.json"
    data = json.loads(json.dumps(dataclasses.asdict(design())))
    del data["icp"]
    broken.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        CoreFigures.load(broken)
    broken.write_text("{\"bands\": ")
    with pytest.raises(ParameterError):
        CoreFigures.load(broken)
    for step in (0.0, -0.0013, float("nan")):
        with pytest.raises(ParameterError):
            dataclasses.replace(design(), duty_step=step)


def test_curved_tuning_fails(monkeypatch):
    core = design()
    monkeypatch.setattr(CoreFigures, "frequency", lambda self, band, v: 3e9 * (1 + v * v))
    with pytest.raises(PlantError):
        Plant(core)


GOOD = (2, 128, 1, 0, 0, 0, MIDDLE, PHASE, THR_MIDDLE)
BAD = [(0, 8), (1, 256), (2, 2), (4, None), (1, 12.5), (6, (16, 32, 16, 16)), (6, (16, 16, -1, 16)),
       (6, (16, 16, 16.0, 16)), (6, (16, 16, 16)), (6, None), (7, 0), (7, 3), (7, 32), (7, 24), (7, None), (8, 64),
       (8, -1), (8, 31.5), (8, None), (8, "32")]


@pytest.mark.parametrize("index, value", BAD)
def test_bad_controls_fail(index, value):
    inputs = list(GOOD)
    inputs[index] = value
    with pytest.raises(PlantError):
        Plant(design()).step(*inputs)


def test_good_controls_pass():
    Plant(design()).step(*GOOD)


@pytest.mark.parametrize("duty", [1.2, 0.0, float("nan"), "0.5"])
def test_garbled_untrimmed_duty_fails(duty):
    plant = Plant(design())
    plant.untrimmed["qb"] = duty
    with pytest.raises(PlantError):
        plant.step(2, 128, 1, 0, 0, 0, MIDDLE, PHASE, THR_MIDDLE)
