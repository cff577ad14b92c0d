import math

import numpy as np

from .waves import WaveformError, crossings


class FitError(ValueError):
    pass


def _finite(name, *values):
    for value in values:
        if value is None or not np.all(np.isfinite(value)):
            raise FitError(f"{name}: missing or not a number ({value})")


# LOOP FILTER

def source_admittance(real, imaginary):
    """Admittance seen by a 1 V AC source from the current that ngspice reports through it, which flows
    into its positive node."""
    _finite("source current", real, imaginary)
    return -complex(real, imaginary)


def filter_values(driven_low, driven_mid, reverse_low, reverse_mid, low, mid):
    """R1, C1, C2, R3 and C3 of the filter from its admittances (complex, S) at the angular frequencies low
    and mid: driven at vcp with vctrl at AC ground, and driven at vctrl with vcp at AC ground. low must sit
    far below 1 / (R1 C1), and mid near it."""
    _finite("filter admittance", driven_low, driven_mid, reverse_low, reverse_mid, low, mid)
    if not 0 < low < mid:
        raise FitError(f"the fit frequencies {low:g} and {mid:g} rad/s are not rising")

    conductance = reverse_low.real
    c3 = reverse_mid.imag / mid
    total = driven_low.imag / low
    excess = complex(driven_mid.real - conductance, driven_mid.imag - mid * total)
    if excess.real == 0:
        raise FitError("the R1 C1 branch shows no loss at the upper frequency")
    tau = -excess.imag / (mid * excess.real)
    c1 = (excess * (1 + 1j * mid * tau)).real / (mid ** 2 * tau) if tau else math.nan
    values = {"r1": tau / c1 if c1 else math.nan, "c1": c1, "c2": total - c1,
              "r3": 1 / conductance if conductance else math.nan, "c3": c3}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise FitError(f"the filter fit gave non-physical values {values}")
    return values


# PUMP TIMING

def pump_delay(time, reference, feedback, current, vdd, quiet):
    """Sampling delay, the centroid of the pump's current pulse after the midpoint of the reference and
    feedback edges, and the pulse's charge. The feedback edge must come late, so that the pulse is UP and
    carries charge into vcp; the current's level before quiet is its leakage."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    _finite("pump timing run", time, current, vdd, quiet)
    rises = [crossings(time, trace, vdd / 2, "rise") for trace in (reference, feedback)]
    if any(len(edges) != 1 for edges in rises):
        raise WaveformError("the timing run did not give one reference and one feedback edge")
    (start,), (stop,) = rises
    if stop <= start:
        raise WaveformError("the feedback edge does not come after the reference edge")
    before = time < quiet
    if before.sum() < 2:
        raise WaveformError("the timing run has no quiet span before its edges")
    pulse = current - np.mean(current[before])
    charge = float(np.trapezoid(pulse, time))
    if charge <= 0:
        raise WaveformError("the timing run's UP pulse put no charge into vcp")
    centroid = float(np.trapezoid(pulse * time, time)) / charge
    return centroid - 0.5 * (start + stop), charge


def reset_width(time, pulses, vdd):
    """Mean width of one pulse on each of the given traces (UP and DN with aligned inputs)."""
    widths = []
    for trace in pulses:
        rises = crossings(time, trace, vdd / 2, "rise")
        falls = crossings(time, trace, vdd / 2, "fall")
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise WaveformError("a switch gave no single reset pulse with aligned inputs")
        widths.append(falls[0] - rises[0])
    if not widths:
        raise WaveformError("no reset pulse was given")
    return float(np.mean(widths))


# VARACTOR LOAD

def load_capacitance(real, imaginary, freq, largest=5e-12):
    """Capacitance at a node driven by a 1 V AC source, from the source's current at freq (Hz)."""
    _finite("varactor load", freq)
    load = source_admittance(real, imaginary).imag / (2 * math.pi * freq)
    if not 0 < load < largest:
        raise FitError(f"load {load:.3g} F is not credible")
    return load



