import importlib.util
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.loop import (LoopParameters, _PhaseDomain, bandwidth, filter_impedance, loop_gain_ratio, open_loop,
                        oscillator_transfer, phase_margin, reference_transfer, scaled_fits, start_time, step_response,
                        unity_gain)

PLAN = LoopParameters(icp=200e-6, r1=5.5e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=0.3e-12, ko=542e6, fref=200e6)


def second_order(icp=200e-6, ko=542e6, r1=5.5e3, c1=36e-12):
    """Loop with C1 and R1 alone, whose figures have closed forms."""
    return LoopParameters(icp=icp, r1=r1, c1=c1, c2=0.0, r3=0.0, c3=0.0, cvar=0.0, ko=ko, fref=200e6)


def closed_form(params):
    gain = params.icp * params.ko / (params.ratio * params.c1)  # K of K (1 + s tau) / s^2
    tau = params.r1 * params.c1
    crossover = math.sqrt(0.5 * gain ** 2 * tau ** 2 + math.sqrt(0.25 * gain ** 4 * tau ** 4 + gain ** 2))
    natural = math.sqrt(gain)
    damping = 0.5 * gain * tau / natural
    spread = 1 + 2 * damping ** 2
    corner = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    return crossover / (2 * math.pi), math.degrees(math.atan(crossover * tau)), corner / (2 * math.pi)


# TRANSFERS

def test_pm_transfer_tends_to_n_at_low_offsets():
    assert abs(reference_transfer(PLAN, 1e3)) == pytest.approx(32, rel=1e-3, abs=0)
    assert abs(reference_transfer(replace(PLAN, ratio=16), 1e3)) == pytest.approx(16, rel=1e-3, abs=0)


def test_oscillator_transfer_tends_to_one_at_high_offsets():
    assert abs(oscillator_transfer(PLAN, 90e6)) == pytest.approx(1, abs=2e-3)
    assert abs(oscillator_transfer(PLAN, 1e3)) < 1e-4


def test_filter_is_c_total_at_low_frequency():
    total = PLAN.c1 + PLAN.c2 + PLAN.c3 + PLAN.cvar
    impedance = filter_impedance(PLAN, 10.0)
    assert abs(impedance) == pytest.approx(1 / (2 * math.pi * 10.0 * total), rel=1e-3, abs=0)
    assert np.angle(impedance, deg=True) == pytest.approx(-90, abs=0.5)


def test_delay_only_adds_phase():
    late = replace(PLAN, delay=1e-9)
    assert abs(open_loop(late, 3e6)) == pytest.approx(abs(open_loop(PLAN, 3e6)), rel=1e-9, abs=0)
    assert phase_margin(PLAN) - phase_margin(late) == pytest.approx(360 * unity_gain(PLAN) * 1e-9, rel=1e-3, abs=0)


# KNOWN SECOND-ORDER CASE

@pytest.mark.parametrize("ko", [370e6, 575e6])
def test_second_order_figures(ko):
    params = second_order(ko=ko)
    crossover, margin, corner = closed_form(params)
    assert unity_gain(params) == pytest.approx(crossover, rel=1e-4, abs=0)
    assert phase_margin(params) == pytest.approx(margin, abs=0.01)
    assert bandwidth(params) == pytest.approx(corner, rel=1e-4, abs=0)


def test_bandwidth_follows_gain():
    low, high = second_order(icp=100e-6), second_order(icp=400e-6)
    assert bandwidth(low) < bandwidth(second_order()) < bandwidth(high)
    assert bandwidth(high) / bandwidth(low) > 2.5


def test_plan_loop_in_its_range():
    assert 4.0e6 < bandwidth(PLAN) < 5.0e6
    assert 55 < phase_margin(PLAN) < 62


# STEP RESPONSE

def continuous_step(params, step, cycles):
    """The same loop with the PFD as a continuous phase comparator, for comparison at low loop bandwidth."""
    from scipy.linalg import expm
    load = params.c3 + params.cvar
    p = params
    matrix = np.array([
        [-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0, 0],
        [1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2), 1 / (p.r3 * p.c2), -p.icp / p.c2],
        [0, 1 / (p.r3 * load), -1 / (p.r3 * load), 0],
        [0, 0, p.ko / p.ratio, 0],
    ])
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = matrix
    augmented[1, 4] = p.icp * p.fref * step / p.c2
    state, errors = np.array([0, 0, 0, 0, 1.0]), []
    propagate = expm(augmented / p.fref)
    for _ in range(cycles):
        errors.append(step - state[3] / p.fref)
        state = propagate @ state
    return np.array(errors)


