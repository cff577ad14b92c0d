import csv
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import (BANDWIDTH_ROW, RATIO, filter_values, pump_current, pump_gains, pump_timing,  # noqa: E402
                           rate_set, tuning_slope)
from model.acquisition import PRESET_LEVEL, TableError  # noqa: E402
from model.band_table import TARGET_COUNT, lock_band  # noqa: E402
from model.fit import ramp_loads, worst_points  # noqa: E402
from model.loop import LoopParameters, bandwidth, phase_margin  # noqa: E402
from model.measure import band_overlaps, cycle_means, gain_at, inverse, lock_point, ripple, window_margin  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import (SPAN, TMAX, bench_body, common_modes, curve, cycles, held_slopes, landing_grid, run,  # noqa: E402
                              settled, stimulus, window)
from model.waves import WaveformError, crossings  # noqa: E402

BANDS = range(16)
TARGETS = (6.4e9, 6.2e9)
LANDING = 0.009  # landing error that the loop budget was closed with
PRESET_SAG = -0.004  # first guess of a band's frequency at the preset level over its edge chord's middle, less one
SUPPLIES = (1.14, 1.26)
TEMPERATURES = (-40.0, 125.0)
PUSHING_POINT = 0.6  # vctrl at which pushing is quoted, V
FINE = 0.025  # point spacing of the lock-band curves, V


def preset_frequency(points, freqs, vdd):
    """A curve's frequency at the preset level, where the search counts."""
    return float(np.interp(PRESET_LEVEL * vdd, points, freqs))


def landing_points(vdd):
    points = np.arange(-SPAN, SPAN + 1e-9, FINE) + PRESET_LEVEL * vdd
    return np.round(points, 6)


def drift_points(vdd):
    low, high = window(vdd)
    return np.round(np.linspace(low, high, int(np.ceil((high - low) / FINE - 1e-9)) + 1), 6)


def held_points(vdd):
    """The band-held curves are read one fine step past each window edge, inside the ramp's lead-in, so that a lock
    point just outside the window still has its Ko and the drift row a negative margin."""
    low, high = window(vdd)
    return np.concatenate([[round(low - FINE, 6)], drift_points(vdd), [round(high + FINE, 6)]])


def trap_correction(freq):
    """Fraction by which a frequency read at the step cap was raised to give freq."""
    phase = np.pi * freq * TMAX
    return phase / np.arctan(phase) - 1


def label(target):
    return f"{target / 1e6:.0f}"


# RANGE
# Each band is read at the two window edges from short runs with vcp held there. vctrl still carries
# some start-up charge when they are read, so each edge is reached along the line through both.
# Band 0's low edge and band 15's high edge, where the range rows are read, are held until the bias and
# vctrl have settled. The short reads sit low by a fraction that those two runs measure at each edge,
# and every other short edge is raised by it.

def edge_line(edges, volts, freqs, part, band, level):
    start, stop, _ = part
    inside = (edges[1:] > start) & (edges[1:] <= stop)
    if inside.sum() < 5:
        raise WaveformError(f"band {band}: too few cycles at vctrl = {level:.2f} V")
    return float(np.mean(volts[inside])), float(np.mean(freqs[inside]))


def edge_chord(levels, means, band):
    """Frequencies at the two window edges along the line through the two (vctrl, frequency) reads,
    and the line's slope."""
    (v0, f0), (v1, f1) = means
    if v1 - v0 < 0.3 or f1 <= f0:
        raise WaveformError(f"band {band}: the window edges read {v0:.3f} V and {v1:.3f} V, {f0 / 1e9:.4f} and {f1 / 1e9:.4f} GHz")
    gain = (f1 - f0) / (v1 - v0)
    return np.array([f0 + gain * (levels[0] - v0), f1 + gain * (levels[1] - v1)]), gain


def late_swing(time, traces, stop):
    """Peak differential swing and mean supply current over the last ns before stop."""
    late = (time > stop - 1e-9) & (time <= stop)
    if not late.any():
        raise WaveformError(f"no samples in the ns before {stop * 1e9:.2f} ns")
    swing = float(np.max(np.abs(traces["v(outp)"][late] - traces["v(outn)"][late])))
    return swing, float(-np.mean(traces["i(vsupply)"][late]))


