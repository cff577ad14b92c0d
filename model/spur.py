import math

import numpy as np

from .waves import WaveformError, waveform

POINTS_PER_CYCLE = 200


def harmonic(time, values, frequency, start, cycles):
    """Peak amplitude of the component at frequency, over a whole number of its cycles from start.

    The drift over the window, taken from its two ends, is removed first, because a ramp left in
    would leak into the fundamental. The original samples are kept in the grid so that narrow
    pulses are integrated as simulated.
    """
    time, values = waveform(time, values)
    if frequency <= 0 or cycles < 1:
        raise ValueError("frequency and cycles must be positive")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s reaches outside the waveform")

    uniform = np.linspace(start, stop, cycles * POINTS_PER_CYCLE + 1)
    grid = np.union1d(uniform, time[(time > start) & (time < stop)])
    level = np.interp(grid, time, values)
    level -= level[0] + (level[-1] - level[0]) * (grid - start) / (stop - start)
    phase = 2 * np.pi * frequency * (grid - start)
    real = np.trapezoid(level * np.cos(phase), grid)
    imaginary = np.trapezoid(level * np.sin(phase), grid)
    return 2.0 * math.hypot(real, imaginary) / (stop - start)


def fm_spur_dbc(ko, amplitude, fref):
    """Sideband of a tone of amplitude (V peak) at fref on the control node, against the carrier.

    Narrow-band FM: the modulation index is ko * amplitude / fref and each sideband is half of it.
    """
    if ko <= 0 or fref <= 0:
        raise ValueError("ko and fref must be positive")
    if not amplitude > 0:
        raise WaveformError(f"ripple amplitude {amplitude} gives no spur")
    return 20.0 * math.log10(ko * amplitude / (2.0 * fref))


def local_gain(vctrl, freq, point, span=0.05):
    """Slope (Hz/V) of a tuning curve over point +/- span, one-sided where the curve ends."""
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    if len(vctrl) < 2 or vctrl.shape != freq.shape or not np.all(np.isfinite(freq)):
        raise WaveformError("a tuning curve needs two or more finite points")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(freq) <= 0):
        raise WaveformError("the tuning curve does not rise with vctrl")
    if not vctrl[0] <= point <= vctrl[-1]:
        raise WaveformError(f"vctrl {point:.3f} V is outside the curve")
    low, high = max(point - span, vctrl[0]), min(point + span, vctrl[-1])
    return float((np.interp(high, vctrl, freq) - np.interp(low, vctrl, freq)) / (high - low))


def worst(spurs):
    """(label, dBc) of the largest spur."""
    if not spurs:
        raise WaveformError("no spurs")
    label = max(spurs, key=lambda name: spurs[name])
    return label, spurs[label]
