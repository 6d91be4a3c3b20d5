import numpy as np
import pytest

from quadrant import params
from quadrant.model import (ALIASES, Loop, ModelError, continuous_gain, discrete_gain, discrete_loop, filter_values,
                            frequency_step_response, loop_from_core, margins, phase_step_response, sampled_gain,
                            slowest_mode, spice_value, vco_jitter)

PERIOD = 1 / 312.5e6


def second_order(**changes):
    values = dict(icp=30e-6, kvco=2.4e9, resistance=12e3, c1=6e-12, c2=0.0, ratio=12, delay=0.0)
    return Loop(**(values | changes))


def measured_tt(**changes):
    values = dict(icp=28.1e-6, kvco=2.21e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=83e-12)
    return Loop(**(values | changes))


def analytic(loop):
    """Crossover and phase margin of K (R + 1/(s C1)) / s with K = Icp Kvco / N."""
    k = loop.icp * loop.kvco / loop.ratio
    omega = np.sqrt((k * loop.resistance) ** 2 / 2 * (1 + np.sqrt(1 + 4 / (k * loop.resistance ** 2 * loop.c1) ** 2)))
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * loop.resistance * loop.c1))


def geometric(pole, **changes):
    """C2 = 0 and no delay, with K R = 1 and K T / C1 = 1 - pole, so that the closed-loop poles are 0 and pole."""
    loop = second_order(**changes)
    k = loop.icp * loop.kvco * PERIOD / loop.ratio
    return Loop(**(loop.__dict__ | {"resistance": 1 / k, "c1": k * PERIOD / (1 - pole)}))


# CONTINUOUS LOOP

def test_continuous_second_order_known_answer():
    loop = second_order()
    crossover, margin = analytic(loop)
    found = margins(loop, sampled=False)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=1e-4)


