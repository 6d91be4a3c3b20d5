import math

import numpy as np
import pytest

from quadrant import sense, spice
from quadrant.measure import MeasureError
from quadrant.seeds import personalize
from quadrant.sense import balances, difference, line_balance, offset_share, plane_balance, window
from quadrant.trim import moving_mean, settling

VDD = 0.7
PERIOD = 1 / 3.75e9

CELL = """.subckt duty_sense in avg avg_n vdd vss
Rpin1 in m {20k*rscale}
Np inverted in vdd vdd pmos_slvt nfin=20
Rinv1 inverted mn {20k*rscale}
Roff vdd mn {2.9e6*rscale}
Rinv2 mn avg_n {30k*rscale}
.ends
"""


# NETLIST

def test_offset_share_is_the_ratio_of_the_pull_up():
    assert offset_share(".subckt other a b\nRoff a b {1k*rscale}\n.ends\n" + CELL) == pytest.approx(20e3 / 2.92e6, rel=1e-9)
    assert offset_share(CELL.replace("2.9e6", "5800k")) == pytest.approx(20e3 / 5.82e6, rel=1e-9)


def test_offset_share_fails_without_its_resistors():
    with pytest.raises(MeasureError):
        offset_share(CELL.replace("Roff vdd mn {2.9e6*rscale}\n", ""))
    with pytest.raises(MeasureError):
        offset_share(CELL.replace("Roff vdd mn", "Roff vdd avg_n"))
    with pytest.raises(MeasureError):
        offset_share(CELL.replace("duty_sense", "other"))


def test_offset_share_of_the_built_cell():
    built = spice.BUILD / "xschem" / "duty_sense.spice"
    assert built.exists(), "run make netlist"
    assert 0.005 < offset_share(built.read_text()) < 0.01


def test_the_deck_reaches_every_sensing_stage():
    library = spice.leaf_netlist() + (spice.ROOT / "spice" / "ring.spice").read_text()
    deck, cells, devices = personalize((sense.BENCHES / "duty_sense.sp").read_text(), library, 1)
    paths = {device.path for device in devices}
    for output in ("i", "ib", "q", "qb"):
        assert {f"xmux.xsense{output}.np", f"xmux.xsense{output}.nn"} <= paths
    assert "sense_cells.spice" in deck
    for node in sense.INVERTED.values():
        assert f"v({node})" in deck


# BALANCE

def test_line_balance_of_a_known_line():
    points = [(duty, 2 * (duty - 0.498)) for duty in (0.49, 0.505, 0.505)]
    duty, gain = line_balance(points)
    assert duty == pytest.approx(0.498, abs=1e-9) and gain == pytest.approx(2.0, rel=1e-9)


def test_line_balance_refuses_a_swapped_or_short_input():
    with pytest.raises(MeasureError, match="swapped"):
        line_balance([(duty, -2 * (duty - 0.498)) for duty in (0.49, 0.505)])
    with pytest.raises(MeasureError):
        line_balance([(0.5, 0.001), (0.5, 0.002)])
    with pytest.raises(MeasureError):
        line_balance([(0.49, float("nan")), (0.505, 0.01)])
    with pytest.raises(MeasureError):
        line_balance([])


def test_plane_balance_follows_the_reference():
    points = [(q, i, (q - 0.501) - (i - 0.499)) for q, i in ((0.49, 0.49), (0.51, 0.51), (0.49, 0.51))]
    assert plane_balance(points, 0.499)[0] == pytest.approx(0.501, abs=1e-9)
    assert plane_balance(points, 0.502)[0] == pytest.approx(0.504, abs=1e-9)
    with pytest.raises(MeasureError):
        plane_balance([(q, i, -value) for q, i, value in points], 0.499)
    with pytest.raises(MeasureError):
        plane_balance([(q, i, (q - 0.501) + (i - 0.499)) for q, i, _ in points], 0.499)
    # Q and I moved together only: the two slopes cannot be told apart
    with pytest.raises(MeasureError):
        plane_balance([(d, d, 0.0) for d in (0.49, 0.5, 0.51)], 0.5)


