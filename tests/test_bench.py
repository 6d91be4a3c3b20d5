import numpy as np
import pytest

from quadrant import bench, model
from quadrant.bench import (band_figures, bias_voltages, buffer_sequence, cycle_tone, detector_figures, detector_output,
                            divider_start, following_delay, free_response, operating_point, plateau_frequencies, pull_ppm,
                            pump_figures, start_time, step_comparison, trim_figures)
from quadrant.measure import MeasureError

GHZ = 1e9


def test_band_overlap_in_code_order():
    table = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.7 * GHZ, 4.0 * GHZ, 4.3 * GHZ], 2: [3.5 * GHZ, 3.7 * GHZ, 3.9 * GHZ]}
    figures = band_figures(table)
    assert figures["fmin_ghz"] == pytest.approx(3.5)
    assert figures["fmax_ghz"] == pytest.approx(4.6)
    # bands 0 and 1 share 0.3 of 0.6 GHz, bands 1 and 2 share 0.2 of the smaller 0.4 GHz
    assert figures["overlap_pct"] == pytest.approx(50.0)


def test_band_overlap_smaller_pair_either_order():
    first = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.9 * GHZ, 4.2 * GHZ, 4.5 * GHZ], 2: [3.5 * GHZ, 3.8 * GHZ, 4.1 * GHZ]}
    second = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.6 * GHZ, 3.9 * GHZ, 4.2 * GHZ], 2: [3.5 * GHZ, 3.8 * GHZ, 4.1 * GHZ]}
    assert band_figures(first)["overlap_pct"] == pytest.approx(100 * 0.2 / 0.6)
    assert band_figures(second)["overlap_pct"] == pytest.approx(100 * 0.2 / 0.6)


def test_bands_out_of_code_order_fail_the_overlap():
    table = {0: [4.0 * GHZ, 4.3 * GHZ, 4.6 * GHZ], 1: [3.0 * GHZ, 3.2 * GHZ, 3.4 * GHZ], 2: [3.7 * GHZ, 4.0 * GHZ, 4.3 * GHZ]}
    assert band_figures(table)["overlap_pct"] < 0


def test_operating_point_picks_nearest_centre_and_interpolates():
    table = {0: [3.6 * GHZ, 3.9 * GHZ, 4.2 * GHZ], 1: [3.4 * GHZ, 3.7 * GHZ, 4.0 * GHZ]}
    band, vcontrol = operating_point(table, 3.75 * GHZ)
    assert band == 1
    assert vcontrol == pytest.approx(0.35 + 0.15 * 0.05 / 0.3)


def test_operating_point_with_falling_tuning():
    table = {0: [4.2 * GHZ, 3.9 * GHZ, 3.6 * GHZ]}
    assert operating_point(table, 4.05 * GHZ) == (0, pytest.approx(0.275))


def test_operating_point_out_of_range():
    with pytest.raises(MeasureError):
        operating_point({0: [3.0 * GHZ, 3.2 * GHZ, 3.4 * GHZ]}, 3.75 * GHZ)


def phases_of(step, end_low, end_high):
    return {0: end_low, 1: end_low + step, 127: -step, 128: 0.0, 129: step, 254: end_high - step, 255: end_high}


def test_trim_step_reach_and_skew():
    phases = phases_of(0.2, -25.0, 18.0)
    phases[128], phases[129] = 0.1, 0.55
    figures = trim_figures(phases)
    assert figures["step"] == pytest.approx(0.45)
    assert figures["reach"] == pytest.approx(17.9)
    assert figures["skew"] == pytest.approx(0.1)
    assert figures["slope"] == pytest.approx(43.0 / 255)


def test_trim_step_at_an_inner_carry():
    phases = phases_of(0.2, -25.0, 18.0) | {63: -12.8, 64: -12.1}
    assert trim_figures(phases)["step"] == pytest.approx(0.7)
    del phases[64]
    assert trim_figures(phases)["step"] == pytest.approx(0.2)