def test_continuous_third_order_known_margin():
    loop = measured_tt(delay=0.0)
    found = margins(loop, sampled=False)
    omega = 2 * np.pi * found["crossover_hz"]
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    expected = np.degrees(np.arctan(omega * loop.resistance * loop.c1) - np.arctan(omega * loop.resistance * series))
    assert abs(continuous_gain(loop, found["crossover_hz"])) == pytest.approx(1.0, rel=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(expected, abs=1e-4)
    assert 40 < expected < 75


def test_doubling_the_pump_current_moves_the_crossover():
    single, double = margins(second_order(), sampled=False), margins(second_order(icp=60e-6), sampled=False)
    assert double["crossover_hz"] / single["crossover_hz"] == pytest.approx(analytic(second_order(icp=60e-6))[0] / analytic(second_order())[0], rel=1e-6)
    assert double["crossover_hz"] > 1.8 * single["crossover_hz"]


def test_sampling_and_delay_cost_phase():
    loop = Loop(icp=32e-6, kvco=3.0e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12)
    continuous = margins(loop, sampled=False)["phase_margin_deg"]
    sampled = margins(loop)["phase_margin_deg"]
    delayed = Loop(**(loop.__dict__ | {"delay": 150e-12}))
    assert sampled < continuous
    assert margins(delayed)["phase_margin_deg"] < sampled
    # in the continuous loop 150 ps at the crossover costs exactly 360 f delay degrees
    crossover = margins(loop, sampled=False)["crossover_hz"]
    assert continuous - margins(delayed, sampled=False)["phase_margin_deg"] == pytest.approx(360 * crossover * 150e-12, abs=1e-4)


# SAMPLED LOOP

def test_discrete_loop_equals_the_alias_sum():
    frequency = np.array([0.3e6, 3e6, 12e6, 40e6, 150e6])
    for delay in (0.0, 83e-12, 2.5e-9):
        loop = measured_tt(delay=delay)
        z = np.exp(2j * np.pi * frequency / loop.fref)
        gain = discrete_loop(loop)(z)
        assert np.abs(gain / sampled_gain(loop, frequency) - 1).max() < 1e-3
        assert np.abs(gain / discrete_gain(loop, frequency) - 1).max() < 1e-9


def test_alias_sum_misses_only_its_truncated_tail():
    # far aliases fall as -Icp Kvco / (N C2 w^2), and without delay they all add in phase
    loop = measured_tt(delay=0.0)
    frequency = np.array([0.3e6, 3e6, 12e6, 40e6, 150e6])
    beyond = np.pi ** 2 / 6 - np.sum(1.0 / np.arange(1, ALIASES + 1) ** 2)
    tail = 2 * loop.icp * loop.kvco / (loop.ratio * loop.c2 * (2 * np.pi * loop.fref) ** 2) * beyond
    difference = discrete_gain(loop, frequency) - sampled_gain(loop, frequency)
    assert difference.real == pytest.approx(np.full(5, -tail), rel=1e-5)
    assert np.abs(difference.imag).max() < 1e-3 * tail


def test_discrete_loop_without_c2_known_answer():
    # charge Icp e at tau moves the advance by K R e at once, then K (T - tau) e / C1 in the same period
    z = np.array([np.exp(0.3j), np.exp(2.5j), 0.5 + 0.2j, 2.0])
    for delay in (0.0, 1e-9):
        loop = second_order(delay=delay)
        k = loop.icp * loop.kvco * PERIOD / loop.ratio
        expected = k * ((loop.resistance + (PERIOD - delay) / loop.c1) / (z - 1) + PERIOD / (loop.c1 * (z - 1) ** 2))
        assert np.abs(discrete_loop(loop)(z) / expected - 1).max() < 1e-9


def test_discrete_loop_is_type_two_and_strictly_proper():
    gain = discrete_loop(measured_tt())
    numerator, denominator = gain.num[0][0], gain.den[0][0]
    assert len(denominator) == len(numerator) + 1
    assert np.polyval(denominator, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert np.polyval(np.polyder(denominator), 1.0) == pytest.approx(0.0, abs=1e-12)
    assert gain.dt == pytest.approx(PERIOD)


def test_sampled_loop_approaches_continuous_at_a_fast_reference():
    loop = second_order(fref=100e9)
    assert margins(loop)["phase_margin_deg"] == pytest.approx(margins(loop, sampled=False)["phase_margin_deg"], abs=0.3)


def test_sampled_gain_is_periodic_in_the_reference():
    loop = Loop(icp=32e-6, kvco=3.0e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12)
    low = sampled_gain(loop, 10e6)
    assert abs(low[0]) > abs(sampled_gain(loop, 100e6)[0])
    assert np.abs(continuous_gain(loop, 10e6)) == pytest.approx(abs(low[0]), rel=0.05)


def test_margins_at_the_measured_tt_point():
    found = margins(measured_tt())
    assert found["phase_margin_deg"] == pytest.approx(64.6, abs=0.1)
    assert found["bandwidth_hz"] == pytest.approx(19.3e6, rel=0.01)
    assert found["crossover_hz"] < found["bandwidth_hz"]


def test_loop_from_core_takes_the_operating_point():
    bands = {band: (4.0e9 / 1.1 ** band, 4.3e9 / 1.1 ** band, 4.6e9 / 1.1 ** band) for band in range(8)}
    core = params.CoreFigures(bands=bands, icp=30e-6, resistance=16e3, c1=6e-12, c2=250e-15, divider_delay=50e-12,
                              pfd_delay=40e-12, vpreset=0.35)
    loop = loop_from_core(core, 12)
    # band 1 (3.91 GHz at mid-window) is nearest 3.75 GHz, and the target lies below its centre
    assert loop.kvco == pytest.approx((4.3e9 - 4.0e9) / 1.1 / 0.15, rel=1e-12)
    assert (loop.icp, loop.resistance, loop.c1, loop.c2, loop.ratio) == (30e-6, 16e3, 6e-12, 250e-15, 12)
    assert loop.delay == pytest.approx(90e-12)
    assert loop_from_core(core, 10).ratio == 10


# STEP RESPONSES

def test_phase_step_follows_a_geometric_sequence():
    for pole in (0.6, 0.85):
        loop = geometric(pole)
        error = phase_step_response(loop, 50e-12, 30)
        k = np.arange(1, 30)
        assert error[0] == pytest.approx(-50e-12, rel=1e-12)
        assert error[1:] == pytest.approx(50e-12 * (1 - pole) * pole ** (k - 1), rel=1e-9, abs=1e-24)
        mode = slowest_mode(loop)
        assert mode["pole"] == pytest.approx(pole, rel=1e-9)
        assert mode["weight"] == pytest.approx((1 - pole) / pole, rel=1e-9)
        assert mode["time_constant_s"] == pytest.approx(-PERIOD / np.log(pole), rel=1e-9)


def test_phase_step_rings_with_known_complex_poles():
    # with C2 = 0 and no delay the characteristic is z^2 + (K R + K T / C1 - 2) z + 1 - K R
    pole = 0.8 * np.exp(0.5j)
    loop = second_order()
    k = loop.icp * loop.kvco * PERIOD / loop.ratio
    resistance = (1 - abs(pole) ** 2) / k
    loop = Loop(**(loop.__dict__ | {"resistance": resistance, "c1": k * PERIOD / (2 - 2 * pole.real - k * resistance)}))
    weight = -(pole - 1) / (pole - pole.conjugate())
    expected = 50e-12 * 2 * (weight * pole ** np.arange(40)).real
    assert phase_step_response(loop, 50e-12, 40) == pytest.approx(expected, rel=1e-9, abs=1e-24)
    mode = slowest_mode(loop)
    assert abs(mode["pole"]) == pytest.approx(0.8, rel=1e-9)
    assert mode["weight"] == pytest.approx(2 * abs(weight), rel=1e-9)


def reference_recursion(loop, delay):
    """The loop stepped by hand: C1 and C2 share charge through R with time constant R Cs between pump charges."""
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    tau = loop.resistance * series
    advance_rate = loop.kvco / (loop.ratio * loop.fref)

    def drift(vzero, vctrl, advance, time):
        final = (loop.c1 * vzero + loop.c2 * vctrl) / (loop.c1 + loop.c2)
        decay = np.exp(-time / tau)
        advance += advance_rate * (final * time + (vctrl - final) * tau * (1 - decay))
        return final + (vzero - final) * decay, final + (vctrl - final) * decay, advance

    vzero = vctrl = advance = 0.0
    errors = []
    for shift in delay:
        error = -advance - shift
        errors.append(error)
        vzero, vctrl, advance = drift(vzero, vctrl, advance, loop.delay)
        vctrl += loop.icp * error / loop.c2
        vzero, vctrl, advance = drift(vzero, vctrl, advance, PERIOD - loop.delay)
    return np.array(errors)


def test_phase_step_matches_the_loop_stepped_by_hand():
    loop = measured_tt()
    error = phase_step_response(loop, 50e-12, 200)
    assert error == pytest.approx(reference_recursion(loop, np.full(200, 50e-12)), rel=1e-7, abs=1e-20)
    assert error[0] == pytest.approx(-50e-12, rel=1e-12)


def test_phase_step_sign_and_final_value():
    loop = measured_tt()
    later, earlier = phase_step_response(loop, 50e-12, 3000), phase_step_response(loop, -50e-12, 3000)
    assert later[0] == pytest.approx(-50e-12) and earlier[0] == pytest.approx(50e-12)
    assert later == pytest.approx(-earlier, rel=1e-9, abs=1e-24)
    assert abs(later[-1]) < 1e-6 * 50e-12
    assert phase_step_response(loop, 50e-12, 1) == pytest.approx([-50e-12])


def test_frequency_step_settles_to_zero():
    loop = measured_tt()
    error = frequency_step_response(loop, 1e6, 3000)
    shift = 1 / loop.fref - 1 / (loop.fref + 1e6)
    assert error[0] == 0.0
    assert error[1] == pytest.approx(shift, rel=1e-9)
    assert error == pytest.approx(reference_recursion(loop, -shift * np.arange(3000)), rel=1e-7, abs=1e-20)
    assert abs(error[-1]) < 1e-6 * error.max()
    slower = 1 / loop.fref - 1 / (loop.fref - 1e6)
    assert frequency_step_response(loop, -1e6, 3000) == pytest.approx(error * slower / shift, rel=1e-9, abs=1e-20)


def test_slowest_mode_at_the_slow_corner():
    tt = slowest_mode(measured_tt())
    slow = slowest_mode(measured_tt(icp=0.68 * 28.1e-6, resistance=1.2 * 16e3, c1=1.2 * 6e-12, c2=1.2 * 250e-15))
    assert len(tt["poles"]) == 3
    assert slow["time_constant_s"] == pytest.approx(121e-9, rel=0.02)
    assert slow["weight"] == pytest.approx(0.16, abs=0.01)
    assert tt["time_constant_s"] < slow["time_constant_s"]


# GARBLED INPUTS

def test_bad_parameters_fail():
    for changes in ({"icp": -1e-6}, {"icp": float("nan")}, {"kvco": float("inf")}, {"c1": 0.0}, {"c2": -1e-15},
                    {"c2": float("nan")}, {"delay": 3.3e-9}, {"delay": PERIOD}, {"delay": -1e-12}, {"delay": float("nan")},
                    {"ratio": 12.5}, {"ratio": 0}):
        with pytest.raises(ModelError):
            measured_tt(**changes)
    with pytest.raises(ModelError):
        sampled_gain(measured_tt(), 200e6)


def test_bad_step_requests_fail():
    loop = measured_tt()
    for call in (lambda: phase_step_response(loop, float("nan"), 10), lambda: phase_step_response(loop, 50e-12, 0),
                 lambda: phase_step_response(loop, 50e-12, 10.0), lambda: frequency_step_response(loop, -loop.fref, 10),
                 lambda: loop_from_core(params.design(), 11)):
        with pytest.raises(ModelError):
            call()


def test_unstable_loop_has_no_slowest_mode():
    with pytest.raises(ModelError):
        slowest_mode(measured_tt(icp=2e-3))


# FILTER FROM ITS NETLIST

LPF = """* filter
.subckt lpf vctrl vss
R1 vctrl zero {10k*rscale}
C1 zero vss {6p*cscale}
C2 vctrl vss {250f*cscale}
CW1 zero vss {cwire}
.ends lpf
"""


def test_filter_values_follow_the_corner(tmp_path):
    path = tmp_path / "lpf.spice"
    path.write_text(LPF)
    resistance, c1, c2 = filter_values(path, 1.2, 0.8)
    assert resistance == pytest.approx(12e3)
    assert c1 == pytest.approx(4.8e-12)
    assert c2 == pytest.approx(200e-15)


def test_filter_values_tell_series_from_shunt_capacitor(tmp_path):
    path = tmp_path / "lpf.spice"
    path.write_text(LPF.replace("C1 zero vss {6p*cscale}", "C1 zero vss {60f*cscale}").replace("C2 vctrl vss {250f*cscale}", "C2 vctrl vss {2.5p*cscale}"))
    assert filter_values(path, 1.0, 1.0)[1:] == (pytest.approx(60e-15), pytest.approx(2.5e-12))


def test_filter_values_garbled_fail(tmp_path):
    path = tmp_path / "lpf.spice"
    for text in (LPF.replace("lpf", "other"), LPF.replace("{6p*cscale}", "{6p*cscal}"), LPF.replace("R1 vctrl zero", "R1 vctrl vss"),
                 LPF.replace("{250f*cscale}", "{__import__}")):
        path.write_text(text)
        with pytest.raises(ModelError):
            filter_values(path, 1.0, 1.0)
    with pytest.raises((ModelError, OSError)):
        filter_values(tmp_path / "absent.spice", 1.0, 1.0)


def test_spice_values():
    assert spice_value("{10k * rscale}", {"rscale": 0.8}) == pytest.approx(8e3)
    assert spice_value("1meg", {}) == pytest.approx(1e6)
    assert spice_value("2.5e-12", {}) == pytest.approx(2.5e-12)
    with pytest.raises(ModelError):
        spice_value("-3p", {})


# NOISE

def test_vco_jitter_without_loop_gain_known_answer():
    loop = Loop(icp=1e-15, kvco=2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12)
    frequency = np.logspace(3, 9, 61)
    noise = np.full_like(frequency, 100e-9)
    expected = np.sqrt((2e9 * 100e-9) ** 2 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 3.75e9)
    assert vco_jitter(loop, frequency, noise, 3.75e9) == pytest.approx(expected, rel=1e-3)
    assert vco_jitter(loop, frequency, 2 * noise, 3.75e9) == pytest.approx(2 * expected, rel=1e-3)


def test_loop_suppresses_low_offsets():
    open_loop = Loop(icp=1e-15, kvco=2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12)
    closed = Loop(icp=28e-6, kvco=2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12)
    frequency = np.logspace(3, 9, 61)
    flicker = 100e-9 * np.sqrt(1e6 / frequency)
    assert vco_jitter(closed, frequency, flicker, 3.75e9) < 0.2 * vco_jitter(open_loop, frequency, flicker, 3.75e9)


def test_vco_jitter_garbled_fails():
    loop = Loop(icp=28e-6, kvco=2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12)
    frequency = np.logspace(3, 9, 61)
    noise = np.full_like(frequency, 100e-9)
    garbled = noise.copy()
    garbled[5] = np.nan
    for args in ((frequency, garbled), (frequency[:30], noise[:30]), (frequency, -noise), (frequency[::-1], noise), (frequency, noise[:-1])):
        with pytest.raises(ModelError):
            vco_jitter(loop, *args, 3.75e9)
