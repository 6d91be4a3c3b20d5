import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from quadrant.logic import CASES, RESET, LogicError, read_results, record, summary
from quadrant.params import design
from tb.cases import (DUTY_HOLDS, PHASE_HOLDS, calibration_check, duty_check, edge_offsets, falls_between,
                      first_change, holds_check, jitter_check, senses)
from tb.harness import ACQUIRE, CAL, CAL_FAIL, LOCKED, CaseFailure


def entry(name, passed=True, reason="", cycles=900, lock=None):
    return {"case": name, "passed": passed, "reason": reason, "cycles": cycles, "lock_time_s": lock}


@pytest.fixture
def results(tmp_path):
    path = tmp_path / "results.jsonl"
    record(path, {"case": RESET, "unknown_outputs": 0})
    for name in CASES:
        record(path, entry(name, lock=3.1e-6 if name.startswith("start") else None))
    return path


def test_all_passed(results):
    figures, reasons, missing = summary(read_results(results))
    figures = dict(figures)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["lock_time_n10_us"] == pytest.approx(3.1)
    assert figures["lock_time_freeze_duty_us"] == pytest.approx(3.1)
    assert figures["cycles_total"] == 900 * len(CASES)
    assert not reasons and not missing


def test_failed_and_missing_cases_count(results):
    lines = results.read_text().splitlines()
    lines = [line for line in lines if json.loads(line)["case"] not in ("dead_ring", "start_n12")]
    lines.append(json.dumps(entry("dead_ring", passed=False, reason="2 kicks, not 3; band = 4")))
    results.write_text("\n".join(lines) + "\n")
    figures, reasons, missing = summary(read_results(results))
    figures = dict(figures)
    assert figures["failures"] == 2
    assert figures["case_dead_ring"] == 1 and figures["case_start_n12"] == 1 and figures["case_far_band"] == 0
    assert math.isnan(figures["lock_time_n12_us"])
    assert missing == ["start_n12"]
    assert "FAIL dead_ring: 2 kicks, not 3; band is 4" in reasons
    assert all("=" not in line for line in reasons)


def test_missing_results_fail(tmp_path):
    with pytest.raises(LogicError):
        read_results(tmp_path / "none.jsonl")


@pytest.mark.parametrize("line", ['{"case": "dead_ring", "passed": true', '{"case": "dead_ring", "passed": "yes", '
                                  '"reason": "", "cycles": 3, "lock_time_s": null}',
                                  '{"case": "spare_case", "passed": true, "reason": "", "cycles": 3, "lock_time_s": null}',
                                  '{"case": "reset", "unknown_outputs": -1}',
                                  '{"case": "start_n10", "passed": true, "reason": "", "cycles": 3, "lock_time_s": NaN}'])
def test_garbled_results_fail(results, line):
    results.write_text(results.read_text() + line + "\n")
    with pytest.raises(LogicError):
        read_results(results)


def test_a_case_twice_fails(results):
    record(results, entry("far_band"))
    with pytest.raises(LogicError):
        read_results(results)


def test_a_failed_duty_case_counts(results):
    assert {"duty_trim", "duty_beyond_range", "mode_freeze_duty"} <= set(CASES)
    lines = [line for line in results.read_text().splitlines() if json.loads(line)["case"] != "duty_beyond_range"]
    lines.append(json.dumps(entry("duty_beyond_range", passed=False, reason="CALSTAT reads 0x00, not 0x08")))
    results.write_text("\n".join(lines) + "\n")
    figures, reasons, missing = summary(read_results(results))
    figures = dict(figures)
    assert figures["failures"] == 1 and figures["case_duty_beyond_range"] == 1 and figures["case_duty_trim"] == 0
    assert reasons == ["FAIL duty_beyond_range: CALSTAT reads 0x00, not 0x08"] and not missing


# DUTY CHECK OF THE CASES

def duty_failures(**duties):
    harness = SimpleNamespace(plant=SimpleNamespace(duties=dict(dict.fromkeys(("i", "ib", "q", "qb"), 0.5), **duties)),
                              core=design(), failures=[])
    harness.fail = harness.failures.append
    duty_check(harness, ("i", "ib", "q", "qb"))
    return harness.failures


