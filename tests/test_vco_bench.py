import numpy as np
import pytest

from benches.vco import landing_error, landing_range, lock_gains, presets, sag_of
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


@pytest.mark.parametrize("bend", [-2e8, 2e8])
def test_lock_gains_find_the_least_and_most_gain_whichever_way_the_curve_bends(bend):
    points = np.linspace(0.42, 0.78, 15)
    freqs = 6.2e9 + 5e8 * (points - 0.6) + bend * (points - 0.6) ** 2
    volts, gain, least, most = lock_gains(points, freqs, 1.2, 6.2e9)
    assert volts == pytest.approx(0.6, abs=1e-3)
    ends = np.array(landing_range(points, freqs, 1.2))
    slopes = 5e8 + 2 * bend * (ends - 0.6)
    assert least == pytest.approx(slopes.min(), rel=5e-3)
    assert most == pytest.approx(slopes.max(), rel=5e-3)
    assert most - least == pytest.approx(4 * abs(bend) * 0.11, rel=0.05)


def test_lock_gains_refuse_a_landing_range_past_the_curve():
    points = np.linspace(0.42, 0.78, 15)
    freqs = 6.2e9 + 5e8 * (points - 0.6)
    with pytest.raises(WaveformError):
        lock_gains(points, freqs, 1.2, 6.2e9, error=0.015)


# LOCK BAND

def chords(steps, first=6.0e9, width=0.04):
    """Edge pairs of bands whose chord midpoints rise by the given fractional steps."""
    middles = [first]
    for step in steps:
        middles.append(middles[-1] * (1 + step))
    return {band: np.array([middle * (1 - width / 2), middle * (1 + width / 2)]) for band, middle in enumerate(middles)}


def test_presets_are_the_edge_chords_raised_by_the_sag():
    edges = chords([0.01] * 15)
    assert presets(edges, 0.004)[3] == pytest.approx(6.0e9 * 1.01 ** 3 * 1.004, rel=1e-12)


@pytest.mark.parametrize("steps, band, error", [
    ([0.01] * 15, 6, 0.009),                              # 0.89 %, held at the floor
    ([0.012] * 15, 6, 0.006 + 1 / 256),
    ([0.01] * 6 + [0.014] + [0.01] * 8, 6, 0.007 + 1 / 256),   # the larger step is above band 6
    ([0.01] * 5 + [0.014] + [0.01] * 9, 6, 0.007 + 1 / 256),   # and here below it
    ([0.015] + [0.01] * 14, 0, 0.0075 + 1 / 256 + 0.005),     # band 0 adds its step's distance from the mean
    ([0.01] * 14 + [0.013], 15, 0.0065 + 1 / 256),
])
def test_landing_error_from_the_neighbouring_steps(steps, band, error):
    assert landing_error(chords(steps), band, 0.003) == pytest.approx(error, rel=1e-3)


def test_sag_is_read_at_the_preset():
    points = np.linspace(0.42, 0.78, 15)
    edges = np.array([6.0e9, 6.2e9])
    sag = sag_of((points, 6.12e9 + 5e8 * (points - 0.6)), edges, 1.2)
    assert sag == pytest.approx(0.02 / 6.1, rel=1e-9)
