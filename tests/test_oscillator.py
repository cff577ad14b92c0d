from types import SimpleNamespace

import numpy as np
import pytest

from model import oscillator
from model.band_table import lock_band
from model.ngspice import Session
from model.oscillator import LEAD_IN, RATE, TAU, cycle_steps, cycles, settled, static, stimulus, trap_frequency
from model.waves import WaveformError


# STATIC CURVE

def test_static_removes_an_offset_in_proportion_to_rate():
    truth = np.array([6.30e9, 6.40e9, 6.50e9])
    lag = np.array([-3e-7, -2e-7, -1e-7])  # Hz per V/s
    up_rate, down_rate = np.array([4e7, 5e7, 6e7]), np.array([-6e7, -5e7, -4e7])
    freqs, found = static((truth + lag * up_rate, up_rate), (truth + lag * down_rate, down_rate))
    assert freqs == pytest.approx(truth, rel=1e-12, abs=0)
    assert found == pytest.approx(lag, rel=1e-6, abs=0)


def test_static_refuses_a_fall_read_as_a_rise():
    rate = np.array([5e7, 5e7])
    with pytest.raises(WaveformError):
        static((np.array([6.3e9, 6.4e9]), rate), (np.array([6.3e9, 6.4e9]), rate))


# STIMULI

@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
@pytest.mark.parametrize("kind", ["window", "landing", "up", "drift", "drift_up"])
def test_vcp_stays_inside_the_rails_and_the_parts_follow_in_order(vdd, kind):
    points, parts, stop = stimulus(vdd, kind, vdd / 2)
    times, volts = np.array(points).T
    assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(stop, rel=1e-6, abs=0)
    assert volts.min() >= 0.0 and volts.max() <= vdd
    assert parts[0][2] == 1 and all(part[0] < part[1] for part in parts)
    if not kind.endswith("up"):
        assert parts[1][2] == -1 and parts[1][0] == pytest.approx(parts[0][1], rel=1e-6, abs=0)


def test_preset_read_holds_vcp_and_ends_before_a_hold():
    points, parts, stop = stimulus(1.14, "preset", 0.57)
    assert [volts for _, volts in points] == [0.57, 0.57]
    assert len(parts) == 1 and 0 < parts[0][0] < parts[0][1] == stop
    assert stop < stimulus(1.14, "hold", 0.57)[2]


def test_vcp_leads_a_rise_by_tau_times_its_slope():
    points, _, _ = stimulus(1.2, "landing", 0.6)
    (start, begin), (end, finish) = points[2], points[3]
    slope = (points[4][1] - points[1][1]) / (end - start)
    assert begin - points[1][1] == pytest.approx(TAU * slope, rel=1e-2, abs=0)


def vctrl_of(points, stop, tau=TAU):
    """vctrl behind a first-order lag of tau from the vcp corner points, on a 1 ps grid."""
    times, volts = np.array(points).T
    time = np.arange(0.0, stop, 1e-12)
    vcp = np.interp(time, times, volts)
    vctrl = np.empty_like(time)
    vctrl[0] = volts[0]
    for index in range(1, len(time)):
        vctrl[index] = vctrl[index - 1] + (vcp[index] - vctrl[index - 1]) * 1e-12 / tau
    return time, vctrl


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_drift_sweep_covers_the_window_at_the_landing_rate(vdd):
    points, parts, stop = stimulus(vdd, "drift", vdd / 2)
    time, vctrl = vctrl_of(points, stop)
    rise = (time > parts[0][0]) & (time < parts[0][1])
    fall = (time > parts[1][0]) & (time < parts[1][1])
    # vctrl reaches LEAD_IN past either window edge, though vcp rests on a rail on the way.
    assert vctrl[rise].max() == pytest.approx(vdd - 0.3 + LEAD_IN, abs=2e-3)
    assert vctrl[fall].min() == pytest.approx(0.3 - LEAD_IN, abs=2e-3)
    assert any(volts == vdd for _, volts in points) and any(volts == 0.0 for _, volts in points)
    middle = rise & (vctrl > vdd / 2 - 0.1) & (vctrl < vdd / 2 + 0.1)
    assert np.mean(np.gradient(vctrl[middle], time[middle])) == pytest.approx(RATE, rel=0.01, abs=0)
    up_points, up_parts, up_stop = stimulus(vdd, "drift_up", vdd / 2)
    assert up_parts == parts[:1] and up_stop == parts[0][1] and up_points == points[:len(up_points)]


# TRAPEZOIDAL RULE