def test_trim_reach_weaker_side_either_order():
    assert trim_figures(phases_of(0.2, -9.0, 20.0))["reach"] == pytest.approx(9.0)
    assert trim_figures(phases_of(0.2, -20.0, 9.0))["reach"] == pytest.approx(9.0)
    assert trim_figures(phases_of(-0.2, 20.0, -9.0))["slope"] < 0


def test_trim_that_does_not_cross_fails():
    with pytest.raises(MeasureError):
        trim_figures(phases_of(0.2, 5.0, 20.0))


def test_pull_cancels_a_linear_drift():
    assert pull_ppm((3.75e9, 3.75e9 * (1 + 300e-6), 3.75e9)) == pytest.approx(300, rel=1e-3)
    drift = 3.75e9 * 100e-6
    assert pull_ppm((3.75e9 - drift, 3.75e9, 3.75e9 + drift)) == pytest.approx(0, abs=1e-6)
    assert pull_ppm((3.75e9, 3.75e9 * (1 - 300e-6), 3.75e9)) == pytest.approx(-300, rel=1e-3)


def test_detector_gain_and_ripple():
    figures = detector_figures((0.010, 0.0009, 0.5), (0.150, 0.0009, 4.5))
    assert figures["qpd_gain_mv_per_deg"] == pytest.approx(35.0)
    assert figures["qpd_ripple_deg"] == pytest.approx(0.9 / 35.0)


def test_detector_with_negative_gain_keeps_sign():
    figures = detector_figures((0.150, 0.0009, 0.5), (0.010, 0.0009, 4.5))
    assert figures["qpd_gain_mv_per_deg"] == pytest.approx(-35.0)
    assert figures["qpd_ripple_deg"] > 0


def test_detector_without_a_phase_change_fails():
    with pytest.raises(MeasureError):
        detector_figures((0.01, 0.001, 1.0), (0.02, 0.001, 1.0))


def detector_hold(final, start, slow=4e-9, fast=0.9e-9, stop=12e-9):
    period = 1 / 3.75e9
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    settling = (start - final) * (1.1 * np.exp(-time / slow) - 0.1 * np.exp(-time / fast))
    return period, time, final + settling + 0.0003 * np.sin(2 * np.pi * 2 * time / period)


def test_detector_output_extrapolates_the_settling():
    period, time, difference = detector_hold(0.025, 0.002)
    mean, ripple, constant = detector_output(time, difference, 0.0, 12e-9, period)
    assert ripple == pytest.approx(0.0003, rel=0.1)
    assert mean == pytest.approx(0.025, abs=0.0002)
    assert constant == pytest.approx(4e-9, rel=0.05)
    period, time, difference = detector_hold(0.025, 0.002, slow=9e-9, stop=16e-9)
    mean, _, constant = detector_output(time, difference, 0.0, 16e-9, period)
    assert mean == pytest.approx(0.025, abs=0.0003)
    assert constant == pytest.approx(9e-9, rel=0.05)
    period, time, difference = detector_hold(-0.010, 0.012)
    assert detector_output(time, difference, 0.0, 12e-9, period)[0] == pytest.approx(-0.010, abs=0.0002)
    with pytest.raises(MeasureError):
        detector_output(time[:10], difference[:10], 0.0, 12e-9, period)


def test_detector_output_that_does_not_settle_fails():
    period, time, difference = detector_hold(0.025, 0.002)
    ramp = difference + 4e6 * time
    with pytest.raises(MeasureError):
        detector_output(time, ramp, 0.0, 12e-9, period)


def plateau_run(frequencies, first, dwell, step=2e-12):
    stop = first + (len(frequencies) - 1) * dwell
    time = np.arange(0, stop, step)
    index = np.clip(np.ceil((time - first) / dwell).astype(int), 0, len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.array(frequencies)[index]) * step
    return time, 0.3 * np.sin(phase)


def test_plateau_frequencies_known_answer():
    frequencies = [4.2e9, 3.9e9, 3.7e9, 3.45e9, 3.3e9, 3.1e9, 2.95e9, 2.8e9]
    time, wave = plateau_run(frequencies, 3.5e-9, 1.4e-9)
    measured = plateau_frequencies(time, wave, 3.5e-9, 1.4e-9)
    assert measured == pytest.approx(frequencies, rel=2e-4)


