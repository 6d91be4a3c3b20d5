from pathlib import Path

import numpy as np
import pytest

from quadrant.measure import (MeasureError, average_power, duty, edge_error, edges, edges_per_cycle,
                              frequency, iq_error_deg, lock_error, period, read_wrdata,
                              reference_spur_dbc, settling_time)

CASES = Path(__file__).parent / "cases"
VDD, THR, STEP, TR = 0.7, 0.35, 1e-12, 20e-12


def clock(freq, duty_frac, delay=0.0, cycles=40, skip=(), t=None):
    """Trapezoid clock: 50 % crossings at delay + c*T (rise), + duty*T (fall),
    on a 1 ps grid over `cycles` periods unless a time vector `t` is given."""
    T = 1 / freq
    ct, cv = [], []
    for c in range(-1, cycles + 1):
        if c in skip:
            continue
        r = delay + c * T
        f = r + duty_frac * T
        ct += [r - TR / 2, r + TR / 2, f - TR / 2, f + TR / 2]
        cv += [0.0, VDD, VDD, 0.0]
    t = np.arange(0, cycles * T, STEP) if t is None else t
    return t, np.interp(t, ct, cv)


def quad(rise_err_deg, fall_err_deg, duty_i=0.5, freq=3.75e9, **kw):
    """I and Q clocks: Q rises (90 + rise_err) deg after I rises and falls
    (90 + fall_err) deg after I falls."""
    T = 1 / freq
    t, i = clock(freq, duty_i, **kw)
    duty_q = duty_i + (fall_err_deg - rise_err_deg) / 360
    _, q = clock(freq, duty_q, delay=(90 + rise_err_deg) / 360 * T, **kw)
    return t, i, q


# --- edges, period, frequency, duty -------------------------------------

@pytest.mark.parametrize("freq", [3.75e9, 3.125e9])
def test_frequency_and_duty(freq):
    t, v = clock(freq, 0.473, delay=30e-12)
    rise = edges(t, v, THR, "rise")
    assert frequency(rise) == pytest.approx(freq, rel=1e-6)
    assert period(rise) == pytest.approx(1 / freq, rel=1e-6)
    d = duty(t, v, THR)
    assert d.percent == pytest.approx(47.3, abs=0.01)
    assert len(d.per_cycle) == 39 and np.allclose(d.per_cycle, 47.3, atol=0.01)


def test_rise_and_fall_give_their_own_edges():
    T = 1 / 3.75e9
    t, v = clock(3.75e9, 0.473, delay=30e-12, cycles=10)
    rise, fall = edges(t, v, THR, "rise"), edges(t, v, THR, "fall")
    assert np.allclose(rise, 30e-12 + np.arange(10) * T, rtol=0, atol=1e-16)
    assert np.allclose(fall, 30e-12 + (np.arange(10) + 0.473) * T, rtol=0, atol=1e-16)
    # an inverted clock swaps them: its duty is the complement
    assert duty(t, VDD - v, THR).percent == pytest.approx(52.7, abs=0.01)


def test_hysteresis_removes_double_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 0.37, 0.33, 0.37, 0.7])            # dips back under threshold
    assert np.allclose(edges(t, v, THR, "rise"), [0.35 / 0.37 * 1e-9, 2.5e-9])
    assert np.allclose(edges(t, v, THR, "fall"), [1.5e-9])
    assert np.allclose(edges(t, v, THR, "rise", hysteresis=0.1), [2.5e-9])
    with pytest.raises(MeasureError):
        edges(t, v, THR, "fall", hysteresis=0.1)


def test_hysteresis_on_noisy_sine():
    f, n = 3.125e9, 30
    t = np.arange(0, n / f, 0.5e-12)
    v = THR + THR * np.sin(2 * np.pi * f * t) + np.random.default_rng(1).normal(0, 0.005, t.size)
    assert edges(t, v, THR, "rise").size > n               # noise doubles edges
    rise = edges(t, v, THR, "rise", hysteresis=0.05)
    assert rise.size == n - 1                              # the one at t=0 has no low side
    assert frequency(rise) == pytest.approx(f, rel=1e-3)


# --- I/Q ----------------------------------------------------------------

