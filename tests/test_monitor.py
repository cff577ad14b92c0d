import numpy as np
import pytest

from benches.phase_monitor import READ, SEARCH_STOP, STOP, flags
from model.monitor import farthest, logic_level, narrow, pulse_width
from model.waves import WaveformError


def pulses(starts, widths, stop=20e-9, points=200001):
    time = np.linspace(0, stop, points)
    values = np.zeros_like(time)
    for start, width in zip(starts, widths):
        values[(time >= start) & (time < start + width)] = 1.2
    return time, values


# PULSE WIDTH

def test_pulse_width_takes_the_first_pulse_after_the_time():
    time, values = pulses([1e-9, 6e-9, 11e-9], [300e-12, 150e-12, 600e-12])
    assert pulse_width(time, values, 0.6, 5e-9) == pytest.approx(150e-12, abs=0.2e-12)
    assert pulse_width(time, values, 0.6, 10e-9) == pytest.approx(600e-12, abs=0.2e-12)


def test_pulse_width_is_the_high_time_not_the_low_time():
    time, values = pulses([1e-9, 5e-9], [1e-9, 1e-9])
    assert pulse_width(time, 1.2 - values, 0.6, 0.5e-9) == pytest.approx(3e-9, abs=1e-12)
    assert pulse_width(time, values, 0.6, 0.5e-9) == pytest.approx(1e-9, abs=1e-12)


def test_pulse_cut_off_by_the_end_fails():
    time, values = pulses([19e-9], [5e-9])
    with pytest.raises(WaveformError):
        pulse_width(time, values, 0.6, 10e-9)


def test_no_pulse_fails():
    time, values = pulses([1e-9], [1e-9])
    with pytest.raises(WaveformError):
        pulse_width(time, values, 0.6, 5e-9)


def test_garbled_time_fails():
    time, values = pulses([1e-9], [1e-9])
    with pytest.raises(WaveformError):
        pulse_width(time[::-1], values, 0.6, 0.0)


# LOGIC LEVEL

def test_logic_level_reads_both_levels():
    time, values = pulses([5e-9], [5e-9])
    assert logic_level(time, values, 7e-9, 1.2) is True
    assert logic_level(time, values, 12e-9, 1.2) is False


def test_logic_level_between_levels_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        logic_level(time, np.full(11, 0.6), 0.5e-9, 1.2)


def test_logic_level_outside_the_run_fails():
    time, values = pulses([5e-9], [5e-9], stop=10e-9)
    with pytest.raises(WaveformError):
        logic_level(time, values, 12e-9, 1.2)


def test_logic_level_of_truncated_input_fails():
    time, values = pulses([5e-9], [5e-9])
    with pytest.raises(WaveformError):
        logic_level(time, values[:-3], 7e-9, 1.2)


# BRACKET

def test_narrow_moves_the_side_given_by_the_flag():
    assert narrow(10e-12, 300e-12, 155e-12, True) == (10e-12, 155e-12)
    assert narrow(10e-12, 300e-12, 155e-12, False) == (155e-12, 300e-12)


def test_narrow_refuses_an_offset_outside_the_bracket():
    with pytest.raises(ValueError):
        narrow(10e-12, 300e-12, 400e-12, True)


# WORST OF TWO

def test_farthest_picks_the_side_that_fails_first_in_both_orders():
    assert farthest([95e-12, 138e-12], 70e-12, 140e-12) == 138e-12
    assert farthest([138e-12, 95e-12], 70e-12, 140e-12) == 138e-12
    assert farthest([72e-12, 120e-12], 70e-12, 140e-12) == 72e-12
    assert farthest([120e-12, 72e-12], 70e-12, 140e-12) == 72e-12


def test_farthest_of_nothing_fails():
    with pytest.raises(ValueError):
        farthest([], 70e-12, 140e-12)


# FLAGS OF ONE RUN

class Supply:
    vdd = 1.2


def monitor_run(sets, stop, cleared_at=2.94e-9):
    """wide of each monitor, rising at 1.5 ns where it sets and falling again when clear ends."""
    time = np.linspace(0, stop, int(stop / 1e-12) + 1)
    traces = {}
    for index, set_there in enumerate(sets):
        wide = np.where((time > 1.5e-9) & (time < cleared_at), 1.2, 0.0) if set_there else np.zeros_like(time)
        traces[f"v(wide_p{index})"] = wide
    return time, traces


def test_flags_read_each_monitor_in_order():
    time, traces = monitor_run([True, False], SEARCH_STOP)
    assert flags(Supply, time, traces, 2, cleared=False) == [True, False]
    time, traces = monitor_run([False, True], STOP)
    assert flags(Supply, time, traces, 2) == [False, True]


def test_flag_that_clear_leaves_set_fails():
    time, traces = monitor_run([True], STOP, cleared_at=STOP)
    with pytest.raises(WaveformError):
        flags(Supply, time, traces, 1)


def test_search_run_ends_after_the_read_and_cannot_stand_for_the_clear_check():
    assert READ < SEARCH_STOP < STOP - 0.2e-9
    time, traces = monitor_run([True], SEARCH_STOP)
    with pytest.raises(WaveformError):
        flags(Supply, time, traces, 1)
