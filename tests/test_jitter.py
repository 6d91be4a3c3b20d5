import numpy as np
import pytest

from quadrant import jitter, model
from quadrant.jitter import JitterError

OFFSETS = jitter.OFFSETS
CARRIER = 3.75e9


def second_order_loop(natural=2 * np.pi * 1e6, damping=1.0):
    """A loop without C2 whose continuous error transfer is s² / (s² + 2ζωn s + ωn²), far below the reference."""
    icp, kvco, ratio = 1e-6, 1e8, 12
    gain = icp * kvco / ratio
    return model.Loop(icp=icp, kvco=kvco, resistance=2 * damping * natural / gain, c1=gain / natural ** 2, c2=0.0,
                      ratio=ratio)


def design_loop():
    return model.Loop(icp=28e-6, kvco=2.2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12, delay=82e-12)


# SHAPING BY THE LOOP

def test_white_frequency_noise_through_a_second_order_loop_has_its_closed_form():
    natural, damping, density = 2 * np.pi * 1e6, 1.0, 1e-16
    loop = second_order_loop(natural, damping)
    phase = jitter.control_phase(loop, OFFSETS, np.full_like(OFFSETS, density))
    # integral of Kvco² S / f² · |E|² over all offsets is Kvco² S π² / (2 ζ ωn)
    expected = np.sqrt(loop.kvco ** 2 * density * np.pi ** 2 / (2 * damping * natural)) / (2 * np.pi * CARRIER)
    assert jitter.integrated(OFFSETS, phase, CARRIER) == pytest.approx(expected, rel=0.03)


def test_an_open_loop_integrates_white_frequency_noise_as_one_over_f():
    loop = model.Loop(icp=1e-15, kvco=2e9, resistance=16e3, c1=6e-12, c2=250e-15, ratio=12)
    density = 1e-16
    phase = jitter.control_phase(loop, OFFSETS, np.full_like(OFFSETS, density))
    expected = np.sqrt(loop.kvco ** 2 * density * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * CARRIER)
    assert jitter.integrated(OFFSETS, phase, CARRIER) == pytest.approx(expected, rel=0.01)


def test_the_loop_suppresses_oscillator_noise_inside_its_bandwidth_and_passes_path_noise():
    loop = design_loop()
    low, high = np.array([1e5]), np.array([1e8])
    free = loop.kvco ** 2 / low ** 2
    assert jitter.control_phase(loop, low, np.ones(1))[0] < 1e-3 * free[0]
    assert jitter.control_phase(loop, high, np.ones(1))[0] == pytest.approx(loop.kvco ** 2 / high[0] ** 2, rel=0.3)
    reference = (2 * np.pi * CARRIER) ** 2
    assert jitter.timing_phase(loop, low, np.ones(1), CARRIER)[0] == pytest.approx(reference, rel=0.01)
    assert jitter.timing_phase(loop, high, np.ones(1), CARRIER)[0] < 0.2 * reference


