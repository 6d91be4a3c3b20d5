import math

import numpy as np
import pytest

from quadrant import mismatch, spice
from quadrant.measure import MeasureError
from quadrant.mismatch import (MismatchError, applied_code, calibrate, detector_mean, duty_calibrate, edge_errors,
                               farthest, lock_codes, phase_curve, phase_search, phase_then_duty, sense_share,
                               straddled_carries, tracking_round, trip_code, window, with_carries, worst_error)
from quadrant.run import Run


# INTEGRATOR

def test_trip_code_is_the_last_code_that_reads_q_early():
    for trip in (0.5, 37.2, 127.9, 128.0, 200.5, 254.5):
        code, out = trip_code(lambda trial: trial > trip)
        assert code == math.floor(trip) and not out


def test_trip_code_out_of_range_at_either_end():
    assert trip_code(lambda trial: True) == (0, True)
    assert trip_code(lambda trial: False) == (255, True)
    # one code inside each end is still in range
    assert trip_code(lambda trial: trial > 254) == (254, False)
    assert trip_code(lambda trial: trial > 0) == (0, False)


def test_applied_code_rounds_the_mean_up():
    assert applied_code(100, 110) == 105
    assert applied_code(100, 111) == 106
    assert applied_code(111, 100) == 106


def test_calibrate_cancels_the_comparator_offset():
    # detector reads 2 mV at code 128 and 1 mV more a code; the comparator trips 5 mV off in each order
    result = calibrate(2e-3, 1e-3, [5e-3, -5e-3])
    assert result["trip0"] == 131 and result["trip1"] == 121
    assert result["code"] == 126 and not result["out_of_range"]
    swapped = calibrate(2e-3, 1e-3, [-5e-3, 5e-3])
    assert swapped["code"] == 126 and (swapped["trip0"], swapped["trip1"]) == (121, 131)


def test_calibrate_flags_a_skew_out_of_reach():
    assert calibrate(0.2, 1e-3, [5e-3, -5e-3])["out_of_range"]
    assert calibrate(-0.2, 1e-3, [5e-3, -5e-3])["out_of_range"]
    # out of reach in one order only is still a failure
    assert calibrate(-0.126, 1e-3, [5e-3, -5e-3])["out_of_range"]


# A detector 1 mV a code from 0 V at code 128, read at codes 126 to 129, whose carry from 127 to 128 steps back
# by 0.5 mV
BACKWARD = {126: -0.5e-3, 127: 0.5e-3, 128: 0.0, 129: 1e-3}


def test_straddled_carries_in_either_order():
    assert straddled_carries({"trip0": 120, "trip1": 135}) == [127, 128]
    assert straddled_carries({"trip0": 135, "trip1": 120}) == [127, 128]
    assert straddled_carries({"trip0": 110, "trip1": 146}) == [111, 112, 127, 128, 143, 144]
    # a trip code at either side of a carry counts, since its decisions are made on both codes
    assert straddled_carries({"trip0": 127, "trip1": 127}) == [127, 128]
    assert straddled_carries({"trip0": 128, "trip1": 130}) == []
    assert straddled_carries({"trip0": 100, "trip1": 110}) == []
    assert straddled_carries({"trip0": 240, "trip1": 255}) == []


def test_with_carries_adds_each_code_once():
    assert with_carries([128, 127], {"trip0": 120, "trip1": 135}) == [128, 127]
    assert with_carries([129], {"trip0": 120, "trip1": 135}) == [129, 127, 128]


def test_phase_curve_reads_interpolates_and_extends():
    curve = phase_curve(BACKWARD, 1e-3)
    assert curve(127) == pytest.approx(0.5e-3) and curve(128) == pytest.approx(0.0)
    assert curve(130) == pytest.approx(2e-3) and curve(120) == pytest.approx(-6.5e-3)
    assert phase_curve({120: 0.0, 130: 5e-3}, 1e-3)(124) == pytest.approx(2e-3)


