import math
from types import SimpleNamespace

import numpy as np
import pytest

from model.acquisition import PRESET_LEVEL, BandTable, Parameters
from model.band_table import lock_band
from model.loop import LoopParameters, start_time
from model.oscillator_model import (acquisition_time, charge_scatter, landing_error, model_errors,
                                    phase_frequency, reference_delay, settled_vctrl, step_moment, stepped_edges)
from model.waves import WaveformError

PERIOD = 5e-9
RELEASE = 1.5 * PERIOD
KO = 470e6


def stepped_table(bottom=6.0e9, step=0.008, ko=KO):
    """Sixteen straight bands a fixed ratio apart."""
    points = [0.0, 0.6, 1.2]
    rows = []
    for band in range(16):
        middle = bottom * (1 + step) ** band
        rows.append([middle + ko * (point - 0.6) for point in points])
    return BandTable(points, rows)


def line(landing, ko=KO, vdd=1.2, target=6.4e9):
    """A table whose every band is the straight line through target plus landing at the preset level."""
    f0 = target + landing - ko * PRESET_LEVEL * vdd
    return BandTable([0.0, vdd], [[f0, f0 + ko * vdd]] * 16)


def model(landing, icp=200e-6):
    return Parameters(table=line(landing), icp=icp, rate_gain=1.0, cvar=0.305e-12)


# LANDING ERROR

def test_landing_error_is_the_band_at_the_preset_less_the_target():
    table = stepped_table()
    target = 6.4e9
    freqs = [table.frequency(band, 0.6) for band in range(16)]
    chosen = lock_band(freqs, target)
    band, error = landing_error(table, target, 0.6, [0.5], lock_band)
    assert band == chosen
    assert error == pytest.approx(freqs[chosen] - target)
    assert abs(error) < 0.5 * 0.008 * target


def test_landing_error_keeps_the_worst_of_the_phases():
    # Two bands straddle the target, 10 and 30 MHz away; phases that floor or ceil the count pick either.
    def pick(freqs, target, phase):
        return 4 if phase < 0.5 else 5
    points = [0.0, 1.2]
    rows = [[6.3e9, 6.3e9]] * 4 + [[6.39e9, 6.39e9], [6.43e9, 6.43e9]] + [[6.5e9, 6.5e9]] * 10
    band, error = landing_error(BandTable(points, rows), 6.4e9, 0.6, [0.0, 0.25, 0.75], pick)
    assert (band, error) == (5, pytest.approx(30e6))
    band, error = landing_error(BandTable(points, rows), 6.4e9, 0.6, [0.0, 0.25], pick)
    assert (band, error) == (4, pytest.approx(-10e6))


def test_landing_error_needs_phases():
    with pytest.raises(WaveformError):
        landing_error(stepped_table(), 6.4e9, 0.6, [], lock_band)


# SETTLED VCTRL

def test_a_band_landed_high_settles_below_the_preset():
    assert settled_vctrl(0.57, 30.59e6, 455.2e6) == pytest.approx(0.57 - 0.067201, abs=1e-6)
    assert settled_vctrl(0.6, -25e6, 500e6) == pytest.approx(0.65, abs=1e-12)
    assert settled_vctrl(0.6, 0.0, 500e6) == pytest.approx(0.6, abs=0)


@pytest.mark.parametrize("vpreset, landing, ko", [(0.6, 20e6, 0.0), (0.6, 20e6, -500e6), (0.6, np.nan, 500e6),
                                                   (None, 20e6, 500e6)])
def test_settled_vctrl_refuses_a_missing_or_falling_line(vpreset, landing, ko):
    with pytest.raises(WaveformError):
        settled_vctrl(vpreset, landing, ko)


# PUMP CHARGE SCATTER

def test_scatter_is_the_largest_departure_from_the_mean():
    assert charge_scatter([1e-15, 1.2e-15, 0.5e-15, 1.3e-15]) == pytest.approx(0.5e-15)
    assert charge_scatter(np.full(10, -2e-15)) == pytest.approx(0.0, abs=1e-30)


def test_scatter_refuses_too_few_or_garbled_cycles():
    with pytest.raises(WaveformError):
        charge_scatter([1e-15, 2e-15])
    with pytest.raises(WaveformError):
        charge_scatter([1e-15, np.nan, 2e-15])


# FILTER VALUES

# ACQUISITION MODEL

def test_reference_delay_only_for_a_lead():
    assert reference_delay(1e-9) == 0.0
    assert reference_delay(-1e-9) == pytest.approx(2e-9)


def test_aligned_start_is_acquired_at_the_first_edge():
    # No frequency error and no phase error: the first reference edge after the release is inside.
    assert acquisition_time(model(0.0), 0.0, RELEASE, RELEASE + 0.2e-6, 50e-12, 10) == pytest.approx(0.5 * PERIOD)


