import numpy as np
import pytest

from model.duty import complement_skew, duty_cycle, farthest
from model.waves import WaveformError

PERIOD = 312.5e-12
EDGE = 30e-12
VDD = 1.2


def clock(duty, cycles=12, delay=40e-12, points=20000):
    """Trapezoidal 3.2 GHz clock of the given duty at mid-supply, on an irregular time grid."""
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        rise = delay + cycle * PERIOD
        fall = rise + duty * PERIOD
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    stop = delay + cycles * PERIOD
    time = np.sort(np.concatenate([[0.0, stop], np.random.default_rng(3).uniform(0, stop, points)]))
    return time, np.interp(time, corners_t, corners_v)


# DUTY OF ONE CLOCK

@pytest.mark.parametrize("duty", [0.47, 0.5, 0.532])
def test_known_duty_is_read_within_half_a_permille(duty):
    time, values = clock(duty)
    assert duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD) == pytest.approx(duty, abs=5e-4)


def test_inverted_clock_reads_the_complement():
    time, values = clock(0.3)
    assert duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD) == pytest.approx(0.3, abs=5e-4)
    assert duty_cycle(time, VDD - values, 0.1 * VDD, 0.9 * VDD) == pytest.approx(0.7, abs=5e-4)


def test_start_skips_the_early_cycles():
    time, values = clock(0.5)
    values = np.where(time < 4 * PERIOD, VDD * (time % PERIOD < 0.2 * PERIOD), values)
    assert duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD, start=4.5 * PERIOD) == pytest.approx(0.5, abs=5e-4)


# REFUSED INPUT

def test_truncated_record_fails():
    time, values = clock(0.5, cycles=3)
    with pytest.raises(WaveformError):
        duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD, cycles=3)


def test_glitch_between_edges_fails():
    time, values = clock(0.5)
    glitch = (time > 5.3 * PERIOD) & (time < 5.4 * PERIOD)
    values = np.where(glitch, 0.0, values)
    with pytest.raises(WaveformError):
        duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD)


def test_clock_short_of_the_rails_fails():
    time, values = clock(0.5)
    values = 0.35 + 0.45 * values / VDD
    with pytest.raises(WaveformError):
        duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD)


@pytest.mark.parametrize("spoil", ["nan", "short", "backwards"])
def test_garbled_record_fails(spoil):
    time, values = clock(0.5)
    if spoil == "nan":
        values[len(values) // 2] = np.nan
    elif spoil == "short":
        values = values[:-1]
    else:
        time = time[::-1]
    with pytest.raises(WaveformError):
        duty_cycle(time, values, 0.1 * VDD, 0.9 * VDD)


# WORST PHASE

def test_farthest_picks_the_larger_distance_in_either_order():
    assert farthest({"clk0": 0.48, "clk90": 0.53}) == ("clk90", 0.53)
    assert farthest({"clk0": 0.53, "clk90": 0.48}) == ("clk0", 0.53)
    assert farthest({"clk0": 0.47, "clk90": 0.52}) == ("clk0", 0.47)
    assert farthest({"clk0": 0.52, "clk90": 0.47}) == ("clk90", 0.47)


def test_farthest_of_nothing_fails():
    with pytest.raises(WaveformError):
        farthest({})


# SKEW OF COMPLEMENTARY CLOCKS

def shifted(time, duty, delay, cycles=12):
    """A second clock, later by delay, on the time grid of the first."""
    edges, values = clock(duty, cycles=cycles + 1, delay=40e-12 + delay)
    return np.interp(time, edges, values)

@pytest.mark.parametrize("skew", [-6e-12, 0.0, 4e-12])
def test_known_skew_is_read_within_a_tenth_of_a_picosecond(skew):
    time, first = clock(0.5, delay=40e-12)
    second = shifted(time, 0.5, PERIOD / 2 + skew)
    assert complement_skew(time, first, second, VDD / 2, start=PERIOD) == pytest.approx(skew, abs=1e-13)


def test_swapped_clocks_give_the_opposite_sign():
    time, first = clock(0.5, delay=40e-12)
    second = shifted(time, 0.5, PERIOD / 2 + 5e-12)
    forward = complement_skew(time, first, second, VDD / 2, start=PERIOD)
    backward = complement_skew(time, second, first, VDD / 2, start=PERIOD)
    assert forward == pytest.approx(5e-12, abs=1e-13)
    assert backward == pytest.approx(-5e-12, abs=1e-13)


def test_skew_ignores_duty():
    time, first = clock(0.46, delay=40e-12)
    second = shifted(time, 0.53, PERIOD / 2)
    assert complement_skew(time, first, second, VDD / 2, start=PERIOD) == pytest.approx(0.0, abs=1e-13)


def test_clocks_in_phase_fail():
    time, first = clock(0.5, delay=40e-12)
    with pytest.raises(WaveformError):
        complement_skew(time, first, first.copy(), VDD / 2, start=PERIOD)


def test_quadrature_clocks_fail():
    time, first = clock(0.5, delay=40e-12)
    second = shifted(time, 0.5, PERIOD / 4)
    with pytest.raises(WaveformError):
        complement_skew(time, first, second, VDD / 2, start=PERIOD)


def test_short_record_fails_for_skew():
    time, first = clock(0.5, cycles=3)
    second = shifted(time, 0.5, PERIOD / 2, cycles=3)
    with pytest.raises(WaveformError):
        complement_skew(time, first, second, VDD / 2, start=PERIOD, cycles=3)