def test_phase_curve_without_a_reading_fails():
    with pytest.raises(MeasureError):
        phase_curve({}, 1e-3)
    with pytest.raises(MeasureError):
        phase_curve({128: float("nan")}, 1e-3)
    with pytest.raises(MeasureError):
        phase_curve(BACKWARD, float("nan"))


def test_phase_search_follows_a_backward_carry():
    # the line through code 128 balances both orders at 128; on the read curve code 127 reads Q late
    assert calibrate(0.0, 1e-3, [0.2e-3, -0.2e-3])["code"] == 128
    for trips in ([0.2e-3, -0.2e-3], [-0.2e-3, 0.2e-3]):
        result = phase_search(phase_curve(BACKWARD, 1e-3), trips)
        assert sorted((result["trip0"], result["trip1"])) == [126, 128]
        assert result["code"] == 127 and not result["out_of_range"]
    with pytest.raises(MeasureError):
        phase_search(phase_curve(BACKWARD, 1e-3), [0.2e-3])


def test_phase_then_duty_takes_a_curve():
    levels, slopes = duty_inputs()
    first = {"detector_step": 1e-3, "means": levels, "mean_steps": slopes, "phase_pulls": dict.fromkeys(levels, 0.0),
             "sensed": {"i": 0.35, "ib": 0.35}, "sensed_steps": {"i": 0.0, "ib": 0.0},
             "sensed_pulls": {"i": 0.0, "ib": 0.0}}
    assert phase_then_duty(first, [0.2e-3, -0.2e-3], phase_curve(BACKWARD, 1e-3), PLAIN)[0]["code"] == 127
    assert phase_then_duty(first, [0.2e-3, -0.2e-3], 0.0, PLAIN)[0]["code"] == 128


def test_trip_code_of_five_bits():
    for trip in (0.5, 15.5, 16.0, 30.5):
        assert trip_code(lambda trial: trial > trip, 5) == (math.floor(trip), False)
    assert trip_code(lambda trial: False, 5) == (31, True)
    assert trip_code(lambda trial: True, 5) == (0, True)


def duty_inputs(**offsets):
    """Pin means (V) at code 16 that are offsets (codes) from mid-supply, 1 mV a code."""
    levels = {name: 0.35 + 1e-3 * offsets.get(name, 0) for name in ("i", "ib", "q", "qb")}
    return levels, dict.fromkeys(levels, 1e-3)


# a sensed reference that stays at mid-supply whatever the code
MIDDLE = {"i": (0.35, 0.0), "ib": (0.35, 0.0)}
PLAIN = {"share": 1.0, "shift": [0.0] * 64}


def test_duty_search_centres_i_and_ib_and_matches_q_to_i():
    # I 3 codes long, Ib 2 short, Q 5 short of mid-supply, Qb level with it; the comparator trips 4.5 mV off
    levels, slopes = duty_inputs(i=3, ib=-2, q=-5)
    result = duty_calibrate(levels, slopes, [4.5e-3, -4.5e-3], MIDDLE)
    assert result["i"]["code"] == 13 and result["ib"]["code"] == 18
    # Q is compared with I at code 13, which sits at mid-supply, so Q takes 5 codes more than 16
    assert result["q"]["code"] == 21 and result["qb"]["code"] == 16
    assert (result["i"]["trip0"], result["i"]["trip1"]) == (17, 8)
    assert not any(result[name]["out_of_range"] for name in result)
    # the other order of the comparator's offset gives the same codes
    swapped = duty_calibrate(levels, slopes, [-4.5e-3, 4.5e-3], MIDDLE)
    assert {name: swapped[name]["code"] for name in swapped} == {name: result[name]["code"] for name in result}