@pytest.mark.parametrize("skew", [1.5, -2.5])
def test_iq_skew(skew):
    r = iq_error_deg(*quad(skew, skew), THR)
    assert r.rising_deg == pytest.approx(skew, abs=1e-6)
    assert r.falling_deg == pytest.approx(skew, abs=1e-6)
    assert r.worst_deg == pytest.approx(skew, abs=1e-6)


def test_iq_unequal_duty_gives_opposite_errors():
    # I 50.5 %, Q 49.5 %: the 1 % duty difference is 3.6 deg between the edges
    T = 1 / 3.75e9
    t, i = clock(3.75e9, 0.505)
    _, q = clock(3.75e9, 0.495, delay=(90 + 2.3) / 360 * T)
    r = iq_error_deg(t, i, q, THR)
    assert r.rising_deg == pytest.approx(2.3, abs=1e-6)
    assert r.falling_deg == pytest.approx(2.3 - 3.6, abs=1e-6)
    assert r.worst_deg == pytest.approx(2.3, abs=1e-6)


@pytest.mark.parametrize("rise_err, fall_err, worst", [
    (1.0, -1.7, -1.7), (-1.7, 1.0, -1.7), (1.7, -1.0, 1.7), (-1.0, 1.7, 1.7)])
def test_iq_worst_keeps_sign(rise_err, fall_err, worst):
    r = iq_error_deg(*quad(rise_err, fall_err), THR)
    assert (r.rising_deg, r.falling_deg) == pytest.approx((rise_err, fall_err), abs=1e-6)
    assert r.worst_deg == pytest.approx(worst, abs=1e-6)


def test_iq_swapped_reads_180():
    t, i, q = quad(0.0, 0.0)
    assert iq_error_deg(t, q, i, THR).worst_deg == pytest.approx(180.0, abs=1e-6)


def test_iq_bad_pairing_fails():
    t, i, q = quad(0.0, 0.0)
    with pytest.raises(MeasureError):
        iq_error_deg(t, i, np.zeros_like(q), THR)          # Q has no edges
    _, q2 = clock(3.75e9 * 1.02, 0.5, t=t)                    # 2 % off in frequency
    with pytest.raises(MeasureError, match="1 %"):
        iq_error_deg(t, i, q2, THR)
    t, i = clock(3.75e9, 0.5, cycles=300)                  # one Q pulse missing:
    _, q = clock(3.75e9, 0.5, delay=0.25 / 3.75e9, cycles=300, skip=(150,))  # periods 0.3 % apart
    with pytest.raises(MeasureError, match="ambiguous"):
        iq_error_deg(t, i, q, THR)


# --- PLL edge error -----------------------------------------------------

T_REF = 1 / 312.5e6
REF = 1e-9 + np.arange(40) * T_REF


@pytest.mark.parametrize("offset", [12e-12, -7e-12])
def test_edge_error_offset(offset):
    assert np.allclose(edge_error(REF, REF + offset, T_REF), offset, rtol=0, atol=1e-18)


def test_lock_error():
    off = np.zeros(REF.size)
    off[-3], off[-9] = 12e-12, -7e-12
    assert lock_error(REF, REF + off, T_REF) == pytest.approx(12e-12, abs=1e-18)
    off[-9] = -15e-12
    assert lock_error(REF, REF + off, T_REF) == pytest.approx(15e-12, abs=1e-18)
    off[-20] = 1e-9                                        # outside the last 16: ignored
    assert lock_error(REF, REF + off, T_REF) == pytest.approx(15e-12, abs=1e-18)


def test_lock_error_failures():
    fb = REF + 5e-12
    late_start = fb[5:]                                    # divider starts late: fine
    assert np.isnan(edge_error(REF, late_start, T_REF)[:5]).all()
    assert lock_error(REF, late_start, T_REF) == pytest.approx(5e-12, abs=1e-18)
    with pytest.raises(MeasureError, match="slip"):
        lock_error(REF, np.delete(fb, -4), T_REF)          # a missing feedback edge
    with pytest.raises(MeasureError, match="slip"):
        lock_error(REF, np.sort(np.append(fb, fb[-4] + T_REF / 2)), T_REF)  # an extra one
    with pytest.raises(MeasureError):
        lock_error(REF[:10], fb, T_REF)                    # fewer than 16 reference edges


# --- clock edges a reference cycle ----------------------------------------

