import numpy as np
import pytest

from quadrant.model import (Loop, ModelError, continuous_gain, filter_values, margins, sampled_gain, spice_value,
                            vco_jitter)


def second_order(**changes):
    values = dict(icp=30e-6, kvco=2.4e9, resistance=12e3, c1=6e-12, c2=1e-21, ratio=12, delay=0.0)
    return Loop(**(values | changes))


def analytic(loop):
    """Crossover and phase margin of K (R + 1/(s C1)) / s with K = Icp Kvco / N."""
    k = loop.icp * loop.kvco / loop.ratio
    omega = np.sqrt((k * loop.resistance) ** 2 / 2 * (1 + np.sqrt(1 + 4 / (k * loop.resistance ** 2 * loop.c1) ** 2)))
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * loop.resistance * loop.c1))


def test_continuous_second_order_known_answer():
    loop = second_order()
    crossover, margin = analytic(loop)
    found = margins(loop, sampled=False)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.05)


def test_doubling_the_pump_current_moves_the_crossover():
    single, double = margins(second_order(), sampled=False), margins(second_order(icp=60e-6), sampled=False)
    assert double["crossover_hz"] / single["crossover_hz"] == pytest.approx(analytic(second_order(icp=60e-6))[0] / analytic(second_order())[0], rel=1e-3)
    assert double["crossover_hz"] > 1.8 * single["crossover_hz"]


def test_sampled_loop_approaches_continuous_at_a_fast_reference():
    loop = second_order(fref=100e9)
    assert margins(loop)["phase_margin_deg"] == pytest.approx(margins(loop, sampled=False)["phase_margin_deg"], abs=0.3)


def test_sampling_and_delay_cost_phase():
    loop = Loop(icp=32e-6, kvco=3.0e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12)
    continuous = margins(loop, sampled=False)["phase_margin_deg"]
    sampled = margins(loop)["phase_margin_deg"]
    delayed = Loop(**(loop.__dict__ | {"delay": 150e-12}))
    assert sampled < continuous
    assert margins(delayed)["phase_margin_deg"] < sampled
    # in the continuous loop 150 ps at the crossover costs exactly 360 f delay degrees
    crossover = margins(loop, sampled=False)["crossover_hz"]
    assert continuous - margins(delayed, sampled=False)["phase_margin_deg"] == pytest.approx(360 * crossover * 150e-12, abs=0.01)


def test_sampled_gain_is_periodic_in_the_reference():
    loop = Loop(icp=32e-6, kvco=3.0e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12)
    low = sampled_gain(loop, 10e6)
    assert abs(low[0]) > abs(sampled_gain(loop, 100e6)[0])
    assert np.abs(continuous_gain(loop, 10e6)) == pytest.approx(abs(low[0]), rel=0.05)


def test_bad_parameters_fail():
    with pytest.raises(ModelError):
        Loop(icp=-1e-6, kvco=3e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12)
    with pytest.raises(ModelError):
        Loop(icp=float("nan"), kvco=3e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12)
    with pytest.raises(ModelError):
        sampled_gain(Loop(icp=32e-6, kvco=3e9, resistance=10e3, c1=6e-12, c2=250e-15, ratio=12), 200e6)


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


def test_spice_values():
    assert spice_value("{10k * rscale}", {"rscale": 0.8}) == pytest.approx(8e3)
    assert spice_value("1meg", {}) == pytest.approx(1e6)
    assert spice_value("2.5e-12", {}) == pytest.approx(2.5e-12)
    with pytest.raises(ModelError):
        spice_value("-3p", {})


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