def test_duty_search_follows_the_reference_output():
    # Q is level with mid-supply, but I is 4 codes long and trimmed down, so Q is compared with the trimmed I
    levels, slopes = duty_inputs(i=4)
    result = duty_calibrate(levels, slopes, [0.5e-3, -0.5e-3], MIDDLE)
    assert result["i"]["code"] == 12 and result["q"]["code"] == 16
    assert result["q"]["input"] == pytest.approx(0.35)


def test_duty_search_flags_each_output_out_of_reach():
    levels, slopes = duty_inputs(q=-20)
    result = duty_calibrate(levels, slopes, [4e-3, -4e-3], MIDDLE)
    assert result["q"]["out_of_range"] and not result["i"]["out_of_range"] and not result["qb"]["out_of_range"]
    # out of reach in one order only is still a failure
    levels, slopes = duty_inputs(ib=13)
    assert duty_calibrate(levels, slopes, [4e-3, -4e-3], MIDDLE)["ib"]["out_of_range"]


def test_duty_search_with_a_missing_input_fails():
    levels, slopes = duty_inputs()
    with pytest.raises(MeasureError):
        duty_calibrate({**levels, "q": float("nan")}, slopes, [0.0, 0.0], MIDDLE)
    with pytest.raises(MeasureError):
        duty_calibrate({name: levels[name] for name in ("i", "ib", "q")}, slopes, [0.0, 0.0], MIDDLE)
    with pytest.raises(MeasureError):
        duty_calibrate(levels, slopes, [0.0], MIDDLE)


def test_phase_search_comes_first_and_the_duty_follows_its_code():
    # the detector balances 20 codes above 128; the phase loads lengthen Q by 0.1 duty code a phase code and
    # shorten I by as much, so at code 148 Q is 2 codes long and I 2 codes short
    levels, slopes = duty_inputs()
    first = {"detector_step": 1e-3, "means": levels, "mean_steps": slopes,
             "phase_pulls": {"i": -1e-4, "ib": 0.0, "q": 1e-4, "qb": 0.0},
             "sensed": {"i": 0.35, "ib": 0.35}, "sensed_steps": {"i": 0.0, "ib": 0.0},
             "sensed_pulls": {"i": 0.0, "ib": 0.0}}
    phase, duty = phase_then_duty(first, [0.5e-3, -0.5e-3], -20e-3, PLAIN)
    assert phase["code"] == 148 and not phase["out_of_range"]
    assert duty["i"]["code"] == 18 and duty["ib"]["code"] == 16
    # Q is compared with I at code 18, where I is level with mid-supply again
    assert duty["q"]["code"] == 14 and duty["qb"]["code"] == 16
    # a detector balance below 128 pulls the other way
    phase, duty = phase_then_duty(first, [0.5e-3, -0.5e-3], 20e-3, PLAIN)
    assert phase["code"] == 108
    assert duty["i"]["code"] == 14 and duty["q"]["code"] == 18


def test_phase_search_reads_the_detector_through_the_dac():
    # a DAC load that takes 10 % of the detector and shifts 2 mV at its zero moves the balance from 20 codes
    # above 128 to (20 - 2 / 0.9) codes
    levels, slopes = duty_inputs()
    first = {"detector_step": 1e-3, "means": levels, "mean_steps": slopes, "phase_pulls": dict.fromkeys(levels, 0.0),
             "sensed": {"i": 0.35, "ib": 0.35}, "sensed_steps": {"i": 0.0, "ib": 0.0},
             "sensed_pulls": {"i": 0.0, "ib": 0.0}}
    loaded = {"share": 0.9, "shift": [2e-3 if code == 32 else 0.0 for code in range(64)]}
    phase, _ = phase_then_duty(first, [0.5e-3, -0.5e-3], -20e-3, loaded)
    assert phase["code"] == 146
    phase, _ = phase_then_duty(first, [0.5e-3, -0.5e-3], -20e-3, PLAIN)
    assert phase["code"] == 148