@pytest.mark.parametrize("ratio, phase", [(10, 0.0), (10, 0.37), (12, 0.999), (5, 0.5)])
def test_edges_per_cycle_counts_the_ratio(ratio, phase):
    clock_edges = REF[0] - T_REF + (np.arange(42 * ratio) + phase) * T_REF / ratio
    assert list(edges_per_cycle(REF[-17:], clock_edges)) == [ratio] * 16


def test_edges_per_cycle_on_a_reference_edge_with_jitter():
    rng = np.random.default_rng(5)
    clock_edges = REF[0] - T_REF + np.arange(420) * T_REF / 10 + rng.normal(0, 0.5e-12, 420)
    assert list(edges_per_cycle(REF[-17:], clock_edges)) == [10] * 16


def test_edges_per_cycle_finds_a_missing_or_an_extra_edge():
    clock_edges = REF[0] - T_REF + (np.arange(420) + 0.3) * T_REF / 10
    missing = np.delete(clock_edges, 10 * 30 + 4)
    counts = edges_per_cycle(REF[-17:], missing)
    assert sorted(counts) == [9] + [10] * 15 and counts[30 - 24] == 9
    extra = np.sort(np.append(clock_edges, clock_edges[10 * 33 + 2] + T_REF / 20))
    counts = edges_per_cycle(REF[-17:], extra)
    assert sorted(counts) == [10] * 15 + [11] and counts[33 - 24] == 11


@pytest.mark.parametrize("garble", ["short", "nan", "unsorted"])
def test_edges_per_cycle_garbled_fails(garble):
    clock_edges = REF[0] + np.arange(400) * T_REF / 10
    ref = REF[-17:]
    if garble == "short":
        ref = ref[:1]
    elif garble == "nan":
        clock_edges[50] = np.nan
    else:
        clock_edges[[50, 51]] = clock_edges[[51, 50]]
    with pytest.raises(MeasureError):
        edges_per_cycle(ref, clock_edges)


# --- power --------------------------------------------------------------

def test_power_constant_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    drawn = np.full(t.size, -1e-3)                         # i(vdd) < 0: source delivers
    assert average_power(t, drawn, 0.7, 1.2345e-9, 8.7e-9) == pytest.approx(0.7e-3, rel=1e-12)
    assert average_power(t, -drawn, 0.7, 0, 10e-9) == pytest.approx(-0.7e-3, rel=1e-12)


def test_power_pulsed():
    T, w, edge = 320e-12, 64e-12, 10e-12                   # -4 mA pulses, 20 % of the time
    ct, ci = [], []
    for c in range(20):
        s = c * T + 50e-12
        ct += [s - edge / 2, s + edge / 2, s + w - edge / 2, s + w + edge / 2]
        ci += [-1e-3, -5e-3, -5e-3, -1e-3]
    t = np.linspace(0, 20 * T, 6401)                       # 1 ps grid, on the corners
    i = np.interp(t, ct, ci)
    assert average_power(t, i, 0.7, 2 * T, 12 * T) == pytest.approx(0.7 * 1.8e-3, rel=1e-9)


def test_power_bad_window():
    t = np.linspace(0, 10e-9, 101)
    i = np.full(t.size, -1e-3)
    for start, stop in [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)]:
        with pytest.raises(MeasureError):
            average_power(t, i, 0.7, start, stop)


# --- settling -----------------------------------------------------------

def test_settling_time():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    v = np.array([0.0, 1.2, 0.95, 1.0])                    # in band at 0.75, out, back at 1.4
    assert settling_time(t, v, 1.0, 0.1) == pytest.approx(1.4e-9, rel=1e-12)
    tau = 100e-12
    t = np.arange(0, 2e-9, 0.1e-12)
    v = 1 - np.exp(-t / tau)
    assert settling_time(t, v, 1.0, 1e-3) == pytest.approx(tau * np.log(1e3), rel=1e-4)
    assert settling_time(t, v, 1.0, 2.0) == 0.0            # always within
    with pytest.raises(MeasureError):
        settling_time(t, v, 1.5, 0.1)


# --- reference spur ----------------------------------------------------

FREF, KVCO = 312.5e6, 2.2e9


def ripple(amplitude, cycles=20, drift=0.0, harmonic=0.0):
    """vctrl with a tone at fref, a slow drift and a second harmonic, on an uneven time grid."""
    t = np.sort(np.random.default_rng(1).uniform(0, cycles / FREF, 40 * cycles * 20))
    phase = 2 * np.pi * FREF * t
    return t, 0.35 + drift * t * FREF + amplitude * np.cos(phase + 0.7) + harmonic * np.sin(2 * phase)