def test_plateau_frequencies_of_a_short_run_fail():
    time, wave = plateau_run([4e9] * 8, 3.5e-9, 1.2e-9)
    keep = time < 6e-9
    with pytest.raises(MeasureError):
        plateau_frequencies(time[keep], wave[keep], 3.5e-9, 1.2e-9)


def test_buffer_sequence_holds_then_steps():
    sequence, stop = buffer_sequence(250e-12, (0, 1, 255), 0.0, ((128, 14e-9), (144, 12e-9)))
    assert sequence == [(0.0, 128), (14e-9, 144), (26e-9, 0), (pytest.approx(27.5e-9), 1), (pytest.approx(29e-9), 255)]
    assert stop == pytest.approx(30.5e-9)
    sequence, stop = buffer_sequence(250e-12, (128, 0, 255), 3e-9)
    assert sequence == [(0.0, 128), (3e-9, 0), (pytest.approx(4.5e-9), 255)]
    assert stop == pytest.approx(6e-9)


def test_cycle_tone_ignores_the_ring_ripple():
    step, ring, tone_frequency, start = 1e-12, 3.75e9, 20e6, 3e-9
    time = np.arange(0, start + 1 / tone_frequency + 0.1e-9, step)
    value = 960e-6 + 0.2e-6 * np.sin(2 * np.pi * tone_frequency * (time - start) + 1.0) + 100e-6 * np.sin(2 * np.pi * 8 * ring * time)
    rises = np.arange(0, time[-1], 1 / ring)
    amplitude, mean = cycle_tone(time, value, rises, tone_frequency, start)
    assert amplitude == pytest.approx(0.2e-6, rel=0.02)
    assert mean == pytest.approx(960e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        cycle_tone(time, value, rises[rises < 30e-9], tone_frequency, start)


def test_cycle_tone_over_half_a_period():
    step, ring, tone_frequency, start = 1e-12, 3.75e9, 6e6, 3e-9
    time = np.arange(0, start + 0.5 / tone_frequency + 0.1e-9, step)
    value = 960e-6 + 0.3e-6 * np.sin(2 * np.pi * tone_frequency * (time - start) + 2.0) + 100e-6 * np.sin(2 * np.pi * 8 * ring * time)
    rises = np.arange(0, time[-1], 1 / ring)
    amplitude, mean = cycle_tone(time, value, rises, tone_frequency, start, periods=0.5)
    assert amplitude == pytest.approx(0.3e-6, rel=0.02)
    assert mean == pytest.approx(960e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        cycle_tone(time, value, rises, tone_frequency, start, periods=1.0)


def test_bias_voltages_renamed_into_the_core():
    values = {f"xv2ii.n{k}": 0.1 * k for k in range(15)} | {f"xcpi.m{k}": 0.2 for k in range(10)}
    values |= {"ibiasi": 0.4, "itaili": 0.3, "xcpi.n1#di": 0.7, "i(vpumpu)": 2e-5}
    found = bias_voltages(values)
    assert found["xq.xosc.xv2i.n3"] == pytest.approx(0.3)
    assert found["xq.xcp.m2"] == pytest.approx(0.2)
    assert found["ibias"] == pytest.approx(0.4) and found["xq.itail"] == pytest.approx(0.3)
    assert not any("#" in name for name in found)
    with pytest.raises(MeasureError):
        bias_voltages({"ibiasi": 0.4})


def stepped_edges(loop, scale=1.0, offset=5e-12, cycles=80, step_index=10, slip=False, residual=0.0):
    period = 1 / loop.fref
    ref = 1e-9 + np.arange(cycles) * period
    ref[step_index:] += 50e-12
    response = model.phase_step_response(loop, 50e-12, cycles - step_index)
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


def test_step_comparison_with_a_slip_fails():
    ref, fb, begin, step_at = stepped_edges(LOOP, slip=True)
    with pytest.raises(MeasureError):
        step_comparison(ref, fb, begin, step_at, 1 / LOOP.fref, LOOP)


def clock_from(start, period=266.7e-12, stop=8e-9, vdd=0.7):
    time = np.arange(0, stop, 1e-12)
    running = time >= start
    square = 0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * (time - start) / period))
    return time, np.where(running, vdd * square, 0.0)


