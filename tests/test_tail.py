import numpy as np
import pytest

from quadrant.measure import MeasureError
from quadrant.tail import cycle_tone, read_tail_ac


def test_cycle_tone_ignores_the_ring_ripple():
    step, ring, tone_frequency, start = 1e-12, 3.75e9, 20e6, 3e-9
    time = np.arange(0, start + 1 / tone_frequency + 0.1e-9, step)
    value = 960e-6 + 0.2e-6 * np.sin(2 * np.pi * tone_frequency * (time - start) + 1.0) + 100e-6 * np.sin(2 * np.pi * 8 * ring * time)
    rises = np.arange(0, time[-1], 1 / ring)
    amplitude, mean = cycle_tone(time, value, rises, tone_frequency, start)
    assert amplitude == pytest.approx(0.2e-6, rel=0.02)
    assert mean == pytest.approx(960e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        cycle_tone(time, value, rises[rises < 30e-9], tone_frequency, start)


def test_cycle_tone_over_half_a_period():
    step, ring, tone_frequency, start = 1e-12, 3.75e9, 6e6, 3e-9
    time = np.arange(0, start + 0.5 / tone_frequency + 0.1e-9, step)
    value = 960e-6 + 0.3e-6 * np.sin(2 * np.pi * tone_frequency * (time - start) + 2.0) + 100e-6 * np.sin(2 * np.pi * 8 * ring * time)
    rises = np.arange(0, time[-1], 1 / ring)
    amplitude, mean = cycle_tone(time, value, rises, tone_frequency, start, periods=0.5)
    assert amplitude == pytest.approx(0.3e-6, rel=0.02)
    assert mean == pytest.approx(960e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        cycle_tone(time, value, rises, tone_frequency, start, periods=1.0)


def test_read_tail_ac(tmp_path):
    frequency = np.logspace(6, 8, 5)
    rows = np.column_stack([frequency, 4e-5 * np.ones(5), frequency, 1e-6 * np.ones(5)])
    np.savetxt(tmp_path / "tail_ac.txt", rows)
    (tmp_path / "tail_ac.log").write_text("tail_current = 9.6e-04\ntail_gm = 9.4e-04\n")
    tail = read_tail_ac(tmp_path)
    assert tail["current"] == pytest.approx(9.6e-4)
    assert tail["gm"] == pytest.approx(9.4e-4)
    assert tail["admittance"][2] == pytest.approx(4e-5 + 1e-6j)
    (tmp_path / "tail_ac.log").write_text("tail_current = 9.6e-04\n")
    with pytest.raises(MeasureError):
        read_tail_ac(tmp_path)
    (tmp_path / "tail_ac.log").write_text("tail_current = 9.6e-04\ntail_gm = 9.4e-04\n")
    np.savetxt(tmp_path / "tail_ac.txt", rows[:, :3])
    with pytest.raises(MeasureError):
        read_tail_ac(tmp_path)
