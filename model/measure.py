import math

import numpy as np

from .waves import WaveformError, crossings


# PERIOD AND FREQUENCY

def period(time, values, level, start=0.0, edge="rise"):
    """Mean period of the edges after start; at least three edges are needed."""
    edges = crossings(time, values, level, edge)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise WaveformError(f"only {len(edges)} edges after {start:g} s, too few for a period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(time, values, level, start=0.0):
    return 1.0 / period(time, values, level, start)


def edge_frequency(edges, start, stop):
    """Mean frequency of the edges that fall between start and stop, from the first and last of them."""
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveformError("edges must be finite and increasing")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise WaveformError(f"only {len(inside)} edges between {start:g} s and {stop:g} s, too few for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])


# PHASE ERROR

def phase_errors(reference, feedback):
    """Feedback edge time minus reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so the error is positive when
    the feedback lags. Reference edges with no feedback edge within half a reference period are
    refused, since the pairing would then be a guess.
    """
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise WaveformError("too few edges to pair reference and feedback")
    half = 0.5 * np.median(np.diff(reference))
    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    errors = feedback[nearest] - reference
    if np.any(np.abs(errors) > half):
        raise WaveformError("a reference edge has no feedback edge within half a period")
    if len(set(nearest.tolist())) != len(nearest):
        raise WaveformError("two reference edges share one feedback edge: a cycle slipped")
    return errors


def slope(values):
    """Least-squares slope of values against their index, in the values' unit per sample."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise WaveformError("a slope needs three or more finite values")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values")
    return float(values[np.abs(values).argmax()])


def step_error(transistor_errors, model_errors, step):
    """Largest difference between two phase-step responses, cycle by cycle, in percent of the step."""
    transistor, model = (np.asarray(values, dtype=float) for values in (transistor_errors, model_errors))
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size == 0:
        raise WaveformError(f"responses of {transistor.size} and {model.size} cycles cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise WaveformError("a response holds non-finite values")
    if not math.isfinite(step) or step == 0:
        raise WaveformError("the step must be finite and non-zero")
    return float(np.max(np.abs(transistor - model)) / abs(step) * 100)


# CORRECTION SIGN

def correction_sign(time, vcp, edge, period, error, ko, least=1e-3):
    """1 where the pump's answer to the first error after a step drives it towards zero, -1 where it drives it
    away, and 0 where vcp moves by less than least volts from just before the edge to half a period after it.

    error is feedback minus reference as in phase_errors, so a lagging feedback needs the oscillator faster."""
    time, vcp = np.asarray(time, dtype=float), np.asarray(vcp, dtype=float)
    if time.shape != vcp.shape or time.size < 2:
        raise WaveformError("time and vcp differ in length or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vcp))):
        raise WaveformError("time or vcp holds a non-finite value")
    if not all(math.isfinite(value) for value in (edge, period, error, ko)) or period <= 0 or ko == 0:
        raise WaveformError("edge, period, error and a non-zero ko must be finite, and the period positive")
    before, later = edge - 0.02 * period, edge + period / 2
    if before < time[0] or later > time[-1]:
        raise WaveformError("the correction is read outside the waveform")
    move = float(np.interp(later, time, vcp) - np.interp(before, time, vcp))
    if abs(move) < least:
        return 0
    return int(np.sign(move) * np.sign(error) * np.sign(ko))


# CYCLE MEANS

def cycle_means(time, values, edges):
    """Time average of values over each interval between consecutive edges.

    A node with ripple far above the edge rate (vctrl carries the tank's second harmonic) is
    aliased when read at the edges themselves, so its trend is read from these means.
    """
    time, values, edges = (np.asarray(array, dtype=float) for array in (time, values, edges))
    if time.shape != values.shape or len(time) < 2:
        raise WaveformError("time and values differ in length or hold under two points")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise WaveformError("cycle edges must be two or more and increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError("the cycles reach outside the waveform")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        level = np.interp(grid, time, values)
        means.append(np.trapezoid(level, grid) / (stop - start))
    return np.array(means)


# EDGE COUNTS

def counts_per_cycle(fast, slow):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast, slow = np.sort(np.asarray(fast, dtype=float)), np.asarray(slow, dtype=float)
    if len(slow) < 2:
        raise WaveformError("fewer than two edges bound no cycle")
    if np.any(np.diff(slow) <= 0):
        raise WaveformError("cycle edges are not increasing")
    if len(fast) == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise WaveformError("the fast edges do not span the cycles")
    return np.diff(np.searchsorted(fast, slow))


def count_error(fast, slow, ratio):
    """Largest difference, in edges, between any cycle's count and the ratio."""
    return int(np.max(np.abs(counts_per_cycle(fast, slow) - ratio)))


# OSCILLATOR GAIN

def tuning_gain(vctrl, freq):
    """Slopes (Hz/V) of frequency against control voltage over the lower and upper halves of the points.

    The points must be sorted by voltage; the middle point belongs to both halves.
    """
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    if len(vctrl) < 3 or vctrl.shape != freq.shape:
        raise WaveformError("Ko needs three or more (vctrl, frequency) points")
    if np.any(np.diff(vctrl) <= 0):
        raise WaveformError("control voltages are not increasing")
    middle = len(vctrl) // 2
    low = (freq[middle] - freq[0]) / (vctrl[middle] - vctrl[0])
    high = (freq[-1] - freq[middle]) / (vctrl[-1] - vctrl[middle])
    return float(low), float(high)


def lock_point(vctrl, freq, target):
    """Control voltage at which a band's curve reaches target, by linear interpolation; None outside it."""
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    if np.any(np.diff(freq) <= 0):
        raise WaveformError("frequency does not rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        return None
    return float(np.interp(target, freq, vctrl))


# BANDS

def band_overlaps(curves):
    """Overlap (Hz) of each band's range with the next band's: top of band k minus bottom of band k+1."""
    codes = sorted(curves)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise WaveformError("bands must be numbered 0, 1, 2, ... with two or more")
    return [max(curves[k]) - min(curves[k + 1]) for k in codes[:-1]]


# CORNERS

def worst(by_corner, sense):
    """(corner, value) of the worst value: the smallest for sense 'min', the largest for 'max'."""
    if not by_corner:
        raise WaveformError("no corners")
    if sense not in ("min", "max"):
        raise ValueError("sense is min or max")
    pick = min if sense == "min" else max
    corner = pick(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# LOCAL FITS

def local_value(x, y, point, half):
    """Value at point of a straight line fitted to the samples with x within half of it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    near = np.abs(x - point) <= half
    if near.sum() < 3 or np.ptp(x[near]) < 0.2 * half:
        raise WaveformError(f"too few samples near {point:.4g} for a local fit")
    gain, offset = np.polyfit(x[near] - point, y[near], 1)
    return float(offset)


def gain_at(points, values, point, half):
    """Slope of a curve at point, from its values half either side of it (interpolated)."""
    points, values = np.asarray(points, dtype=float), np.asarray(values, dtype=float)
    if point - half < points[0] - 1e-9 or point + half > points[-1] + 1e-9:
        raise WaveformError(f"{point:.4g} +- {half:.4g} reaches outside the curve")
    return float((np.interp(point + half, points, values) - np.interp(point - half, points, values)) / (2 * half))


def inverse(points, values, target):
    """Where a rising curve reaches target; beyond its ends the end segments are extended."""
    points, values = np.asarray(points, dtype=float), np.asarray(values, dtype=float)
    if len(points) < 2 or np.any(np.diff(values) <= 0):
        raise WaveformError("the curve does not rise")
    if target < values[0]:
        return float(points[0] + (target - values[0]) * (points[1] - points[0]) / (values[1] - values[0]))
    if target > values[-1]:
        return float(points[-1] + (target - values[-1]) * (points[-1] - points[-2]) / (values[-1] - values[-2]))
    return float(np.interp(target, values, points))


# RIPPLE

def ripple(time, values, edges):
    """Peak-to-peak of values within each interval between edges, less the chord from its start to its end.

    The chord takes out a slow trend. A fitted line would not do, because it leans with the ripple itself."""
    time, values, edges = (np.asarray(array, dtype=float) for array in (time, values, edges))
    if time.shape != values.shape or len(edges) < 2:
        raise WaveformError("ripple needs a waveform and two or more edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError("the cycles reach outside the waveform")
    result = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 8:
            raise WaveformError("too few points in a cycle to read its ripple")
        first, last = np.interp([start, stop], time, values)
        chord = first + (last - first) * (time[inside] - start) / (stop - start)
        result.append(float(np.ptp(values[inside] - chord)))
    return np.array(result)


# CONTROL WINDOW

def window_margin(volts, vdd, edge=0.3):
    """Distance of a control voltage to the nearer edge of the window edge to vdd - edge; negative outside."""
    return min(volts - edge, vdd - edge - volts)
