import numpy as np
import pytest

from model.divider import passing_range, quadrature_phase
from model.waves import WaveformError

CLOCK = 6.4e9
STEP = 2e-12


def divider(ratio=2, lag=90.0, swing=0.4, stop=4e-9, frequency=CLOCK):
    """Differential clock and I and Q outputs at frequency / ratio, Q lagging I by lag degrees."""
    time = np.arange(0, stop, STEP)
    output = frequency / ratio
    clock = 0.4 * np.sin(2 * np.pi * frequency * time)
    inphase = swing * np.tanh(3 * np.sin(2 * np.pi * output * time - 0.3))
    quadrature = swing * np.tanh(3 * np.sin(2 * np.pi * output * time - 0.3 - np.radians(lag)))
    return time, clock, inphase, quadrature


# KNOWN ANSWERS

@pytest.mark.parametrize("lag", [90.0, 80.0, 97.5])
def test_quadrature_lag_is_read_within_a_quarter_degree(lag):
    time, clock, inphase, quadrature = divider(lag=lag)
    assert quadrature_phase(time, clock, inphase, quadrature, CLOCK, 1e-9) == pytest.approx(lag, abs=0.25)


def test_the_lag_does_not_depend_on_the_clock_frequency():
    time, clock, inphase, quadrature = divider(frequency=11e9)
    assert quadrature_phase(time, clock, inphase, quadrature, 11e9, 1e-9) == pytest.approx(90.0, abs=0.5)


# REFUSED DIVISION

@pytest.mark.parametrize("ratio", [1, 4])
def test_a_ratio_other_than_two_fails(ratio):
    time, clock, inphase, quadrature = divider(ratio=ratio, stop=8e-9)
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, inphase, quadrature, CLOCK, 1e-9)


def test_swapped_outputs_fail():
    time, clock, inphase, quadrature = divider()
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, quadrature, inphase, CLOCK, 1e-9)


def test_a_small_swing_fails():
    time, clock, inphase, quadrature = divider(swing=0.05)
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, inphase, quadrature, CLOCK, 1e-9, swing=0.15)


def test_a_divider_at_its_own_frequency_fails():
    time, clock, inphase, quadrature = divider(frequency=5.9e9)
    clock = 0.4 * np.sin(2 * np.pi * CLOCK * time)
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, inphase, quadrature, CLOCK, 1e-9)


def test_a_stalled_output_fails():
    time, clock, inphase, quadrature = divider()
    inphase = np.where(time > 3e-9, inphase[np.searchsorted(time, 3e-9)], inphase)
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, inphase, quadrature, CLOCK, 1e-9)


def test_a_truncated_record_fails():
    time, clock, inphase, quadrature = divider(stop=2e-9)
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, inphase, quadrature, CLOCK, 1e-9)


def test_a_missing_clock_fails():
    time, clock, inphase, quadrature = divider()
    with pytest.raises(WaveformError):
        quadrature_phase(time, np.zeros_like(clock), inphase, quadrature, CLOCK, 1e-9)


def test_unequal_lengths_fail():
    time, clock, inphase, quadrature = divider()
    with pytest.raises(WaveformError):
        quadrature_phase(time, clock, inphase[:-5], quadrature, CLOCK, 1e-9)


# PASSING RANGE

def test_the_range_runs_through_the_centre_until_a_miss():
    results = {5.5: True, 6.4: True, 7.3: True, 8.3: True, 9.3: False, 10.3: True}
    assert passing_range(results, 6.4) == (5.5, 8.3)


def test_the_range_ignores_the_order_of_the_steps():
    results = {10.3: True, 4.0: False, 7.3: True, 6.4: True, 4.75: True, 9.3: False}
    assert passing_range(results, 6.4) == (4.75, 7.3)
    assert passing_range(dict(reversed(list(results.items()))), 6.4) == (4.75, 7.3)


def test_a_miss_below_the_centre_ends_the_low_side_only():
    results = {4.0: True, 5.5: False, 6.4: True, 7.3: True}
    assert passing_range(results, 6.4) == (6.4, 7.3)


def test_no_division_at_the_centre_gives_no_range():
    assert passing_range({6.4: False, 7.3: True}, 6.4) is None


def test_a_missing_centre_fails():
    with pytest.raises(ValueError):
        passing_range({7.3: True}, 6.4)