def test_duty_check_passes_centred_outputs_one_step_apart():
    assert duty_failures() == []
    assert duty_failures(i=0.5046, q=0.5046 - 0.0020, ib=0.4955, qb=0.4955 + 0.0020) == []


@pytest.mark.parametrize("duties", [{"i": 0.5051, "q": 0.5051}, {"ib": 0.4949, "qb": 0.4949}])
def test_duty_check_fails_an_output_off_centre(duties):
    assert len(duty_failures(**duties)) == 2


@pytest.mark.parametrize("first, second", [("q", "i"), ("i", "q"), ("qb", "ib"), ("ib", "qb")])
def test_duty_check_fails_a_pair_more_than_a_step_apart(first, second):
    failures = duty_failures(**{first: 0.5011, second: 0.4989})
    assert len(failures) == 1 and "over one step" in failures[0]


def test_duty_check_fails_a_garbled_duty():
    assert duty_failures(qb=float("nan"))
    with pytest.raises(KeyError):
        duty_check(SimpleNamespace(plant=SimpleNamespace(duties={"i": 0.5}), core=design(), fail=[].append), ("i", "q"))


# CALIBRATION ORDER CHECK OF THE CASES

def calibration(*parts):
    """Samples from (state, sense, trimq, cycles) parts, one sample a cycle."""
    samples, cycle = [], 0
    for state, sense, trimq, cycles in parts:
        for _ in range(cycles):
            cycle += 1
            samples.append(SimpleNamespace(cycle=cycle, state=state, sense=sense, trimq=trimq))
    harness = SimpleNamespace(samples=samples, failures=[])
    harness.fail = harness.failures.append
    return harness


PHASE_FIRST = [(ACQUIRE, 1, 128, 4), (CAL, 1, 128, 3), (CAL, 1, 192, 3), (CAL, 1, 131, 2), (CAL, 2, 131, 4),
               (CAL, 4, 131, 4), (CAL, 8, 131, 4), (CAL, 16, 131, 4), (CAL, 1, 131, 1), (LOCKED, 1, 131, 3)]


def test_calibration_check_passes_the_phase_then_the_duty():
    harness = calibration(*PHASE_FIRST)
    assert calibration_check(harness) == 131 and harness.failures == []
    assert senses(harness.samples) == [1, 2, 4, 8, 16, 1]


def test_calibration_check_fails_the_duty_first():
    harness = calibration((CAL, 2, 128, 4), (CAL, 4, 128, 4), (CAL, 8, 128, 4), (CAL, 16, 128, 4),
                          (CAL, 1, 128, 3), (CAL, 1, 140, 3), (CAL, 1, 131, 1), (CAL_FAIL, 1, 131, 2))
    calibration_check(harness)
    assert len(harness.failures) == 2


def test_calibration_check_fails_a_moving_phase_code_during_the_duty():
    parts = list(PHASE_FIRST)
    parts[5] = (CAL, 4, 132, 4)
    harness = calibration(*parts)
    calibration_check(harness)
    assert len(harness.failures) == 1 and "during the duty search" in harness.failures[0]


def test_calibration_check_fails_a_duty_search_under_freeze_duty():
    harness = calibration(*PHASE_FIRST)
    calibration_check(harness, duty=False)
    assert len(harness.failures) == 1 and "freeze_duty" in harness.failures[0]


def test_calibration_check_needs_a_calibration():
    with pytest.raises(CaseFailure):
        calibration_check(calibration((ACQUIRE, 1, 128, 5)))
    with pytest.raises(CaseFailure):
        calibration_check(calibration((CAL, 1, 128, 5)))


# DECISION TIMES OF THE CASES

PHASE_TRIALS = (128, 192, 160, 176, 168, 172, 174, 173, 173)  # the last trial kept, so the end code equals it
DUTY_TRIALS = (16, 8, 12, 14, 15, 14)


