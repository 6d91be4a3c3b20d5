import numpy as np
import pytest

from quadrant.measure import MeasureError
from quadrant.paths import following_delay


def test_following_delay_both_ways():
    causes = np.arange(10) * 266e-12
    assert following_delay(causes, causes[::3] + 40e-12, 150e-12) == pytest.approx(40e-12)
    assert following_delay(causes, causes[2::12] + 43e-12, 150e-12, before=True) == pytest.approx(43e-12)
    with pytest.raises(MeasureError):
        following_delay(causes, causes + 200e-12, 150e-12)