def test_cycle_steps_weight_each_step_by_its_time():
    # One cycle of ten 3 ps steps, the next of 20 ps in 2 ps steps and 10 ps in 1 ps steps.
    time = np.concatenate([np.arange(0, 30.1, 3), 30 + np.arange(2, 20.1, 2), 50 + np.arange(1, 10.1, 1)]) * 1e-12
    steps = cycle_steps(time, np.array([0.0, 30e-12, 60e-12]))
    assert steps == pytest.approx([3e-12, np.sqrt((20 * 4 + 10 * 1) / 30) * 1e-12], rel=1e-12, abs=0)


def test_trap_frequency_undoes_the_rule():
    step = 3e-12
    truth = np.array([5.9e9, 6.4e9, 7.2e9])
    shown = np.arctan(np.pi * truth * step) / (np.pi * step)
    assert shown / truth - 1 == pytest.approx([-0.001029, -0.001210, -0.001531], abs=1e-6)
    assert trap_frequency(shown, step) == pytest.approx(truth, rel=1e-12, abs=0)


@pytest.mark.parametrize("freqs, steps", [(6.4e9, 0.0), (-6.4e9, 3e-12), (6.4e9, 50e-12), (np.nan, 3e-12)])
def test_trap_frequency_refuses_a_step_or_frequency_it_cannot_undo(freqs, steps):
    with pytest.raises(WaveformError):
        trap_frequency(freqs, steps)


def test_cycles_take_the_rule_off_at_each_cycle_step():
    # A tank at 6.4 GHz integrated at 3 ps, then at 1.5 ps from 1.5 ns on.
    time = np.concatenate([np.arange(0, 1.5e-9, 3e-12), np.arange(1.5e-9, 3e-9 + 1e-15, 1.5e-12)])
    steps = np.diff(time)
    phase = np.concatenate([[0.0], np.cumsum(2 * np.arctan(np.pi * 6.4e9 * steps))]) - np.pi / 2
    swing = 0.4 * np.sin(phase)
    edges, _, freqs, _ = cycles(time, swing, -swing, np.full(time.shape, 0.6), trap=True)
    whole = (edges[1:] < 1.5e-9) | (edges[:-1] > 1.5e-9)
    assert freqs[whole] == pytest.approx(6.4e9, rel=1e-5, abs=0)
    _, _, shown, _ = cycles(time, swing, -swing, np.full(time.shape, 0.6))
    assert np.mean(shown[edges[1:] < 1.5e-9]) / 6.4e9 - 1 == pytest.approx(-0.001210, abs=2e-5)


def test_curve_is_read_through_the_rule_when_asked():
    # vctrl rises 40 mV a ns through a 500 MHz/V tank integrated at 3 ps.
    time = np.arange(0.0, 10e-9, 3e-12)
    vctrl = 0.4 + 0.04e9 * time
    freqs = 6.4e9 + 5e8 * (0.5 * (vctrl[1:] + vctrl[:-1]) - 0.6)
    swing = 0.4 * np.sin(np.concatenate([[0.0], np.cumsum(2 * np.arctan(np.pi * freqs * 3e-12))]) - np.pi / 2)
    traces = {"v(outp)": swing, "v(outn)": -swing, "v(vctrl)": vctrl}
    points = np.array([0.5, 0.6, 0.7])
    found = oscillator.curve(time, traces, 1.2, [(0.0, 10e-9, 1)], points, trap=True)[1]
    assert found == pytest.approx(6.4e9 + 5e8 * (points - 0.6), rel=2e-6, abs=0)
    shown = oscillator.curve(time, traces, 1.2, [(0.0, 10e-9, 1)], points)[1]
    assert shown / found - 1 == pytest.approx([-0.001191, -0.001210, -0.001229], abs=2e-6)


# SETTLED READ

def settling_cycles(tau, stop=25e-9, final=6.4e9, start=0.01, volts=0.3):
    """Edges of a frequency that rises to final as 1 - start * exp(-t / tau), and flat cycle means."""
    time = np.linspace(0, stop, 250001)
    freq = final * (1 - start * np.exp(-time / tau))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return edges, np.full(len(edges) - 1, volts), 1 / np.diff(edges)


PART = (13e-9, 25e-9, 0)


def test_settled_read_of_a_settled_frequency_is_taken_as_it_is():
    edges, volts, freqs = settling_cycles(1e-9)
    freq, rest, slope = settled(edges, volts, freqs, PART, 0.3, 5e8)
    assert freq == pytest.approx(6.4e9, rel=1e-6, abs=0)
    assert rest == 0.0 and slope == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("tau", [4e-9, 10e-9, 16e-9])
