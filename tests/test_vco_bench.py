import csv
from types import SimpleNamespace

import numpy as np
import pytest

import benches.vco as vco
from benches.vco import (drift_margins, drift_points, drift_ranges, edge_chord, edge_runs, ko_landing, landing_error,
                         landing_range, lock_gains, presets, pushing_of, sag_of, trap_correction)
from model.loop import LoopParameters, bandwidth, phase_margin
from model.oscillator import HOLD, SETTLED, HeldSlopes, stimulus
from model.waves import WaveformError


PRESET = 0.42  # the preset level over vdd
LEVEL = PRESET * 1.2  # 0.504 V, the preset level at 1.2 V


def bent(points):
    """6.4 GHz at the preset level at 1.2 V, 600 MHz/V falling by 400 MHz/V per volt."""
    return 6.4e9 + 6e8 * (points - LEVEL) - 2e8 * (points - LEVEL) ** 2


def test_landing_range_spans_the_landing_error_either_side_of_the_preset():
    points = np.linspace(0.304, 0.704, 17)
    low, high = landing_range(points, bent(points), 1.2, 0.009)
    assert bent(np.array(low)) == pytest.approx(6.4e9 * 0.991, rel=2e-5, abs=0)
    assert bent(np.array(high)) == pytest.approx(6.4e9 * 1.009, rel=2e-5, abs=0)


def test_lock_gains_at_the_lock_point_and_over_the_landing_range():
    points = np.linspace(0.324, 0.684, 15)
    volts, gain, least, most = lock_gains(points, bent(points), 1.2, 6.4e9, 0.009)
    assert volts == pytest.approx(LEVEL, abs=1e-3)
    assert gain == pytest.approx(6e8, rel=2e-3, abs=0)
    assert least < gain < most
    assert least == pytest.approx(6e8 - 4e8 * 0.1, rel=0.02, abs=0)
    assert most == pytest.approx(6e8 + 4e8 * 0.1, rel=0.02, abs=0)


def test_lock_gains_refuse_a_target_off_the_curve():
    points = np.linspace(0.324, 0.684, 15)
    with pytest.raises(WaveformError):
        lock_gains(points, bent(points), 1.2, 6.6e9, 0.009)


@pytest.mark.parametrize("bend", [-2e8, 2e8])
def test_lock_gains_find_the_least_and_most_gain_whichever_way_the_curve_bends(bend):
    points = np.linspace(0.324, 0.684, 15)
    freqs = 6.2e9 + 5e8 * (points - LEVEL) + bend * (points - LEVEL) ** 2
    volts, gain, least, most = lock_gains(points, freqs, 1.2, 6.2e9, 0.009)
    assert volts == pytest.approx(LEVEL, abs=1e-3)
    ends = np.array(landing_range(points, freqs, 1.2, 0.009))
    slopes = 5e8 + 2 * bend * (ends - LEVEL)
    assert least == pytest.approx(slopes.min(), rel=5e-3, abs=0)
    assert most == pytest.approx(slopes.max(), rel=5e-3, abs=0)
    assert most - least == pytest.approx(4 * abs(bend) * 0.11, rel=0.05, abs=0)


def test_lock_gains_refuse_a_landing_range_past_the_curve():
    points = np.linspace(0.324, 0.684, 15)
    freqs = 6.2e9 + 5e8 * (points - LEVEL)
    with pytest.raises(WaveformError):
        lock_gains(points, freqs, 1.2, 6.2e9, error=0.015)


# LOCK BAND

def chords(steps, first=6.0e9, width=0.04):
    """Edge pairs of bands whose chord midpoints rise by the given fractional steps."""
    middles = [first]
    for step in steps:
        middles.append(middles[-1] * (1 + step))
    return {band: np.array([middle * (1 - width / 2), middle * (1 + width / 2)]) for band, middle in enumerate(middles)}


def test_presets_are_the_edge_chords_raised_by_the_sag():
    edges = chords([0.01] * 15)
    assert presets(edges, 0.004)[3] == pytest.approx(6.0e9 * 1.01 ** 3 * 1.004, rel=1e-12, abs=0)


@pytest.mark.parametrize("steps, band, error", [
    ([0.01] * 15, 6, 0.005 + 1 / 256),                    # 0.89 %, below the loop budget's 0.9 %
    ([0.012] * 15, 6, 0.006 + 1 / 256),
    ([0.01] * 6 + [0.014] + [0.01] * 8, 6, 0.007 + 1 / 256),   # the larger step is above band 6
    ([0.01] * 5 + [0.014] + [0.01] * 9, 6, 0.007 + 1 / 256),   # and here below it
    ([0.015] + [0.01] * 14, 0, 0.0075 + 1 / 256 + 0.005),     # band 0 adds its step's distance from the mean
    ([0.01] * 14 + [0.013], 15, 0.0065 + 1 / 256),
])
def test_landing_error_from_the_neighbouring_steps(steps, band, error):
    assert landing_error(chords(steps), band, 0.003) == pytest.approx(error, rel=1e-3, abs=0)


def test_landing_error_refuses_bands_that_do_not_rise():
    edges = chords([0.01] * 15)
    edges[7] = edges[6] * 0.998
    with pytest.raises(WaveformError):
        landing_error(edges, 6, 0.003)
    edges = chords([0.01] * 15)
    edges[5] = edges[5] * np.nan
    with pytest.raises(WaveformError):
        landing_error(edges, 6, 0.003)


