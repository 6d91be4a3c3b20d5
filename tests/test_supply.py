import json

import numpy as np
import pytest

from quadrant import model, supply
from quadrant.measure import MeasureError
from quadrant.model import Loop, ModelError

CARRIER = 3.75e9


def measured_tt(**changes):
    values = dict(icp=28.1e-6, kvco=2.21e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=83e-12)
    return Loop(**(values | changes))


# TONES

def test_tones_cover_the_band_log_spaced():
    grid = supply.tones()
    assert len(grid) >= 20
    assert grid[0] == pytest.approx(1e6)
    assert grid[-1] == pytest.approx(200e6)
    assert np.allclose(np.diff(np.log10(grid[:-1])), 0.1)
    assert len({supply.tone_name(tone) for tone in grid}) == len(grid)
    assert supply.tone_name(6.30957e6) == "6p31mhz"


# MODEL

def test_tone_inside_the_loop_is_suppressed_by_the_error_transfer():
    loop = measured_tt()
    tone, kvdd = 0.2e6, 80e6
    raw = 2 * kvdd * supply.AMPLITUDE / (2 * np.pi * CARRIER * tone)
    shaped = supply.ring_time_error(loop, tone, kvdd, supply.AMPLITUDE, CARRIER)[0]
    error = abs(1 / (1 + model.discrete_gain(loop, tone)[0]))
    assert error < 0.01
    assert shaped == pytest.approx(raw * error, rel=0.02)


def test_ring_without_a_loop_gives_the_open_modulation():
    loop = measured_tt(icp=1e-15)
    tone, kvdd = 5e6, 80e6
    shaped = supply.ring_time_error(loop, tone, kvdd, supply.AMPLITUDE, CARRIER)[0]
    # 80 MHz/V and 5 mV move the ring by 0.4 MHz, 0.08 rad at 5 MHz, 3.395 ps each way at 3.75 GHz
    assert shaped == pytest.approx(2 * 0.4e6 / 5e6 / (2 * np.pi * CARRIER), rel=1e-3)
    assert shaped == pytest.approx(6.79e-12, rel=1e-3)


def test_ring_tone_above_half_the_reference_passes():
    # the tone passes whole, and the sampled correction adds an image at fref - 200 MHz
    loop = measured_tt()
    own, _ = supply.alias_gains(loop, 200e6)
    assert abs(1 - own[0] / (1 + model.discrete_gain(loop, 200e6)[0])) == pytest.approx(1.0, abs=0.02)
    assert 1.0 < supply.ring_transfer(loop, 200e6)[0] < 1.1


def test_pure_delay_sensitivity_gives_twice_amplitude_times_sensitivity():
    loop = measured_tt()
    sensitivity = 0.2e-12 / 1e-3
    assert supply.buffer_time_error([1e6, 50e6], sensitivity, 5e-3) == pytest.approx([2e-12, 2e-12])
    assert supply.buffer_time_error([1e6], -sensitivity, 5e-3)[0] == pytest.approx(2e-12)
    # far inside the loop the output follows the PFD's edges whole
    assert supply.path_time_error(loop, 0.1e6, sensitivity, 5e-3)[0] == pytest.approx(2e-12, rel=0.01)


def test_path_transfer_peaks_near_the_bandwidth_and_falls_above():
    loop = measured_tt()
    low, peak, high = supply.path_transfer(loop, [0.1e6, 6e6, 150e6])
    assert low == pytest.approx(1.0, abs=0.01)
    assert peak > 1.02
    assert high < 0.3
    closed = abs(model.discrete_gain(loop, 6e6)[0] / (1 + model.discrete_gain(loop, 6e6)[0]))
    assert peak >= closed


def test_worst_tone_in_any_order():
    loop = measured_tt()
    grid = supply.tones()
    kvdd = 80e6 * np.ones(len(grid))
    forward = supply.supply_jitter(loop, grid, kvdd, 0.25e-9, 0.2e-9)
    order = np.random.default_rng(3).permutation(len(grid))
    shuffled = supply.supply_jitter(loop, grid[order], kvdd[order], 0.25e-9, 0.2e-9)
    backward = supply.supply_jitter(loop, grid[::-1], kvdd[::-1], 0.25e-9, 0.2e-9)
    for result in (shuffled, backward):
        assert result["worst_tone"] == forward["worst_tone"]
        assert result["jitter"] == pytest.approx(forward["jitter"])
    assert 3e6 < forward["worst_tone"] < 10e6
    worst = forward["worst"]
    parts = forward["parts"]
    assert forward["jitter"] == pytest.approx(parts["ring"][worst] + parts["paths"][worst] + parts["buffer"][worst])


