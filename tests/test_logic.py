import json
import math

import pytest

from quadrant.logic import CASES, RESET, LogicError, read_results, record, summary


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