@pytest.mark.parametrize("error, read_over", [(0.0079, 0.009), (0.0092, 0.0092), (0.0119, 0.0119)])
def test_ko_is_read_over_at_least_the_budget_landing(error, read_over):
    assert ko_landing(error) == pytest.approx(read_over, rel=1e-12, abs=0)


def test_sag_is_read_at_the_preset():
    points = np.linspace(0.324, 0.684, 15)
    edges = np.array([6.0e9, 6.2e9])
    sag = sag_of((points, 6.12e9 + 5e8 * (points - LEVEL)), edges, 1.2)
    assert sag == pytest.approx(0.02 / 6.1, rel=1e-9, abs=0)


# WINDOW EDGES

CENTRE = 6.4e9
GAIN = 5e8  # Hz/V


def line(volts):
    return CENTRE + GAIN * (np.asarray(volts) - 0.6)


def oscillator_run(vctrl, stop, step=0.5e-12):
    """Tank outputs of an oscillator that follows line() at every instant, as the trapezoidal rule at step
    shows it, with vctrl given as a function of time, and a supply current of 12 mA."""
    time = np.arange(0.0, stop + step / 2, step)
    volts = vctrl(time)
    freqs = 0.5 * (line(volts[1:]) + line(volts[:-1]))
    phase = 2 * np.concatenate([[0.0], np.cumsum(np.arctan(np.pi * freqs * step))])
    # The tank starts a quarter cycle in so that its first rising edge comes after the start.
    swing = 0.4 * np.sin(phase - np.pi / 2)
    return time, {"v(outp)": swing, "v(outn)": -swing, "v(vctrl)": volts, "i(vsupply)": np.full(time.shape, -12e-3)}


def fake_runs(offsets, settle_offset=0.0):
    """A stand-in for model.oscillator.run whose vctrl sits offset from the level it is held at, and in a
    settle run comes to level + settle_offset from 11 ns on."""
    def fake(session, name, band, kind, centre, common):
        offset = offsets[round(centre, 3)]
        if kind == "hold":
            return (*oscillator_run(lambda time: centre + offset + 0 * time, HOLD), stimulus(1.2, "hold", centre)[1], None)
        late = centre + settle_offset
        shape = lambda time: np.where(time < 10e-9, centre + offset, late)  # noqa: E731
        return (*oscillator_run(shape, SETTLED), stimulus(1.2, "settle", centre)[1], None)
    return fake


@pytest.fixture
def session():
    return SimpleNamespace(vdd=1.2)


def test_edge_runs_reach_the_window_edges_along_the_line(monkeypatch, session):
    # vctrl still sits 40 mV inside the window when the short runs are read.
    monkeypatch.setattr(vco, "run", fake_runs({0.3: 0.04, 0.9: -0.04}))
    short, held, swing, current = edge_runs(session, 3, None)
    assert held is None
    assert short == pytest.approx(line([0.3, 0.9]), rel=1e-6, abs=0)
    assert swing == pytest.approx(0.8, rel=1e-3, abs=0)
    assert current == pytest.approx(12e-3, rel=1e-9, abs=0)


