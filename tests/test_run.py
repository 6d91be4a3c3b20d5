import numpy as np
import pytest

from quadrant import spice
from quadrant.measure import MeasureError
from quadrant.ring import one_period
from quadrant.run import BENCHES, Run, code_sources, deck_value, duty_sources, gate_start, harmonics


def test_harmonics_rebuild_the_recorded_period():
    period = 1 / 3.75e9
    time = np.arange(0, 6e-9, 1e-12)
    waves = {"ph0": 0.35 + 0.2 * np.sin(2 * np.pi * time / period) + 0.03 * np.sin(6 * np.pi * time / period + 0.5)}
    waves["ph4"] = 0.7 - waves["ph0"]
    waves["ph2"] = 0.35 + 0.2 * np.sin(2 * np.pi * time / period - np.pi / 2)
    waves["ph6"] = 0.7 - waves["ph2"]
    measured, drive = one_period(time, waves, 5e-9)
    assert measured == pytest.approx(period, rel=1e-4)
    terms = harmonics(*drive["ph0"], measured)
    assert terms[0][1] == pytest.approx(0.35, abs=1e-3)
    assert terms[1][1] == pytest.approx(0.2, rel=0.01)
    assert terms[3][1] == pytest.approx(0.03, rel=0.05)
    grid = np.linspace(0, measured, 50)
    rebuilt = sum(amplitude * np.sin(2 * np.pi * harmonic * grid / measured + np.radians(phase)) if harmonic else amplitude
                  for harmonic, amplitude, phase in terms)
    assert np.max(np.abs(rebuilt - np.interp(grid, *drive["ph0"]))) < 2e-3
    quadrature = harmonics(*drive["ph2"], measured)
    assert (quadrature[1][2] - terms[1][2]) % 360 == pytest.approx(270, abs=1)


def test_harmonics_of_a_garbled_period_fail():
    time = np.linspace(0, 266e-12, 100)
    value = np.sin(2 * np.pi * time / 266e-12)
    value[40] = np.nan
    with pytest.raises(MeasureError):
        harmonics(time, value, 266e-12)
    with pytest.raises(MeasureError):
        harmonics(time[:50], value[:50] * 0, 266e-12)


def test_code_sources_drive_each_bit_and_its_complement():
    lines = code_sources([(0.0, 128), (1e-9, 129), (2e-9, 0)], 0.7)
    source = {line.split()[0]: line for line in lines}
    assert source["vtq7"] == "vtq7 tq7s 0 pwl(0 0.7 2.014000e-09 0.7 2.044000e-09 0)"
    assert source["vti7"] == "vti7 ti7s 0 pwl(0 0 2.015000e-09 0 2.045000e-09 0.7)"
    assert source["vtq0"] == "vtq0 tq0s 0 pwl(0 0 1.000000e-09 0 1.030000e-09 0.7 2.000000e-09 0.7 2.030000e-09 0)"
    assert source["rtq0"] == "rtq0 tq0s tq0 1000"
    assert source["rti7"] == "rti7 ti7s ti7 1000"
    assert len(lines) == 32


def test_duty_sources_drive_each_output_on_its_own_bits():
    codes = ({"i": 16, "ib": 16, "q": 16, "qb": 16}, {"i": 17, "ib": 16, "q": 15, "qb": 16})
    lines = duty_sources([(0.0, codes[0]), (1e-9, codes[1])], 0.7)
    source = {line.split()[0]: line for line in lines}
    assert source["vdi0"] == "vdi0 di0s 0 pwl(0 0 1.020000e-09 0 1.050000e-09 0.7)"
    assert source["vdi4"] == "vdi4 di4s 0 pwl(0 0.7)"
    # Q goes from 16 to 15: bit 4 falls and bits 0 to 3 rise, 2 ps after I's bits
    assert source["vdq4"] == "vdq4 dq4s 0 pwl(0 0.7 1.038000e-09 0.7 1.068000e-09 0)"
    assert source["vdq3"] == "vdq3 dq3s 0 pwl(0 0 1.034000e-09 0 1.064000e-09 0.7)"
    assert source["vdqb2"] == "vdqb2 dqb2s 0 pwl(0 0)"
    assert source["rdib1"] == "rdib1 dib1s dib1 1000"
    assert len(lines) == 40


