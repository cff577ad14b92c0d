import numpy as np
import pytest

from model.oscillator import TAU, stimulus, static
from model.waves import WaveformError


# STATIC CURVE

def test_static_removes_an_offset_in_proportion_to_rate():
    truth = np.array([6.30e9, 6.40e9, 6.50e9])
    lag = np.array([-3e-7, -2e-7, -1e-7])  # Hz per V/s
    up_rate, down_rate = np.array([4e7, 5e7, 6e7]), np.array([-6e7, -5e7, -4e7])
    freqs, found = static((truth + lag * up_rate, up_rate), (truth + lag * down_rate, down_rate))
    assert freqs == pytest.approx(truth, rel=1e-12)
    assert found == pytest.approx(lag)


def test_static_refuses_a_fall_read_as_a_rise():
    rate = np.array([5e7, 5e7])
    with pytest.raises(WaveformError):
        static((np.array([6.3e9, 6.4e9]), rate), (np.array([6.3e9, 6.4e9]), rate))


# STIMULI

@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
@pytest.mark.parametrize("kind", ["window", "landing", "up"])
def test_vcp_stays_inside_the_rails_and_the_parts_follow_in_order(vdd, kind):
    points, parts, stop = stimulus(vdd, kind, vdd / 2)
    times, volts = np.array(points).T
    assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(stop)
    assert volts.min() >= 0.0 and volts.max() <= vdd
    assert parts[0][2] == 1 and all(part[0] < part[1] for part in parts)
    if kind != "up":
        assert parts[1][2] == -1 and parts[1][0] == pytest.approx(parts[0][1])


def test_vcp_leads_a_rise_by_tau_times_its_slope():
    points, _, _ = stimulus(1.2, "landing", 0.6)
    (start, begin), (end, finish) = points[2], points[3]
    slope = (points[4][1] - points[1][1]) / (end - start)
    assert begin - points[1][1] == pytest.approx(TAU * slope, rel=1e-2)