def searches(phase=PHASE_HOLDS, duty=DUTY_HOLDS, outputs=4):
    """Samples of a calibration whose orders hold their trial codes for the given cycles, then LOCKED."""
    samples, codes = [], [16] * 4

    def hold(sense, swap, trimq, cycles):
        for _ in range(cycles):
            samples.append(SimpleNamespace(cycle=len(samples) + 1, state=CAL, sense=sense, swap=swap, trimq=trimq,
                                           duty=tuple(codes)))

    for swap in (0, 1):
        for code, cycles in zip(PHASE_TRIALS, phase):
            hold(1, swap, code, cycles)
    for index in range(outputs):
        for swap in (0, 1):
            for code, cycles in zip(DUTY_TRIALS, duty):
                codes[index] = code
                hold(2 << index, swap, 173, cycles)
    hold(1, 0, 173, 3)
    samples[-1].state = LOCKED
    harness = SimpleNamespace(samples=samples, failures=[])
    harness.fail = harness.failures.append
    return harness


def test_holds_check_passes_the_settling_table():
    assert sum(PHASE_HOLDS) == 86 and sum(DUTY_HOLDS) == 45
    harness = searches()
    holds_check(harness)
    assert harness.failures == []


def test_holds_check_passes_the_phase_alone_under_freeze_duty():
    harness = searches(outputs=0)
    holds_check(harness, duty=False)
    assert harness.failures == []


@pytest.mark.parametrize("phase, duty", [
    (PHASE_HOLDS[:2] + (11, 12) + PHASE_HOLDS[4:], DUTY_HOLDS),    # two phase steps in the wrong order
    (PHASE_HOLDS, (9, 11) + DUTY_HOLDS[2:]),                       # two duty steps in the wrong order
    (tuple(cycles - 1 for cycles in PHASE_HOLDS), DUTY_HOLDS),     # read as the comparator latches
    (PHASE_HOLDS[:-1] + (4,), DUTY_HOLDS),                         # a short end decision
    (PHASE_HOLDS, DUTY_HOLDS[:-1] + (6,)),                         # a long end decision
])
def test_holds_check_fails_other_decision_times(phase, duty):
    harness = searches(phase, duty)
    holds_check(harness)
    assert len(harness.failures) == 1 and "held its trial codes" in harness.failures[0]


def test_holds_check_fails_a_missing_duty_search():
    harness = searches(outputs=3)
    holds_check(harness)
    assert len(harness.failures) == 1 and "sense and swap went through" in harness.failures[0]


def test_holds_check_needs_a_calibration():
    with pytest.raises(CaseFailure):
        holds_check(calibration((ACQUIRE, 1, 128, 5)))


# EDGE OFFSETS AND PIN CHANGES OF THE WATCHDOG CASES

def test_edge_offsets_against_the_nearest_reference_edge():
    offsets = edge_offsets([1630, 4770, 8000, 11199, 14401], edge_ps=1600, period_ps=3200)
    assert offsets.tolist() == [30, -30, 0, -1, 1]


def random_offsets(bound, count=4000, seed=3):
    return np.random.default_rng(seed).uniform(-bound, bound, count)


def test_jitter_check_passes_edges_spread_at_random():
    assert jitter_check(random_offsets(30), 30) == []


@pytest.mark.parametrize("offsets", [np.zeros(4000), random_offsets(15), random_offsets(60), np.abs(random_offsets(30)),
                                     -np.abs(random_offsets(30))])
def test_jitter_check_fails_edges_too_close_too_far_or_on_one_side(offsets):
    assert jitter_check(offsets, 30)


def test_jitter_check_fails_edges_that_alternate_instead_of_at_random():
    alternating = np.abs(random_offsets(30)) * np.resize([1, -1], 4000)
    assert any("not at random" in reason for reason in jitter_check(alternating, 30))


@pytest.mark.parametrize("offsets", [[], [float("nan")] * 10])
def test_jitter_check_fails_missing_offsets(offsets):
    assert jitter_check(offsets, 30)


CHANGES = [(100, 1), (250, 0), (400, 1), (550, 0), (700, 1), (850, 0)]


def test_first_change_after_a_time():
    assert first_change(CHANGES, 1, 100) == 400
    assert first_change(CHANGES, 0, 99) == 250
    assert first_change(CHANGES, 1, 700) is None


def test_falls_between_counts_the_end_and_not_the_start():
    assert falls_between(CHANGES, 250, 850) == 2
    assert falls_between(CHANGES, 249, 849) == 2
    assert falls_between(CHANGES, 0, 1000) == 3
    assert falls_between(CHANGES, 850, 250) == 0