def test_supply_jitter_refuses_missing_sensitivities():
    loop = measured_tt()
    with pytest.raises(ModelError):
        supply.supply_jitter(loop, [1e6, 2e6], [80e6], 0.2e-9, 0.2e-9)
    with pytest.raises(ModelError):
        supply.supply_jitter(loop, [1e6, 2e6], [80e6, np.nan], 0.2e-9, 0.2e-9)
    with pytest.raises(ModelError):
        supply.supply_jitter(loop, [1e6], [80e6], float("nan"), 0.2e-9)
    with pytest.raises(ModelError):
        supply.ring_transfer(loop, [0.0, 1e6])


# TAIL

def test_rejection_and_current_gain_known_answers():
    # 1 mA with 0.1 uA/mV on a 0.7 V rail: dI/I = 1e-4 per mV against dV/V = 1/700 per mV, a ratio of 14.29
    assert supply.rejection_db(1e-3, 1e-4, 0.7) == pytest.approx(20 * np.log10(1 / 0.07))
    assert supply.rejection_db(1e-3, 2e-4, 0.7) == pytest.approx(20 * np.log10(1 / 0.14))
    assert supply.current_gain(2.2e9, 3.75e9, 0.92e-3, 0.92e-3) == pytest.approx(0.5867, rel=1e-3)
    assert supply.current_gain(2.2e9, 3.75e9, 1.84e-3, 0.92e-3) == pytest.approx(0.2933, rel=1e-3)
    with pytest.raises(MeasureError):
        supply.rejection_db(-1e-3, 1e-4, 0.7)
    with pytest.raises(MeasureError):
        supply.rejection_db(1e-3, 0.0, 0.7)
    with pytest.raises(MeasureError):
        supply.current_gain(2.2e9, 3.75e9, 0.0, 0.92e-3)


def test_ring_sensitivity_follows_alpha_and_admittance():
    frequency = np.logspace(6, 9, 61)
    tail = {"current": 1e-3, "gm": 1e-3, "frequency": frequency, "admittance": 40e-6 * (1 + 1j * frequency / 50e6)}
    alpha, kvdd = supply.ring_sensitivity(tail, [1e6, 50e6], 0.6 * CARRIER, CARRIER)
    assert alpha == pytest.approx(0.6)
    assert abs(kvdd[0]) == pytest.approx(0.6 * CARRIER * 40e-6 / 1e-3, rel=1e-3)
    assert abs(kvdd[1]) == pytest.approx(np.sqrt(2) * abs(kvdd[0]), rel=0.01)
    assert np.angle(kvdd[1]) == pytest.approx(np.pi / 4, abs=0.02)


def test_interpolated_response_known_answer_and_garbled():
    frequency = np.logspace(6, 9, 31)
    response = 1e-5 * (frequency / 1e6) * np.exp(1j * 0.1 * np.log(frequency / 1e6))
    value = supply.interpolate_response(frequency, response, 3e7)[0]
    assert abs(value) == pytest.approx(3e-4, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.1 * np.log(30), rel=1e-6)
    with pytest.raises(MeasureError):
        supply.interpolate_response(frequency, response, 2e9)
    with pytest.raises(MeasureError):
        supply.interpolate_response(frequency[::-1], response, 3e7)
    garbled = response.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        supply.interpolate_response(frequency, garbled, 3e7)
    with pytest.raises(MeasureError):
        supply.interpolate_response(frequency[:-1], response, 3e7)


# DELAY SENSITIVITIES

def stepped_edges(sensitivity, step=6e-9, swing=20e-3, delay=80e-12, period=1 / 3.75e9, stop=12e-9):
    causes = np.arange(0.1e-9, stop, period)
    supply_level = np.where(causes < step, -swing / 2, swing / 2)
    return causes, causes + delay + sensitivity * supply_level