def test_gate_start_finds_the_initial_value_by_secant():
    target = 0.4620

    def started(initial):
        return 0.4620 + 0.5 * (initial - 0.4620) + 0.0108

    start = gate_start(started, target, "deck")
    assert started(start) == pytest.approx(target, abs=1e-4)
    assert start == pytest.approx(target - 0.0216, abs=2e-4)


def test_gate_start_that_does_not_follow_fails():
    with pytest.raises(MeasureError):
        gate_start(lambda initial: 0.4728, 0.4620, "deck")


def test_deck_value_reads_a_measure_and_fails_without_it():
    log = "gate_start          =  4.619895e-01 from=  5.000000e-10 to=  1.003114e-09\n"
    assert deck_value(log, "gate_start") == pytest.approx(0.4619895)
    with pytest.raises(MeasureError):
        deck_value("gate_start = \n", "gate_start")


def test_simulate_counts_a_given_deck_under_its_name(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, params: calls.append((deck, folder, params)) or "log")
    run = Run(tmp_path, 0.7, "tt")
    assert run.simulate("bias", {}) == "log"
    run.fixed["pgate0"] = 0.462
    seeded = tmp_path / "mismatch_osc_seed1_first.sp"
    run.simulate("mismatch_osc", {"tstop": 8e-9}, deck=seeded)
    run.simulate("mismatch_osc", {"tstop": 5e-9}, deck=seeded)
    assert calls[0] == (BENCHES / "bias.sp", tmp_path, {})
    assert calls[1] == (seeded, tmp_path, {"pgate0": 0.462, "tstop": 8e-9})
    assert list(run.seconds) == ["bias", "mismatch_osc"]


def test_counted_as_keeps_a_part_of_the_bench_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, params: "log")
    run = Run(tmp_path, 0.7, "tt")
    run.simulate("loop", {})
    with run.counted_as("_n10"):
        run.simulate("loop", {})
        run.simulate("pump", {})
    run.simulate("loop", {})
    assert sorted(run.seconds) == ["loop", "loop_n10", "pump_n10"]
    with pytest.raises(RuntimeError):
        with run.counted_as("_n10"):
            raise RuntimeError("a deck failed")
    run.simulate("pump", {})
    assert "pump" in run.seconds


def test_hold_scales_with_the_corner_passives(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    assert Run(".", 0.665, "ss").hold(5e-9) == pytest.approx(5e-9 * 1.2 * 1.2)
    assert Run(".", 0.7, "tt").hold(5e-9) == pytest.approx(5e-9)


def test_known_start_runs_alike_decks_once_and_falls_back_to_the_search(tmp_path, monkeypatch):
    # The gate starts half way to its initial value, moved by each deck's own start.
    moves = {"ring_tuning": 0.0084, "osc_trim": 0.0087, "ring_kicks": 0.0084, "tail_rejection": 0.0040}
    calls = []

    def simulate(deck, folder, params):
        calls.append((deck.stem, "tkick" in params))
        started = 0.4804 + 0.5 * (params["gate0"] - 0.4804) - moves[deck.stem]
        return f"gate_start = {started:.9f} from= 5.0e-10 to= 1.0e-09\n"

    monkeypatch.setattr(spice, "run", simulate)
    run = Run(tmp_path, 0.735, "ff")
    run.fixed["pgate0"] = 0.4804
    for name in ("ring_tuning", "ring_tuning", "osc_trim", "tail_rejection", "ring_kicks"):
        assert deck_value(run.deck_log(name, {}), "gate_start") == pytest.approx(0.4804, abs=1e-4)
    whole = [name for name, short in calls if not short]
    assert whole == ["ring_tuning", "ring_tuning", "osc_trim", "osc_trim", "tail_rejection", "ring_kicks"]
    short = [name for name, short in calls if short]
    assert short.count("ring_tuning") >= 2 and short.count("osc_trim") >= 1
    assert short.count("tail_rejection") >= 2 and short.count("ring_kicks") >= 1
