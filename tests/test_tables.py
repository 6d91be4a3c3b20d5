import math

import numpy as np
import pytest

from quadrant import design_map, tables

THERMAL_VOLTAGE = 0.025852


# DEVICE TABLES
def exponential_device(slope=1.3, lam=2.0):
    vgs = np.linspace(0.05, 0.3, 51)
    current = 1e-7 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    return vgs, current, current * (1 + lam * tables.DVDS)


def test_weak_inversion_gm_id_and_gds_id():
    vgs, current, shifted = exponential_device()
    table = tables.derive(vgs, current, shifted, np.full(51, 1e-16), np.full(51, 5e-17), nfin=10)
    expected = 1 / (1.3 * THERMAL_VOLTAGE)
    assert np.allclose(table["gm_id"][2:-2], expected, rtol=0.01)
    assert np.allclose(table["gds_id"], 2.0, rtol=1e-6)
    assert np.allclose(table["id"], current / 10)
    assert np.allclose(table["cgg"], 1e-17)


@pytest.mark.parametrize("change", ["short", "nan", "falling_gate", "negative", "flat"])
def test_garbled_sweep_fails(change):
    vgs, current, shifted = exponential_device()
    cgg, cdd = np.full(51, 1e-16), np.full(51, 5e-17)
    if change == "short":
        current = current[:-1]
    elif change == "nan":
        current = current.copy()
        current[7] = np.nan
    elif change == "falling_gate":
        vgs = vgs[::-1]
    elif change == "negative":
        current = -current
    else:
        current = np.full(51, 1e-6)
    with pytest.raises(tables.TableError):
        tables.derive(vgs, current, shifted, cgg, cdd)


def test_csv_round_trip(tmp_path):
    vgs, current, shifted = exponential_device()
    table = tables.derive(vgs, current, shifted, np.full(51, 1e-16), np.full(51, 5e-17))
    path = tmp_path / "nmos_slvt_single_tt.csv"
    tables.write_csv(path, table)
    again = tables.read_csv(path)
    for name in tables.COLUMNS:
        assert np.allclose(again[name], table[name], rtol=1e-5)


@pytest.mark.parametrize("text", ["", "vgs,id\n0.1,1\n", "vgs,id,gm_id,gds_id,cgg,cdd\n0.1,1,2,3,4,x\n" * 6,
                                  "vgs,id,gm_id,gds_id,cgg,cdd\n0.1,1,2,3,4,5\n"])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_csv(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_csv(tmp_path / "nokit.csv")


def test_lookup_on_the_strong_inversion_branch():
    vgs = np.linspace(0.0, 0.7, 71)
    table = {"vgs": vgs, "gm_id": 30 - 30 * np.abs(vgs - 0.2), "id": vgs}
    assert tables.at_gm_id(table, 27.0, "vgs") == pytest.approx(0.3, abs=1e-9)
    assert tables.at_gm_id(table, 16.5, "vgs") == pytest.approx(0.65, abs=1e-9)
    with pytest.raises(tables.TableError):
        tables.at_gm_id(table, 40.0, "vgs")


# ISF FROM KICKS
def kicked_ring(gamma, period=250e-12, kicks=24, spacing=1.03e-9, charge=0.2e-15, qmax=20e-15):
    """Reference edges, kicked edges and kick times for a ring with a known ISF."""
    reference = np.arange(0, 40e-9, period)
    kick_times = 2e-9 + spacing * np.arange(kicks)
    delay = np.zeros_like(reference)
    for time in kick_times:
        phase = (time % period) / period
        step = gamma(phase) * charge / qmax            # phase advance in rad
        delay[reference > time] -= step * period / (2 * math.pi)
    return reference, reference + delay, kick_times, charge, qmax


def test_isf_known_answer():
    reference, kicked, kicks, charge, qmax = kicked_ring(lambda x: 0.2 + 0.4 * math.sin(2 * math.pi * x))
    phases, steps, period = design_map.kick_phases(reference, kicked, kicks)
    assert period == pytest.approx(250e-12, rel=1e-9)
    expected = 0.2 + 0.4 * np.sin(2 * np.pi * phases)
    assert np.allclose(steps * qmax / charge, expected, atol=1e-6)
    _, _, rms, mean = design_map.isf(phases, steps, charge, qmax)
    assert mean == pytest.approx(0.2, abs=0.02)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.4 ** 2 / 2), rel=0.05)


def test_isf_sign_follows_the_kick():
    reference, kicked, kicks, charge, qmax = kicked_ring(lambda x: -0.3)
    phases, steps, _ = design_map.kick_phases(reference, kicked, kicks)
    assert np.all(steps < 0)
    assert design_map.isf(phases, steps, charge, qmax)[3] == pytest.approx(-0.3, rel=1e-3)


def test_isf_fails_on_bad_input():
    reference, kicked, kicks, charge, qmax = kicked_ring(lambda x: 0.3)
    with pytest.raises(design_map.MapError):
        design_map.kick_phases(reference, kicked, kicks[:5])
    with pytest.raises(design_map.MapError):
        design_map.kick_phases(reference, kicked + 130e-12, kicks)
    with pytest.raises(design_map.MapError):
        design_map.isf(np.linspace(0.1, 0.3, 12), np.ones(12), charge, qmax)
    with pytest.raises(design_map.MapError):
        design_map.isf(np.linspace(0, 1, 12), np.ones(12), 0.0, qmax)


# PHASE NOISE
def test_phase_noise_known_answer():
    value = design_map.phase_noise(0.5, 1e-22, 1e-14, offset=1e6, nodes=2)
    expected = 10 * math.log10(2 * 0.25 * 1e-22 / (2 * 1e-28 * (2 * math.pi * 1e6) ** 2))
    assert value == pytest.approx(expected, abs=1e-9)
    assert design_map.phase_noise(0.5, 1e-22, 2e-14, nodes=2) == pytest.approx(value - 6.0206, abs=1e-3)
    with pytest.raises(design_map.MapError):
        design_map.phase_noise(0.5, -1e-22, 1e-14)


def test_flicker_corner_known_answer():
    thermal, corner = 1e-23, 50e3
    low = math.sqrt(thermal * (1 + corner / 1e6))
    assert design_map.flicker_corner(low, math.sqrt(thermal)) == pytest.approx(corner, rel=1e-6)
    assert design_map.flicker_corner(math.sqrt(thermal), math.sqrt(thermal)) == 0.0
    with pytest.raises(design_map.MapError):
        design_map.flicker_corner(0.0, 1e-12)


# POINT CHOICE
def test_choice_ignores_order():
    quiet = {"gm_id": 30.0, "current": 1.0e-3, "frequency": 4.4e9, "phase_noise": -91.0}
    loud = {"gm_id": 25.0, "current": 1.02e-3, "frequency": 4.3e9, "phase_noise": -89.0}
    far = {"gm_id": 20.0, "current": 3e-3, "frequency": 9e9, "phase_noise": -95.0}
    assert design_map.choose([quiet, loud, far]) is quiet
    assert design_map.choose([far, loud, quiet]) is quiet
    with pytest.raises(design_map.MapError):
        design_map.choose([far])