def test_white_edge_noise_at_the_pins_takes_its_share_of_the_band():
    sigma = 1e-12
    phase = jitter.pin_phase(OFFSETS, np.full_like(OFFSETS, jitter.sampled_white(sigma ** 2, CARRIER)), CARRIER)
    expected = sigma * np.sqrt(2 * (1e8 - 1e4) / CARRIER)
    assert jitter.integrated(OFFSETS, phase, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_reaches_vctrl_through_the_capacitor_divider():
    loop = design_loop()
    offsets = np.array([1e4])
    phase = jitter.resistor_phase(loop, offsets, 300.0)
    divided = 4 * jitter.BOLTZMANN * 300.0 * loop.resistance * (loop.c1 / (loop.c1 + loop.c2)) ** 2
    assert phase[0] == pytest.approx(jitter.control_phase(loop, offsets, np.array([divided]))[0], rel=0.01)


# SUMS

def test_shares_add_as_root_sum_of_squares_in_either_order():
    assert jitter.root_sum_square([3e-12, 4e-12]) == pytest.approx(5e-12)
    assert jitter.root_sum_square([4e-12, 3e-12]) == pytest.approx(5e-12)
    loop = design_loop()
    spectra = {"ring": jitter.control_phase(loop, OFFSETS, np.full_like(OFFSETS, 1e-16)),
               "tail": jitter.control_phase(loop, OFFSETS, 1e-13 / OFFSETS),
               "pump": jitter.pump_phase(loop, OFFSETS, np.full_like(OFFSETS, 1e-22)),
               "paths": jitter.timing_phase(loop, OFFSETS, np.full_like(OFFSETS, 1e-32), CARRIER),
               "buffer": jitter.pin_phase(OFFSETS, np.full_like(OFFSETS, 1e-33), CARRIER)}
    shares = jitter.summary(spectra, CARRIER)
    whole = jitter.integrated(OFFSETS, sum(spectra.values()), CARRIER)
    assert shares["total"] == pytest.approx(whole, rel=1e-9)
    reversed_shares = jitter.summary(dict(reversed(list(spectra.items()))), CARRIER)
    assert reversed_shares["total"] == pytest.approx(shares["total"], rel=1e-12)
    assert len({round(shares[name] * 1e15, 3) for name in jitter.SOURCES}) == 5


@pytest.mark.parametrize("values", [[1e-12, float("nan")], [1e-12, -1e-12], []])
def test_a_missing_or_negative_share_fails(values):
    with pytest.raises(JitterError):
        jitter.root_sum_square(values)


# GARBLED SPECTRA

@pytest.mark.parametrize("garble", ["nan", "negative", "order", "short", "shape"])
def test_garbled_spectra_fail(garble):
    frequency, density = np.logspace(3, 9, 61), np.full(61, 1e-20)
    if garble == "nan":
        density[10] = np.nan
    elif garble == "negative":
        density[10] = -1e-20
    elif garble == "order":
        frequency[[10, 11]] = frequency[[11, 10]]
    elif garble == "short":
        frequency, density = frequency[:30], density[:30]
    else:
        density = density[:-1]
    with pytest.raises(JitterError):
        jitter.resample(frequency, density)
    with pytest.raises(JitterError):
        jitter.integrated(frequency, density, CARRIER)


def test_a_non_positive_carrier_fails():
    with pytest.raises(JitterError):
        jitter.integrated(OFFSETS, np.ones_like(OFFSETS), 0.0)


# RING

FREQUENCY = np.logspace(3, 9, 61)


def test_white_ring_noise_passes_through_the_isf_rms_and_flicker_through_its_mean():
    points = 16
    isf = np.where(np.arange(points) % 2, 2e13, -2e13)
    white = np.full((points, FREQUENCY.size), 1e-22)
    assert jitter.ring_derivative(isf, white, FREQUENCY) == pytest.approx(8 * 4e26 * 1e-22, rel=1e-9)
    # flicker under an ISF of zero mean cancels, and under a one-signed ISF it does not
    flicker = white + 1e-18 / FREQUENCY
    assert jitter.ring_derivative(isf, flicker, FREQUENCY)[0] == pytest.approx(8 * 4e26 * 1e-22, rel=1e-3)
    shifted = jitter.ring_derivative(np.abs(isf), flicker, FREQUENCY)
    assert shifted[0] == pytest.approx(8 * 4e26 * (1e-22 + 1e-18 / 1e3), rel=1e-3)


def test_ring_noise_with_a_wrong_count_of_points_fails():
    with pytest.raises(JitterError):
        jitter.ring_derivative(np.ones(16), np.full((15, FREQUENCY.size), 1e-22), FREQUENCY)


def test_kick_steps_are_recovered_from_the_edges_of_a_drifting_ring():
    period, kicks = 1 / 3.75e9, 3e-9 + 3.382 / 3.75e9 * np.arange(12)
    steps = np.linspace(-0.4e-12, 0.6e-12, 12)
    series = []
    for offset in np.arange(8) * period / 8:
        count = np.arange(200)
        edges = offset + count * period + 2e-18 * count ** 2
        series.append(edges + np.array([steps[kicks < edge].sum() for edge in edges]))
    found, fitted, residual = jitter.kick_steps(series, kicks, 1e-9, 50e-9)
    assert np.allclose(found, steps, atol=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-16
    with pytest.raises(jitter.MeasureError):
        jitter.kick_steps([np.delete(one, 40) for one in series], kicks, 1e-9, 50e-9)


def test_a_switching_node_gives_its_window_over_twice_the_square_of_its_charging_current():
    frequency = FREQUENCY
    density = 4e-22 + 1e-18 / frequency
    # 5 fF slewing at 10 V/ns is 50 uA
    variance, excess = jitter.stage_timing({"window": 20e-12, "slew": 1e10}, frequency, density, 5e-15)
    assert variance == pytest.approx(4e-22 * 20e-12 / (2 * (50e-6) ** 2), rel=0.01)
    assert excess[0] == pytest.approx((20e-12 / 50e-6) ** 2 * 1e-21, rel=0.01)


# EDGE CHAINS

NETLIST = """
.subckt nand a b y vdd vss
Np1 y a vdd vdd pmos_lvt nfin=2
Np2 y b vdd vdd pmos_lvt nfin=2
Nn1 y a mid vss nmos_lvt nfin=2
Nn2 mid b vss vss nmos_lvt nfin=2
.ends
.subckt pair in out vdd vss
xfirst in in inner vdd vss nand
Cload inner vss 1f
xsecond inner
+ inner out vdd vss nand
.ends
xtop a out vdd 0 pair
"""


def test_only_nets_that_reach_a_gate_count_as_switching_nodes():
    cells = jitter.netlist_cells(NETLIST)
    assert jitter.drives_gate("xtop.inner", cells)
    assert jitter.drives_gate("xtop.xfirst.y", cells) is False  # a port node goes by the name of the net above it
    assert jitter.drives_gate("xtop.xfirst.mid", cells) is False
    assert jitter.drives_gate("a", cells)
    assert jitter.drives_gate("xnone.inner", cells) is False


def test_held_include_moves_only_the_changed_holds_and_reads_each_noise_plot():
    points = [{"a": 0.1, "b": 0.2}, {"a": 0.1, "b": 0.3}, {"a": 0.4, "b": 0.3}]
    text = jitter.held_include(points, ["a", "b", "a"])
    assert text.count("alter vhold") == 2
    assert "alter vhold1 dc = 0.3" in text and "alter vhold0 dc = 0.4" in text
    assert [f"noise{number}.onoise_spectrum" in text for number in (1, 3, 5)] == [True] * 3
    assert "hsense0 sense0 0 vhold0 1" in text and "hsense1 sense1 0 vhold1 1" in text
