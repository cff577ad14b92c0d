import math

import numpy as np
import pytest

from model.spur import fm_spur_dbc, harmonic, local_gain, worst
from model.waves import WaveformError

FREF = 200e6


def ripple(amplitude, cycles=4, drift=0.0, points=6000):
    """vctrl at 0.6 V with a tone at fref, its harmonics, a pulse train and a drift, on an irregular grid."""
    time = np.sort(np.random.default_rng(3).uniform(0, cycles / FREF, points))
    time[0], time[-1] = 0.0, cycles / FREF
    phase = 2 * np.pi * FREF * time
    values = 0.6 + amplitude * np.sin(phase + 0.7) + 0.3 * amplitude * np.cos(2 * phase) + 0.2 * amplitude * np.sin(3 * phase)
    return time, values + drift * time * FREF


# FREF COMPONENT

def test_known_tone_is_recovered():
    time, values = ripple(1e-4)
    assert harmonic(time, values, FREF, 0.0, 4) == pytest.approx(1e-4, rel=2e-3, abs=0)


def test_double_amplitude_reads_double():
    time, values = ripple(2e-4)
    assert harmonic(time, values, FREF, 0.0, 4) == pytest.approx(2e-4, rel=2e-3, abs=0)


def test_drift_over_the_window_is_removed():
    time, values = ripple(1e-4, drift=5e-4)
    assert harmonic(time, values, FREF, 0.0, 4) == pytest.approx(1e-4, rel=5e-3, abs=0)


def test_window_inside_the_run():
    time, values = ripple(1e-4, cycles=6)
    assert harmonic(time, values, FREF, 1 / FREF, 4) == pytest.approx(1e-4, rel=2e-3, abs=0)


def test_truncated_waveform_fails():
    time, values = ripple(1e-4, cycles=3)
    with pytest.raises(WaveformError):
        harmonic(time, values, FREF, 0.0, 4)


def test_garbled_waveform_fails():
    time, values = ripple(1e-4)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(WaveformError):
        harmonic(time, broken, FREF, 0.0, 4)
    with pytest.raises(WaveformError):
        harmonic(time[::-1], values, FREF, 0.0, 4)
    with pytest.raises(WaveformError):
        harmonic(time[:-5], values, FREF, 0.0, 4)


# FM SPUR

def test_spur_of_a_known_ripple():
    # 500 MHz/V times 0.1 mV is 50 kHz of deviation, an index of 2.5e-4 and sidebands at 1.25e-4
    assert fm_spur_dbc(500e6, 1e-4, FREF) == pytest.approx(20 * math.log10(1.25e-4), abs=1e-9)
    assert fm_spur_dbc(500e6, 1e-4, FREF) == pytest.approx(-78.06, abs=0.01)


def test_factor_of_two_is_six_db():
    assert fm_spur_dbc(500e6, 2e-4, FREF) - fm_spur_dbc(500e6, 1e-4, FREF) == pytest.approx(6.02, abs=0.01)
    assert fm_spur_dbc(1e9, 1e-4, FREF) - fm_spur_dbc(500e6, 1e-4, FREF) == pytest.approx(6.02, abs=0.01)


def test_no_ripple_is_refused():
    with pytest.raises(WaveformError):
        fm_spur_dbc(500e6, 0.0, FREF)
    with pytest.raises(WaveformError):
        fm_spur_dbc(500e6, float("nan"), FREF)


def test_spur_from_a_synthetic_waveform():
    time, values = ripple(2e-4)
    amplitude = harmonic(time, values, FREF, 0.0, 4)
    assert fm_spur_dbc(500e6, amplitude, FREF) == pytest.approx(-72.04, abs=0.05)


# WORST POINT

def test_worst_point_in_both_orders():
    assert worst({"low": -71.0, "mid": -58.5, "high": -80.2}) == ("mid", -58.5)
    assert worst({"high": -80.2, "mid": -58.5, "low": -71.0}) == ("mid", -58.5)
    assert worst({"low": -44.0, "high": -61.0}) == ("low", -44.0)
    assert worst({"high": -61.0, "low": -44.0}) == ("low", -44.0)


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst({})


# OSCILLATOR GAIN

def test_local_gain_of_a_curved_tuning_curve():
    vctrl = np.round(np.arange(0.30, 0.901, 0.05), 6)
    freq = 6.3e9 + 600e6 * (vctrl - 0.3) - 300e6 * (vctrl - 0.3) ** 2
    assert local_gain(vctrl, freq, 0.60) == pytest.approx(600e6 - 600e6 * 0.3, rel=1e-6, abs=0)
    assert local_gain(vctrl, freq, 0.30) == pytest.approx(600e6 - 300e6 * 0.05, rel=1e-6, abs=0)


def test_local_gain_refuses_a_bad_curve():
    vctrl = np.array([0.3, 0.4, 0.5])
    with pytest.raises(WaveformError):
        local_gain(vctrl, np.array([6.4e9, 6.3e9, 6.5e9]), 0.4)
    with pytest.raises(WaveformError):
        local_gain(vctrl, np.array([6.3e9, 6.4e9, 6.5e9]), 0.7)
    with pytest.raises(WaveformError):
        local_gain(vctrl[:2], np.array([6.3e9, 6.4e9, 6.5e9]), 0.4)