def test_duty_search_runs_after_a_phase_search_out_of_range():
    levels, slopes = duty_inputs(i=3)
    first = {"detector_step": 1e-3, "means": levels, "mean_steps": slopes, "phase_pulls": dict.fromkeys(levels, 0.0),
             "sensed": {"i": 0.35, "ib": 0.35}, "sensed_steps": {"i": 0.0, "ib": 0.0},
             "sensed_pulls": {"i": 0.0, "ib": 0.0}}
    phase, duty = phase_then_duty(first, [0.5e-3, -0.5e-3], 0.2, PLAIN)
    assert phase["out_of_range"] and duty["i"]["code"] == 13 and not duty["i"]["out_of_range"]


def test_sense_share_of_the_filter_pull():
    library = (".subckt duty_sense in avg avg_n vdd vss\nRinv1 inverted mn {20k*rscale}\n"
               "Roff vdd mn {2.9e6*rscale}\n.ends\n")
    assert sense_share(library) == pytest.approx(2.9e6 / 2.92e6)
    swapped = library.replace("20k", "2.9e6", 1).replace("{2.9e6*rscale}\n.ends", "{20k*rscale}\n.ends")
    assert sense_share(swapped) == pytest.approx(20e3 / 2.92e6)
    with pytest.raises(MeasureError):
        sense_share(library.replace("Roff", "Rpull"))
    with pytest.raises(MeasureError):
        sense_share(".subckt other a b\n.ends\n")


def test_duty_search_against_a_stage_on_the_same_pin():
    # the inverting stage's level falls by as much as the pin's rises, so the difference moves 2 mV a code; I's pin
    # sits 3 mV above the stage's level at code 16, so I takes 1.5 codes less and the mean rounds up
    levels, slopes = duty_inputs(i=3)
    references = {"i": (0.35, -1e-3), "ib": (0.35, -1e-3)}
    result = duty_calibrate(levels, slopes, [0.5e-3, -0.5e-3], references)
    assert (result["i"]["trip0"], result["i"]["trip1"]) == (14, 14)
    assert result["i"]["code"] == 14 and result["ib"]["code"] == 16
    assert result["i"]["input"] == pytest.approx(0.352)
    # a stage that reads high, with the pin at mid-supply, lengthens the output
    result = duty_calibrate(duty_inputs()[0], slopes, [0.5e-3, -0.5e-3], {"i": (0.354, -1e-3), "ib": (0.35, -1e-3)})
    assert result["i"]["code"] == 18
    with pytest.raises(MeasureError):
        duty_calibrate(levels, slopes, [0.0, 0.0], {"i": (0.35, -1e-3)})

def test_calibrate_with_a_missing_input_fails():
    with pytest.raises(MeasureError):
        calibrate(float("nan"), 1e-3, [0.0, 0.0])
    with pytest.raises(MeasureError):
        calibrate(0.0, 1e-3, [0.0])


# MEASUREMENTS

VDD, FREQUENCY, STEP = 0.7, 3.75e9, 0.5e-12


def clock(delay_deg, duty, time, edge=20e-12):
    period = 1 / FREQUENCY
    points_t, points_v = [], []
    for cycle in range(-1, int(time[-1] * FREQUENCY) + 2):
        rise = cycle * period + delay_deg / 360 * period
        fall = rise + duty * period
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def pins(q_rise=0.0, q_fall=0.0, qb_rise=0.0, qb_fall=0.0, duty_i=0.5, duty_ib=0.5, cycles=12):
    time = np.arange(0, cycles / FREQUENCY, STEP)
    waves = {"clk_i": clock(0, duty_i, time), "clk_ib": clock(180, duty_ib, time),
             "clk_q": clock(90 + q_rise, duty_i + (q_fall - q_rise) / 360, time),
             "clk_qb": clock(270 + qb_rise, duty_ib + (qb_fall - qb_rise) / 360, time)}
    return time, waves


