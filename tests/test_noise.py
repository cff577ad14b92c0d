import math

import numpy as np
import pytest

from model.jitter import integrated_jitter, to_dbc
from model.loop import LoopParameters
from model.noise import (BOLTZMANN, SpectrumError, clock_budget, edge_timing, filter_phase, frequency_grid,
                         gate_bias_phase, kick_response, oscillator_phase, pump_phase, read_spectrum, reference_phase,
                         settled_gain, split_flicker)
from model.waves import WaveformError

PLAN = LoopParameters(icp=200e-6, r1=5.5e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=0.3e-12, ko=542e6, fref=200e6)
CASES = __import__("pathlib").Path(__file__).parent / "cases"


# INTEGRATED JITTER

def test_flat_spectrum_known_jitter():
    freq = np.logspace(4, 8, 9)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * 3.2e9)  # 7.03 ps
    assert integrated_jitter(freq, np.full(9, -100.0), 3.2e9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_falling_spectrum_known_jitter():
    # -80 dBc/Hz at 10 kHz falling 20 dB a decade integrates to 1e-8 x 1e4 x (1 - 1e-4) over the band.
    freq = np.array([1e3, 1e4, 1e8, 1e9])
    dbc = -80 - 20 * np.log10(freq / 1e4)
    expected = math.sqrt(2 * 1e-8 * 1e4 * (1 - 1e-4)) / (2 * math.pi * 6.4e9)
    assert integrated_jitter(freq, dbc, 6.4e9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_jitter_scales_with_power_and_carrier():
    freq = np.logspace(4, 8, 5)
    base = integrated_jitter(freq, np.full(5, -110.0), 3.2e9)
    assert integrated_jitter(freq, np.full(5, -110.0 + 10 * math.log10(4)), 3.2e9) == pytest.approx(2 * base, rel=1e-9, abs=0)
    assert integrated_jitter(freq, np.full(5, -110.0), 6.4e9) == pytest.approx(0.5 * base, rel=1e-9, abs=0)


@pytest.mark.parametrize("freq, dbc", [
    ([1e4, 1e6], [-100, -100, -100]),
    ([1e4, 1e5, 1e8], [-100, float("nan"), -100]),
    ([1e4, 1e8, 1e6], [-100, -100, -100]),
    ([1e5, 1e8], [-100, -100]),
    ([1e4, 1e7], [-100, -100]),
    ([1e4], [-100]),
])
def test_bad_spectrum_fails(freq, dbc):
    with pytest.raises(ValueError):
        integrated_jitter(freq, dbc, 3.2e9)


def test_to_dbc_is_half_the_phase_spectrum():
    assert to_dbc([2e-10])[0] == pytest.approx(-100, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        to_dbc([0.0])


# SOURCES

def test_reference_model_points():
    assert to_dbc(reference_phase([10e3]))[0] == pytest.approx(-130, abs=1e-6)
    assert to_dbc(reference_phase([1e9]))[0] == pytest.approx(-150, abs=0.01)


def test_split_flicker_reads_flat_part():
    freq = np.logspace(3, 9, 61)
    density = 1e-22 * (1 + 1e5 / freq) / (1 + (freq / 1e8) ** 2)
    white, flicker = split_flicker(freq, density)
    assert white == pytest.approx(1e-22, rel=0.05, abs=0)
    assert flicker[0] == pytest.approx(1e-22 * 100, rel=0.05, abs=0)


def test_pump_duty_weighting():
    freq = np.logspace(3, 8, 51)
    flat = np.full(51, 1e-22)
    grid = np.array([1e5])
    icp = 200e-6
    short = pump_phase(grid, freq, flat, icp, 100e-12, 200e6)[0]
    double = pump_phase(grid, freq, flat, icp, 200e-12, 200e6)[0]
    assert short == pytest.approx(0.02 * 1e-22 / (icp / (2 * math.pi)) ** 2, rel=1e-6, abs=0)
    assert double / short == pytest.approx(2, rel=0.03, abs=0)
    assert pump_phase(grid, freq, flat, 2 * icp, 100e-12, 200e6)[0] == pytest.approx(short / 4, rel=1e-6, abs=0)
    with pytest.raises(SpectrumError):
        pump_phase(grid, freq, flat, icp, 6e-9, 200e6)


def test_edge_timing_white_part():
    freq = np.logspace(3, 11, 81)
    density = np.full(81, 1e-16) / (1 + (freq / 1e10) ** 2)
    timing = edge_timing(np.array([1e6]), freq, density, 1e10, 4, 200e6)[0]
    variance = np.trapezoid(density, freq)
    assert timing == pytest.approx(4 * 2 * variance / 200e6 / 1e20, rel=0.05, abs=0)


def nodal_vctrl_noise(params, freq, temperature):
    """vctrl noise of R1 and R3 by nodal analysis of C1 plate, vcp and vctrl, each resistor's noise as a Norton current."""
    s = 2j * np.pi * freq
    g1, g3, load = 1 / params.r1, 1 / params.r3, params.c3 + params.cvar
    matrix = np.array([[g1 + s * params.c1, -g1, 0], [-g1, g1 + g3 + s * params.c2, -g3], [0, -g3, g3 + s * load]])
    total = 0.0
    for conductance, (plus, minus) in ((g1, (1, 0)), (g3, (1, 2))):
        current = np.zeros(3, dtype=complex)
        current[plus], current[minus] = 1, -1
        total += 4 * BOLTZMANN * temperature * conductance * abs(np.linalg.solve(matrix, current)[2]) ** 2
    return total


@pytest.mark.parametrize("freq", [1e5, 2e6, 3e7])
def test_filter_resistor_noise_matches_nodal_solution(freq):
    spectrum = filter_phase(PLAN, np.array([freq]), 300.0)[0]
    assert spectrum * freq ** 2 / PLAN.ko ** 2 == pytest.approx(nodal_vctrl_noise(PLAN, freq, 300.0), rel=1e-6, abs=0)


def test_oscillator_white_noise_from_isf():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    gain = 1e12 * np.sin(phases)
    points = [(place, np.logspace(3, 10, 8), np.full(8, 1e-22)) for place in np.linspace(0, 2 * np.pi, 8, endpoint=False)]
    freq = np.array([1e6])
    spectrum = oscillator_phase(freq, phases, gain, points, 1e-22)[0]
    assert spectrum == pytest.approx((0.5e24 * 2e-22) / (2 * math.pi * 1e6) ** 2, rel=0.02, abs=0)
    doubled = oscillator_phase(freq, phases, 2 * gain, points, 1e-22)[0]
    assert doubled == pytest.approx(4 * spectrum, rel=1e-9, abs=0)


def test_budget_shapes():
    freq = frequency_grid()
    pm = {"flat": np.full(freq.shape, 1e-14)}
    fm = {"walk": 1e3 / freq ** 2}
    budget = clock_budget(PLAN, 2, pm, fm, freq=freq)
    assert budget.carrier == pytest.approx(3.2e9, rel=1e-6, abs=0)
    assert budget.sources["flat"][0] == pytest.approx(1e-14 * 32 ** 2 / 4, rel=1e-2, abs=0)
    assert budget.sources["walk"][-1] == pytest.approx(1e3 / freq[-1] ** 2 / 4, rel=1e-2, abs=0)
    assert budget.jitter() > budget.jitter("flat")


# GATE BIAS GAIN

def stepped_oscillator(gain, rise=8e-3, lead=1e-9, lag=2.4e-9, step=10e-9, stop=34e-9, drift=0.0):
    """An oscillator at 6.4 GHz tuned by the gates' common mode, which follows a bias step through two lags
    (the bias node's lead and the gate resistors' lag) and carries ripple at twice the carrier. Returns time,
    the common mode, the rising edges and the step time."""
    time = np.arange(0, stop, 1e-12)
    after = np.clip(time - step, 0, None)
    common = 0.95 + rise * (1 - (lead * np.exp(-after / lead) - lag * np.exp(-after / lag)) / (lead - lag))
    common = common + drift * time
    freq = 6.4e9 + gain * (common - 0.95)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return time, common + 0.05 * np.cos(4 * np.pi * phase), edges, step


@pytest.mark.parametrize("gain, span", [(-480e6, 1.5e-9), (-240e6, 2e-9), (300e6, 1.5e-9)])
def test_settled_gain_against_lagging_common_mode(gain, span):
    time, common, edges, step = stepped_oscillator(gain)
    found, change = settled_gain(time, common, edges, step, 20e-9, span)
    assert found == pytest.approx(gain, rel=0.005, abs=0)
    assert change == pytest.approx(8e-3, rel=0.005, abs=0)


def test_settled_gain_refuses_early_read():
    # 4 ns after the step the gates have made about 70 % of their move
    time, common, edges, step = stepped_oscillator(-480e6)
    with pytest.raises(WaveformError, match="not settled"):
        settled_gain(time, common, edges, step, 4e-9, 2e-9)


def test_settled_gain_refuses_slow_lag_and_drift():
    time, common, edges, step = stepped_oscillator(-480e6, lag=12e-9)
    with pytest.raises(WaveformError, match="not settled"):
        settled_gain(time, common, edges, step, 20e-9, 2e-9)
    time, common, edges, step = stepped_oscillator(-480e6, drift=0.2e6)
    with pytest.raises(WaveformError, match="before"):
        settled_gain(time, common, edges, step, 20e-9, 2e-9)


def test_settled_gain_refuses_short_or_small_steps():
    time, common, edges, step = stepped_oscillator(-480e6)
    with pytest.raises(WaveformError, match="whole cycles"):
        settled_gain(time, common, edges, step, 30e-9, 2e-9)
    with pytest.raises(WaveformError, match="whole cycles"):
        settled_gain(time, common, edges, step, 20e-9, 0.3e-9)
    time, common, edges, step = stepped_oscillator(-480e6, rise=0.5e-3)
    with pytest.raises(WaveformError, match="under 1 mV"):
        settled_gain(time, common, edges, step, 20e-9, 2e-9)


def test_settled_gain_refuses_garbled_edges():
    time, common, edges, step = stepped_oscillator(-480e6)
    with pytest.raises(WaveformError):
        settled_gain(time, common, edges[::-1], step, 20e-9, 2e-9)
    with pytest.raises(WaveformError):
        settled_gain(time[:-1], common, edges, step, 20e-9, 2e-9)


# GATE BIAS JITTER TERM

def test_gate_bias_term_from_flat_spectrum():
    # With no loop gain the term is the free-running FM of a flat 10 nV/rtHz at 480 MHz/V, halved in phase
    # by the divide-by-2: its phase variance is K^2 S (1/10 kHz - 1/100 MHz) / 4.
    open_loop = LoopParameters(**{**vars(PLAN), "icp": 1e-15})
    noise_freq = np.logspace(3, 9, 61)
    freq = frequency_grid()
    terms = {}
    for name, params in (("open", open_loop), ("closed", PLAN)):
        for gain in (-480e6, -960e6):
            fm = {"varactor_gate_bias": gate_bias_phase(freq, noise_freq, np.full(61, 1e-16), gain)}
            terms[name, gain] = clock_budget(params, 2, {}, fm, freq=freq).jitter("varactor_gate_bias")
    expected = math.sqrt(480e6 ** 2 * 1e-16 * (1 / 10e3 - 1 / 100e6) / 4) / (2 * math.pi * 3.2e9)  # 1.19 ps
    assert terms["open", -480e6] == pytest.approx(expected, rel=1e-6, abs=0)
    assert terms["open", -960e6] == pytest.approx(2 * expected, rel=1e-6, abs=0)
    assert terms["closed", -960e6] == pytest.approx(2 * terms["closed", -480e6], rel=1e-6, abs=0)
    assert terms["closed", -480e6] < 0.5 * expected


# ISF KICKS

def synthetic_edges(period, shifts, kicks, count):
    edges = np.arange(count) * period
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick + 2 * period, shift, 0.0)
    return edges


def test_kick_response_reads_shift_and_place():
    period = 156e-12
    kicks = np.array([20.25, 40.5, 60.75]) * period
    shifts = np.array([0.3e-12, -0.2e-12, 0.1e-12])
    edges = synthetic_edges(period, shifts, kicks, 80) + 1e-12 * np.arange(80) * 1e-3
    found, places = kick_response(edges, kicks)
    assert np.allclose(found, shifts, atol=1e-15)
    last = np.array([edges[edges < kick][-1] for kick in kicks])
    assert np.allclose(places, 2 * np.pi * (kicks - last) / period, atol=1e-4)
    assert places[0] == pytest.approx(0.5 * np.pi, abs=0.01)


def test_kick_response_refuses_crowded_kicks():
    period = 156e-12
    kicks = np.array([20.5, 24.5]) * period
    with pytest.raises(SpectrumError):
        kick_response(np.arange(60) * period, kicks)
    with pytest.raises(SpectrumError):
        kick_response(np.arange(10) * period, np.array([5.5 * period]))


# NGSPICE SPECTRUM FILES

def test_read_spectrum_case():
    freq, density = read_spectrum(CASES / "noise_spectrum.txt")
    assert len(freq) == 9 and freq[0] == pytest.approx(1e3, rel=1e-6, abs=0) and density[-1] == pytest.approx(1e-11, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["", "1e3 1e-9\n2e3 x\n3e3 1e-9\n4e3 1e-9\n5e3 1e-9\n",
                                  "1e3 1e-9 1\n2e3 1e-9 1\n3e3 1e-9 1\n4e3 1e-9 1\n5e3 1e-9 1\n",
                                  "1e3 1e-9\n2e3 1e-9\n", "1e3 1e-9\n3e3 1e-9\n2e3 1e-9\n4e3 1e-9\n5e3 1e-9\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SpectrumError):
        read_spectrum(tmp_path / "absent.txt")