def test_step_sensitivity_known_answer_and_sign():
    spans = ((-2.5e-9, 0.0), (0.3e-9, 6e-9))
    for sensitivity in (-0.2e-9, 0.1e-9):
        causes, effects = stepped_edges(sensitivity)
        found, delay = supply.step_sensitivity(causes, effects, 6e-9, spans, 0.2e-9)
        assert found == pytest.approx(sensitivity, rel=1e-6)
        assert delay == pytest.approx(80e-12, rel=1e-3)
    # a swing of half the real one doubles the answer
    causes, effects = stepped_edges(-0.2e-9)
    assert supply.step_sensitivity(causes, effects, 6e-9, spans, 0.2e-9, swing=10e-3)[0] == pytest.approx(-0.4e-9)


def test_step_sensitivity_without_edges_or_swing_fails():
    causes, effects = stepped_edges(-0.2e-9)
    spans = ((-2.5e-9, 0.0), (0.3e-9, 6e-9))
    with pytest.raises(MeasureError):
        supply.step_sensitivity(causes, effects[effects < 5e-9], 6e-9, spans, 0.2e-9)
    with pytest.raises(MeasureError):
        supply.step_sensitivity(causes, effects, 6e-9, spans, 10e-12)
    with pytest.raises(MeasureError):
        supply.step_sensitivity(causes, effects, 6e-9, spans, 0.2e-9, swing=0.0)
    effects[3] = np.nan
    with pytest.raises(MeasureError):
        supply.step_sensitivity(causes, effects, 6e-9, spans, 0.2e-9)


def test_rail_edges_at_half_the_rail():
    time = np.linspace(0, 2e-9, 2001)
    rail = np.where(time < 1e-9, 0.69, 0.71)
    wave = 0.7 * np.clip((time % 1e-9) / 0.5e-9, 0, 1)
    # half the rail: 0.345 V before 1 ns, 0.355 V after, on a ramp of 0.7 V in 0.5 ns
    assert supply.rail_edges(time, wave, rail, "rise") == pytest.approx([0.24643e-9, 1.25357e-9], abs=1e-13)
    with pytest.raises(MeasureError):
        supply.rail_edges(time, wave, rail[:-1], "rise")


def test_ring_kvdd_from_frequency_modulated_edges():
    carrier, tone, start, kvdd = 3.75e9, 60e6, 3e-9, 120e6
    time = np.arange(0, start + 1 / tone + 0.2e-9, 0.5e-12)
    rail = 0.7 + 5e-3 * np.sin(2 * np.pi * tone * (time - start))
    phase = 2 * np.pi * carrier * time - kvdd * 5e-3 / tone * np.cos(2 * np.pi * tone * (time - start))
    differential = np.sin(phase)
    assert supply.ring_kvdd(time, differential, rail, tone, start, 1.0) == pytest.approx(kvdd, rel=0.01)
    assert supply.ring_kvdd(time, differential, 0.7 + 2 * (rail - 0.7), tone, start, 1.0) == pytest.approx(kvdd / 2, rel=0.01)
    with pytest.raises(MeasureError):
        supply.ring_kvdd(time, differential, np.full(len(time), 0.7), tone, start, 1.0)
    with pytest.raises(MeasureError):
        supply.ring_kvdd(time[:2000], differential[:2000], rail[:2000], tone, start, 1.0)


# CURVES

def test_curve_round_trip_and_garbled(tmp_path):
    loop = measured_tt()
    grid = supply.tones()
    jitter = supply.supply_jitter(loop, grid, 80e6 * np.ones(len(grid)), 0.25e-9, 0.2e-9)
    supply.save_curve(tmp_path / "curve.json", jitter, "tt", 12)
    curve = supply.load_curve(tmp_path / "curve.json")
    assert curve["corner"] == "tt" and curve["ratio"] == 12
    assert curve["total_ps"] == pytest.approx(jitter["total"] * 1e12)
    (tmp_path / "bad.json").write_text(json.dumps({"corner": "tt", "ratio": 12, "tone_hz": [1e6, 2e6], "total_ps": [1.0]}))
    with pytest.raises(MeasureError):
        supply.load_curve(tmp_path / "bad.json")
    with pytest.raises(MeasureError):
        supply.load_curve(tmp_path / "missing.json")