def test_start_time_known_answer():
    time, clock = clock_from(1.2e-9)
    assert start_time(time, clock, 0.7) == pytest.approx(1.2e-9, abs=30e-12)
    time, clock = clock_from(3.1e-9)
    assert start_time(time, clock, 0.7) == pytest.approx(3.1e-9, abs=30e-12)


def test_start_time_of_a_dead_ring_is_nan():
    time = np.arange(0, 8e-9, 1e-12)
    assert np.isnan(start_time(time, np.full_like(time, 0.2), 0.7))


def test_start_time_garbled_fails():
    time, clock = clock_from(1.2e-9)
    clock[500] = np.nan
    with pytest.raises(MeasureError):
        start_time(time, clock, 0.7)


def test_pump_figures_sign_and_mismatch():
    figures = pump_figures(33e-6, -31e-6)
    assert figures["icp"] == pytest.approx(32e-6)
    assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 32)
    assert pump_figures(31e-6, -33e-6)["mismatch_pct"] == pytest.approx(-100 * 2 / 32)
    with pytest.raises(MeasureError):
        pump_figures(-33e-6, 31e-6)


def test_following_delay_both_ways():
    causes = np.arange(10) * 266e-12
    assert following_delay(causes, causes[::3] + 40e-12, 150e-12) == pytest.approx(40e-12)
    assert following_delay(causes, causes[2::12] + 43e-12, 150e-12, before=True) == pytest.approx(43e-12)
    with pytest.raises(MeasureError):
        following_delay(causes, causes + 200e-12, 150e-12)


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


def test_i0_gate_kick_after_the_start():
    time = np.linspace(0, 2e-9, 201)
    gate = np.where(time < 0.1e-9, 0.4620, 0.4725)
    assert bench.i0_gate_kick(time, gate, 0.4620) == pytest.approx(0.0105, abs=1e-6)
    assert bench.i0_gate_kick(time, 0.9 - gate, 0.4620) == pytest.approx(-0.0345, abs=1e-6)


def test_i0_gate_kick_without_samples_fails():
    time = np.linspace(0, 0.4e-9, 50)
    with pytest.raises(MeasureError):
        bench.i0_gate_kick(time, np.full_like(time, 0.46), 0.46)
    time = np.linspace(0, 2e-9, 50)
    with pytest.raises(MeasureError):
        bench.i0_gate_kick(time, np.full_like(time, np.nan), 0.46)


def test_bias_lines_set_the_supply_first():
    lines = bench.bias_lines({"xq.xosc.xv2i.pgate0": 0.4612, "ibias": 0.34}, 0.665)
    assert lines[1] == ".ic v(vdd)=0.665"
    assert ".ic v(xq.xosc.xv2i.pgate0)=0.4612" in lines and ".ic v(ibias)=0.34" in lines


def test_settle_time_follows_the_slowest_mode():
    mode = model.slowest_mode(LOOP)
    expected = mode["time_constant_s"] * np.log(mode["weight"] * bench.PHASE_STEP / bench.SETTLED_WITHIN)
    settle = bench.settle_time(LOOP)
    assert settle == pytest.approx(expected, abs=2 / LOOP.fref)
    error = model.phase_step_response(LOOP, bench.PHASE_STEP, bench.SETTLE_CYCLES_MAX)
    first = round(settle * LOOP.fref)
    assert np.all(np.abs(error[first:]) <= bench.SETTLED_WITHIN) and abs(error[first - 1]) > bench.SETTLED_WITHIN


def test_settle_time_is_shorter_for_the_faster_loop():
    faster = model.Loop(icp=2 * 28e-6, kvco=2.2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=82e-12)
    assert bench.settle_time(faster) < bench.settle_time(LOOP)


def test_loop_that_never_settles_fails():
    slow = model.Loop(icp=28e-6 / 50, kvco=2.2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=82e-12)
    with pytest.raises(MeasureError):
        bench.settle_time(slow)