def test_spur_known_tone():
    t, v = ripple(1e-3, drift=2e-4, harmonic=3e-3)
    expected = 20 * np.log10(KVCO * 1e-3 / (2 * FREF))     # -49.1 dBc
    assert reference_spur_dbc(t, v, 2 / FREF, 16, FREF, KVCO) == pytest.approx(expected, abs=0.05)


def test_spur_doubles_by_6db():
    low = reference_spur_dbc(*ripple(0.5e-3), 1 / FREF, 16, FREF, KVCO)
    high = reference_spur_dbc(*ripple(1e-3), 1 / FREF, 16, FREF, KVCO)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_spur_pulse_train():
    """Narrow pulses of area q each period: the fundamental is 2 q fref."""
    t = np.arange(0, 20 / FREF, 0.5e-12)
    pulse = 1e-3 * ((t * FREF) % 1 < 40e-12 * FREF)
    expected = 20 * np.log10(KVCO * 2 * 1e-3 * 40e-12 * FREF * np.sinc(40e-12 * FREF) / (2 * FREF))
    assert reference_spur_dbc(t, 0.35 + pulse, 2 / FREF, 16, FREF, KVCO) == pytest.approx(expected, abs=0.1)


def test_spur_garbled_fails():
    t, v = ripple(1e-3)
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        reference_spur_dbc(t, bad, 1 / FREF, 16, FREF, KVCO)
    with pytest.raises(MeasureError):
        reference_spur_dbc(t[::-1], v, 1 / FREF, 16, FREF, KVCO)
    with pytest.raises(MeasureError):
        reference_spur_dbc(t, v, 10 / FREF, 16, FREF, KVCO)     # past the end
    with pytest.raises(MeasureError):
        reference_spur_dbc(t, v, 1 / FREF, 15.5, FREF, KVCO)
    with pytest.raises(MeasureError):
        reference_spur_dbc(t, v, 1 / FREF, 16, FREF, 0.0)
    with pytest.raises(MeasureError):
        reference_spur_dbc(t, np.full(t.size, 0.35), 1 / FREF, 16, FREF, KVCO)
    with pytest.raises(MeasureError):
        reference_spur_dbc(t[::400], v[::400], 1 / FREF, 16, FREF, KVCO)   # too sparse


# --- wrdata -------------------------------------------------------------

def test_read_wrdata_fixture():
    """Six rows of real ngspice output (`set wr_vecnames`, `wrdata f v(a) v(b)`)."""
    t, d = read_wrdata(CASES / "wrdata_two_vectors.txt", ["a", "b"])
    assert t.size == 6 and t[1] == 5e-15 and t[-1] == 8e-14
    assert d["a"][-1] == 2.8e-3 and d["b"][-1] == 1.12548546e-05


@pytest.mark.parametrize("header", [True, False])
def test_read_wrdata_round_trip(tmp_path, header):
    t = np.linspace(0, 1e-9, 50)
    i, q = np.sin(t * 1e10), -np.cos(t * 1e10) * 1e-3
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([t, i, t, q]), fmt="% .15e",
               header=" time v(i) time i(vdd)" if header else "", comments="")
    if not header:
        path.write_text(path.read_text().lstrip("\n"))
    tr, d = read_wrdata(path, ["i", "q"])
    assert list(d) == ["i", "q"]
    assert np.allclose(tr, t, rtol=1e-14, atol=0)
    assert np.allclose(d["i"], i, rtol=1e-14, atol=0) and np.allclose(d["q"], q, rtol=1e-14, atol=0)


GOOD = "0 0 0 1\n1e-12 0.1 1e-12 2\n2e-12 0.2 2e-12 3\n"


