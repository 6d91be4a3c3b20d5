import pytest

from quadrant.measure import MeasureError
from quadrant.pump import bias_voltages, pump_figures


def test_bias_voltages_renamed_into_the_core():
    values = {f"xv2ii.n{k}": 0.1 * k for k in range(15)} | {f"xcpi.m{k}": 0.2 for k in range(10)}
    values |= {"ibiasi": 0.4, "itaili": 0.3, "xcpi.n1#di": 0.7, "i(vpumpu)": 2e-5}
    found = bias_voltages(values)
    assert found["xq.xosc.xv2i.n3"] == pytest.approx(0.3)
    assert found["xq.xcp.m2"] == pytest.approx(0.2)
    assert found["ibias"] == pytest.approx(0.4) and found["xq.itail"] == pytest.approx(0.3)
    assert not any("#" in name for name in found)
    with pytest.raises(MeasureError):
        bias_voltages({"ibiasi": 0.4})


def test_pump_figures_sign_and_mismatch():
    figures = pump_figures(33e-6, -31e-6)
    assert figures["icp"] == pytest.approx(32e-6)
    assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 32)
    assert pump_figures(31e-6, -33e-6)["mismatch_pct"] == pytest.approx(-100 * 2 / 32)
    with pytest.raises(MeasureError):
        pump_figures(-33e-6, 31e-6)