def test_edge_errors_on_both_edges_of_both_pairs():
    time, waves = pins(q_rise=1.0, q_fall=-0.5, qb_rise=0.25, qb_fall=2.0)
    errors = edge_errors(time, waves, VDD)
    assert errors["q_rise"] == pytest.approx(1.0, abs=0.01)
    assert errors["q_fall"] == pytest.approx(-0.5, abs=0.01)
    assert errors["qb_rise"] == pytest.approx(0.25, abs=0.01)
    assert errors["qb_fall"] == pytest.approx(2.0, abs=0.01)
    assert worst_error(errors) == pytest.approx(2.0, abs=0.01)


def test_worst_error_keeps_the_sign_in_both_orders():
    assert worst_error({"q_rise": -2.5, "q_fall": 1.0, "qb_rise": 0.0, "qb_fall": 2.0}) == -2.5
    assert worst_error({"q_rise": 2.0, "q_fall": 1.0, "qb_rise": 0.0, "qb_fall": -2.5}) == -2.5


def test_worst_error_of_a_missing_or_garbled_edge_fails():
    with pytest.raises(MeasureError):
        worst_error({"q_rise": 0.1, "q_fall": 0.2, "qb_rise": 0.3})
    with pytest.raises(MeasureError):
        worst_error({"q_rise": 0.1, "q_fall": float("nan"), "qb_rise": 0.3, "qb_fall": 0.0})


def test_window_and_duty_of_each_pin():
    time, waves = pins(duty_i=0.49, duty_ib=0.515)
    start, end, inside, cut = window(time, waves, time[-1] - 0.3 / FREQUENCY, VDD)
    assert (end - start) * FREQUENCY == pytest.approx(mismatch.WINDOW_PERIODS, abs=1e-6)
    duties = mismatch.duties(inside, cut, VDD)
    assert duties["clk_i"] == pytest.approx(49.0, abs=0.02)
    assert duties["clk_ib"] == pytest.approx(51.5, abs=0.02)
    assert duties["clk_q"] == pytest.approx(49.0, abs=0.02)


def test_window_of_a_short_run_fails():
    time, waves = pins(cycles=3)
    with pytest.raises(MeasureError):
        window(time, waves, time[-1], VDD)


def test_farthest_duty_from_either_side():
    assert farthest([49.0, 51.5, 50.2]) == 51.5
    assert farthest([51.5, 48.0, 50.2]) == 48.0
    with pytest.raises(MeasureError):
        farthest([])
    with pytest.raises(MeasureError):
        farthest([50.0, float("nan")])


def test_detector_mean_is_the_xor_difference_over_whole_periods():
    period = 1 / FREQUENCY
    time = np.arange(0, 8 * period, STEP)
    # XOR high 55 % of each period, XNOR 45 %: the settled output is 0.1 * vdd
    waves = {"x": clock(0, 0.55, time), "xb": clock(0, 0.45, time)}
    value = detector_mean(time, waves, 2 * period, 6 * period)
    assert value == pytest.approx(0.1 * VDD, abs=1e-4)
    waves = {"x": clock(0, 0.45, time), "xb": clock(0, 0.55, time)}
    assert detector_mean(time, waves, 2 * period, 6 * period) == pytest.approx(-0.1 * VDD, abs=1e-4)


# THRESHOLD OFFSET CHECK

CURRENTS = {"n_plain": 2.0e-6, "n_offset": 2.97e-6, "n_gate": 2.97e-6,
            "p_plain": 1.9e-6, "p_offset": 2.65e-6, "p_gate": 2.65e-6}


def test_offset_check_passes_a_threshold_shift():
    ratios = mismatch.offset_check(CURRENTS)
    assert ratios["n"] == pytest.approx(1.485) and ratios["p"] == pytest.approx(2.65 / 1.9)