@pytest.mark.parametrize("interval, current", [(1e-12, 0.0), (0.1e-9, 2e-4), (2.5e-9, -2e-4), (5e-9, 0.0)])
def test_modal_solution_equals_the_matrix_exponential(interval, current):
    from scipy.linalg import expm
    model = _PhaseDomain(PLAN)
    state = np.array([1e-3, 4e-3, -2e-3, 0.3])
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = model.matrix
    augmented[:4, 4] = model.input * current
    expected = (expm(augmented * interval) @ np.append(state, 1.0))[:4]
    assert np.allclose(model.advance(state, interval, current), expected, rtol=1e-12, atol=1e-18)


def test_step_starts_at_step_and_settles():
    errors = step_response(PLAN, 40e-12, 200)
    assert errors[0] == pytest.approx(40e-12, abs=1e-16)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 0.5e-12


def test_step_matches_continuous_loop():
    slow = replace(PLAN, icp=50e-6)
    errors = step_response(slow, 40e-12, 60)
    assert np.max(np.abs(errors - continuous_step(slow, 40e-12, 60))) < 0.03 * 40e-12


def test_step_sign_and_scale():
    # Pulses centred between the edges make the loop slightly nonlinear, by a few fs here.
    up = step_response(PLAN, 40e-12, 40)
    down = step_response(PLAN, -20e-12, 40)
    assert np.allclose(down, -0.5 * up, atol=20e-15)


def test_phase_error_only_shifts_start():
    errors = step_response(PLAN, 0.0, 40, phase_error=10e-12)
    assert errors[0] == pytest.approx(10e-12, abs=1e-16)
    assert errors[0] > errors[5]


def test_static_offset_is_where_the_loop_settles():
    errors = step_response(PLAN, 40e-12, 200, phase_error=6e-12, offset=6e-12)
    assert errors[0] == pytest.approx(46e-12, abs=1e-16)
    assert errors[-1] == pytest.approx(6e-12, abs=0.5e-12)
    assert np.allclose(errors - 6e-12, step_response(PLAN, 40e-12, 200), atol=1e-16)


def test_frequency_error_drives_error_up_first():
    # An oscillator running fast makes feedback edges early, so the error falls below zero before the loop
    # pulls it back.
    errors = step_response(PLAN, 0.0, 60, frequency_error=1e6)
    assert errors[0] == pytest.approx(0, abs=1e-16)
    assert errors[1] < 0
    assert np.argmin(errors) > 2
    assert abs(errors[-1]) < abs(errors.min())


def test_sampling_delay_slows_first_correction():
    fast = step_response(PLAN, 40e-12, 3)
    late = step_response(replace(PLAN, delay=0.5e-9), 40e-12, 3)
    assert late[1] == pytest.approx(fast[1], abs=1e-12)
    assert not np.allclose(late, fast, atol=1e-16)


# OFFSET-FREE START

def test_plate_is_placed_by_the_frequency_and_the_mean_vctrl():
    # Both starts put the C1 plate at the lock point with vcp and vctrl 5 mV above it.
    measured = step_response(PLAN, 120e-12, 20, frequency_error=PLAN.ko * 5e-3, vcp=5e-3, vctrl=5e-3, vctrl_mean=5e-3)
    charged = step_response(PLAN, 120e-12, 20, vcp=5e-3, vctrl=5e-3, vctrl_mean=0.0)
    assert np.allclose(measured, charged, atol=1e-18)


def test_zero_filter_state_is_the_plain_start():
    plain = step_response(PLAN, 120e-12, 20, phase_error=3e-12, frequency_error=2e5)
    same = step_response(PLAN, 120e-12, 20, phase_error=3e-12, frequency_error=2e5, vcp=0.0, vctrl=0.0, vctrl_mean=0.0)
    assert np.array_equal(plain, same)


def test_charge_on_c2_runs_the_oscillator_fast():
    rest = step_response(PLAN, 120e-12, 10)
    charged = step_response(PLAN, 120e-12, 10, vcp=5e-3, vctrl=5e-3, vctrl_mean=0.0)
    assert charged[0] == pytest.approx(rest[0], abs=1e-15)
    assert np.all(charged[1:] < rest[1:] - 1e-12)


def test_start_time_is_before_both_first_edges():
    assert start_time(PLAN, 120e-12, 3e-12) == pytest.approx(-120e-12 - 0.5e-9)
    assert start_time(PLAN, -20e-12, 30e-12) == pytest.approx(20e-12 - 0.5e-9)


def test_non_finite_start_fails():
    with pytest.raises(ValueError):
        step_response(PLAN, 120e-12, 10, vcp=float("nan"))


# LOOP-GAIN FIT

START = {"phase_error": -2e-12, "frequency_error": 6e4, "vcp": 3e-3, "vctrl": 1.5e-3, "vctrl_mean": 1e-3}


