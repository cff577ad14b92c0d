import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.fit import (FitError, filter_values, landing_range, load_capacitance, pump_delay, ramp_loads,
                       reset_width, source_admittance, worst_points)
from model.band_table import measured_table
from model.loop import LoopParameters
from model.oscillator import HeldSlopes, chords, stimulus
from model.waves import WaveformError

ROOT = Path(__file__).resolve().parent.parent
FILTER = {"r1": 5.5e3, "c1": 36e-12, "c2": 1.5e-12, "r3": 8e3, "c3": 0.2e-12}
LOW, MID = 2 * math.pi * 1e3, 2 * math.pi * 1e6


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LOOP FILTER
def admittances(r1, c1, c2, r3, c3):
    """vcp driven with vctrl grounded, and vctrl driven with vcp grounded."""
    def driven(omega):
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1) + 1 / r3

    def reverse(omega):
        return 1 / r3 + 1j * omega * c3

    return driven(LOW), driven(MID), reverse(LOW), reverse(MID)


def test_filter_values_of_the_planned_filter():
    found = filter_values(*admittances(**FILTER), LOW, MID)
    for name, value in FILTER.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=0), name


def test_filter_values_follow_unequal_filters():
    other = {"r1": 6.2e3, "c1": 40e-12, "c2": 1.7e-12, "r3": 9e3, "c3": 0.22e-12}
    found = filter_values(*admittances(**other), LOW, MID)
    for name, value in other.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=0), name


def test_filter_values_scale_with_the_admittance():
    found = filter_values(*(2 * value for value in admittances(**FILTER)), LOW, MID)
    assert found["c1"] == pytest.approx(2 * FILTER["c1"], rel=2e-3, abs=0)
    assert found["r1"] == pytest.approx(FILTER["r1"] / 2, rel=2e-3, abs=0)
    assert found["r3"] == pytest.approx(FILTER["r3"] / 2, rel=2e-3, abs=0)


def test_source_current_flows_into_the_source():
    assert source_admittance(-1e-4, -2e-4) == complex(1e-4, 2e-4)


def test_filter_values_refuse_a_swapped_sign():
    with pytest.raises(FitError):
        filter_values(*(-value for value in admittances(**FILTER)), LOW, MID)


def test_filter_values_refuse_swapped_frequencies():
    with pytest.raises(FitError):
        filter_values(*admittances(**FILTER), MID, LOW)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("bad", [None, complex(math.nan, 0.0)])
def test_filter_values_refuse_a_missing_admittance(index, bad):
    values = list(admittances(**FILTER))
    values[index] = bad
    with pytest.raises(FitError):
        filter_values(*values, LOW, MID)


# PUMP TIMING
def edge(time, at, vdd=1.2, rise=40e-12):
    return vdd * np.clip((time - at) / rise + 0.5, 0.0, 1.0)


def timing_run(delay=260e-12, leak=2e-6, swap=False):
    """Reference at 1.0 ns and feedback at 2.0 ns; UP current of 200 uA from the reference edge plus delay
    to the feedback edge plus delay, on a leakage floor."""
    time = np.linspace(0, 5e-9, 5001)
    reference, feedback = edge(time, 1.0e-9), edge(time, 2.0e-9)
    current = leak + np.where((time > 1.0e-9 + delay) & (time < 2.0e-9 + delay), 200e-6, 0.0)
    if swap:
        reference, feedback = feedback, reference
    return time, reference, feedback, current


def test_pump_delay_and_charge_of_a_known_pulse():
    delay, charge = pump_delay(*timing_run(), 1.2, 0.8e-9)
    assert delay == pytest.approx(260e-12, abs=2e-12)
    assert charge == pytest.approx(200e-15, rel=2e-3, abs=0)


@pytest.mark.parametrize("shift", [100e-12, 400e-12])
def test_pump_delay_follows_the_pulse(shift):
    delay, _ = pump_delay(*timing_run(delay=shift), 1.2, 0.8e-9)
    assert delay == pytest.approx(shift, abs=2e-12)


def test_pump_delay_refuses_swapped_edges():
    with pytest.raises(WaveformError):
        pump_delay(*timing_run(swap=True), 1.2, 0.8e-9)