def test_settled_read_carries_a_slow_settling_on_to_its_end(tau):
    edges, volts, freqs = settling_cycles(tau)
    freq, rest, _ = settled(edges, volts, freqs, PART, 0.3, 5e8)
    assert freq == pytest.approx(6.4e9, rel=2e-5, abs=0)
    late = 0.01 * np.exp(-23e-9 / tau)
    assert rest == pytest.approx(late, rel=0.25, abs=0)


def test_settled_read_moves_each_window_to_the_level():
    edges, volts, freqs = settling_cycles(1e-9)
    offset = 0.3 + 0.004 * np.exp(-(edges[1:] - 13e-9) / 3e-9)  # vctrl still 4 mV high at 13 ns
    freq, rest, slope = settled(edges, offset, freqs + 5e8 * (offset - 0.3), PART, 0.3, 5e8)
    assert freq == pytest.approx(6.4e9, rel=1e-6, abs=0) and rest == 0.0
    assert slope < 0


@pytest.mark.parametrize("tau", [40e-9, -40e-9])
def test_settled_read_refuses_a_frequency_that_does_not_settle(tau):
    edges, volts, freqs = settling_cycles(abs(tau))
    if tau < 0:
        freqs = 2 * 6.4e9 - freqs  # falling just as slowly
    with pytest.raises(WaveformError):
        settled(edges, volts, freqs, PART, 0.3, 5e8)


def test_settled_read_refuses_a_move_that_turns_back():
    edges, volts, freqs = settling_cycles(1e-9)
    freqs = freqs * (1 + 1e-3 * np.sin(2 * np.pi * edges[1:] / 8e-9))
    with pytest.raises(WaveformError):
        settled(edges, volts, freqs, PART, 0.3, 5e8)


def test_settled_read_refuses_too_few_cycles():
    edges, volts, freqs = settling_cycles(2e-9)
    with pytest.raises(WaveformError):
        settled(edges, volts, freqs, (23.5e-9, 25e-9, 0), 0.3, 5e8)


def test_settle_stimulus_reads_early_as_a_hold_does():
    points, parts, stop = stimulus(1.2, "settle", 0.3)
    hold_parts = stimulus(1.2, "hold", 0.3)[1]
    assert parts[0] == hold_parts[0]
    assert parts[1][1] == pytest.approx(stop, rel=1e-6, abs=0) and parts[1][1] - parts[1][0] <= stop - 2 * parts[0][1]
    assert all(volts == 0.3 for _, volts in points)


# LOCK BAND
POINTS = np.round(np.arange(0.3, 0.9001, 0.05), 6)
PRESET = 0.504  # the preset level at 1.2 V


def fake_bank(monkeypatch, step=0.009, base=6.0e9, bias=0.997):
    """Bands a constant ratio apart, 500 MHz/V; short reads sit low by bias, as the real ones do."""
    curves, reads = [], []

    def curve(band):
        return POINTS, (base + 500e6 * (POINTS - 0.6)) * (1 + step) ** band

    def tuning_curve(session, band, kind="window"):
        curves.append(band)
        return (*curve(band), None, None, "common")

    def preset_reads(session, bands, common):
        assert common == "common"
        reads.extend(bands)
        return {band: bias * float(np.interp(PRESET, *curve(band))) for band in bands}

    monkeypatch.setattr(oscillator, "tuning_curve", tuning_curve)
    monkeypatch.setattr(oscillator, "preset_reads", preset_reads)
    return curve, curves, reads


@pytest.mark.parametrize("target, first", [(6.2e9, 3), (6.2e9, 7), (6.4e9, 5), (6.4e9, 12), (6.05e9, 4)])
def test_search_lock_chooses_as_the_search_does(monkeypatch, target, first):
    curve, curves, reads = fake_bank(monkeypatch)
    session = SimpleNamespace(vdd=1.2, corner="typical")
    lock = oscillator.search_lock(session, target, first)
    truth = [float(np.interp(PRESET, *curve(band))) for band in range(16)]
    assert lock.band == lock_band(truth, target)
    assert lock.vctrl == pytest.approx(float(np.interp(target, curve(lock.band)[1], POINTS)), abs=1e-9)
    for band, freq in lock.presets.items():
        assert freq == pytest.approx(truth[band], rel=1e-12, abs=0)
    assert curves[-1] == lock.band or lock.band in curves


