import numpy as np
import pytest

from benches.vco import landing_range, lock_gains
from model.waves import WaveformError


def bent(points):
    """6.4 GHz at 0.6 V, 600 MHz/V falling by 400 MHz/V per volt."""
    return 6.4e9 + 6e8 * (points - 0.6) - 2e8 * (points - 0.6) ** 2


def test_landing_range_spans_the_landing_error_either_side_of_the_preset():
    points = np.linspace(0.4, 0.8, 17)
    low, high = landing_range(points, bent(points), 1.2)
    assert bent(np.array(low)) == pytest.approx(6.4e9 * 0.991, rel=2e-5)
    assert bent(np.array(high)) == pytest.approx(6.4e9 * 1.009, rel=2e-5)


def test_lock_gains_at_the_lock_point_and_over_the_landing_range():
    points = np.linspace(0.42, 0.78, 15)
    volts, gain, least, most = lock_gains(points, bent(points), 1.2, 6.4e9)
    assert volts == pytest.approx(0.6, abs=1e-3)
    assert gain == pytest.approx(6e8, rel=2e-3)
    assert least < gain < most
    assert least == pytest.approx(6e8 - 4e8 * 0.1, rel=0.02)
    assert most == pytest.approx(6e8 + 4e8 * 0.1, rel=0.02)


def test_lock_gains_refuse_a_target_off_the_curve():
    points = np.linspace(0.42, 0.78, 15)
    with pytest.raises(WaveformError):
        lock_gains(points, bent(points), 1.2, 6.6e9)