def test_pump_delay_refuses_a_pulse_of_the_wrong_sign():
    time, reference, feedback, current = timing_run()
    with pytest.raises(WaveformError):
        pump_delay(time, reference, feedback, -current, 1.2, 0.8e-9)


def test_pump_delay_refuses_a_missing_edge():
    time, reference, _, current = timing_run()
    with pytest.raises(WaveformError):
        pump_delay(time, reference, np.zeros_like(time), current, 1.2, 0.8e-9)


def test_reset_width_is_the_mean_pulse():
    time = np.linspace(0, 2e-9, 20001)
    up = edge(time, 0.5e-9) - edge(time, 0.65e-9)
    down = edge(time, 0.5e-9) - edge(time, 0.67e-9)
    assert reset_width(time, [up, down], 1.2) == pytest.approx(160e-12, abs=0.5e-12)


@pytest.mark.parametrize("pulses", [[], [np.zeros(101)], [np.full(101, 1.2)]])
def test_reset_width_refuses_a_missing_pulse(pulses):
    with pytest.raises(WaveformError):
        reset_width(np.linspace(0, 1e-9, 101), pulses, 1.2)


class TimingSession:
    """Stands in for ngspice on the two timing decks: a 260 ps sampling delay and a 160 ps reset pulse."""

    def __init__(self):
        self.vdd, self.corner, self.fref, self.decks = 1.2, "typical", 200e6, {}

    def deck(self, title, body):
        return body

    def simulate(self, name, text, vectors):
        self.decks[name] = text
        if name == "pump_timing":
            time, reference, feedback, current = timing_run()
            return time, {"v(ref_wide)": reference, "v(fb_wide)": feedback, "i(vholdwide)": current}
        time = np.linspace(0, 2e-9, 20001)
        return time, {"v(up_zero)": edge(time, 1.05e-9) - edge(time, 1.20e-9), "v(dn_zero)": edge(time, 1.05e-9) - edge(time, 1.22e-9)}


def test_pump_timing_takes_the_delay_and_the_reset_width_from_their_own_runs():
    bench = bench_module()
    session = TimingSession()
    delay, on_time, charge = bench.pump_timing(session, 0.6, False)
    assert delay == pytest.approx(260e-12, abs=2e-12) and on_time == pytest.approx(160e-12, abs=0.5e-12)
    assert charge == pytest.approx(200e-15, rel=2e-3, abs=0)
    assert "_zero" not in session.decks["pump_timing"] and "_wide" not in session.decks["pump_reset"]
    assert ".tran 1p 2.000e-09 0 2p" in session.decks["pump_reset"]


def test_pump_timing_without_width_runs_the_delay_alone():
    bench = bench_module()
    session = TimingSession()
    assert bench.pump_timing(session, 0.6, False, width=False)[1] is None
    assert list(session.decks) == ["pump_timing"]