def test_search_lock_reads_every_counted_band_and_curves_the_rounded_choice(monkeypatch):
    curve, curves, reads = fake_bank(monkeypatch)
    session = SimpleNamespace(vdd=1.2, corner="typical")
    truth = [float(np.interp(PRESET, *curve(band))) for band in range(16)]
    target = 0.5 * (truth[5] + truth[6]) * 1.0005
    lock = oscillator.search_lock(session, target, 5, phases=oscillator.EVERY_PHASE, visited=True)
    assert {lock_band(truth, target, phase) for phase in oscillator.EVERY_PHASE} == {5, 6}
    assert lock.band == lock_band(truth, target) and lock.band in lock.curves
    assert {8, 4, 6, 5, 7} >= set(lock.presets) >= {8, 4, 6, 5}
    for band, freq in lock.presets.items():
        assert freq == pytest.approx(truth[band], rel=1e-12, abs=0)


def test_search_lock_fails_when_the_band_does_not_reach_the_target(monkeypatch):
    fake_bank(monkeypatch, step=0.0)
    with pytest.raises(WaveformError):
        oscillator.search_lock(SimpleNamespace(vdd=1.2, corner="typical"), 7.0e9, 5)


# PRESET READS
class PresetSession:
    """Stands in for ngspice: each labelled run is a clean sine at the frequency of its band's alters."""

    def __init__(self, frequency, vdd=1.2):
        self.frequency, self.vdd, self.corner, self.steps = frequency, vdd, "typical", []

    def deck(self, title, body):
        return body

    def simulate_each(self, name, text, vectors, steps):
        self.steps.append(steps)
        time = np.linspace(0.0, oscillator.PRESET, 16001)
        runs = {}
        for label, lines in steps:
            levels = {line.split()[1]: float(line.split()[-1]) for line in lines}
            band = sum(1 << bit for bit in range(4) if levels[f"vband{bit}"] > self.vdd / 2)
            swing = 0.2 * np.sin(2 * np.pi * self.frequency(band) * time)
            runs[label] = (time, {"v(outp)": 0.6 + swing, "v(outn)": 0.6 - swing})
        return runs


@pytest.mark.parametrize("bands", [[4, 5, 8], [8, 5, 4]])
def test_preset_reads_give_each_band_its_own_frequency(bands):
    session = PresetSession(lambda band: 6.0e9 * 1.009 ** band)
    reads = oscillator.preset_reads(session, bands, {"tank": 0.6, "divider": 0.8})
    for band in bands:
        assert reads[band] == pytest.approx(6.0e9 * 1.009 ** band, rel=1e-5, abs=0)
    (steps,) = session.steps
    assert [label for label, _ in steps] == [f"preset_band{band:02d}" for band in bands]
    assert dict(steps)["preset_band05"] == ["alter vband3 dc = 0", "alter vband2 dc = 1.2", "alter vband1 dc = 0",
                                            "alter vband0 dc = 1.2"]


def test_preset_reads_refuse_two_bands_that_read_alike():
    with pytest.raises(WaveformError, match="not altered"):
        oscillator.preset_reads(PresetSession(lambda band: 6.4e9), [4, 5], {"tank": 0.6, "divider": 0.8})


def test_preset_reads_refuse_a_run_without_edges():
    with pytest.raises(WaveformError, match="edges"):
        oscillator.preset_reads(PresetSession(lambda band: 1e6 * (band + 1)), [4, 5], {"tank": 0.6, "divider": 0.8})


@pytest.mark.parametrize("cap", ["3p", "1.5p"])
def test_an_ideal_lc_in_ngspice_is_taken_back_to_its_own_frequency(tmp_path, cap):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    session = Session({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "1.2"})
    inductance, freq = 1e-9, 6.4e9
    body = "\n".join([
        f"ltank a 0 {inductance:g} ic=0",
        f"ctank a 0 {1 / ((2 * np.pi * freq) ** 2 * inductance):.6e} ic=0.5",
        ".option method=trap",
        f".tran 1p 3n 0 {cap} uic",
    ])
    time, traces = session.simulate("lc", session.deck("ideal LC", body), ["v(a)"])
    zero = np.zeros(time.shape)
    _, _, freqs, _ = cycles(time, traces["v(a)"], zero, zero, trap=True)
    _, _, shown, _ = cycles(time, traces["v(a)"], zero, zero)
    assert np.mean(freqs) == pytest.approx(freq, rel=1e-4, abs=0)
    low = {"3p": -0.001210, "1.5p": -0.000303}[cap]
    assert np.mean(shown) / freq - 1 == pytest.approx(low, abs=1e-5)