@pytest.mark.parametrize("changes", [
    {"n_offset": 1.35e-6},                      # raises the threshold instead
    {"p_offset": 1.9e-6},                       # ignored
    {"p_offset": 3.3e-6},                       # twice the shift
    {"n_gate": -2.97e-6},                       # wrong sign
])
def test_offset_check_fails_a_wrong_or_missing_shift(changes):
    with pytest.raises(MismatchError):
        mismatch.offset_check(CURRENTS | changes)
    missing = {name: value for name, value in CURRENTS.items() if name != "p_gate"}
    with pytest.raises(MismatchError):
        mismatch.offset_check(missing)


# COMPARATOR SEARCH

CELL = mismatch.COMPARATOR_CELL


def counted(trip):
    """A decision (Q late) above trip (V), and the inputs it was asked at."""
    asked = []

    def decide(step):
        asked.append(step)
        return step * CELL > trip
    return decide, asked


def test_trip_search_halves_the_span_to_the_cell_holding_the_trip():
    for trip in (5.5e-3, -14.2e-3, 0.05e-3, -0.05e-3, 23.0e-3):
        decide, asked = counted(trip)
        low, high = mismatch.trip_search(decide)
        assert high - low == 1 and low * CELL < trip < high * CELL
        assert len(asked) == 8


def test_trip_search_from_a_guess_steps_to_the_neighbouring_cells():
    # the guess is the top of the cell (3, 4); the trip in that cell, one above and one below
    for trip, cell, count in ((3.5 * CELL, (3, 4), 2), (4.5 * CELL, (4, 5), 2), (2.5 * CELL, (2, 3), 3)):
        decide, asked = counted(trip)
        assert mismatch.trip_search(decide, guess=4) == cell
        assert len(asked) == count


def test_trip_search_from_a_wrong_guess_still_finds_the_cell():
    for trip in (-20.1 * CELL, 40.5 * CELL):
        decide, asked = counted(trip)
        assert mismatch.trip_search(decide, guess=4) == (math.floor(trip / CELL), math.floor(trip / CELL) + 1)
        assert len(asked) < 12


def comparator_log(trips, vdd=0.7, change=None):
    """The lines that the comparator deck prints for a comparator with these trips (V) in each order."""
    lines, guess = ["output              =  6.999e-01"], None
    for order, trip in enumerate(trips):
        def decide(step):
            late = step * CELL > trip
            lines.append(f"decision {order} {step} {step * CELL:.6g} {vdd if late != bool(order) else 1e-5:.6g}")
            return late
        low, _ = mismatch.trip_search(decide, guess)
        guess = -low
    return "\n".join(change(lines) if change else lines) + "\n"


def test_comparator_trips_replay_the_printed_search():
    trips = mismatch.comparator_trips(comparator_log([5.5e-3, -5.8e-3]), 0.7)
    assert trips == pytest.approx([5.53125e-3, -5.53125e-3 - CELL])
    swapped = mismatch.comparator_trips(comparator_log([-5.8e-3, 5.5e-3]), 0.7)
    assert swapped == pytest.approx([-5.53125e-3 - CELL, 5.53125e-3])


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:3] + [lines[3].replace("decision 0 ", "decision 0 x")] + lines[4:],
    lambda lines: lines[:3] + [" ".join(lines[3].split()[:4] + ["0.35"])] + lines[4:],
    lambda lines: lines[:3] + [" ".join(lines[3].split()[:3] + ["0.0123", lines[3].split()[4]])] + lines[4:],
    lambda lines: [line for line in lines if not line.startswith("decision 1")],
])
def test_comparator_trips_of_a_garbled_or_short_log_fail(change):
    with pytest.raises(MeasureError):
        mismatch.comparator_trips(comparator_log([5.5e-3, -5.6e-3], change=change), 0.7)


def test_comparator_trip_beyond_the_span_fails():
    with pytest.raises(MeasureError):
        mismatch.comparator_trips(comparator_log([30e-3, -30e-3]), 0.7)


# SEEDED RUNS