def test_lag_and_lead_take_about_as_long():
    lag = acquisition_time(model(0.0), 1e-9, RELEASE, RELEASE + 2e-6, 50e-12, 10)
    lead = acquisition_time(model(0.0), -1e-9, RELEASE, RELEASE + 2e-6, 50e-12, 10)
    assert 0.2e-6 < lag < 1e-6
    assert lead == pytest.approx(lag, abs=2 * PERIOD)


def test_larger_landing_error_takes_longer():
    times = [acquisition_time(model(landing), 0.0, RELEASE, RELEASE + 3e-6, 50e-12, 10)
             for landing in (-10e6, -30e6, -50e6)]
    assert times[0] < times[1] < times[2]


def test_without_pump_current_the_loop_never_acquires():
    assert acquisition_time(model(-30e6, icp=0.0), 0.0, RELEASE, RELEASE + 1e-6, 50e-12, 10) is None


def test_model_errors_sit_on_the_reference_edges():
    times, errors = model_errors(model(-20e6), 1e-9, RELEASE, RELEASE + 0.1e-6)
    assert times[0] == pytest.approx(2 * PERIOD)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, PERIOD))
    # The first error is the start's lag, grown by the slow oscillator over two periods.
    assert errors[0] == pytest.approx(1e-9 + 20e6 / 6.4e9 * 2 * PERIOD, rel=0.05)


def test_model_with_an_ideal_pump_ends_on_zero_error():
    _, errors = model_errors(model(-30e6), -1e-9, RELEASE, RELEASE + 4e-6)
    assert np.abs(errors[-10:]).max() < 0.01e-12


# NEAR-LOCK STEP

@pytest.mark.parametrize("delay, after, expected", [
    (0.3e-9, 12.0e-9, 15.3e-9 + 1.25e-9),  # between edges: the next edge
    (0.3e-9, 10.3e-9, 10.3e-9 + 1.25e-9),  # on an edge: that edge
    (2e-9, 2.1e-9, 7e-9 + 1.25e-9),
])
def test_step_moment_is_a_quarter_period_after_the_next_edge(delay, after, expected):
    assert step_moment(delay, PERIOD, after) == pytest.approx(expected, rel=0, abs=1e-18)


@pytest.mark.parametrize("delay, period, after", [(0.0, 0.0, 1e-9), (math.nan, PERIOD, 1e-9), (0.0, PERIOD, math.inf)])
def test_step_moment_refuses_garbled_timing(delay, period, after):
    with pytest.raises(WaveformError):
        step_moment(delay, period, after)


def reference_run(step=20e-12, before=6, after=16):
    """Reference edges every period, the ones after the moment moved step earlier."""
    edges = 0.3e-9 + PERIOD * np.arange(before + after)
    moment = edges[before - 1] + 0.25 * PERIOD
    edges[before:] -= step
    return edges, moment


def test_stepped_edges_are_the_edge_before_and_the_moved_ones():
    edges, moment = reference_run()
    before, stepped = stepped_edges(edges, moment, PERIOD, 20e-12, 16)
    assert before == edges[5] and np.array_equal(stepped, edges[6:22])


def test_stepped_edges_take_the_first_count_after_the_step():
    edges, moment = reference_run(after=20)
    assert np.array_equal(stepped_edges(edges, moment, PERIOD, 20e-12, 16)[1], edges[6:22])


@pytest.mark.parametrize("step", [0.0, -20e-12, 40e-12, 18e-12])
def test_stepped_edges_refuse_a_step_that_did_not_take(step):
    edges, moment = reference_run(step=step)
    with pytest.raises(WaveformError):
        stepped_edges(edges, moment, PERIOD, 20e-12, 16)


def test_stepped_edges_refuse_a_stray_edge_after_the_step():
    edges, moment = reference_run()
    edges[12] += 2e-12
    with pytest.raises(WaveformError):
        stepped_edges(edges, moment, PERIOD, 20e-12, 16)


@pytest.mark.parametrize("change", ["short", "none before", "garbled", "swapped"])
def test_stepped_edges_refuse_missing_or_garbled_edges(change):
    edges, moment = reference_run()
    if change == "short":
        edges = edges[:-1]
    elif change == "none before":
        moment = edges[0] - 1e-9
    elif change == "garbled":
        edges[3] = math.nan
    else:
        edges[[2, 3]] = edges[[3, 2]]
    with pytest.raises(WaveformError):
        stepped_edges(edges, moment, PERIOD, 20e-12, 16)


@pytest.mark.parametrize("offset", [120e3, -80e3])
def test_phase_frequency_of_a_known_offset(offset):
    time = np.linspace(0, 100e-9, 2001)
    phase = 3.0 + 2 * math.pi * offset * time
    assert phase_frequency(time, phase, 12e-9, 17e-9) == pytest.approx(offset, rel=1e-9)
    assert phase_frequency(time, 2 * phase, 12e-9, 17e-9) == pytest.approx(2 * offset, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(17e-9, 12e-9), (12e-9, 12e-9), (-1e-9, 5e-9), (95e-9, 101e-9)])
