import math

import numpy as np
import pytest

from model.oscillator_model import output_swing, settling_time, start_phase, tuning_line
from model.waves import WaveformError

POINTS = np.round(np.arange(0.30, 0.901, 0.05), 3)


# TUNING LINE

def test_line_through_a_straight_curve():
    f0, ko = tuning_line(POINTS, 6.1e9 + 520e6 * POINTS, 0.6)
    assert ko == pytest.approx(520e6, rel=1e-9, abs=0)
    assert f0 == pytest.approx(6.1e9, rel=1e-12, abs=0)


def test_line_uses_only_the_points_near_the_centre():
    # The curve flattens at the top of the window, as the varactor saturates.
    freqs = 6.1e9 + 500e6 * POINTS - np.where(POINTS > 0.75, 2e9 * (POINTS - 0.75) ** 2, 0)
    f0, ko = tuning_line(POINTS, freqs, 0.5)
    assert ko == pytest.approx(500e6, rel=1e-9, abs=0)
    assert tuning_line(POINTS, freqs, 0.8)[1] < 450e6


def test_line_tells_a_gain_from_its_double():
    assert tuning_line(POINTS, 6e9 + 1e9 * POINTS, 0.6)[1] == pytest.approx(1e9, rel=1e-9, abs=0)


def test_line_needs_three_points():
    with pytest.raises(WaveformError):
        tuning_line(POINTS, 6e9 + 5e8 * POINTS, 0.6, span=0.03)


def test_falling_curve_is_refused():
    with pytest.raises(WaveformError):
        tuning_line(POINTS, 6.6e9 - 5e8 * POINTS, 0.6)


def test_garbled_curve_is_refused():
    freqs = 6e9 + 5e8 * POINTS
    freqs[5] = np.nan
    with pytest.raises(WaveformError):
        tuning_line(POINTS, freqs, 0.6)
    with pytest.raises(WaveformError):
        tuning_line(POINTS[:-1], 6e9 + 5e8 * POINTS, 0.6)


# OUTPUT SWING

def ramp_run(peak=0.45, common=0.72):
    time = np.linspace(0, 8e-9, 80001)
    vctrl = 0.3 + 0.6 * time / time[-1]
    swing = peak * (1 + 0.2 * (vctrl - 0.6))  # swing grows along the ramp
    wave = 0.5 * swing * np.sin(2 * np.pi * 6.4e9 * time)
    return time, common + wave, common - wave, vctrl


def test_swing_and_common_mode_at_the_lock_point():
    amplitude, common = output_swing(*ramp_run(), 0.6)
    assert amplitude == pytest.approx(0.45, rel=0.005, abs=0)
    assert common == pytest.approx(0.72, abs=1e-3)


def test_swing_is_read_near_the_centre_only():
    high = output_swing(*ramp_run(), 0.85)[0]
    low = output_swing(*ramp_run(), 0.35)[0]
    assert high > low
    assert high == pytest.approx(0.45 * 1.05, rel=0.005, abs=0)


def test_swing_outside_the_ramp_is_refused():
    with pytest.raises(WaveformError):
        output_swing(*ramp_run(), 1.0)


def test_swing_of_cut_traces_is_refused():
    time, outp, outn, vctrl = ramp_run()
    with pytest.raises(WaveformError):
        output_swing(time, outp[:-5], outn, vctrl, 0.6)


# START PHASE

FREF = 200e6


def divided_edge(phase, theta_d, fref=FREF, ratio=32):
    """First rising zero of sin(2 pi fref t + phase / ratio - theta_d) after t = 0."""
    offset = (theta_d - phase / ratio) / (2 * math.pi * fref)
    return offset % (1 / fref)


@pytest.mark.parametrize("error", [1e-9, -1e-9, 40e-12, -2.2e-9])
def test_start_phase_places_the_edge(error):
    theta_d = 0.12
    phase = start_phase(theta_d, error, FREF)
    assert abs(phase) <= 32 * math.pi
    assert divided_edge(phase, theta_d) == pytest.approx(error % (1 / FREF), abs=1e-15)


def test_start_phase_at_193m75():
    phase = start_phase(0.05, 300e-12, 193.75e6)
    assert divided_edge(phase, 0.05, 193.75e6) == pytest.approx(300e-12, abs=1e-15)


# SETTLING

def test_settling_time_after_the_last_excursion():
    times = np.arange(20) * 5e-9
    errors = np.array([900, 400, -120, 60, -30, 20, 55, 10, 5, -3] + [1] * 10) * 1e-12
    assert settling_time(times, errors, 50e-12) == pytest.approx(times[7], rel=1e-6, abs=0)


def test_settling_time_sees_a_negative_excursion():
    times = np.arange(20) * 5e-9
    errors = np.full(20, 1e-12)
    errors[12] = -51e-12
    assert settling_time(times, errors, 50e-12) == pytest.approx(times[13], rel=1e-6, abs=0)


def test_run_settled_from_the_start():
    times = np.arange(5) * 5e-9 + 1e-9
    assert settling_time(times, np.zeros(5), 50e-12) == pytest.approx(1e-9, rel=1e-6, abs=0)


def test_unsettled_run_has_no_settling_time():
    times = np.arange(5) * 5e-9
    assert settling_time(times, np.array([0, 0, 0, 0, 60e-12]), 50e-12) is None


def test_passing_through_the_limit_at_the_end_is_not_settled():
    times = np.arange(20) * 5e-9
    errors = np.full(20, 300e-12)
    errors[-2:] = [20e-12, -40e-12]
    assert settling_time(times, errors, 50e-12, hold=10) is None
    assert settling_time(times, errors, 50e-12, hold=2) == pytest.approx(times[18], rel=1e-6, abs=0)


def test_settling_refuses_garbled_errors():
    with pytest.raises(WaveformError):
        settling_time(np.arange(5.0), np.array([0, np.nan, 0, 0, 0]), 50e-12)
    with pytest.raises(WaveformError):
        settling_time(np.arange(5.0), np.zeros(4), 50e-12)
