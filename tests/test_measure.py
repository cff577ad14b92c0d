import numpy as np
import pytest

from model.measure import (band_overlaps, correction_sign, count_error, counts_per_cycle, cycle_means, edge_frequency,
                           frequency, gain_at, inverse, largest, local_value, lock_point, period, phase_errors, ripple, slope, step_error,
                           tuning_gain, window_margin, worst)
from model.waves import WaveformError


def clock(freq, stop, points, delay=0.0):
    time = np.sort(np.random.default_rng(7).uniform(0, stop, points))
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * freq * (time - delay))


# PERIOD

def test_period_of_a_6g4_clock_on_an_irregular_grid():
    time, values = clock(6.4e9, 10e-9, 60000)
    assert period(time, values, 0.6) == pytest.approx(156.25e-12, rel=1e-4, abs=0)
    assert frequency(time, values, 0.6) == pytest.approx(6.4e9, rel=1e-4, abs=0)


def test_period_tells_a_clock_from_its_half():
    time, values = clock(3.2e9, 10e-9, 60000)
    assert period(time, values, 0.6) == pytest.approx(312.5e-12, rel=1e-4, abs=0)


def test_period_after_start_ignores_the_early_edges():
    time = np.linspace(0, 10e-9, 100001)
    values = np.where(time < 4e-9, np.sin(2 * np.pi * 1e9 * time), np.sin(2 * np.pi * 2e9 * time))
    assert period(time, values, 0.0, start=4.2e-9) == pytest.approx(0.5e-9, rel=1e-4, abs=0)


def test_period_needs_three_edges():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(WaveformError):
        period(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


def test_edge_frequency_of_one_reference_cycle_400_ppm_fast():
    edges = 1e-9 + np.arange(200) / (6.4e9 * 1.0004)
    assert edge_frequency(edges, 5e-9, 10e-9) == pytest.approx(6.4e9 * 1.0004, rel=1e-9, abs=0)
    assert edge_frequency(edges[::2], 5e-9, 10e-9) == pytest.approx(3.2e9 * 1.0004, rel=1e-9, abs=0)


def test_edge_frequency_uses_only_the_window():
    edges = np.concatenate([np.arange(40) * 0.25e-9, 10e-9 + np.arange(1, 41) * 0.125e-9])
    assert edge_frequency(edges, 0.0, 9.9e-9) == pytest.approx(4e9, rel=1e-6, abs=0)
    assert edge_frequency(edges, 10.1e-9, 20e-9) == pytest.approx(8e9, rel=1e-6, abs=0)


def test_edge_frequency_refuses_too_few_or_unordered_edges():
    with pytest.raises(WaveformError):
        edge_frequency([1e-9, 2e-9, 3e-9], 1.5e-9, 3e-9)
    with pytest.raises(WaveformError):
        edge_frequency([1e-9, 3e-9, 2e-9, 4e-9], 0.0, 5e-9)
    with pytest.raises(WaveformError):
        edge_frequency([1e-9, np.nan, 3e-9, 4e-9], 0.0, 5e-9)


# PHASE ERROR

def test_feedback_lagging_gives_a_positive_error():
    reference = np.arange(10) * 5e-9 + 1e-9
    assert phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12), rel=1e-6, abs=0)


def test_feedback_leading_gives_a_negative_error():
    reference = np.arange(10) * 5e-9 + 1e-9
    assert phase_errors(reference, reference - 40e-12) == pytest.approx(np.full(10, -40e-12), rel=1e-6, abs=0)


def test_phase_error_with_extra_feedback_edges_outside():
    reference = np.arange(4) * 5e-9 + 5e-9
    feedback = np.concatenate([[0.1e-9], reference + 10e-12, [30e-9]])
    assert phase_errors(reference, feedback) == pytest.approx(np.full(4, 10e-12), rel=1e-6, abs=0)


def test_slipped_cycle_is_refused():
    reference = np.arange(6) * 5e-9
    with pytest.raises(WaveformError):
        phase_errors(reference, np.array([0.0, 10e-9, 20e-9]))


def test_largest_keeps_the_sign_in_both_orders():
    assert largest([3e-12, -45e-12, 20e-12]) == pytest.approx(-45e-12, rel=1e-6, abs=0)
    assert largest([20e-12, -45e-12, 3e-12]) == pytest.approx(-45e-12, rel=1e-6, abs=0)
    assert largest([-3e-12, 45e-12]) == pytest.approx(45e-12, rel=1e-6, abs=0)