@pytest.mark.parametrize("gain", [0.8, 1.0, 1.25])
def test_fit_recovers_a_known_gain(gain):
    measured = step_response(replace(PLAN, ko=PLAN.ko * gain), 120e-12, 40, **START)
    assert loop_gain_ratio(PLAN, measured, 120e-12, **START) == pytest.approx(gain, rel=1e-3)


def test_fit_resolves_the_scaled_models():
    measured = step_response(PLAN, 120e-12, 40, **START)
    for scale in (0.7, 1.3):
        found = loop_gain_ratio(replace(PLAN, ko=PLAN.ko * scale), measured, 120e-12, **START)
        assert found == pytest.approx(1 / scale, rel=1e-3)
        assert not 0.85 <= found <= 1.15


@pytest.mark.parametrize("scales", [(0.7, 1.3), (1.3, 0.7)])
def test_scaled_fits_come_in_order_after_the_plain_fit(scales):
    measured = step_response(replace(PLAN, ko=PLAN.ko * 1.1), 120e-12, 40, **START)
    found = scaled_fits(PLAN, measured, 120e-12, scales, **START)
    assert found == pytest.approx([1.1, 1.1 / scales[0], 1.1 / scales[1]], rel=1e-3)


def test_fit_catches_a_factor_of_two():
    measured = step_response(replace(PLAN, icp=2 * PLAN.icp), 120e-12, 40)
    assert loop_gain_ratio(PLAN, measured, 120e-12) == pytest.approx(2.0, rel=1e-3)


def test_fit_refuses_a_swapped_sign():
    measured = step_response(PLAN, 120e-12, 40, **START)
    with pytest.raises(ValueError):
        loop_gain_ratio(PLAN, -measured, 120e-12, **START)


def test_fit_refuses_a_loop_that_does_not_correct():
    with pytest.raises(ValueError):
        loop_gain_ratio(PLAN, np.full(40, 120e-12), 120e-12)


@pytest.mark.parametrize("measured", [np.array([]), np.full(5, 1e-12), np.where(np.arange(40) == 7, np.nan, 1e-12)])
def test_fit_refuses_missing_samples(measured):
    with pytest.raises(ValueError):
        loop_gain_ratio(PLAN, measured, 120e-12)


# BAD INPUT

@pytest.mark.parametrize("change", [{"icp": -1e-6}, {"c1": 0.0}, {"ko": float("nan")}, {"fref": 0.0}, {"delay": -1e-12}])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        bandwidth(replace(PLAN, **change))


def test_slipping_loop_fails():
    with pytest.raises(ValueError):
        step_response(PLAN, 2.6e-9, 5)


def test_time_domain_needs_ripple_poles():
    with pytest.raises(ValueError):
        step_response(second_order(), 40e-12, 5)


# CYCLES BY CORNER

def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("corner, cycles", [("typical", 40), ("slow", 10), ("fast", 10), ("", 40), ("Slow", 40)])
def test_only_slow_and_fast_run_ten_cycles(corner, cycles):
    assert loop_bench().judged_cycles(corner) == cycles


def test_lock_typical_figure_keeps_its_name_at_forty_cycles():
    bench = loop_bench()
    assert bench.settled_names(40) == ("phase_error_ps", "phase_slope_ps")
    assert bench.settled_names(10) == ("phase_error_cycles_1_10_ps", "phase_slope_cycles_1_10_ps")
    assert bench.settled_names(25) == ("phase_error_cycles_16_25_ps", "phase_slope_cycles_16_25_ps")


def test_fewer_cycles_than_the_lock_window_fail():
    with pytest.raises(ValueError):
        loop_bench().settled_names(9)


@pytest.mark.parametrize("scaled, resolved", [
    ((1.38, 0.743), True), ((0.743, 1.38), True),
    ((1.38, 0.86), False), ((0.86, 1.38), False),
    ((1.14, 0.70), False), ((0.70, 1.14), False),
    ((0.85, 1.3), False), ((1.15, 0.7), False),
    ((0.849, 1.151), True),
])
def test_scaled_fits_must_all_fall_outside_the_window(scaled, resolved):
    assert loop_bench().resolves(scaled) is resolved


@pytest.mark.parametrize("scaled", [(), (1.4, float("nan")), (float("inf"), 0.7)])
def test_missing_scaled_fits_fail(scaled):
    with pytest.raises(ValueError):
        loop_bench().resolves(scaled)


@pytest.mark.parametrize("ko", [370e6, 575e6])
def test_varactor_load_costs_phase(ko):
    # The load sits at vctrl beside C3, below the third pole it adds to C2's lag, so more load can only
    # lower the margin at a fixed lock point.
    light = LoopParameters(icp=200e-6, r1=5.9e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=0.30e-12, ko=ko,
                           fref=200e6, delay=330e-12)
    heavy = replace(light, cvar=0.55e-12)
    assert phase_margin(light) > phase_margin(heavy) + 1.0