def ramp_loads(edges, vcp, vctrl, parts, r3, c3, volts, span=6):
    """Load on vctrl beyond C3 at each of volts, from a run in which a source ramps vcp up and down and vctrl
    follows behind R3 and C3, so that R3 carries (C3 + load) times the rate of vctrl. vcp and vctrl are means
    over the oscillator cycles between edges, and parts are the (start, stop, direction) of the rise and the
    fall. Each line is fitted over 2 span + 1 cycles. The load at a point is the mean of the rise's and the
    fall's, which takes out any steady current into vctrl."""
    edges, vcp, vctrl = (np.asarray(values, dtype=float) for values in (edges, vcp, vctrl))
    _finite("ramp run", edges, vcp, vctrl, r3, c3, volts)
    if len(vcp) != len(edges) - 1 or len(vctrl) != len(vcp):
        raise FitError("the ramp run's cycle means do not match its edges")
    if sorted(direction for _, _, direction in parts) != [-1, 1]:
        raise FitError("the ramp run needs one rise and one fall")
    middle = 0.5 * (edges[1:] + edges[:-1])
    found = []
    for start, stop, direction in parts:
        levels, loads, rates = [], [], []
        for index in range(span, len(middle) - span):
            window = slice(index - span, index + span + 1)
            if middle[index - span] < start or middle[index + span] > stop:
                continue
            rate = np.polyfit(middle[window], vctrl[window], 1)[0]
            if rate * direction <= 0:
                continue
            levels.append(np.mean(vctrl[window]))
            rates.append(abs(rate))
            loads.append(np.mean(vcp[window] - vctrl[window]) / (r3 * rate) - c3)
        if not levels:
            raise FitError(f"vctrl does not follow the ramp from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        # Where the ramp turns the rate falls to zero and the load cannot be read.
        steady = np.asarray(rates) >= 0.5 * np.median(rates)
        levels, loads = np.asarray(levels)[steady], np.asarray(loads)[steady]
        order = np.argsort(levels)
        levels, loads = levels[order], loads[order]
        outside = [level for level in np.atleast_1d(volts) if not levels[0] <= level <= levels[-1]]
        if outside:
            raise FitError(f"vctrl {outside[0]:.4f} V lies outside the ramp read, {levels[0]:.4f} to {levels[-1]:.4f} V")
        found.append(np.interp(volts, levels, loads))
    loads = 0.5 * (found[0] + found[1])
    if np.any(loads <= 0):
        raise FitError(f"the ramp gave a load of {np.min(loads):.3g} F")
    return [float(load) for load in np.atleast_1d(loads)]


# LOCK POINTS

def worst_points(figures, low, high):
    """From (label, bandwidth, phase margin) of each lock point: the point whose bandwidth sits nearest a
    limit of the row from low to high (the margin is negative outside it), and the point of least phase
    margin."""
    if not figures:
        raise FitError("no lock point was judged")
    for label, bandwidth, margin in figures:
        _finite(f"lock point {label}", bandwidth, margin)
    bandwidth = min(figures, key=lambda point: min(point[1] - low, high - point[1]))
    margin = min(figures, key=lambda point: point[2])
    return bandwidth, margin


def landing_range(points, freqs, centre, error):
    """Control voltages at which a band locks when the target is off its frequency at centre by the
    landing error either way."""
    points, freqs = np.asarray(points, dtype=float), np.asarray(freqs, dtype=float)
    _finite("tuning curve", points, freqs, centre, error)
    if len(points) != len(freqs) or len(points) < 2 or np.any(np.diff(freqs) <= 0) or np.any(np.diff(points) <= 0):
        raise FitError("the tuning curve does not rise over its points")
    middle = float(np.interp(centre, points, freqs))
    ends = []
    for sign in (-1, 1):
        wanted = middle * (1 + sign * error)
        if not freqs[0] <= wanted <= freqs[-1]:
            raise FitError(f"{wanted / 1e9:.4f} GHz is off the curve read")
        ends.append(float(np.interp(wanted, freqs, points)))
    return ends