def test_slope_of_a_settling_error_keeps_its_size_and_sign():
    cycles = np.arange(10)
    assert slope(-44.0 + 1.5 * cycles) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert slope(12.0 - 3.0 * cycles) == pytest.approx(-3.0, rel=1e-6, abs=0)
    assert slope(np.full(10, -74.7)) == pytest.approx(0.0, abs=1e-12)


def test_slope_refuses_too_few_or_broken_values():
    with pytest.raises(WaveformError):
        slope([1.0, 2.0])
    with pytest.raises(WaveformError):
        slope([1.0, np.nan, 2.0, 3.0])


# MODEL AGREEMENT

def ringing(cycles=40):
    index = np.arange(cycles)
    return 40e-12 * np.exp(-index / 8) * np.cos(index / 5)


def test_step_error_of_one_cycle_off_by_4_ps_is_10_percent():
    transistor = ringing()
    model = transistor.copy()
    model[17] += 4e-12
    assert step_error(transistor, model, 40e-12) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert step_error(transistor, transistor, 40e-12) == 0.0


def test_step_error_catches_half_the_response_and_a_swapped_sign():
    transistor = ringing()
    assert step_error(transistor, transistor / 2, 40e-12) == pytest.approx(50.0, rel=1e-6, abs=0)
    assert step_error(transistor, -transistor, 40e-12) == pytest.approx(200.0, rel=1e-6, abs=0)
    assert step_error(transistor, transistor, -40e-12) == 0.0


def test_step_error_takes_the_larger_difference_in_both_orders():
    transistor = ringing()
    model = transistor.copy()
    model[3] -= 6e-12
    model[30] += 2e-12
    assert step_error(transistor, model, 40e-12) == pytest.approx(15.0, rel=1e-6, abs=0)
    assert step_error(model, transistor, 40e-12) == pytest.approx(15.0, rel=1e-6, abs=0)
    assert step_error(transistor[::-1], model[::-1], 40e-12) == pytest.approx(15.0, rel=1e-6, abs=0)


def test_step_error_refuses_unequal_empty_or_broken_responses():
    transistor = ringing()
    for first, second in ((transistor, transistor[:39]), (transistor[:39], transistor), ([], [])):
        with pytest.raises(WaveformError):
            step_error(first, second, 40e-12)
    broken = transistor.copy()
    broken[5] = np.nan
    with pytest.raises(WaveformError):
        step_error(transistor, broken, 40e-12)
    with pytest.raises(WaveformError):
        step_error(transistor, transistor, 0.0)


# CORRECTION SIGN

def pump_answer(move):
    """vcp at 0.6 V that moves by move after an edge at 20 ns, on a 200 MHz reference."""
    time = np.linspace(0, 30e-9, 3001)
    return time, 0.6 + move * np.clip((time - 20e-9) / 0.2e-9, 0, 1)


def test_pump_raising_vcp_after_a_lagging_feedback_corrects():
    time, vcp = pump_answer(8e-3)
    assert correction_sign(time, vcp, 20e-9, 5e-9, 120e-12, 5.4e8) == 1
    assert correction_sign(time, 2 * 0.6 - vcp, 20e-9, 5e-9, -120e-12, 5.4e8) == 1


def test_swapped_sign_is_caught():
    time, vcp = pump_answer(-8e-3)
    assert correction_sign(time, vcp, 20e-9, 5e-9, 120e-12, 5.4e8) == -1
    time, vcp = pump_answer(8e-3)
    assert correction_sign(time, vcp, 20e-9, 5e-9, 120e-12, -5.4e8) == -1


def test_a_dead_pump_is_no_correction():
    time, vcp = pump_answer(0.2e-3)
    assert correction_sign(time, vcp, 20e-9, 5e-9, 120e-12, 5.4e8) == 0


@pytest.mark.parametrize("change", [{"time": np.array([])}, {"vcp": np.full(3001, np.nan)}, {"edge": 28e-9},
                                    {"error": float("nan")}, {"ko": 0.0}, {"vcp": np.zeros(10)}])