def square(time, duty, delay=0.0, edge=20e-12, level=VDD):
    """A clock with linear edges, high for duty of each period, its rising edge crossing half-level at delay."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / edge, 0, 1)
    return level * (rise - fall)


def synthetic(duties, inverted):
    time = np.arange(0, 6e-9, 1e-12)
    waves = {pin: square(time, duties[name], delay=k * PERIOD / 4) for k, (name, pin) in enumerate(sense.PINS.items())}
    waves |= {sense.INVERTED[name]: square(time, inverted[name], delay=duties[name] * PERIOD) for name in sense.INVERTED}
    waves |= {"inp": np.zeros_like(time), "inn": np.zeros_like(time)}
    return time, waves


def test_window_reads_duty_and_means_of_known_clocks():
    duties = {"i": 0.495, "ib": 0.503, "q": 0.51, "qb": 0.49}
    time, waves = synthetic(duties, {"i": 0.5, "ib": 0.52})
    read = window(time, waves, 5.5e-9, VDD)
    for name, duty in duties.items():
        assert read[name]["duty"] == pytest.approx(duty, abs=1e-5)
        assert read[name]["means"][sense.PINS[name]] == pytest.approx(duty, abs=1e-5)
    assert read["i"]["means"][sense.INVERTED["i"]] == pytest.approx(0.5, abs=1e-5)
    # I against its inverse, with a pull-up of 1 % of the supply on the inverse's side
    assert difference(read, "i", 0.0) == pytest.approx(0.495 - 0.5, abs=2e-5)
    assert difference(read, "i", 0.01) == pytest.approx(0.495 - (0.99 * 0.5 + 0.01), abs=2e-5)
    assert difference(read, "ib", 0.0) == pytest.approx(0.503 - 0.52, abs=2e-5)
    # Q against I
    assert difference(read, "q", 0.01) == pytest.approx(0.51 - 0.495, abs=2e-5)


def test_window_fails_on_a_missing_node_or_a_short_run():
    time, waves = synthetic(dict.fromkeys(sense.PINS, 0.5), dict.fromkeys(sense.INVERTED, 0.5))
    with pytest.raises(MeasureError):
        window(time, {name: values for name, values in waves.items() if name != sense.INVERTED["ib"]}, 5.5e-9, VDD)
    with pytest.raises(MeasureError):
        window(time, waves, 2e-9, VDD)


def model_read(codes, share, shape=-0.004, inverse_shape=-0.007, duty_at=None):
    """Reads of a model: each pin's duty is 0.5 + 0.002 a code from code 16 plus its own offset, its mean is its
    duty plus shape, and the inverse's mean is one less the pin's duty plus inverse_shape."""
    duty_at = duty_at or {}
    read = {}
    duties = {name: 0.5 + 0.002 * (codes[name] - 16) + duty_at.get(name, 0.0) for name in sense.PINS}
    for name in sense.PINS:
        means = {sense.PINS[other]: duties[other] + shape for other in sense.PINS}
        means |= {sense.INVERTED[other]: 1 - duties[other] + inverse_shape for other in sense.INVERTED}
        read[name] = {"duty": duties[name], "means": means}
    return read


def test_balances_of_a_model():
    share, shape, inverse = 0.006, -0.004, -0.007
    reads = [model_read(codes, share, shape, inverse) for codes in
             (dict.fromkeys(sense.PINS, 10), dict.fromkeys(sense.PINS, 22), {"i": 22, "ib": 22, "q": 10, "qb": 10})]
    figures = balances(reads, share)
    # D + shape = (1 - share) (1 - D + inverse) + share
    expected = ((1 - share) * (1 + inverse) + share - shape) / (2 - share)
    assert figures["i_balance_pct"] == pytest.approx(100 * expected, abs=1e-9)
    assert figures["ib_error_pct"] == pytest.approx(100 * (expected - 0.5), abs=1e-9)
    # Q and Qb balance where their duty equals I's and Ib's, since all four pins share a shape
    assert figures["q_against_i_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["qb_balance_pct"] == pytest.approx(100 * expected, abs=1e-9)
    assert figures["i_gain"] == pytest.approx(2 - share, rel=1e-9) and figures["q_gain"] == pytest.approx(1.0, rel=1e-9)
    assert figures["i_shape_pct"] == pytest.approx(100 * shape, abs=1e-9)


def test_the_worst_error_keeps_its_sign_in_either_order():
    codes = (dict.fromkeys(sense.PINS, 10), dict.fromkeys(sense.PINS, 22), {"i": 22, "ib": 22, "q": 10, "qb": 10})
    # the inverse's mean sets where I and Ib balance: 0.45 % of the supply is 0.23 % of duty
    for low, high in (("i", "ib"), ("ib", "i")):
        reads = [model_read(code, 0.0, -0.004, -0.004) for code in codes]
        for read in reads:
            for name in read:
                read[name]["means"][sense.INVERTED[low]] -= 0.0045
                read[name]["means"][sense.INVERTED[high]] += 0.001
        figures = balances(reads, 0.0)
        assert figures["error_max_pct"] == pytest.approx(figures[f"{low}_error_pct"])
        assert figures["error_max_pct"] == pytest.approx(-0.225, abs=1e-9)


# SETTLING

def stepped(tau, codes=16, code=2.8e-3, ripple=0.1e-3, drift=0.0):
    time = np.arange(0, 100e-9, 2e-12)
    step = 30e-9
    final = 0.01 + codes * code
    value = 0.01 + drift * time + np.where(time > step, (final - 0.01) * (1 - np.exp(-(time - step) / tau)), 0.0)
    return time, value + ripple * np.sin(2 * np.pi * time / PERIOD), step


def test_settling_of_a_single_pole():
    for tau in (2e-9, 4e-9):
        time, value, step = stepped(tau)
        seconds, code, final, ripple = settling(time, value, step, time[-1], PERIOD, 16)
        # a quarter code of a 16-code step is 1/64 of it
        assert seconds == pytest.approx(tau * math.log(64), rel=0.02)
        assert code == pytest.approx(2.8e-3, rel=1e-3) and final == pytest.approx(0.01 + 16 * 2.8e-3, rel=1e-4)
        assert ripple == pytest.approx(0.1e-3, rel=0.05)


def test_settling_fails_when_the_run_is_too_short_or_moving():
    time, value, step = stepped(30e-9)
    with pytest.raises(MeasureError):
        settling(time, value, step, time[-1], PERIOD, 16)
    time, value, step = stepped(2e-9, drift=1e5)
    with pytest.raises(MeasureError):
        settling(time, value, step, time[-1], PERIOD, 16)
    time, value, step = stepped(2e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        settling(time, value, step, time[-1] + 1e-9, PERIOD, 16)
    with pytest.raises(MeasureError, match="does not cover"):
        settling(time, value, 95e-9, time[-1], PERIOD, 16)
    with pytest.raises(MeasureError, match="does not cover"):
        settling(time, value, step, time[-1], PERIOD, 0)


def test_moving_mean_of_a_sine_is_its_offset():
    time = np.arange(0, 5e-9, 1e-12)
    at, mean = moving_mean(time, 0.3 + 0.1 * np.sin(2 * np.pi * time / PERIOD), PERIOD)
    assert at[0] == pytest.approx(PERIOD, abs=1e-12)
    assert np.max(np.abs(mean - 0.3)) < 1e-4
