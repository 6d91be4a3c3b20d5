import math

import numpy as np
import pytest

from quadrant import spice, thr
from quadrant.measure import MeasureError
from quadrant.params import FREF
from quadrant.run import BENCHES
from quadrant.seeds import logical_lines, personalize, subcircuits

PERIOD = 1 / 3.75e9
STEP = 0.75e-3


def log_of(shifts, share=0.93, extra=""):
    """A log in the DAC deck's form, with ngspice's own lines between the printed ones."""
    lines = ["Circuit: * crux-quadrant threshold DAC", ""]
    for code, value in enumerate(shifts):
        lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "No. of Data Rows : 1",
                  f"thr_shift {code} {value:.10g}"]
    lines += ["thr_supply_ua = 3.94", f"thr_share = {share:.10g}", extra]
    return "\n".join(lines) + "\n"


def straight(step=STEP, offset=0.0):
    return [offset + step * (code - 32) for code in range(64)]


def from_steps(steps, offset=0.0):
    shifts = np.concatenate(([0.0], np.cumsum(steps)))
    return list(shifts - shifts[32] + offset)


# LOG

def test_transfer_of_a_straight_dac():
    dac = thr.transfer(log_of(straight()))
    assert dac["share"] == pytest.approx(0.93, rel=1e-9)
    assert dac["shift"][0] == pytest.approx(-32 * STEP) and dac["shift"][63] == pytest.approx(31 * STEP)
    figures = thr.figures(dac)
    assert figures["thr_step_mv"] == pytest.approx(0.75, rel=1e-6)
    assert figures["thr_zero_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["thr_dnl_codes"] == pytest.approx(0.0, abs=1e-6)
    assert figures["thr_range_mv"] == pytest.approx(31 * 0.75, rel=1e-6)
    assert figures["thr_load_pct"] == pytest.approx(7.0, rel=1e-6)


def test_a_doubled_step_and_an_offset_are_read():
    figures = thr.figures(thr.transfer(log_of(straight(2 * STEP, offset=0.4e-3), share=0.86)))
    assert figures["thr_step_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["thr_zero_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["thr_range_mv"] == pytest.approx(31 * 1.5, rel=1e-6)
    assert figures["thr_load_pct"] == pytest.approx(14.0, rel=1e-6)


def test_a_falling_or_broken_transfer_fails():
    with pytest.raises(MeasureError, match="swapped"):
        thr.figures(thr.transfer(log_of(straight(-STEP))))
    steps = np.full(63, STEP)
    steps[31] = -0.1 * STEP
    with pytest.raises(MeasureError, match="from code 31 to 32"):
        thr.figures(thr.transfer(log_of(from_steps(steps))))


@pytest.mark.parametrize("changes, worst", [({5: 1.4, 40: 0.7}, 5), ({40: 1.4, 5: 0.7}, 40),
                                            ({5: 0.6, 40: 1.2}, 5), ({40: 0.6, 5: 1.2}, 40)])
def test_worst_step_in_either_order(changes, worst):
    steps = np.full(63, STEP)
    for index, factor in changes.items():
        steps[index] *= factor
    mean = STEP * (63 + sum(factor - 1 for factor in changes.values())) / 63
    figures = thr.figures({"share": 0.93, "shift": from_steps(steps)})
    assert figures["thr_dnl_codes"] == pytest.approx(abs(changes[worst] * STEP - mean) / mean, rel=1e-9)


def test_range_is_the_weaker_side_in_either_order():
    low = np.full(63, STEP)
    low[:32] *= 0.8
    assert thr.figures({"share": 0.9, "shift": from_steps(low)})["thr_range_mv"] == pytest.approx(32 * 0.6, rel=1e-9)
    high = np.full(63, STEP)
    high[32:] *= 0.8
    assert thr.figures({"share": 0.9, "shift": from_steps(high)})["thr_range_mv"] == pytest.approx(31 * 0.6, rel=1e-9)


GOOD = log_of(straight())
GARBLED = {
    "missing code": GOOD.replace("thr_shift 17 ", "thr_shiftx 17 "),
    "garbled value": GOOD.replace(f"thr_shift 56 {straight()[56]:.10g}", "thr_shift 56 0.01795Note:"),
    "not a number": GOOD.replace(f"thr_shift 3 {straight()[3]:.10g}", "thr_shift 3 nan"),
    "extra word": GOOD.replace("thr_shift 9 ", "thr_shift 9 9 "),
    "code twice": GOOD + "thr_shift 12 0.0\n",
    "code out of range": GOOD + "thr_shift 64 0.0\n",
    "no share": GOOD.replace("thr_share = ", "share = "),
    "share twice": GOOD + "thr_share = 0.93\n",
    "garbled share": GOOD.replace("thr_share = 0.93", "thr_share 0.93"),
    "share above one": log_of(straight(), share=1.2),
    "share of zero": log_of(straight(), share=0.0),
    "empty log": "",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_missing_or_garbled_lines_fail(case):
    with pytest.raises(MeasureError):
        thr.transfer(GARBLED[case])


def test_a_short_transfer_fails():
    with pytest.raises(MeasureError):
        thr.figures({"share": 0.9, "shift": straight()[:63]})


# SETTLING

def stepped(tau, rising=True, codes=32, code=0.75e-3, ripple=0.05e-3):
    time = np.arange(0, 80e-9, 2e-12)
    step = 30e-9
    move = codes * code * (1 if rising else -1)
    value = 0.01 + np.where(time > step, move * (1 - np.exp(-(time - step) / tau)), 0.0)
    return time, value + ripple * np.sin(2 * np.pi * time / PERIOD), step


def test_settling_of_a_single_pole_at_every_size():
    for tau in (2e-9, 4e-9):
        for rising in (True, False):
            time, value, step = stepped(tau, rising)
            cycles, code, final, ripple = thr.settling_cycles(time, value, step, time[-1], PERIOD, 32)
            # A step of s codes settles when its residual falls under a quarter code, 1 / (4 s) of it. The mean
            # over a ring period lags the response by half a period.
            for size in (32, 16, 8, 4, 2, 1):
                assert cycles[size] == pytest.approx((tau * math.log(4 * size) + PERIOD / 2) * FREF, rel=0.005)
            assert code == pytest.approx(0.75e-3, rel=1e-3)
            assert final == pytest.approx(0.01 + (24e-3 if rising else -24e-3), rel=1e-3)
            assert ripple == pytest.approx(0.05e-3, rel=0.05)


def test_settling_fails_on_a_short_run_or_a_size_it_does_not_measure():
    time, value, step = stepped(30e-9)
    with pytest.raises(MeasureError):
        thr.settling_cycles(time, value, step, time[-1], PERIOD, 32)
    time, value, step = stepped(2e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        thr.settling_cycles(time, value, step, time[-1] + 1e-9, PERIOD, 32)
    with pytest.raises(MeasureError, match="one of the sizes"):
        thr.settling_cycles(time, value, step, time[-1], PERIOD, 64)


# DECKS

def instances(text, cell):
    return [line.split() for line in logical_lines(text) if line.split()[-1].lower() == cell and line[0] in "xX"]


def test_the_deck_reaches_both_ladders_in_a_seed_copy():
    library = spice.leaf_netlist()
    deck, cells, devices = personalize((BENCHES / "thr_dac.sp").read_text(), library, 1)
    paths = {device.path for device in devices}
    assert len(paths) == 24
    for side in ("code", "ref"):
        assert {f"xthr.np{side}{bit}" for bit in range(6)} | {f"xthr.nn{side}{bit}" for bit in range(6)} <= paths
    assert "seed_cells.spice" in deck and "thr_shift" in deck


def test_the_drawn_run_reads_the_drawn_cells(tmp_path):
    class Recorder:
        folder = tmp_path

        def simulate(self, name, params, deck=None):
            self.call = (name, params, deck)
            return "log"

    run = Recorder()
    assert thr.simulate(run) == "log"
    name, params, deck = run.call
    assert name == "thr_dac" and deck.parent == tmp_path
    text = deck.read_text()
    assert ".include cells.spice" in text and "seed_cells" not in text


def test_every_detector_carries_the_dac_and_benches_hold_it_at_code_32():
    top = spice.ROOT / "spice" / "quadrant.spice"
    ports = subcircuits(top.read_text())["quadrant"].header.split()[2:]
    assert ports[-6:] == [f"thr{bit}" for bit in range(6)]
    checked = 0
    for path in [top, *sorted(BENCHES.glob("*.sp"))]:
        text = path.read_text()
        for words in instances(text, "quadrant"):
            assert len(words) - 2 == len(ports), path.name
            checked += 1
        for detector in instances(text, "qpd"):
            supply, ground = detector[7:9]
            dacs = [words for words in instances(text, "thr_dac") if words[7:9] == detector[5:7]]
            assert len(dacs) == 1, path.name
            assert dacs[0][9:11] == [supply, ground], path.name
            bits = dacs[0][1:7]
            if bits != [f"thr{bit}" for bit in range(6)]:
                assert bits == [ground] * 5 + [supply], path.name
            checked += 1
    assert checked >= 7