def test_correction_sign_refuses_missing_input(change):
    time, vcp = pump_answer(8e-3)
    arguments = {"time": time, "vcp": vcp, "edge": 20e-9, "period": 5e-9, "error": 120e-12, "ko": 5.4e8} | change
    with pytest.raises(WaveformError):
        correction_sign(**arguments)


# CYCLE MEANS

def test_cycle_means_see_the_trend_under_a_fast_ripple():
    time = np.sort(np.random.default_rng(3).uniform(0, 50e-9, 400000))
    trend = 0.52 + 0.2e6 * time
    values = trend + 0.039 * np.sin(2 * np.pi * 12.8e9 * time + 1.0)
    edges = np.arange(1, 10) * 5e-9
    means = cycle_means(time, values, edges)
    assert means == pytest.approx(0.52 + 0.2e6 * (edges[:-1] + 2.5e-9), abs=2e-4)
    at_edges = np.interp(edges, time, values)
    assert np.max(np.abs(at_edges[:-1] - means)) > 0.01


def test_cycle_means_tell_a_rising_node_from_a_falling_one():
    time = np.linspace(0, 10e-9, 10001)
    edges = [2e-9, 4e-9, 6e-9]
    assert np.all(np.diff(cycle_means(time, 1.0 - 1e8 * time, edges)) < 0)
    assert cycle_means(time, 2e8 * time, edges) == pytest.approx([0.6, 1.0], rel=1e-6, abs=0)


def test_cycle_means_refuse_cycles_outside_the_waveform():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(WaveformError):
        cycle_means(time, np.zeros_like(time), [5e-9, 11e-9])
    with pytest.raises(WaveformError):
        cycle_means(time, np.zeros_like(time), [5e-9, 4e-9, 6e-9])


# EDGE COUNTS

def test_thirty_two_oscillator_edges_a_reference_cycle():
    slow = np.arange(6) * 5e-9 + 0.1e-9
    fast = np.arange(0, 30e-9, 5e-9 / 32)
    assert list(counts_per_cycle(fast, slow)) == [32] * 5
    assert count_error(fast, slow, 32) == 0


def test_a_missing_and_an_extra_edge_are_counted():
    slow = np.arange(6) * 5e-9 + 0.1e-9
    fast = np.arange(0, 30e-9, 5e-9 / 32)
    missing = np.delete(fast, 40)
    assert list(counts_per_cycle(missing, slow)) == [32, 31, 32, 32, 32]
    extra = np.sort(np.append(fast, 16.01e-9))
    assert count_error(extra, slow, 32) == 1
    assert count_error(fast, slow, 16) == 16


def test_counts_need_edges_spanning_the_cycles():
    with pytest.raises(WaveformError):
        counts_per_cycle(np.arange(10) * 1e-9, np.array([0.0, 20e-9]))


# OSCILLATOR GAIN

def test_tuning_gain_over_each_half():
    vctrl = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    freq = 6.4e9 + np.where(vctrl < 0.6, 400e6 * (vctrl - 0.6), 550e6 * (vctrl - 0.6))
    low, high = tuning_gain(vctrl, freq)
    assert low == pytest.approx(400e6, rel=1e-6, abs=0)
    assert high == pytest.approx(550e6, rel=1e-6, abs=0)


def test_tuning_gain_sign_follows_the_curve():
    vctrl = np.array([0.3, 0.6, 0.9])
    low, high = tuning_gain(vctrl, 6.4e9 - 500e6 * (vctrl - 0.6))
    assert low == pytest.approx(-500e6, rel=1e-6, abs=0) and high == pytest.approx(-500e6, rel=1e-6, abs=0)


def test_tuning_gain_needs_sorted_points():
    with pytest.raises(WaveformError):
        tuning_gain([0.9, 0.6, 0.3], [6.5e9, 6.4e9, 6.3e9])


def test_lock_point_inside_and_outside_a_band():
    vctrl, freq = [0.3, 0.6, 0.9], [6.2e9, 6.35e9, 6.5e9]
    assert lock_point(vctrl, freq, 6.4e9) == pytest.approx(0.7, rel=1e-6, abs=0)
    assert lock_point(vctrl, freq, 6.6e9) is None
    with pytest.raises(WaveformError):
        lock_point(vctrl, freq[::-1], 6.4e9)