# HELD STAIRCASE

def staircase_run(levels, gain=530e6, tail=0.0, step=1e-12):
    """Tank outputs of an oscillator that follows a held staircase at 6.0 GHz + gain x vctrl, each move made at once
    except a part tail that settles with 9 ns, and its vctrl."""
    points, parts, stop = oscillator.staircase(levels)
    time = np.arange(0.0, stop, step)
    times, volts = np.array(points).T
    vctrl = np.interp(time, times, volts)
    settled = np.interp(time, times, volts)
    lagged = np.empty_like(settled)
    lagged[0] = settled[0]
    decay = np.exp(-step / 9e-9)
    for index in range(1, len(time)):
        lagged[index] = settled[index] + (lagged[index - 1] - settled[index]) * decay
    freq = 6.0e9 + gain * ((1 - tail) * settled + tail * lagged)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * step)])
    swing = 0.2 * np.sin(phase)
    return time, {"v(outp)": 0.6 + swing, "v(outn)": 0.6 - swing, "v(vctrl)": vctrl}, parts


def test_staircase_holds_each_level_and_reads_it_before_the_next_step():
    points, parts, stop = oscillator.staircase([0.3, 0.4, 0.5])
    times, volts = np.array(points).T
    assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(stop, rel=1e-9, abs=0)
    assert [part[1] for part in parts] == pytest.approx([40e-9, 55e-9, 70e-9], rel=1e-9, abs=0)
    for (start, end, _), level in zip(parts, [0.3, 0.4, 0.5]):
        assert end - start == pytest.approx(oscillator.HELD_READ, rel=1e-9, abs=0)
        assert np.interp([start, end], times, volts) == pytest.approx([level, level], rel=1e-9, abs=0)


@pytest.mark.parametrize("low, high", [(0.35, 0.56), (0.3, 0.33), (0.5, 0.5)])
def test_held_levels_put_chord_middles_from_low_to_high(low, high):
    levels = oscillator.held_levels(low, high)
    middles = 0.5 * (levels[1:] + levels[:-1])
    assert middles[0] == pytest.approx(low, abs=1e-6) and middles[-1] == pytest.approx(high, abs=1e-6)
    assert np.all(np.diff(levels) <= oscillator.HELD_SPACING + 1e-9) and np.all(np.diff(levels) > 0)


def test_held_levels_refuse_a_span_that_runs_backwards():
    with pytest.raises(ValueError):
        oscillator.held_levels(0.5, 0.4)


@pytest.mark.parametrize("gain", [300e6, 600e6])
def test_held_frequencies_and_chords_give_back_the_gain(gain):
    levels = [0.35, 0.42, 0.49]
    time, traces, parts = staircase_run(levels, gain)
    freqs = oscillator.held_frequencies(time, traces, parts)
    # The run's 1 ps samples stand for a simulator's steps, so each read comes back through the rule.
    truth = trap_frequency([6.0e9 + gain * level for level in levels], [1e-12] * 3)
    assert freqs == pytest.approx(truth, rel=2e-6, abs=0)
    middles, slopes = oscillator.chords(levels, freqs)
    assert middles == pytest.approx([0.385, 0.455], rel=1e-9, abs=0)
    assert slopes == pytest.approx([gain, gain], rel=2e-3, abs=0)


def test_held_read_leaves_little_of_a_slow_tail():
    levels = [0.35, 0.45]
    time, traces, parts = staircase_run(levels, tail=0.07)
    slope = oscillator.chords(levels, oscillator.held_frequencies(time, traces, parts))[1][0]
    assert slope == pytest.approx(530e6, rel=0.015, abs=0)
    assert slope < 530e6


def test_held_frequencies_refuse_a_read_window_without_cycles():
    time, traces, parts = staircase_run([0.35, 0.45])
    with pytest.raises(WaveformError, match="cycles"):
        oscillator.held_frequencies(time, traces, [(parts[0][0], parts[0][0] + 0.3e-9, 0)])


def test_chords_refuse_a_frequency_that_falls_with_vctrl():
    with pytest.raises(WaveformError):
        oscillator.chords([0.3, 0.4], [6.2e9, 6.1e9])


def test_held_slopes_interpolate_between_middles_and_refuse_beyond():
    held = oscillator.HeldSlopes([0.4, 0.5], [500e6, 540e6])
    assert held.at(0.45) == pytest.approx(520e6, rel=1e-12, abs=0)
    assert held.covers(0.4) and not held.covers(0.52)
    with pytest.raises(WaveformError):
        held.at(0.39)