def test_seeded_run_writes_its_own_deck_and_counts_it_under_the_bench(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, params: calls.append((deck, folder, params)) or "log")
    monkeypatch.setattr(mismatch, "personalize",
                        lambda text, library, seed, alias: (f"* seed {seed}\n.include seed_cells.spice\n", "cells", ["n1"]))
    (tmp_path / "cells.spice").write_text("* leaf cells\n")
    run = Run(tmp_path, 0.7, "tt")
    log, devices = mismatch.seeded_log(run, "mismatch_comp", "seed3", {"step": 3, "swap": 1}, tag="swap1")
    deck = tmp_path / "mismatch_comp_seed3_swap1.sp"
    assert (log, devices) == ("log", ["n1"])
    assert calls == [(deck, tmp_path, {"step": 3, "swap": 1})]
    assert deck.read_text() == "* seed 3\n.include mismatch_comp_seed3_swap1_cells.spice\n"
    assert (tmp_path / "mismatch_comp_seed3_swap1_cells.spice").read_text() == "cells"
    assert list(run.seconds) == ["mismatch_comp"]


# TRACKING

LINE = [(code - 32) * 1e-3 for code in range(64)]


def test_tracking_round_moves_against_the_error_and_ignores_the_offset():
    for trips in ([5.3e-3, -5.3e-3], [-5.3e-3, 5.3e-3]):
        assert tracking_round(0.0, LINE, trips, 100) == (100, None)
        assert tracking_round(1.2e-3, LINE, trips, 100) == (99, None)
        assert tracking_round(-1.2e-3, LINE, trips, 100) == (101, None)
        assert tracking_round(0.6e-3, LINE, trips, 100) == (100, None)
        assert tracking_round(-0.6e-3, LINE, trips, 100) == (100, None)


def test_tracking_round_holds_at_either_end():
    assert tracking_round(-1.2e-3, LINE, [5.3e-3, -5.3e-3], 255) == (255, "trim_end")
    assert tracking_round(1.2e-3, LINE, [5.3e-3, -5.3e-3], 0) == (0, "trim_end")
    assert tracking_round(0.0, LINE, [40e-3, -5e-3], 100) == (100, "dac_range")
    assert tracking_round(0.0, LINE, [5e-3, -40e-3], 100) == (100, "dac_range")


def test_lock_codes_settle_dither_and_fail_beyond_the_limit():
    trips = [5.3e-3, -5.3e-3]
    assert lock_codes(lambda code: 1e-3 * (code - 100.4), LINE, trips, 102, 4) == ([102, 101], None)
    assert lock_codes(lambda code: 1e-3 * (code - 100.4), LINE, trips, 99, 4) == ([99, 100], None)
    assert lock_codes(lambda code: 3e-3 * (code - 100.5), LINE, trips, 100, 4) == ([100, 101], None)
    assert lock_codes(lambda code: 3e-3 * (code - 100.5), LINE, trips, 101, 4) == ([101, 100], None)
    with pytest.raises(MeasureError):
        lock_codes(lambda code: 3e-3, LINE, trips, 100, 4)


def test_lock_codes_follow_a_curve_with_a_backward_carry():
    # 2 mV a code, and a carry from 127 to 128 that steps back by 1.2 mV: both codes lie inside the dead zone, so
    # tracking rests at either, on the side it comes from
    trips = [5.3e-3, -5.3e-3]
    curve = phase_curve({127: 0.6e-3, 128: -0.6e-3}, 2e-3)
    assert lock_codes(curve, LINE, trips, 127, 4) == ([127], None)
    assert lock_codes(curve, LINE, trips, 128, 4) == ([128], None)
    assert lock_codes(curve, LINE, trips, 125, 4) == ([125, 126, 127], None)
    assert lock_codes(curve, LINE, trips, 130, 4) == ([130, 129, 128], None)


def test_tracking_round_needs_the_whole_transfer():
    with pytest.raises(MeasureError):
        tracking_round(0.0, LINE[:-1], [5.3e-3, -5.3e-3], 100)
    with pytest.raises(MeasureError):
        tracking_round(0.0, LINE, [5.3e-3], 100)