def edge_runs(session, band, common, settle=None):
    """Short-run frequencies at the two window edges, and at the edge named by settle (0 low, 1 high)
    the settled frequency, the part of it that was extrapolated and the last vctrl slope, with the smaller
    swing of the two edges and their mean supply current."""
    levels = window(session.vdd)
    means, held, reads = [], None, []
    for side, level in enumerate(levels):
        kind = "settle" if side == settle else "hold"
        time, traces, parts, _ = run(session, f"band{band:02d}_{level:.2f}", band, kind, centre=level, common=common)
        edges, volts, freqs, _ = cycles(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"], trap=True)
        means.append(edge_line(edges, volts, freqs, parts[0], band, level))
        if kind == "settle":
            held = (edges, volts, freqs, parts[1], level)
        reads.append(late_swing(time, traces, parts[0][1]))
    swing, current = min(swing for swing, _ in reads), float(np.mean([current for _, current in reads]))
    short, gain = edge_chord(levels, means, band)
    if held is None:
        return short, None, swing, current
    return short, settled(*held, gain), swing, current


def band_common(session):
    # The bank and the varactors are AC coupled to the tank, so one operating point serves every band and
    # every vctrl at the corner's supply and temperature.
    return common_modes(session, bench_body(session.vdd, 0, centre=window(session.vdd)[0])[0])


def sweep_bands(session, common):
    """Window edges of every band, the settled reads of band 0's low and band 15's high edge, and the
    fractions by which the short reads sat low at each edge."""
    short, swings, currents, held = {}, {}, {}, {}
    for band in BANDS:
        side = {0: 0, 15: 1}.get(band)
        short[band], found, swings[band], currents[band] = edge_runs(session, band, common, side)
        if found is not None:
            held[side] = found
    errors = [held[0][0] / short[0][0] - 1, held[1][0] / short[15][1] - 1]
    edges = {band: short[band] * (1 + np.array(errors)) for band in BANDS}
    return np.array(window(session.vdd)), edges, held, errors, swings, currents


def write_table(path, points, curves):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", *(f"{point:.3f}" for point in points)])
        for band in sorted(curves):
            table.writerow([band, *(f"{freq / 1e9:.5f}" for freq in curves[band])])


# LOCK BAND
# The search counts with vctrl at the preset level, which the short runs never visit. A band's frequency
# there is taken as its edge chord's middle scaled by the offset (sag) that the landing curve of the band run
# shows, and the choice is made again until the band run is the band chosen.

def presets(edges, sag):
    return [0.5 * (edges[band][0] + edges[band][1]) * (1 + sag) for band in BANDS]


def landing_curve(session, band, common):
    # The lock-band runs sweep the whole window at the landing rate, so that the drift row can take the
    # lock band's own run at the corner's supply.
    vdd = session.vdd
    time, traces, parts, _ = run(session, f"landing_band{band:02d}", band, "drift", centre=PRESET_LEVEL * vdd, common=common)
    return time, traces, curve(time, traces, vdd, parts, landing_points(vdd), trap=True)


def sag_of(result, edges, vdd):
    points, freqs = result[:2]
    return preset_frequency(points, freqs, vdd) / (0.5 * (edges[0] + edges[1])) - 1


def choose_band(session, edges, target, sag, runs, common):
    """Band that the search lands on for target, with the sag used. runs holds the landing curves by band."""
    tried = []
    for _ in range(3):
        band = lock_band(presets(edges, sag), target)
        tried.append(band)
        if band not in runs:
            runs[band] = landing_curve(session, band, common)
        sag = sag_of(runs[band][2], edges[band], session.vdd)
        if lock_band(presets(edges, sag), target) == band:
            return band, sag

    # Neighbours whose own sags each point to the other are settled by their mean.
    sag = float(np.mean([sag_of(runs[band][2], edges[band], session.vdd) for band in set(tried)]))
    band = lock_band(presets(edges, sag), target)
    if band not in runs:
        runs[band] = landing_curve(session, band, common)
    return band, sag


def landing_error(edges, band, sag):
    """Half the larger step to a neighbour plus one count, and at band 0 the difference between its
    own step and the mean step over bands 1 to 8 that the search takes for it."""
    freqs = presets(edges, sag)
    steps = [freqs[other] / freqs[other - 1] - 1 for other in (band, band + 1) if 0 < other < 16]
    if not all(np.isfinite(step) and step > 0 for step in steps):
        raise WaveformError(f"band {band}: its neighbours do not step up from it ({steps})")
    error = 0.5 * max(steps) + 1 / TARGET_COUNT
    if band == 0:
        error += abs(steps[0] - ((freqs[8] / freqs[1]) ** (1 / 7) - 1))
    return error


def ko_landing(error):
    # The Ko window is the loop budget's, which assumes a landing of up to 0.9 %. Ko is read over at least
    # that range so that the budget's own assumption is checked where a band happens to land closer.
    return max(error, LANDING)


# LOCK POINT

def landing_range(points, freqs, vdd, error):
    """Control voltages at which a band locks when its preset frequency is off by the landing error."""
    middle = preset_frequency(points, freqs, vdd)
    return [inverse(points, freqs, middle * (1 + sign * error)) for sign in (-1, 1)]


def lock_gains(points, freqs, vdd, target, error):
    """Lock vctrl, Ko there, and the least and most Ko over the landing range. Each point of the fine
    curve is already a fit over +-STEP, so Ko is taken over +-FINE."""
    volts = lock_point(points, freqs, target)
    if volts is None:
        raise WaveformError(f"the lock band does not reach {target / 1e9:.3f} GHz on its fine curve")
    low, high = landing_range(points, freqs, vdd, error)
    if low < points[0] + FINE or high > points[-1] - FINE:
        raise WaveformError(f"the landing range {low:.3f} to {high:.3f} V reaches past the curve read")
    gains = [gain_at(points, freqs, point, FINE) for point in np.linspace(low, high, 9)]
    return volts, gain_at(points, freqs, volts, FINE), min(gains), max(gains)


def lock_ripple(time, traces, volts):
    """Largest peak-to-peak vctrl over the cycles whose mean sits within a fine step of volts."""
    edges, means, *_ = cycles(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"])
    near = np.flatnonzero(np.abs(means - volts) <= FINE)
    if near.size < 3:
        raise WaveformError(f"too few cycles near vctrl = {volts:.3f} V to read the ripple")
    return max(float(np.max(ripple(time, traces["v(vctrl)"], edges[index:index + 2]))) for index in near)


# DRIFT
# Every curve of the band held is a whole-window run up and down at the landing rate, read at zero rate, with
# the varactor load of the same ramp: at each supply end at the corner's temperature and at every supply and
# temperature end.

ENDS = tuple((supply, temp) for supply in SUPPLIES for temp in TEMPERATURES)


class HeldCurve:
    """A band's static curve over the whole window at one supply and temperature, from a run up and down at the
    landing rate, whose time, traces and parts it keeps for the varactor load."""

    def __init__(self, points, freqs, run):
        self.points, self.freqs, self.run = points, freqs, run

    def pair(self):
        return self.points, self.freqs

    def loads(self, volts, r3, c3):
        """Varactor load at each of volts, off the same ramp, given the filter's R3 and C3."""
        return ramp_load(*self.run, r3, c3, volts)


def ramp_load(time, traces, parts, r3, c3, volts):
    edges = crossings(time, np.asarray(traces["v(outp)"]) - np.asarray(traces["v(outn)"]), 0.0, "rise")
    vcp, vctrl = (cycle_means(time, traces[name], edges) for name in ("v(vcp)", "v(vctrl)"))
    return ramp_loads(edges, vcp, vctrl, parts, r3, c3, volts)


def band_curve(session, band, supply, temp, own=None):
    """The band held at supply and temp. own holds the time and traces of that run if it has been made."""
    if own is None:
        time, traces, parts, _ = run(session, f"band{band:02d}_{supply:g}v_{temp:g}c", band, "drift", supply, temp, PRESET_LEVEL * supply)
    else:
        time, traces = own
        parts = stimulus(supply, "drift", PRESET_LEVEL * supply)[1]
    points, freqs, *_ = curve(time, traces, supply, parts, held_points(supply), trap=True)
    return HeldCurve(points, freqs, (time, traces, parts))


def band_curves(session, band, conditions, own):
    """band_curve at each (supply, temp) of conditions, with own, the band's run at the corner, where it fits."""
    here = (session.vdd, session.temp)
    return {condition: band_curve(session, band, *condition, own if np.allclose(condition, here) else None)
            for condition in conditions}


def drift_conditions(corner_temp):
    return tuple(dict.fromkeys([(supply, corner_temp) for supply in SUPPLIES] + list(ENDS)))


def drift(session, landing, curves):
    """Window margin left after the landing error, a supply move to the other end and a temperature move,
    with the band held; locks are made at either supply end at the corner's temperature. curves holds the
    band's curves at drift_conditions."""
    origins = {supply: curves[(supply, session.temp)].pair() for supply in SUPPLIES}
    rows, worst = drift_margins(origins, {condition: held.pair() for condition, held in curves.items()}, landing)
    with open(session.folder / "drift.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["lock_supply_v", "landing_pct", "to_supply_v", "to_temp_c", "lock_vctrl_v", "moved_vctrl_v", "margin_v"])
        for row in rows:
            table.writerow([f"{row[0]:g}", f"{row[1] * 100:+.2f}", f"{row[2]:g}", f"{row[3]:g}", *(f"{value:.4f}" for value in row[4:])])
    return worst, pushing_of(origins)


def drift_margins(origins, conditions, landing):
    """Every case of the drift row and the one with the least margin. origins holds each lock supply's
    curve at the corner's temperature, conditions the curve at every supply and temperature moved to.
    Each case locks at the preset level off by up to the landing error, holds that frequency and moves to a condition;
    its margin is the smaller window margin of the two control voltages. A voltage past the end of its
    curve fails the row, since it could only be read on an extended end segment."""
    missing = [supply for supply in SUPPLIES if supply not in origins]
    missing += [(supply, temp) for supply in SUPPLIES for temp in TEMPERATURES if (supply, temp) not in conditions]
    if missing:
        raise WaveformError(f"the drift row has no curve for {missing}")
    if not (np.isfinite(landing) and landing > 0):
        raise WaveformError(f"the drift row was given a landing error of {landing}")
    for points, freqs in [*origins.values(), *conditions.values()]:
        if len(points) != len(freqs) or not (np.all(np.isfinite(points)) and np.all(np.isfinite(freqs))):
            raise WaveformError("a drift curve is cut short or holds a non-finite value")

    rows, worst = [], None
    for supply, (points, freqs) in origins.items():
        middle = preset_frequency(points, freqs, supply)
        for error in np.linspace(-landing, landing, 7):
            locked = middle * (1 + error)
            start = inverse(points, freqs, locked)
            for (to_supply, to_temp), (to_points, to_freqs) in conditions.items():
                volts = inverse(to_points, to_freqs, locked)
                for ends, read, name in ((points, start, f"lock curve at {supply:g} V"),
                                         (to_points, volts, f"curve at {to_supply:g} V and {to_temp:g} C")):
                    if not ends[0] <= read <= ends[-1]:
                        raise WaveformError(f"locked at {supply:g} V {error * 100:+.2f} % off and moved to {to_supply:g} V and "
                                            f"{to_temp:g} C, vctrl reads {read:.4f} V past the {name} ({ends[0]:.3f} to {ends[-1]:.3f} V)")
                margin = min(window_margin(start, supply), window_margin(volts, to_supply))
                rows.append((supply, error, to_supply, to_temp, start, volts, margin))
                if worst is None or margin < worst[-1]:
                    worst = rows[-1]
    return rows, worst


def pushing_of(origins):
    """Frequency change per volt between the two supply ends, at vctrl = PUSHING_POINT."""
    low, high = (origins[supply] for supply in SUPPLIES)
    return (np.interp(PUSHING_POINT, *high) - np.interp(PUSHING_POINT, *low)) / (SUPPLIES[1] - SUPPLIES[0])


# BANDWIDTH OVER THE DRIFT
# A band chosen at any supply and temperature end, or at 1.2 V and 27 C, and then held locks wherever its curve
# at the end it has moved to meets the frequency it was chosen for. Over the landing range of every origin that
# frequency runs from the least origin's frequency at the preset level less the landing error to the most one's plus it.
# The loop's bandwidth and phase margin are judged over that range at each end, at both references, with the
# blocks run there: the filter at the end's temperature, the pump's static current at each point, its near-lock
# gain at the middle point, carried to the others in proportion to their static current, its delay there, and
# the varactor load read off the end's own ramp. The lock band of each reference stands for the band that each
# origin chooses, as in the drift row.

NOMINAL = (1.2, 27.0)
REFERENCES = dict(zip(TARGETS, (200e6, 193.75e6)))
DRIFT_POINTS = 9  # judged lock points over each end's range


def nominal_middle(session, band, own):
    """The band's frequency at the preset level at 1.2 V and 27 C: from own, its run at the corner, where that is the
    corner, and else from a run up and down over the landing range there."""
    supply, temp = NOMINAL
    if np.allclose((session.vdd, session.temp), NOMINAL):
        time, traces = own
        parts, points = stimulus(supply, "drift", PRESET_LEVEL * supply)[1], drift_points(supply)
    else:
        time, traces, parts, _ = run(session, f"band{band:02d}_{supply:g}v_{temp:g}c", band, "landing", supply, temp, PRESET_LEVEL * supply)
        points = landing_grid(supply)
    points, freqs, *_ = curve(time, traces, supply, parts, points, trap=True)
    return preset_frequency(points, freqs, supply)


def drift_ranges(middles, curves, landing):
    """vctrl from the lowest to the highest lock point at each end of curves ((points, freqs) by end) of a band
    chosen at any origin of middles (its frequency at the preset level there, by origin) with up to the landing error either
    way, each cut to its curve, and the ends whose lock points reach past their curve, where the loop would lock
    beyond what was read."""
    if not middles or not curves:
        raise WaveformError("the drift ranges need an origin and an end")
    if not (np.isfinite(landing) and landing > 0):
        raise WaveformError(f"the drift ranges were given a landing error of {landing}")
    low, high = min(middles.values()) * (1 - landing), max(middles.values()) * (1 + landing)
    ranges, past = {}, []
    for end, (points, freqs) in curves.items():
        if high <= freqs[0] or low >= freqs[-1]:
            raise WaveformError(f"at {end[0]:g} V and {end[1]:g} C the lock frequencies {low / 1e9:.4f} to {high / 1e9:.4f} GHz "
                                f"all lie past the curve, {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz")
        if low < freqs[0] or high > freqs[-1]:
            past.append(end)
        ranges[end] = (inverse(points, freqs, max(low, freqs[0])), inverse(points, freqs, min(high, freqs[-1])))
    return ranges, past


def end_parameters(session, end, fref, volts, held):
    """Loop parameters at each of volts with the band held at end (supply, temp) and the given reference, and the
    pump's static current at each."""
    moved = session.at(*end, fref=fref)
    rate = rate_set(moved)
    middle = len(volts) // 2
    up, down, _, currents = pump_current(moved, volts[0], rate, extra=volts[1:])
    static = [0.5 * (up + down), *currents]
    share = pump_gains(moved, [volts[middle]], rate)[0] / static[middle]
    delay = pump_timing(moved, volts[middle], rate, width=False)[0]
    values = filter_values(moved)
    loads = held.loads(volts, values["r3"], values["c3"])
    found = []
    for level, current, load in zip(volts, static, loads):
        params = LoopParameters(icp=share * current, cvar=load, ko=tuning_slope(held.points, held.freqs, level),
                                fref=fref, ratio=RATIO, delay=delay, **values).check()
        found.append((params, current))
    return found


def drift_bandwidth(session, chosen):
    """Bandwidth and phase margin at every judged lock point. chosen holds, by target, the lock band, its
    landing error and its curves at every end, and the band's frequency at the preset level at 1.2 V and 27 C."""
    rows = []
    for target, (band, landing, curves, nominal) in chosen.items():
        fref = REFERENCES[target]
        middles = {end: preset_frequency(*curves[end].pair(), end[0]) for end in ENDS}
        middles[NOMINAL] = nominal
        ranges, past = drift_ranges(middles, {end: curves[end].pair() for end in ENDS}, landing)
        for end in ENDS:
            volts = np.linspace(*ranges[end], DRIFT_POINTS)
            for level, (params, current) in zip(volts, end_parameters(session, end, fref, volts, curves[end])):
                rows.append({"fref": fref, "band": band, "supply": end[0], "temp": end[1], "past": end in past, "vctrl": float(level),
                             "ko": params.ko, "ko_ramp": params.ko, "held": False, "params": params, "cvar": params.cvar,
                             "icp": current, "gain": params.icp, "delay": params.delay, "bandwidth": bandwidth(params),
                             "phase_margin": phase_margin(params)})
    if not any(row["past"] for row in rows):
        held_worst(session, rows)
    with open(session.folder / "drift_loop.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["fref_mhz", "band", "supply_v", "temp_c", "past_curve", "vctrl_v", "ko_mhz_v", "ko_held", "ko_ramp_mhz_v",
                        "cvar_pf", "icp_ua", "pump_gain_ua", "delay_ps", "bandwidth_mhz", "phase_margin_deg"])
        for row in rows:
            sheet.writerow([f"{row['fref'] / 1e6:g}", row["band"], f"{row['supply']:g}", f"{row['temp']:g}", int(row["past"]),
                            f"{row['vctrl']:.4f}", f"{row['ko'] / 1e6:.1f}", int(row["held"]), f"{row['ko_ramp'] / 1e6:.1f}",
                            f"{row['cvar'] * 1e12:.3f}", f"{row['icp'] * 1e6:.2f}",
                            f"{row['gain'] * 1e6:.2f}", f"{row['delay'] * 1e12:.1f}", f"{row['bandwidth'] / 1e6:.3f}",
                            f"{row['phase_margin']:.2f}"])
    return rows


def extremes(rows):
    """Indices of the points of highest and lowest bandwidth and least phase margin of each reference."""
    picked = set()
    for fref in REFERENCES.values():
        mine = [index for index, row in enumerate(rows) if row["fref"] == fref]
        picked |= {max(mine, key=lambda index: rows[index]["bandwidth"]), min(mine, key=lambda index: rows[index]["bandwidth"]),
                   min(mine, key=lambda index: rows[index]["phase_margin"])}
    return picked


def held_worst(session, rows):
    """Ko is read again off a held staircase at each extreme point (extremes), at that point's supply and
    temperature, and the loop is judged there with it, until every extreme point has been read held. The ramped
    curves read Ko a few percent off either way, so a held read can hand an extreme to another point."""
    while True:
        waiting = sorted(index for index in extremes(rows) if not rows[index]["held"])
        if not waiting:
            return sorted(index for index, row in enumerate(rows) if row["held"])
        for index in waiting:
            row = rows[index]
            held = held_slopes(session, row["band"], row["vctrl"], row["vctrl"], vdd=row["supply"], temp=row["temp"])
            params = dataclasses.replace(row["params"], ko=held.at(row["vctrl"])).check()
            row.update(ko=params.ko, held=True, params=params, bandwidth=bandwidth(params), phase_margin=phase_margin(params))


def print_drift_bandwidth(rows):
    """The figures over the judged lock points. Where the lock points of an end reach past its curve, the points
    read are not all the loop's, so the rows' figures are left out and fail as not measured."""
    for target, fref in REFERENCES.items():
        mine = [row for row in rows if row["fref"] == fref]
        print(f"drift_bandwidth_least_{label(target)}_mhz = {min(row['bandwidth'] for row in mine) / 1e6:.3f}")
        print(f"drift_bandwidth_most_{label(target)}_mhz = {max(row['bandwidth'] for row in mine) / 1e6:.3f}")
        print(f"drift_phase_margin_least_{label(target)}_deg = {min(row['phase_margin'] for row in mine):.2f}")
    past = sorted({(row["fref"], row["supply"], row["temp"]) for row in rows if row["past"]})
    print(f"drift_ends_past_curve = {len(past)}")
    if past:
        print("vco bench: lock points reach past the curve read at " + ", ".join(
            f"{supply:g} V and {temp:g} C ({fref / 1e6:g} MHz)" for fref, supply, temp in past)
            + "; the drift bandwidth and phase margin rows are not judged", file=sys.stderr)
        return
    figures = [(index, row["bandwidth"], row["phase_margin"]) for index, row in enumerate(rows)]
    (at_bandwidth, _, _), (at_margin, _, _) = worst_points(figures, *BANDWIDTH_ROW)
    for name, index in (("bandwidth", at_bandwidth), ("phase_margin", at_margin)):
        row = rows[index]
        print(f"drift_{name}_fref_mhz = {row['fref'] / 1e6:g}")
        print(f"drift_{name}_supply_v = {row['supply']:g}")
        print(f"drift_{name}_temp_c = {row['temp']:g}")
        print(f"drift_{name}_vctrl_v = {row['vctrl']:.4f}")
        print(f"drift_{name}_ko_mhz_v = {row['ko'] / 1e6:.1f}")
        print(f"drift_{name}_ko_ramp_mhz_v = {row['ko_ramp'] / 1e6:.1f}")
        print(f"drift_{name}_ko_held = {int(row['held'])}")
    print(f"drift_bandwidth_mhz = {rows[at_bandwidth]['bandwidth'] / 1e6:.3f}")
    print(f"drift_phase_margin_deg = {rows[at_margin]['phase_margin']:.2f}")

def main():
    session = Session()
    vdd = session.vdd

    common = band_common(session)
    points, edges, held, errors, swings, currents = sweep_bands(session, common)
    write_table(session.folder / "tuning.csv", points, edges)
    overlaps = band_overlaps({band: list(edges[band]) for band in BANDS})
    print(f"fmin_ghz = {edges[0][0] / 1e9:.5f}")
    print(f"fmax_ghz = {edges[15][1] / 1e9:.5f}")
    print(f"overlap_mhz = {min(overlaps) / 1e6:.2f}")
    print(f"trap_correction_low_pct = {trap_correction(edges[0][0]) * 100:.4f}")
    print(f"trap_correction_high_pct = {trap_correction(edges[15][1]) * 100:.4f}")
    print(f"short_read_error_low_pct = {(1 / (1 + errors[0]) - 1) * 100:.3f}")
    print(f"short_read_error_high_pct = {(1 / (1 + errors[1]) - 1) * 100:.3f}")
    print(f"settled_rest_low_ppm = {held[0][1] * 1e6:.0f}")
    print(f"settled_rest_high_ppm = {held[1][1] * 1e6:.0f}")
    print(f"settled_vctrl_slope_low_mv_ns = {held[0][2] * 1e-6:.3f}")
    print(f"settled_vctrl_slope_high_mv_ns = {held[1][2] * 1e-6:.3f}")
    print(f"swing_min_v = {min(swings.values()):.4f}")
    print(f"current_ma = {np.mean(list(currents.values())) * 1e3:.3f}")

    runs, sag, chosen = {}, PRESET_SAG, {}
    for target in TARGETS:
        band, sag = choose_band(session, edges, target, sag, runs, common)
        time, traces, result = runs[band]
        error = landing_error(edges, band, sag)
        volts, gain, least, most = lock_gains(*result[:2], vdd, target, ko_landing(error))
        print(f"lock_band_{label(target)} = {band}")
        print(f"preset_sag_{label(target)}_pct = {sag * 100:.3f}")
        print(f"landing_{label(target)}_pct = {error * 100:.3f}")
        print(f"ko_landing_{label(target)}_pct = {ko_landing(error) * 100:.3f}")
        print(f"lock_vctrl_{label(target)}_v = {volts:.4f}")
        print(f"ko_lock_{label(target)}_mhz_v = {gain / 1e6:.1f}")
        print(f"ko_lock_{label(target)}_min_mhz_v = {least / 1e6:.1f}")
        print(f"ko_lock_{label(target)}_max_mhz_v = {most / 1e6:.1f}")
        if target == TARGETS[0]:
            print(f"vctrl_ripple_mv = {lock_ripple(time, traces, volts) * 1e3:.1f}")
        chosen[target] = (band, error, (time, traces))
    print(f"landing_runs = {len(runs)}")

    # The drift row takes the band's measured landing error, the loop's rows at least the budget's.
    band, landing, own = chosen[TARGETS[0]]
    curves = {band: band_curves(session, band, drift_conditions(session.temp), own)}
    worst, pushing = drift(session, landing, curves[band])
    print(f"pushing_ghz_v = {pushing / 1e9:.3f}")
    print(f"drift_landing_error_pct = {landing * 100:.3f}")
    print(f"drift_margin_mv = {worst[-1] * 1e3:.1f}")
    print(f"drift_lock_supply_v = {worst[0]:g}")
    print(f"drift_landing_pct = {worst[1] * 100:.2f}")
    print(f"drift_to_supply_v = {worst[2]:g}")
    print(f"drift_to_temp_c = {worst[3]:g}")

    held = {}
    for target, (band, error, own) in chosen.items():
        if band not in curves:
            curves[band] = band_curves(session, band, ENDS, own)
        held[target] = (band, ko_landing(error), curves[band], nominal_middle(session, band, own))
    print_drift_bandwidth(drift_bandwidth(session, held))
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, TableError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