def test_band_overlaps():
    curves = {0: [5.8e9, 6.0e9], 1: [5.95e9, 6.1e9], 2: [6.12e9, 6.3e9]}
    assert band_overlaps(curves) == pytest.approx([50e6, -20e6], rel=1e-6, abs=0)
    with pytest.raises(WaveformError):
        band_overlaps({0: [1, 2], 2: [3, 4]})


# CORNERS

def test_worst_of_unequal_corners_in_both_orders():
    first = {"typical": 6.10e9, "slow": 6.02e9, "fast": 6.14e9}
    second = dict(reversed(list(first.items())))
    assert worst(first, "max") == ("fast", 6.14e9) == worst(second, "max")
    assert worst(first, "min") == ("slow", 6.02e9) == worst(second, "min")


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst({}, "max")


# LOCAL FITS

def test_local_value_reads_a_line_at_the_point():
    x = np.linspace(0.2, 0.6, 41)
    y = 6.0e9 + 5.0e8 * x
    assert local_value(x, y, 0.4, 0.05) == pytest.approx(6.2e9, rel=1e-9, abs=0)


def test_local_value_ignores_samples_outside_its_reach():
    x = np.linspace(0.0, 1.0, 101)
    y = np.where(x < 0.7, 1.0 + x, 50.0)
    assert local_value(x, y, 0.3, 0.1) == pytest.approx(1.3, rel=1e-6, abs=0)


def test_local_value_refuses_a_bare_neighbourhood():
    with pytest.raises(WaveformError):
        local_value([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], 0.5, 0.05)


def test_gain_at_gives_the_slope_with_its_sign():
    points = np.linspace(0.3, 0.9, 25)
    assert gain_at(points, 6.4e9 + 4.5e8 * (points - 0.6), 0.6, 0.05) == pytest.approx(4.5e8, rel=1e-6, abs=0)
    assert gain_at(points, 6.4e9 - 4.5e8 * (points - 0.6), 0.6, 0.05) == pytest.approx(-4.5e8, rel=1e-6, abs=0)


def test_gain_at_refuses_a_point_near_the_end():
    points = np.linspace(0.3, 0.9, 25)
    with pytest.raises(WaveformError):
        gain_at(points, points, 0.88, 0.05)


def test_inverse_inside_and_beyond_both_ends():
    points = np.array([0.3, 0.6, 0.9])
    values = np.array([6.0e9, 6.3e9, 6.45e9])
    assert inverse(points, values, 6.15e9) == pytest.approx(0.45, rel=1e-6, abs=0)
    assert inverse(points, values, 5.9e9) == pytest.approx(0.2, rel=1e-6, abs=0)
    assert inverse(points, values, 6.5e9) == pytest.approx(1.0, rel=1e-6, abs=0)


def test_inverse_refuses_a_falling_curve():
    with pytest.raises(WaveformError):
        inverse([0.3, 0.6, 0.9], [6.3e9, 6.2e9, 6.1e9], 6.2e9)


# RIPPLE

def test_ripple_of_a_second_harmonic_on_a_ramp():
    time = np.linspace(0, 10 / 6.4e9, 20001)
    values = 0.5 + 2e7 * time + 0.039 * np.sin(2 * np.pi * 12.8e9 * time)
    edges = np.arange(11) / 6.4e9
    assert ripple(time, values, edges) == pytest.approx(np.full(10, 0.078), rel=1e-3, abs=0)


def test_ripple_takes_each_cycle_apart():
    time = np.linspace(0, 2e-9, 4001)
    values = np.where(time < 1e-9, 0.01, 0.05) * np.sin(2 * np.pi * 4e9 * time)
    assert ripple(time, values, [0.0, 1e-9, 2e-9]) == pytest.approx([0.02, 0.1], rel=1e-2, abs=0)


def test_ripple_refuses_cycles_outside_the_waveform():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(WaveformError):
        ripple(time, np.zeros_like(time), [0.5e-9, 1.5e-9])


# CONTROL WINDOW

def test_window_margin_takes_the_nearer_edge_with_its_sign():
    assert window_margin(0.4, 1.2) == pytest.approx(0.1, rel=1e-6, abs=0)
    assert window_margin(0.85, 1.2) == pytest.approx(0.05, rel=1e-6, abs=0)
    assert window_margin(0.25, 1.14) == pytest.approx(-0.05, rel=1e-6, abs=0)
    assert window_margin(0.9, 1.14) == pytest.approx(-0.06, rel=1e-6, abs=0)