def test_edge_runs_report_the_smaller_swing_of_the_two_edges(monkeypatch, session):
    plain = fake_runs({0.3: 0.0, 0.9: 0.0})

    def weaker_low_edge(session, name, band, kind, centre, common):
        time, traces, *rest = plain(session, name, band, kind, centre, common)
        scale = 0.75 if centre < 0.6 else 1.0
        traces = traces | {"v(outp)": scale * traces["v(outp)"], "v(outn)": scale * traces["v(outn)"],
                           "i(vsupply)": traces["i(vsupply)"] * (2.0 if centre < 0.6 else 1.0)}
        return (time, traces, *rest)

    monkeypatch.setattr(vco, "run", weaker_low_edge)
    _, _, swing, current = edge_runs(session, 3, None)
    assert swing == pytest.approx(0.6, rel=1e-3, abs=0)
    assert current == pytest.approx(18e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("side", [0, 1])
def test_edge_runs_settle_the_named_edge(monkeypatch, session, side):
    level = (0.3, 0.9)[side]
    monkeypatch.setattr(vco, "run", fake_runs({0.3: 0.03, 0.9: -0.05}, settle_offset=0.02))
    short, (final, rest, slope), *_ = edge_runs(session, 0, None, settle=side)
    assert short == pytest.approx(line([0.3, 0.9]), rel=1e-6, abs=0)
    # The settled read sits 20 mV off its level, 10 MHz on the line, and is moved back along it.
    assert final == pytest.approx(line(level), rel=1e-6, abs=0)
    assert rest == 0.0
    assert slope == pytest.approx(0.0, abs=1e-3)


def test_edge_chord_moves_each_read_along_the_line():
    means = [(0.35, float(line(0.35))), (0.82, float(line(0.82)))]
    short, gain = edge_chord((0.3, 0.9), means, 3)
    assert gain == pytest.approx(GAIN, rel=1e-12, abs=0)
    assert short == pytest.approx(line([0.3, 0.9]), rel=1e-12, abs=0)


@pytest.mark.parametrize("means", [
    [(0.82, 6.51e9), (0.35, 6.28e9)],      # reads swapped
    [(0.35, 6.51e9), (0.82, 6.28e9)],      # frequency falling
    [(0.45, 6.33e9), (0.70, 6.45e9)],      # too little of the window between them
])
def test_edge_chord_refuses_reads_that_do_not_span_the_window(means):
    with pytest.raises(WaveformError):
        edge_chord((0.3, 0.9), means, 3)


def test_edge_runs_fail_on_an_oscillator_that_did_not_start(monkeypatch, session):
    def dead(session, name, band, kind, centre, common):
        time = np.arange(0.0, HOLD, 1e-12)
        flat = np.zeros(time.shape)
        traces = {"v(outp)": flat, "v(outn)": flat, "v(vctrl)": flat + centre, "i(vsupply)": flat}
        return time, traces, stimulus(1.2, "hold", centre)[1], None
    monkeypatch.setattr(vco, "run", dead)
    with pytest.raises(WaveformError):
        edge_runs(session, 3, None)


# DRIFT MARGIN

def tuning(supply, temp, points=None, pushing=-0.4e9, drift=-0.1e6):
    """6.4 GHz at vctrl = 0.6 V at 1.2 V and 27 C, 500 MHz/V, with the given pushing (Hz/V) and
    temperature drift (Hz/C)."""
    points = np.linspace(0.2, 1.0, 33) if points is None else points
    return points, line(points) + pushing * (supply - 1.2) + drift * (temp - 27)


def drift_curves(corner_temp=125.0, **shift):
    origins = {supply: tuning(supply, corner_temp, **shift) for supply in vco.SUPPLIES}
    conditions = {(supply, temp): tuning(supply, temp, **shift)
                  for supply in vco.SUPPLIES for temp in {corner_temp, *vco.TEMPERATURES}}
    return origins, conditions


def test_drift_margin_of_a_known_case():
    # Locked at 1.14 V and 125 C with the preset 0.9 % low, moved to 1.26 V and -40 C. At 1.14 V the curve is
    # 24 MHz high and at 125 C 9.8 MHz low, so the preset level, 0.4788 V, gives 6.3536 GHz and the lock
    # 6.29642 GHz.
    origins, conditions = drift_curves()
    rows, worst = drift_margins(origins, conditions, 0.009)
    assert len(rows) == 2 * 7 * 4
    case = next(row for row in rows if row[0] == 1.14 and row[1] == pytest.approx(-0.009, rel=1e-6, abs=0) and row[2] == 1.26 and row[3] == -40)
    middle = CENTRE + 0.4e9 * 0.06 - 0.1e6 * 98 + GAIN * (0.4788 - 0.6)
    locked = middle * 0.991
    start = 0.6 + (locked - CENTRE - 0.4e9 * 0.06 + 0.1e6 * 98) / GAIN
    moved = 0.6 + (locked - CENTRE + 0.4e9 * 0.06 - 0.1e6 * 67) / GAIN
    assert case[4] == pytest.approx(start, abs=1e-9)
    assert case[5] == pytest.approx(moved, abs=1e-9)
    assert case[-1] == pytest.approx(min(start - 0.3, 0.84 - start, moved - 0.3, 0.96 - moved), abs=1e-9)
    assert worst[-1] == min(row[-1] for row in rows)


def volts_by_hand(lock_supply, error, to_supply, to_temp, pushing, drift, corner_temp=125.0):
    """Lock and moved vctrl of a case worked on the straight lines of tuning()."""
    def offset(supply, temp):
        return pushing * (supply - 1.2) + drift * (temp - 27)
    locked = (float(line(PRESET * lock_supply)) + offset(lock_supply, corner_temp)) * (1 + error)
    start = 0.6 + (locked - CENTRE - offset(lock_supply, corner_temp)) / GAIN
    moved = 0.6 + (locked - CENTRE - offset(to_supply, to_temp)) / GAIN
    return start, moved


def margin_by_hand(lock_supply, error, to_supply, to_temp, pushing, drift, corner_temp=125.0):
    start, moved = volts_by_hand(lock_supply, error, to_supply, to_temp, pushing, drift, corner_temp)
    return min(start - 0.3, lock_supply - 0.3 - start, moved - 0.3, to_supply - 0.3 - moved)


@pytest.mark.parametrize("pushing, drift, case", [
    # A negative pushing drives vctrl down after a supply fall, and the cold curve lies higher.
    (-0.4e9, -0.1e6, (1.26, -0.009, 1.14, -40.0)),
    # A positive pushing drives vctrl down after a supply rise, into the bottom edge, which the preset at
    # 0.42 vdd lies nearer than the top one; a cold curve lies higher, and with a rising drift the hot one.
    (+0.4e9, -0.1e6, (1.14, -0.009, 1.26, -40.0)),
    (+0.4e9, +0.3e6, (1.14, -0.009, 1.26, 125.0)),
])
def test_drift_margin_worst_case_follows_the_signs(pushing, drift, case):
    rows, worst = drift_margins(*drift_curves(pushing=pushing, drift=drift), 0.009)
    assert (worst[0], round(worst[1], 6), worst[2], worst[3]) == case
    assert worst[-1] == pytest.approx(margin_by_hand(*case, pushing, drift), abs=1e-9)
    for row in rows:
        assert row[-1] == pytest.approx(margin_by_hand(*row[:4], pushing, drift), abs=1e-9)


def test_drift_margin_is_the_same_in_either_order():
    origins, conditions = drift_curves(pushing=-0.5e9, drift=0.15e6)
    _, forward = drift_margins(origins, conditions, 0.009)
    _, backward = drift_margins(dict(reversed(list(origins.items()))), dict(reversed(list(conditions.items()))), 0.009)
    assert forward == backward


def test_drift_margin_doubles_its_landing_term():
    # With no pushing and no temperature drift the worst case locks at 1.14 V, 0.9 % low, where the preset
    # level, 0.4788 V, lies 0.1788 V above the bottom edge.
    flat = drift_curves(pushing=0.0, drift=0.0)
    _, one = drift_margins(*flat, 0.009)
    _, two = drift_margins(*flat, 0.018)
    preset = float(line(0.4788))
    assert one[-1] == pytest.approx(0.1788 - 0.009 * preset / GAIN, abs=1e-9)
    assert two[-1] == pytest.approx(0.1788 - 0.018 * preset / GAIN, abs=1e-9)


@pytest.mark.parametrize("short_origins, short_conditions", [(True, True), (True, False), (False, True)])
def test_drift_margin_fails_on_a_case_read_past_its_curve(short_origins, short_conditions):
    # With no pushing and no temperature drift every curve is the same line. Locked at 1.14 V 0.9 % low,
    # vctrl sits 0.11411 V below the 0.4788 V preset level, past curves that start at 0.50 V.
    full_origins, full_conditions = drift_curves(pushing=0.0, drift=0.0)
    cut_origins, cut_conditions = drift_curves(pushing=0.0, drift=0.0, points=np.linspace(0.5, 0.7, 9))
    origins = cut_origins if short_origins else full_origins
    conditions = cut_conditions if short_conditions else full_conditions
    with pytest.raises(WaveformError, match="past the"):
        drift_margins(origins, conditions, 0.009)


def test_drift_margin_takes_a_case_read_at_the_end_of_its_curve():
    # The curves start exactly where the worst case reads, 0.4788 V - 0.11411 V.
    end = 0.4788 - 0.009 * float(line(0.4788)) / GAIN
    rows, worst = drift_margins(*drift_curves(pushing=0.0, drift=0.0, points=np.linspace(end, 0.8, 9)), 0.009)
    assert worst[5] == pytest.approx(end, abs=1e-9)
    assert worst[-1] == pytest.approx(0.1788 - 0.11411, abs=1e-5)


def test_drift_margin_of_curves_that_cover_every_case():
    rows, worst = drift_margins(*drift_curves(pushing=0.0, drift=0.0), 0.009)
    assert 0.009 * float(line(0.4788)) / GAIN == pytest.approx(0.1141092, abs=1e-7)
    assert (worst[0], round(worst[1], 6)) == (1.14, -0.009)
    assert worst[-1] == pytest.approx(0.1788 - 0.1141092, abs=1e-7)


@pytest.mark.parametrize("landing", [0.0, -0.009, np.nan])
def test_drift_margin_fails_on_a_landing_error_that_is_not_one(landing):
    with pytest.raises(WaveformError):
        drift_margins(*drift_curves(), landing)


def test_drift_margin_fails_without_every_curve():
    origins, conditions = drift_curves()
    del conditions[(1.26, -40.0)]
    with pytest.raises(WaveformError):
        drift_margins(origins, conditions, 0.009)
    origins, conditions = drift_curves()
    del origins[1.14]
    with pytest.raises(WaveformError):
        drift_margins(origins, conditions, 0.009)


def test_drift_margin_fails_on_a_garbled_curve():
    origins, conditions = drift_curves()
    points, freqs = conditions[(1.14, -40.0)]
    conditions[(1.14, -40.0)] = (points, np.where(points > 0.7, np.nan, freqs))
    with pytest.raises(WaveformError):
        drift_margins(origins, conditions, 0.009)
    origins, conditions = drift_curves()
    points, freqs = origins[1.26]
    origins[1.26] = (points, freqs[::-1])
    with pytest.raises(WaveformError):
        drift_margins(origins, conditions, 0.009)


def test_pushing_has_the_sign_of_the_curves():
    origins, _ = drift_curves(pushing=-0.4e9)
    assert pushing_of(origins) == pytest.approx(-0.4e9, rel=1e-9, abs=0)
    origins, _ = drift_curves(pushing=0.3e9)
    assert pushing_of(origins) == pytest.approx(0.3e9, rel=1e-9, abs=0)


# DRIFT ROW FROM THE MEASURED LANDING

PUSHING = -0.2e9  # the fake bench's supply pushing, Hz/V
FILTER = {"r1": 4.81e3, "c1": 36e-12, "c2": 1.5e-12, "r3": 8e3, "c3": 0.2e-12}
LOAD = 0.45e-12
DELAY = 330e-12
SHARE = 1.2  # near-lock gain over the static current at the middle point


def static_current(volts, fref):
    """A pump whose static current rises 20 % a volt about 0.6 V, and by a tenth with rate set at 193.75 MHz."""
    return 200e-6 * (1.1 if fref < 199e6 else 1.0) * (1 + 0.2 * (np.asarray(volts) - 0.6))


def fake_bench(monkeypatch, tmp_path, near, elsewhere, reach=None, held_gain=GAIN, held=None):
    """Replaces every simulation of main() at a slow-like corner (1.14 V, 125 C) by the straight curves
    of tuning(), with the bands stepping by near either side of the 6.4 GHz lock band 6 and by elsewhere
    around the 6.2 GHz lock band 3, and the block runs at each end by static_current(), SHARE, FILTER, LOAD
    and DELAY; returns the session, a list of each oscillator run's (kind, supply, temperature) and a list
    of each pump gain run's (supply, temperature, reference, vcp). With reach, the curves of the band held
    run only that far either side of the preset level."""
    kinds, gains = [], []

    def at(vdd, temp, fref=None):
        return SimpleNamespace(vdd=vdd, temp=temp, fref=fref, corner="slow", folder=tmp_path)

    session = SimpleNamespace(vdd=1.14, temp=125.0, corner="slow", folder=tmp_path, cpu_seconds=0.0, at=at)
    edges = chords([elsewhere] * 5 + [near] * 2 + [elsewhere] * 8)

    def landing_result(supply, temp, points, shift=0.0):
        points, freqs = tuning(supply, temp, points, pushing=PUSHING)
        return points, freqs + shift, None, -2e-7

    def sweep(session, common):
        return (np.array([0.3, 0.84]), edges, {0: (edges[0][0], 0.0, 0.0), 1: (edges[15][1], 0.0, 0.0)}, [0.0, 0.0],
                dict.fromkeys(vco.BANDS, 0.8), dict.fromkeys(vco.BANDS, 12e-3))

    def choose(session, edges, target, sag, runs, common):
        band, shift = (6, 0.0) if target > 6.3e9 else (3, -0.2e9)
        runs[band] = (None, {"supply": 1.14, "temp": 125.0, "shift": shift},
                      landing_result(1.14, 125.0, vco.landing_points(1.14), shift))
        return band, 0.003

    def run(session, name, band, kind, vdd, temp, centre):
        kinds.append((kind, vdd, temp))
        shift = 0.0 if band == 6 else -0.2e9
        return None, {"supply": vdd, "temp": temp, "shift": shift}, stimulus(vdd, kind, centre)[1], None

    def curve(time, traces, vdd, parts, points, trap=False):
        assert trap and len(parts) == 2
        if reach is not None:
            points = points[np.abs(points - PRESET * vdd) <= reach + 1e-9]
        return landing_result(traces["supply"], traces["temp"], points, traces["shift"])

    def pump_current(moved, vlock, rate, extra=()):
        assert rate == (moved.fref < 199e6)
        first, *rest = static_current([vlock, *extra], moved.fref)
        return first, first, None, rest

    def pump_gains(moved, volts, rate):
        gains.append((moved.vdd, moved.temp, moved.fref, *volts))
        return [SHARE * current for current in static_current(volts, moved.fref)]

    monkeypatch.setattr(vco, "Session", lambda: session)
    monkeypatch.setattr(vco, "band_common", lambda session: None)
    monkeypatch.setattr(vco, "sweep_bands", sweep)
    monkeypatch.setattr(vco, "choose_band", choose)
    monkeypatch.setattr(vco, "lock_ripple", lambda time, traces, volts: 0.08)
    monkeypatch.setattr(vco, "run", run)
    monkeypatch.setattr(vco, "curve", curve)
    monkeypatch.setattr(vco, "ramp_load", lambda time, traces, parts, r3, c3, volts: [LOAD] * len(volts))
    monkeypatch.setattr(vco, "pump_current", pump_current)
    monkeypatch.setattr(vco, "pump_gains", pump_gains)
    monkeypatch.setattr(vco, "pump_timing", lambda moved, vlock, rate, width: (DELAY, None, 0.0))
    monkeypatch.setattr(vco, "filter_values", lambda moved: dict(FILTER))

    def held_slopes(session, band, low, high, vdd, temp):
        if held is not None:
            held.append((band, low, high, vdd, temp))
        return HeldSlopes([low - 0.01, high + 0.01], [held_gain, held_gain])

    monkeypatch.setattr(vco, "held_slopes", held_slopes)
    return session, kinds, gains


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def least_margin(error):
    cases = [(supply, sign * error, to_supply, to_temp) for supply in vco.SUPPLIES for sign in (-1, 1)
             for to_supply in vco.SUPPLIES for to_temp in vco.TEMPERATURES]
    return min((margin_by_hand(*case, PUSHING, -0.1e6), case) for case in cases)


@pytest.mark.parametrize("near, elsewhere", [(0.016, 0.010), (0.008, 0.012)])
def test_drift_row_is_judged_with_the_measured_landing_error(monkeypatch, tmp_path, capsys, near, elsewhere):
    # Steps of 1.6 % beside band 6 land it 1.19 % off and steps of 0.8 % 0.79 % off, either side of the
    # budget's 0.9 %. Each moves the least margin by more than 13 mV from what 0.9 % would give. The 6.2 GHz
    # band lands 0.89 or 0.99 % off, which the drift row must not take.
    _, kinds, _ = fake_bench(monkeypatch, tmp_path, near, elsewhere)
    vco.main()
    figures = printed(capsys.readouterr().out)
    landing = 0.5 * near + 1 / 256
    assert figures["landing_6200_pct"] == pytest.approx((0.5 * elsewhere + 1 / 256) * 100, abs=5e-4)
    assert figures["landing_6400_pct"] == pytest.approx(landing * 100, abs=5e-4)
    assert figures["drift_landing_error_pct"] == pytest.approx(landing * 100, abs=5e-4)
    assert figures["ko_landing_6400_pct"] == pytest.approx(max(landing, 0.009) * 100, abs=5e-4)

    margin, case = least_margin(landing)
    assert figures["drift_margin_mv"] == pytest.approx(margin * 1e3, abs=0.05)
    assert abs(margin - least_margin(0.009)[0]) > 0.013
    assert (tmp_path / "drift.csv").is_file()

    # The corner's own supply and temperature take each lock band's run, and every other end gets a whole-window
    # run of each band; 1.2 V and 27 C get a landing-range run of each.
    assert sorted(kinds) == sorted([("drift", 1.14, -40.0), ("drift", 1.26, -40.0), ("drift", 1.26, 125.0),
                                    ("landing", 1.2, 27.0)] * 2)


def test_drift_row_fails_when_its_curves_stop_short_of_a_case(monkeypatch, tmp_path):
    # Curves cut to the preset level +- 0.12 V miss the worst case, which reads 0.18 V below it.
    fake_bench(monkeypatch, tmp_path, 0.016, 0.010, reach=0.12)
    start, moved = volts_by_hand(*least_margin(0.5 * 0.016 + 1 / 256)[1], PUSHING, -0.1e6)
    assert abs(moved - 0.42 * 1.14) > 0.18
    with pytest.raises(WaveformError, match="past the"):
        vco.main()


# TRAPEZOIDAL RULE

def test_drift_points_run_over_the_whole_window_at_the_fine_spacing():
    for vdd in (1.14, 1.26):
        points = drift_points(vdd)
        assert points[0] == 0.3 and points[-1] == pytest.approx(vdd - 0.3, rel=1e-12, abs=0)
        assert np.max(np.diff(points)) <= vco.FINE + 1e-9 and np.min(np.diff(points)) > 0.9 * vco.FINE


def test_trap_correction_is_what_the_rule_takes_off():
    # An ideal LC at 6.4 GHz reads 0.1210 % low at 3 ps, so it is raised by 0.1212 %.
    shown = np.arctan(np.pi * 6.4e9 * 3e-12) / (np.pi * 3e-12)
    assert 6.4e9 / shown - 1 == pytest.approx(0.0012116, abs=1e-7)
    assert trap_correction(6.4e9) == pytest.approx(6.4e9 / shown - 1, rel=1e-9, abs=0)
    assert trap_correction(7.0e9) > trap_correction(6.0e9) > 0


def test_every_curve_of_the_bench_is_read_through_the_rule(monkeypatch):
    taken, kinds = [], []
    monkeypatch.setattr(vco, "run", lambda session, name, band, kind, **kwargs: kinds.append(kind) or (None, None, None, None))
    monkeypatch.setattr(vco, "curve", lambda *args, **kwargs: taken.append(kwargs.get("trap")) or "curve")
    assert vco.landing_curve(SimpleNamespace(vdd=1.2), 5, None)[2] == "curve"
    assert taken == [True] and kinds == ["drift"]


# BANDWIDTH OVER THE DRIFT

def test_drift_ranges_run_from_the_least_origin_less_the_landing_to_the_most_plus_it():
    # Origins at 6.40 and 6.44 GHz, 0.9 % either way: 6.3424 to 6.49796 GHz. On a 500 MHz/V line through
    # 6.4 GHz at 0.6 V that is 0.4848 to 0.79592 V, and on one 20 MHz higher 0.0400 V lower.
    points = np.linspace(0.2, 1.0, 33)
    curves = {(1.14, -40.0): (points, line(points)), (1.26, 125.0): (points, line(points) + 20e6)}
    ranges, past = drift_ranges({(1.2, 27.0): 6.40e9, (1.14, 125.0): 6.44e9}, curves, 0.009)
    assert past == []
    assert ranges[(1.14, -40.0)] == pytest.approx((0.4848, 0.79592), abs=1e-9)
    assert ranges[(1.26, 125.0)] == pytest.approx((0.4448, 0.75592), abs=1e-9)


def test_drift_ranges_are_the_same_in_either_order():
    points = np.linspace(0.2, 1.0, 33)
    middles = {(1.2, 27.0): 6.40e9, (1.14, 125.0): 6.44e9, (1.26, -40.0): 6.38e9}
    curves = {(1.14, -40.0): (points, line(points)), (1.26, 125.0): (points, line(points) + 20e6)}
    forward = drift_ranges(middles, curves, 0.009)
    backward = drift_ranges(dict(reversed(list(middles.items()))), dict(reversed(list(curves.items()))), 0.009)
    assert forward == backward


@pytest.mark.parametrize("ends, cut", [((0.5, 1.0), (0.5, 0.7152)), ((0.2, 0.7), (0.4848, 0.7))])
def test_drift_ranges_cut_a_range_at_its_curve_and_name_the_end(ends, cut):
    # 6.3424 to 6.4576 GHz on a 500 MHz/V line through 6.4 GHz at 0.6 V is 0.4848 to 0.7152 V.
    points = np.linspace(*ends, 21)
    inside = np.linspace(0.2, 1.0, 33)
    curves = {(1.14, -40.0): (points, line(points)), (1.26, 125.0): (inside, line(inside))}
    ranges, past = drift_ranges({(1.2, 27.0): 6.40e9}, curves, 0.009)
    assert past == [(1.14, -40.0)]
    assert ranges[(1.14, -40.0)] == pytest.approx(cut, abs=1e-9)
    assert ranges[(1.26, 125.0)] == pytest.approx((0.4848, 0.7152), abs=1e-9)


def test_drift_ranges_fail_when_every_lock_point_lies_past_a_curve():
    points = np.linspace(0.8, 1.0, 9)
    with pytest.raises(WaveformError, match="all lie past the curve"):
        drift_ranges({(1.2, 27.0): 6.40e9}, {(1.14, -40.0): (points, line(points))}, 0.009)


@pytest.mark.parametrize("landing", [0.0, -0.009, float("nan")])
def test_drift_ranges_fail_on_a_landing_error_that_is_not_one(landing):
    points = np.linspace(0.2, 1.0, 33)
    with pytest.raises(WaveformError, match="landing error"):
        drift_ranges({(1.2, 27.0): 6.40e9}, {(1.14, -40.0): (points, line(points))}, landing)


def hand_rows(near, elsewhere, pushing=PUSHING, drift=-0.1e6):
    """Every judged lock point of fake_bench, worked from tuning()'s straight lines."""
    rows = []
    for target, fref, shift, step in ((6.4e9, 200e6, 0.0, near), (6.2e9, 193.75e6, -0.2e9, elsewhere)):
        landing = max(0.5 * step + 1 / 256, 0.009)
        def offset(supply, temp):
            return shift + pushing * (supply - 1.2) + drift * (temp - 27)
        middles = [line(PRESET * supply) + offset(supply, temp) for supply, temp in vco.ENDS] + [line(LEVEL) + shift]
        low, high = min(middles) * (1 - landing), max(middles) * (1 + landing)
        for supply, temp in vco.ENDS:
            volts = [0.6 + (frequency - CENTRE - offset(supply, temp)) / GAIN for frequency in (low, high)]
            for level in np.linspace(*volts, vco.DRIFT_POINTS):
                params = LoopParameters(icp=SHARE * float(static_current(level, fref)), cvar=LOAD, ko=GAIN, fref=fref,
                                        delay=DELAY, **FILTER)
                rows.append((fref, supply, temp, level, bandwidth(params), phase_margin(params)))
    return rows


def test_drift_bandwidth_of_a_known_case(monkeypatch, tmp_path, capsys):
    # Straight curves of 500 MHz/V with -0.2 GHz/V pushing, so every lock point sees the same Ko and the pump's
    # static current sets the bandwidth from point to point.
    _, _, gains = fake_bench(monkeypatch, tmp_path, 0.016, 0.010)
    vco.main()
    figures = printed(capsys.readouterr().out)
    expected = hand_rows(0.016, 0.010)
    with open(tmp_path / "drift_loop.csv") as stream:
        table = list(csv.DictReader(stream))
    assert len(table) == len(expected) == 2 * 4 * vco.DRIFT_POINTS
    for row, (fref, supply, temp, level, width, margin) in zip(table, expected):
        assert (float(row["fref_mhz"]), float(row["supply_v"]), float(row["temp_c"])) == (fref / 1e6, supply, temp)
        assert float(row["vctrl_v"]) == pytest.approx(level, abs=1e-4)
        assert float(row["ko_mhz_v"]) == pytest.approx(GAIN / 1e6, abs=0.1)
        assert float(row["bandwidth_mhz"]) == pytest.approx(width / 1e6, abs=1e-3)
        assert float(row["phase_margin_deg"]) == pytest.approx(margin, abs=0.01)
    # The figure is the point nearest a limit of 3.0 to 5.5 MHz.
    worst = min(expected, key=lambda row: min(row[4] - 3.0e6, 5.5e6 - row[4]))
    assert figures["drift_bandwidth_mhz"] == pytest.approx(worst[4] / 1e6, abs=1e-3)
    assert (figures["drift_bandwidth_supply_v"], figures["drift_bandwidth_temp_c"]) == (worst[1], worst[2])
    assert figures["drift_bandwidth_fref_mhz"] == worst[0] / 1e6
    assert figures["drift_phase_margin_deg"] == pytest.approx(min(row[5] for row in expected), abs=0.01)
    assert figures["drift_bandwidth_least_6200_mhz"] == pytest.approx(
        min(row[4] for row in expected if row[0] < 199e6) / 1e6, abs=1e-3)
    # One near-lock gain run at the middle point of each end and reference.
    assert len(gains) == 8 and {(vdd, temp) for vdd, temp, *_ in gains} == set(vco.ENDS)



def test_drift_bandwidth_reads_ko_held_at_the_worst_points_of_each_reference(monkeypatch, tmp_path, capsys):
    held = []
    fake_bench(monkeypatch, tmp_path, 0.016, 0.010, held_gain=1.06 * GAIN, held=held)
    vco.main()
    figures = printed(capsys.readouterr().out)
    expected = hand_rows(0.016, 0.010)
    with open(tmp_path / "drift_loop.csv") as stream:
        table = list(csv.DictReader(stream))
    read = [index for index, row in enumerate(table) if int(row["ko_held"])]
    assert len(held) == len(read) >= 6 and all(low == high for _, low, high, _, _ in held)
    assert sorted((band, round(low, 4), vdd, temp) for band, low, _, vdd, temp in held) == sorted(
        (6 if expected[index][0] > 199e6 else 3, round(expected[index][3], 4), expected[index][1], expected[index][2])
        for index in read)
    for index, (row, (fref, supply, temp, level, width, margin)) in enumerate(zip(table, expected)):
        assert float(row["ko_ramp_mhz_v"]) == pytest.approx(GAIN / 1e6, abs=0.1)
        if index in read:
            assert float(row["ko_mhz_v"]) == pytest.approx(1.06 * GAIN / 1e6, abs=0.1)
            assert float(row["bandwidth_mhz"]) > width / 1e6 + 0.05
        else:
            assert float(row["bandwidth_mhz"]) == pytest.approx(width / 1e6, abs=1e-3)
    # Every extreme of each reference ends up read held.
    for fref in ("200", "193.75"):
        mine = [row for row in table if row["fref_mhz"] == fref]
        for pick in (max(mine, key=lambda row: float(row["bandwidth_mhz"])), min(mine, key=lambda row: float(row["bandwidth_mhz"])),
                     min(mine, key=lambda row: float(row["phase_margin_deg"]))):
            assert int(pick["ko_held"]) == 1
    assert figures["drift_bandwidth_ko_held"] == 1
    assert figures["drift_bandwidth_mhz"] > max(row[4] for row in expected) / 1e6


def test_held_worst_reads_again_until_every_extreme_point_is_held(monkeypatch):
    # The held read lowers the first top point's Ko, so the second becomes the top and must be read too.
    params = LoopParameters(icp=220e-6, cvar=LOAD, ko=GAIN, fref=200e6, delay=DELAY, **FILTER)
    rows = []
    for level, ko in ((0.40, 540e6), (0.45, 530e6), (0.50, 500e6), (0.70, 380e6)):
        there = vco.dataclasses.replace(params, ko=ko)
        rows.append({"fref": 200e6, "band": 6, "supply": 1.14, "temp": 125.0, "vctrl": level, "ko": ko, "ko_ramp": ko,
                     "held": False, "params": there, "bandwidth": bandwidth(there), "phase_margin": phase_margin(there)})
    for row in [dict(row, fref=193.75e6, params=vco.dataclasses.replace(row["params"], fref=193.75e6)) for row in rows]:
        rows.append(row)
    held_ko = {0.40: 510e6, 0.45: 535e6, 0.50: 500e6, 0.70: 380e6}
    reads = []

    def held_slopes(session, band, low, high, vdd, temp):
        reads.append(low)
        return HeldSlopes([low - 0.01, high + 0.01], [held_ko[round(low, 2)]] * 2)

    monkeypatch.setattr(vco, "held_slopes", held_slopes)
    held = vco.held_worst(None, rows)
    assert sorted(reads) == [0.40, 0.40, 0.45, 0.45, 0.70, 0.70]
    assert [rows[index]["vctrl"] for index in held] == [0.40, 0.45, 0.70] * 2
    for fref in (200e6, 193.75e6):
        mine = [row for row in rows if row["fref"] == fref]
        top = max(mine, key=lambda row: row["bandwidth"])
        assert top["vctrl"] == 0.45 and top["held"] and top["ko"] == 535e6


def test_held_points_reach_one_fine_step_past_the_window_and_stay_inside_the_ramp():
    # Each point is a line fitted over STEP either side, which must end inside the ramp's lead-in.
    from model.oscillator import LEAD_IN, STEP
    for vdd in (1.14, 1.2, 1.26):
        points = vco.held_points(vdd)
        assert points[0] == pytest.approx(0.3 - vco.FINE) and points[-1] == pytest.approx(vdd - 0.3 + vco.FINE)
        assert np.all(np.diff(points) > 0) and np.max(np.diff(points)) <= vco.FINE + 1e-9
        assert vco.FINE + STEP <= LEAD_IN + 1e-9


def drift_row(fref, supply, temp, width, margin, past=False):
    return {"fref": fref, "band": 6, "supply": supply, "temp": temp, "past": past, "vctrl": 0.6, "ko": 4.5e8, "ko_ramp": 4.4e8,
            "held": True, "bandwidth": width, "phase_margin": margin}


def test_drift_rows_are_left_out_when_an_end_reaches_past_its_curve(capsys):
    rows = [drift_row(200e6, 1.14, -40.0, 3.5e6, 55.0), drift_row(193.75e6, 1.26, 125.0, 3.2e6, 52.0, past=True)]
    vco.print_drift_bandwidth(rows)
    out, err = capsys.readouterr()
    figures = printed(out)
    assert figures["drift_ends_past_curve"] == 1 and figures["drift_bandwidth_least_6200_mhz"] == 3.2
    assert "drift_bandwidth_mhz" not in figures and "drift_phase_margin_deg" not in figures
    assert "1.26 V and 125 C (193.75 MHz)" in err


def test_drift_rows_take_the_point_nearest_a_limit_when_every_point_was_read(capsys):
    rows = [drift_row(200e6, 1.14, -40.0, 3.2e6, 55.0), drift_row(193.75e6, 1.26, 125.0, 5.4e6, 51.0)]
    vco.print_drift_bandwidth(rows)
    figures = printed(capsys.readouterr().out)
    assert figures["drift_ends_past_curve"] == 0
    assert figures["drift_bandwidth_mhz"] == 5.4 and figures["drift_bandwidth_supply_v"] == 1.26
    assert figures["drift_phase_margin_deg"] == 51.0