def test_phase_frequency_refuses_a_span_outside_the_run(start, stop):
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(WaveformError):
        phase_frequency(time, 2 * math.pi * 1e5 * time, start, stop)


@pytest.mark.parametrize("points, phase", [(2001, np.zeros(5)), (2001, np.full(2001, math.nan)), (1, np.zeros(1))])
def test_phase_frequency_refuses_a_missing_or_garbled_phase(points, phase):
    with pytest.raises(WaveformError):
        phase_frequency(np.linspace(0, 100e-9, points), phase, 12e-9, 17e-9)


NEAR = LoopParameters(icp=230e-6, r1=5.9e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=0.5e-12, ko=460e6,
                      fref=1 / PERIOD, delay=300e-12)


def stepped_run(errors, frequency=60e3, vcp=4e-3, vctrl_slope=2e3):
    """A settle run whose reference steps 20 ps early after six edges, fb errors after it as given, a C1 plate
    at 0.6 V, vcp a constant vcp above it and vctrl a ramp of vctrl_slope V/s above it."""
    edges, moment = reference_run(after=18)
    before = np.full(6, 5e-12)
    feedback = edges + np.concatenate([before, errors, np.full(18 - len(errors), 5e-12)])
    time = np.linspace(0, edges[-1] + PERIOD, 400001)
    plate = np.full_like(time, 0.6)
    traces = {"v(phase)": 1.0 + 2 * math.pi * frequency * time, "v(xfilter.c1top)": plate,
              "v(vcp)": plate + vcp, "v(vctrl)": plate + 1e-3 + vctrl_slope * time}
    return SimpleNamespace(time=time, traces=traces, edges=edges, feedback=feedback), moment, edges


def test_step_start_reads_the_errors_and_the_state_at_the_step(bench_loader):
    bench = bench_loader("settle")
    errors = 25e-12 - 1e-12 * np.arange(16)
    run, moment, edges = stepped_run(errors)
    after, state = bench.step_start(run, moment, edges[-1] + PERIOD, 32 / PERIOD, 4e-12, NEAR)
    assert after == pytest.approx(errors, rel=0, abs=1e-18)
    assert state["phase_error"] == pytest.approx(5e-12, abs=1e-18)
    assert state["frequency_error"] == pytest.approx(60e3, rel=1e-6)
    assert state["offset"] == 4e-12
    assert state["vcp"] == pytest.approx(4e-3, rel=1e-9)
    begin = edges[6] + 20e-12 + start_time(NEAR, 20e-12, 5e-12)
    assert state["vctrl"] == pytest.approx(1e-3 + 2e3 * begin, rel=1e-6)
    assert state["vctrl_mean"] == pytest.approx(1e-3 + 2e3 * 0.5 * (edges[5] + edges[6]), rel=1e-6)
    assert state["vctrl_mean"] < state["vctrl"]


def test_step_start_refuses_a_run_that_ends_before_the_last_cycle(bench_loader):
    bench = bench_loader("settle")
    run, moment, edges = stepped_run(25e-12 - 1e-12 * np.arange(16))
    with pytest.raises(WaveformError):
        bench.step_start(run, moment, edges[20], 32 / PERIOD, 4e-12, NEAR)


def test_step_start_refuses_a_feedback_edge_that_is_missing(bench_loader):
    bench = bench_loader("settle")
    run, moment, edges = stepped_run(25e-12 - 1e-12 * np.arange(16))
    run.feedback = np.delete(run.feedback, 9)
    with pytest.raises(WaveformError):
        bench.step_start(run, moment, edges[-1] + PERIOD, 32 / PERIOD, 4e-12, NEAR)


@pytest.mark.parametrize("error", [1e-9, -1e-9])
def test_loop_body_steps_the_reference_after_every_judged_edge(bench_loader, error):
    bench = bench_loader("settle")
    session = SimpleNamespace(vdd=1.2, fref=1 / PERIOD)
    fitted = (6.1e9, 470e6, 0.78, 0.71)
    body, release, stop, control, moment, end = bench.loop_body(session, 6.4e9, fitted, 0.5e-12, 0, 1e-6, error)
    delay = reference_delay(error)
    assert moment > stop - bench.JUDGED_END
    assert (moment - delay) % PERIOD == pytest.approx(0.25 * PERIOD, rel=1e-6)
    assert end == pytest.approx(moment + (bench.STEP_CYCLES + 0.35) * PERIOD, rel=1e-12)
    assert f".tran 10p {end:.6e} 0 1n" in body and "v(xfilter.c1top)" in body
    lines = control.split("\n")
    # A stop left standing would end the run again at once.
    assert lines[:2] == [f"stop when time > {moment:.6e}", "run"] and lines[-2:] == ["delete all", "resume"]
    assert f" {delay - bench.STEP:.6e} " in lines[2] and lines[2].startswith("alter @vrefsource[pulse]")