# VARACTOR LOAD
def test_load_capacitance_of_a_known_capacitor():
    current = -(1j * 2 * math.pi * 1e6 * 0.4e-12)
    assert load_capacitance(current.real, current.imag, 1e6) == pytest.approx(0.4e-12, rel=1e-9, abs=0)
    assert load_capacitance(2 * current.real, 2 * current.imag, 1e6) == pytest.approx(0.8e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("real, imaginary", [(0.0, 2.5e-6), (0.0, 0.0), (0.0, -1.0), (0.0, math.nan), (None, -2.5e-6)])
def test_load_capacitance_refuses_a_swapped_sign_or_a_missing_current(real, imaginary):
    with pytest.raises(FitError):
        load_capacitance(real, imaginary, 1e6)


# LOCK POINTS
@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_in_either_order(order):
    figures = [("typical", 4.6e6, 58.0), ("high", 5.3e6, 57.0), ("low", 3.4e6, 56.0)][::order]
    bandwidth, margin = worst_points(figures, 3.0e6, 5.5e6)
    assert bandwidth[0] == "high" and margin[0] == "low"


def test_worst_points_take_a_bandwidth_outside_the_row():
    bandwidth, _ = worst_points([("inside", 5.4e6, 58.0), ("below", 2.8e6, 58.0)], 3.0e6, 5.5e6)
    assert bandwidth[0] == "below"


@pytest.mark.parametrize("figures", [[], [("missing", None, 57.0)], [("garbled", 4.0e6, math.nan)]])
def test_worst_points_refuse_missing_figures(figures):
    with pytest.raises(FitError):
        worst_points(figures, 3.0e6, 5.5e6)


def test_landing_range_of_a_straight_curve():
    points = np.linspace(0.3, 0.9, 13)
    freqs = 6.4e9 + 500e6 * (points - 0.6)
    low, high = landing_range(points, freqs, 0.6, 0.009)
    assert low == pytest.approx(0.6 - 0.009 * 6.4e9 / 500e6, abs=1e-9)
    assert high == pytest.approx(0.6 + 0.009 * 6.4e9 / 500e6, abs=1e-9)


@pytest.mark.parametrize("freqs", [np.full(13, 6.4e9), 6.4e9 - 500e6 * (np.linspace(0.3, 0.9, 13) - 0.6),
                                   6.4e9 + 50e6 * (np.linspace(0.3, 0.9, 13) - 0.6)])
def test_landing_range_refuses_a_flat_falling_or_short_curve(freqs):
    with pytest.raises(FitError):
        landing_range(np.linspace(0.3, 0.9, 13), freqs, 0.6, 0.009)


def test_landing_error_takes_the_larger_measured_step():
    bench = bench_module()
    presets = {4: 6.30e9, 5: 6.36e9, 6: 6.45e9}
    step = 6.45 / 6.36 - 1
    assert bench.landing_error(presets, 5) == pytest.approx(0.5 * step + 1 / 256, rel=1e-12, abs=0)
    assert bench.landing_error({5: 6.36e9}, 5) == bench.LANDING


def test_landing_error_at_band_0_adds_the_estimate_error():
    bench = bench_module()
    presets = {0: 6.0e9, 1: 6.09e9, 8: 6.09e9 * 1.01 ** 7}
    expected = 0.5 * 0.015 + 1 / 256 + (0.015 - 0.01)
    assert bench.landing_error(presets, 0) == pytest.approx(expected, rel=1e-9, abs=0)


def curved_lock():
    points = np.round(np.arange(0.3, 0.9001, 0.05), 6)
    five = 6.2e9 + 600e6 * (points - 0.6) - 400e6 * (points - 0.6) ** 2
    return SimpleNamespace(band=5, curve=(points, five), curves={5: (points, five)}, presets={5: five[6], 6: 1.01 * five[6]})


def test_landed_points_are_distinct_to_the_mv():
    runs = [{"band": 5, "vctrl": 0.6012}, {"band": 6, "vctrl": 0.52}, {"band": 5, "vctrl": 0.6008}]
    assert bench_module().landed_points(curved_lock(), runs) == [("landed", 5, 0.601), ("landed", 6, 0.52)]


def held_of(lock, band=5, scale=1.0, span=(0.3, 0.9)):
    """Held chords of a band of curved_lock, scaled, every 0.05 V over span."""
    levels = np.round(np.arange(span[0], span[1] + 1e-9, 0.05), 6)
    freqs = scale * np.interp(levels, *lock.curves[5])
    return HeldSlopes(*chords(levels, freqs))


def test_range_span_is_the_landing_range_widened_to_the_lock_point():
    lock = curved_lock()
    lock.vctrl = 0.3
    (low, high), span, judged = bench_module().range_span(SimpleNamespace(vdd=1.2), lock)
    assert low < 0.504 < high and judged == (low, high)
    assert span == (0.3, high)


def test_range_points_are_the_held_ko_ends_of_the_landing_range():
    lock = curved_lock()
    # Held Ko falls with vctrl here, so its least is at the top of the range and its most at the bottom.
    ends = bench_module().range_points(lock, (0.45, 0.55), held_of(lock))
    assert [label for label, _, _ in ends] == ["least Ko", "most Ko"]
    assert ends[0][2] == pytest.approx(0.55, rel=1e-9, abs=0) and ends[1][2] == pytest.approx(0.45, rel=1e-9, abs=0)


def test_range_points_follow_the_held_ko_and_not_the_curve():
    lock = curved_lock()
    levels = np.round(np.arange(0.3, 0.9001, 0.05), 6)
    rising = HeldSlopes(*chords(levels, 6.2e9 + 500e6 * levels + 300e6 * levels ** 2))
    ends = bench_module().range_points(lock, (0.45, 0.55), rising)
    assert ends[0][2] == pytest.approx(0.45, rel=1e-9, abs=0) and ends[1][2] == pytest.approx(0.55, rel=1e-9, abs=0)


def test_held_gain_reads_a_staircase_for_each_band_with_a_point_outside_what_was_held(monkeypatch):
    bench = bench_module()
    lock = curved_lock()
    calls = []

    def held_slopes(session, band, low, high):
        calls.append((band, low, high))
        return held_of(lock, scale=1.01 if band == 6 else 1.0, span=(low - 0.1, high + 0.1))

    monkeypatch.setattr(bench, "held_slopes", held_slopes)
    held = {5: [held_of(lock, span=(0.45, 0.65))]}
    points = [("a", 5, 0.5), ("b", 5, 0.75), ("c", 6, 0.62), ("d", 6, 0.58), ("e", 5, 0.72)]
    gains = bench.held_gain(None, held, points)
    assert sorted(calls) == [(5, 0.72, 0.75), (6, 0.58, 0.62)]
    assert gains[0] == pytest.approx(held[5][0].at(0.5), rel=1e-12, abs=0)
    assert gains[2] == pytest.approx(1.01 * held_of(lock).at(0.62), rel=1e-9, abs=0)
    assert bench.held_gain(None, held, points) == gains and len(calls) == 2


def test_held_gain_refuses_a_staircase_that_misses_its_points(monkeypatch):
    bench = bench_module()
    lock = curved_lock()
    monkeypatch.setattr(bench, "held_slopes", lambda session, band, low, high: held_of(lock, span=(0.3, 0.5)))
    with pytest.raises(WaveformError, match="covers"):
        bench.held_gain(None, {}, [("a", 5, 0.7)])


def test_landed_points_refuse_a_band_that_was_not_read():
    bench = bench_module()
    with pytest.raises(bench.LockError):
        bench.landed_points(curved_lock(), [{"band": 4, "vctrl": 0.7}])


def test_judge_takes_each_point_from_its_own_band_and_load():
    bench = bench_module()
    lock = curved_lock()
    table = measured_table(lock.curves, lock.presets, 0.6)
    params = bench.LoopParameters(icp=200e-6, r1=5.5e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=0.3e-12,
                                  ko=500e6, fref=200e6, delay=260e-12)
    known = {0.5: (200e-6, 240e-6, 0.5e-12), 0.7: (210e-6, 280e-6, 0.3e-12)}
    held = {5: [held_of(lock)], 6: [held_of(lock, scale=1.01)]}
    rows = bench.judge(None, params, [("a", 5, 0.5004), ("b", 6, 0.7)], known, None, held)
    assert rows[0]["cvar"] == 0.5e-12 and rows[1]["icp"] == 210e-6 and rows[1]["gain"] == 280e-6
    assert rows[0]["ko"] == pytest.approx(held[5][0].at(0.5004), rel=1e-9, abs=0)
    assert rows[1]["ko"] == pytest.approx(1.01 * held[5][0].at(0.7), rel=1e-9, abs=0)
    # The loop at each point runs on the near-lock gain, not on the static current.
    lower = bench.dataclasses.replace(params, icp=280e-6, cvar=0.3e-12, ko=rows[1]["ko"])
    assert rows[1]["bandwidth"] == pytest.approx(bench.bandwidth(lower), rel=1e-6, abs=0)
    static = bench.dataclasses.replace(lower, icp=210e-6)
    assert rows[1]["bandwidth"] > 1.2 * bench.bandwidth(static)


@pytest.mark.parametrize("rest", [[0.45, 0.75], [0.75, 0.45]])
def test_judge_measures_each_new_point_once_and_keeps_its_own_values(monkeypatch, rest):
    """Icp and the gain rise and Cv falls with vctrl here, so a point given its neighbour's values shows."""
    bench = bench_module()
    lock = curved_lock()
    table = measured_table(lock.curves, lock.presets, 0.6)
    params = bench.LoopParameters(icp=200e-6, r1=5.5e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=0.3e-12,
                                  ko=500e6, fref=200e6, delay=260e-12)
    calls = []

    def pump_current(session, vlock, rate, noise=False, extra=()):
        calls.append((vlock, list(extra)))
        return 190e-6 + 40e-6 * vlock, 210e-6 + 40e-6 * vlock, None, [200e-6 + 40e-6 * level for level in extra]

    gained = []

    def pump_gains(session, volts, rate):
        gained.append(list(volts))
        return [250e-6 + 100e-6 * level for level in volts]

    monkeypatch.setattr(bench, "pump_current", pump_current)
    monkeypatch.setattr(bench, "pump_gains", pump_gains)
    monkeypatch.setattr(bench, "rate_set", lambda session: False)
    loads = []

    def ramp(volts):
        loads.append(list(volts))
        return [1e-12 - 1e-12 * level for level in volts]

    points = [("landed", 5, rest[0]), ("landed", 5, rest[1]), ("fit", 5, 0.6)]
    rows = bench.judge(None, params, points, {0.6: (200e-6, 260e-6, 0.3e-12)}, ramp, {5: [held_of(lock)]})
    assert calls == [(min(rest), [max(rest)])]
    assert loads == [sorted(rest)] and gained == [sorted(rest)]
    for row in rows:
        assert row["icp"] == pytest.approx(200e-6 + 40e-6 * row["vctrl"] if row["label"] == "landed" else 200e-6, rel=1e-12, abs=0)
        assert row["gain"] == pytest.approx(250e-6 + 100e-6 * row["vctrl"] if row["label"] == "landed" else 260e-6, rel=1e-12, abs=0)
        assert row["cvar"] == pytest.approx(1e-12 - 1e-12 * row["vctrl"] if row["label"] == "landed" else 0.3e-12, rel=1e-12, abs=0)


# VARACTOR LOAD ON THE RAMPS
RAMP_R3, RAMP_C3 = 8e3, 0.2e-12
RAMP_PARTS = [(6e-9, 18e-9, 1), (18e-9, 30e-9, -1)]


def varactor(volts):
    """A load that falls with vctrl, as the varactors' does."""
    return 0.3e-12 + 0.5e-12 * (0.9 - volts)


def ramp_run(load=varactor, leak=0.0, cycle=156e-12):
    """Cycle means of vcp and vctrl with vctrl ramped from 0.3 to 0.9 V and back behind R3 into C3 and load,
    which also draws a steady current leak. vcp leads each ramp by 5 ns times its slope, as on the bench."""
    step = cycle / 8
    time = np.arange(0.0, 30e-9 + step, step)
    lead = 5e-9 * 0.6 / 12e-9
    vcp = np.interp(time, [0, 6e-9, 6.02e-9, 18e-9, 18.02e-9, 30e-9], [0.3, 0.3, 0.3 + lead, 0.9 + lead, 0.9 - lead, 0.3 - lead])
    vctrl = np.empty_like(time)
    vctrl[0] = 0.3
    for index in range(1, len(time)):
        level = vctrl[index - 1]
        current = (vcp[index - 1] - level) / RAMP_R3 - leak
        vctrl[index] = level + step * current / (RAMP_C3 + load(level))
    edges = time[::8]
    means = [np.array([np.mean(trace[index * 8:index * 8 + 9]) for index in range(len(edges) - 1)]) for trace in (vcp, vctrl)]
    return edges, *means


def test_ramp_loads_read_the_load_behind_r3():
    edges, vcp, vctrl = ramp_run()
    found = ramp_loads(edges, vcp, vctrl, RAMP_PARTS, RAMP_R3, RAMP_C3, [0.45, 0.6, 0.75])
    assert found == pytest.approx([varactor(level) for level in (0.45, 0.6, 0.75)], rel=0.02, abs=0)


def test_ramp_loads_take_out_a_steady_current_by_the_rise_and_fall():
    edges, vcp, vctrl = ramp_run(leak=2e-6)
    assert ramp_loads(edges, vcp, vctrl, RAMP_PARTS, RAMP_R3, RAMP_C3, [0.6]) == pytest.approx([varactor(0.6)], rel=0.02, abs=0)


def test_ramp_loads_follow_the_fall_and_rise_in_either_order():
    edges, vcp, vctrl = ramp_run()
    forward = ramp_loads(edges, vcp, vctrl, RAMP_PARTS, RAMP_R3, RAMP_C3, [0.6])
    assert ramp_loads(edges, vcp, vctrl, RAMP_PARTS[::-1], RAMP_R3, RAMP_C3, [0.6]) == forward


def test_ramp_loads_refuse_a_ramp_read_the_wrong_way():
    edges, vcp, vctrl = ramp_run()
    with pytest.raises(FitError):
        ramp_loads(edges, vcp, vctrl, [(6e-9, 18e-9, -1), (18e-9, 30e-9, 1)], RAMP_R3, RAMP_C3, [0.6])


def test_ramp_loads_refuse_a_point_off_the_ramp():
    edges, vcp, vctrl = ramp_run()
    with pytest.raises(FitError):
        ramp_loads(edges, vcp, vctrl, RAMP_PARTS, RAMP_R3, RAMP_C3, [0.95])


def test_ramp_loads_refuse_a_garbled_run():
    edges, vcp, vctrl = ramp_run()
    vctrl[40] = np.nan
    with pytest.raises(FitError):
        ramp_loads(edges, vcp, vctrl, RAMP_PARTS, RAMP_R3, RAMP_C3, [0.6])
    with pytest.raises(FitError):
        ramp_loads(edges, vcp[:-1], vctrl, RAMP_PARTS, RAMP_R3, RAMP_C3, [0.6])


# VARACTOR LOAD ON A BENCH CURVE
def curve_raw(folder, band, kind, writer, load=varactor, vdd=1.2, oscillation=6.4e9):
    """The oscillator run of a tuning curve of the given kind, with vcp as the stimulus drives it and vctrl
    behind R3 into C3 and load, written as band's raw file."""
    points, _, stop = stimulus(vdd, kind, 0.5 * vdd)
    step = 1 / (16 * oscillation)
    time = np.arange(0.0, stop, step)
    vcp = np.interp(time, *zip(*points))
    vctrl = np.empty_like(time)
    vctrl[0] = vcp[0]
    for index in range(1, len(time)):
        level = vctrl[index - 1]
        vctrl[index] = level + step * (vcp[index - 1] - level) / (RAMP_R3 * (RAMP_C3 + load(level)))
    phase = 2 * np.pi * oscillation * time + 0.3
    traces = {"v(outp)": 0.8 + 0.4 * np.sin(phase), "v(outn)": 0.8 - 0.4 * np.sin(phase), "v(vcp)": vcp, "v(vctrl)": vctrl}
    return writer(folder / f"band{band:02d}.raw", time, traces)


@pytest.mark.parametrize("kind", ["window", "landing"])
def test_ramp_load_reads_the_curve_of_its_kind(tmp_path, raw_writer, kind):
    bench = bench_module()
    curve_raw(tmp_path, 5, kind, raw_writer)
    session = SimpleNamespace(folder=tmp_path, vdd=1.2)
    found = bench.ramp_load(session, 5, RAMP_R3, RAMP_C3, kind)([0.7, 0.5])
    assert found == pytest.approx([varactor(0.7), varactor(0.5)], rel=0.005, abs=0)


def test_ramp_load_refuses_a_curve_of_another_kind(tmp_path, raw_writer):
    bench = bench_module()
    curve_raw(tmp_path, 5, "window", raw_writer)
    session = SimpleNamespace(folder=tmp_path, vdd=1.2)
    with pytest.raises(FitError):
        bench.ramp_load(session, 5, RAMP_R3, RAMP_C3, "landing")([0.6])


def test_ramp_load_refuses_a_missing_curve_or_trace(tmp_path, raw_writer):
    bench = bench_module()
    session = SimpleNamespace(folder=tmp_path, vdd=1.2)
    with pytest.raises(WaveformError):
        bench.ramp_load(session, 5, RAMP_R3, RAMP_C3, "window")
    time = np.linspace(0.0, 40e-9, 1000)
    raw_writer(tmp_path / "band05.raw", time, {"v(outp)": np.sin(time * 4e10), "v(outn)": -np.sin(time * 4e10), "v(vcp)": time})
    with pytest.raises(WaveformError):
        bench.ramp_load(session, 5, RAMP_R3, RAMP_C3, "window")


def test_fit_blocks_carry_the_ramp_load_at_the_lock_point(tmp_path, raw_writer):
    bench = bench_module()
    curve_raw(tmp_path, 6, "window", raw_writer)
    held = LoopParameters(icp=200e-6, cvar=0.3e-12, ko=470e6, fref=200e6, delay=300e-12,
                          **dict(FILTER, r3=RAMP_R3, c3=RAMP_C3))
    bench.measure_blocks = lambda session, lock, near=True: (held, None, {})
    session = SimpleNamespace(folder=tmp_path, vdd=1.2)
    fitted, load = bench.fit_blocks(session, 6.4e9, lock=(6, 0.55, ([0.3, 0.9], [6.2e9, 6.5e9])))
    assert load == pytest.approx(0.3e-12, rel=0, abs=0)
    assert fitted.cvar == pytest.approx(varactor(0.55), rel=0.005, abs=0)
    assert fitted.r1 == held.r1 and fitted.ko == held.ko
    with pytest.raises(WaveformError):
        bench.fit_blocks(session, 6.4e9, lock=(7, 0.55, ([0.3, 0.9], [6.2e9, 6.5e9])))


# HELD OSCILLATOR
class HeldSession:
    """Stands in for ngspice on the held oscillator deck: each vctrl's load is a capacitor of 1 pF less vctrl
    times 1 pF, and the gates' noise file is written unless told not to."""

    def __init__(self, folder, spectrum=True):
        self.folder, self.vdd, self.corner, self.spectrum, self.decks = folder, 1.2, "typical", spectrum, []

    def deck(self, title, body):
        return body

    def measure(self, name, text, control, names):
        self.decks.append((text, control))
        levels = [float(line.split()[-1]) for line in control.split("\n") if line.startswith("alter vtune")]
        found = {"tank_mode": 0.61, "divider_mode": 0.83}
        for index, level in enumerate(levels):
            current = -(1j * 2 * math.pi * 1e6 * (1e-12 - 1e-12 * level))
            found[f"load_real{index}"], found[f"load_imag{index}"] = current.real, current.imag
        if self.spectrum and "wrdata gate_common_noise.txt" in control:
            rows = [f"{freq:g} {1e-7 / math.sqrt(freq / 1e3):g}" for freq in np.logspace(3, 8, 11)]
            (self.folder / "gate_common_noise.txt").write_text("\n".join(rows) + "\n")
        return {key: found[key] for key in names}


@pytest.mark.parametrize("volts", [[0.6, 0.45, 0.75], [0.6, 0.75, 0.45]])
def test_held_runs_give_the_loads_in_order_and_the_noise_at_the_first_point(tmp_path, volts):
    bench = bench_module()
    session = HeldSession(tmp_path)
    loads, common, (freq, density) = bench.held_runs(session, 5, volts, noise=True)
    assert loads == pytest.approx([1e-12 - 1e-12 * level for level in volts], rel=1e-9, abs=0)
    assert common == {"tank": 0.61, "divider": 0.83}
    assert density[0] == pytest.approx(1e-14, rel=1e-6, abs=0) and density[-1] == pytest.approx(1e-19, rel=1e-5, abs=0)
    (text, control), = session.decks
    assert "vtune vctrl 0 dc 0.60000 ac 1" in text
    assert control.index("op") < control.index("noise v(gate_common)") < control.index("alter vtune")


def test_held_runs_without_noise_give_the_loads_alone(tmp_path):
    bench = bench_module()
    session = HeldSession(tmp_path)
    assert bench.held_runs(session, 5, [0.5, 0.7]) == ([pytest.approx(0.5e-12, rel=1e-9, abs=0), pytest.approx(0.3e-12, rel=1e-9, abs=0)], None, None)
    (text, control), = session.decks
    assert "gate_common" not in text and "noise" not in control


def test_held_runs_refuse_a_missing_gate_noise_spectrum(tmp_path):
    bench = bench_module()
    with pytest.raises(bench.SpectrumError):
        bench.held_runs(HeldSession(tmp_path, spectrum=False), 5, [0.6, 0.45], noise=True)


# NEAR-LOCK GAIN
def test_pump_gains_measure_each_point_in_order_with_the_rate(monkeypatch):
    bench = bench_module()
    calls = []

    def near_lock(session, name, level, rate):
        calls.append((name, level, rate))
        return SimpleNamespace(gain=200e-6 + 100e-6 * level)

    monkeypatch.setattr(bench, "near_lock", near_lock)
    assert bench.pump_gains(None, [0.7, 0.45], True) == pytest.approx([270e-6, 245e-6], rel=1e-12, abs=0)
    assert [level for _, level, _ in calls] == [0.7, 0.45] and all(rate is True for _, _, rate in calls)
    assert len({name for name, _, _ in calls}) == 2


@pytest.mark.parametrize("extra", [[0.45, 0.75], [0.75, 0.45]])
def test_measure_blocks_take_the_near_lock_gain_as_icp_and_keep_the_static_current(monkeypatch, extra):
    """The static current and the gain both rise with vctrl here, so a swapped or shifted value shows."""
    bench = bench_module()
    monkeypatch.setattr(bench, "rate_set", lambda session: False)
    monkeypatch.setattr(bench, "pump_current", lambda session, vlock, rate, noise, extra: (
        190e-6 + 20e-6 * vlock, 210e-6 + 20e-6 * vlock, None, [200e-6 + 20e-6 * level for level in extra]))
    monkeypatch.setattr(bench, "pump_gains", lambda session, volts, rate: [250e-6 + 100e-6 * level for level in volts])
    monkeypatch.setattr(bench, "pump_timing", lambda session, vlock, rate, width: (300e-12, None, 1e-13))
    monkeypatch.setattr(bench, "filter_values", lambda session: dict(FILTER))
    monkeypatch.setattr(bench, "held_runs", lambda session, band, volts, noise: ([0.3e-12 + 0.1e-12 * level for level in volts], None, None))
    session = SimpleNamespace(fref=200e6)
    params, shared, known, static = bench.measure_blocks(session, (5, 0.6, ([0.3, 0.9], [6.2e9, 6.5e9])), extra=extra)
    assert params.icp == pytest.approx(310e-6, rel=1e-12, abs=0)
    assert static == pytest.approx(212e-6, rel=1e-12, abs=0)
    assert shared is None
    for level in extra:
        assert known[level] == pytest.approx((200e-6 + 20e-6 * level, 250e-6 + 100e-6 * level, 0.3e-12 + 0.1e-12 * level),
                                             rel=1e-12, abs=0)


def test_measure_blocks_without_the_gain_take_the_static_current(monkeypatch):
    bench = bench_module()
    monkeypatch.setattr(bench, "rate_set", lambda session: False)
    monkeypatch.setattr(bench, "pump_current", lambda session, vlock, rate, noise, extra: (
        190e-6 + 20e-6 * vlock, 210e-6 + 20e-6 * vlock, None, [200e-6 + 20e-6 * level for level in extra]))

    def no_gains(session, volts, rate):
        raise AssertionError("the gain was measured")

    monkeypatch.setattr(bench, "pump_gains", no_gains)
    monkeypatch.setattr(bench, "pump_timing", lambda session, vlock, rate, width: (300e-12, None, 1e-13))
    monkeypatch.setattr(bench, "filter_values", lambda session: dict(FILTER))
    monkeypatch.setattr(bench, "held_runs", lambda session, band, volts, noise: ([0.3e-12 + 0.1e-12 * level for level in volts], None, None))
    params, _, _, static = bench.measure_blocks(SimpleNamespace(fref=200e6), (5, 0.6, ([0.3, 0.9], [6.2e9, 6.5e9])), near=False)
    assert params.icp == pytest.approx(212e-6, rel=1e-12, abs=0)
    assert static == params.icp


def test_lock_run_closes_the_logic_around_the_static_current(monkeypatch, tmp_path):
    bench = bench_module()
    from benches.logic_bench import run as logic
    seen = {}

    def lock_time(settings, folder):
        seen.update(settings)
        return {"runs": [{"locked_us": 7.0, "settled_us": 6.9, "lock_time_us": 7.0 + 0.01 * index, "cal_fail": 0}
                         for index in range(bench.PHASES)]}

    monkeypatch.setattr(logic, "lock_time", lock_time)
    monkeypatch.setattr(bench, "bias_start", lambda session: 80e-9)
    params = LoopParameters(icp=260e-6, cvar=0.4e-12, ko=470e6, fref=200e6, delay=300e-12, **FILTER)
    session = SimpleNamespace(fref=200e6, vdd=1.2, folder=tmp_path)
    bench.lock_run(session, params, tmp_path / "band_table.csv", 200e-6)
    assert seen["icp"] == 200e-6 and seen["cvar"] == 0.4e-12