@pytest.mark.parametrize("text", [
    "",                                                    # empty file
    "\n  \n",                                              # blank
    " time v(a) time v(b)\n",                              # header only
    GOOD + "ngspice says: timestep too small\n",           # a line of text
    GOOD + "3e-12 0.3 3e-12\n",                            # ragged row
    GOOD.replace("0.1", "nan"),                            # NaN
    GOOD.replace("2e-12 0.2 2e-12", "0.5e-12 0.2 0.5e-12"),  # time goes back
    GOOD.replace("1e-12 0.1 1e-12", "0 0.1 0"),            # repeated time
    GOOD.replace("1e-12 2", "1.5e-12 2"),                  # time columns differ
    " time v(a) v(b)\n" + GOOD,                            # header does not fit
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_and_wrong_count(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "nope.txt", ["a"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["a", "b", "c"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["a"])


# --- garbled waveforms --------------------------------------------------

def test_garbled_waveforms_fail():
    t, v = clock(3.75e9, 0.5, cycles=5)
    bad_nan = v.copy()
    bad_nan[100] = np.nan
    t_back = t.copy()
    t_back[50] = t_back[49]
    for args in [(t, np.full(t.size, 0.2)), (t, bad_nan), (t, v[:-1]), (t_back, v)]:
        with pytest.raises(MeasureError):
            edges(*args, THR, "rise")
    with pytest.raises(MeasureError):
        edges(t, v, THR, "up")
    with pytest.raises(MeasureError):
        period([1e-9])
    with pytest.raises(MeasureError):
        duty(*clock(3.75e9, 0.5, cycles=2), THR)           # fewer than 2 whole periods
    assert isinstance(MeasureError("x"), ValueError)


# --- integrated jitter from edge times ------------------------------------

from quadrant.measure import integrated_jitter, time_interval_error

JITTER_RATE = 3.75e9


def jittered_edges(count=8192, sine=(0.0, 40e6), white=0.0, seed=1, drift=0.0):
    """Edges of a 3.75 GHz clock with a sinusoidal jitter (amplitude s, frequency Hz), seeded white jitter
    (rms s) and a frequency offset (relative)."""
    n = np.arange(count)
    ideal = n / JITTER_RATE * (1 + drift)
    amplitude, tone = sine
    noise = np.random.default_rng(seed).standard_normal(count) * white
    return ideal + amplitude * np.sin(2 * np.pi * tone * ideal) + noise


def test_sinusoidal_jitter_in_band_is_its_rms():
    edges = jittered_edges(sine=(2e-12, 40e6), drift=1e-4)
    assert integrated_jitter(edges, 10e6, 100e6) == pytest.approx(2e-12 / np.sqrt(2), rel=0.01)
    # a tone outside the band is left out
    assert integrated_jitter(edges, 60e6, 400e6) < 0.02e-12


def test_white_jitter_takes_its_share_of_the_band():
    edges = jittered_edges(white=1e-12, seed=7)
    share = np.sqrt(2 * (500e6 - 20e6) / JITTER_RATE)
    assert integrated_jitter(edges, 20e6, 500e6) == pytest.approx(1e-12 * share, rel=0.08)
    # the two kinds add as powers
    both = jittered_edges(sine=(2e-12, 100e6), white=1e-12, seed=7)
    expected = np.hypot(2e-12 / np.sqrt(2), 1e-12 * share)
    assert integrated_jitter(both, 20e6, 500e6) == pytest.approx(expected, rel=0.05)


def test_time_interval_error_removes_a_frequency_offset():
    error, spacing = time_interval_error(jittered_edges(count=64, drift=3e-3))
    assert np.max(np.abs(error)) < 1e-18
    assert spacing == pytest.approx(1.003 / JITTER_RATE, rel=1e-9)


@pytest.mark.parametrize("garble", ["missing", "extra", "nan", "order", "short"])
def test_garbled_edges_fail(garble):
    edges = jittered_edges(count=4096, white=0.2e-12)
    if garble == "missing":
        edges = np.delete(edges, 1000)
    elif garble == "extra":
        edges = np.sort(np.append(edges, edges[1000] + 0.5 / JITTER_RATE))
    elif garble == "nan":
        edges[17] = np.nan
    elif garble == "order":
        edges[[100, 101]] = edges[[101, 100]]
    else:
        edges = edges[:10]
    with pytest.raises(MeasureError):
        integrated_jitter(edges, 10e6, 100e6)


@pytest.mark.parametrize("band", [(1e6, 100e6), (10e6, 2.5e9), (100e6, 10e6), (-1.0, 100e6)])
def test_a_band_the_record_cannot_resolve_fails(band):
    with pytest.raises(MeasureError):
        integrated_jitter(jittered_edges(count=4096, white=0.2e-12), *band)
