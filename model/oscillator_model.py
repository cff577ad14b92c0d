import math

import numpy as np

from .waves import WaveformError


# TUNING LINE

def tuning_line(vctrl, freq, centre, span=0.1):
    """Least-squares line (f0 in Hz at vctrl = 0, Ko in Hz/V) through the curve points within span of centre."""
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(freq)):
        raise WaveformError("the tuning curve has unequal or non-finite columns")
    near = np.abs(vctrl - centre) <= span + 1e-9
    if near.sum() < 3:
        raise WaveformError(f"only {near.sum()} curve points lie within {span} V of {centre:.3f} V")
    ko, f0 = np.polyfit(vctrl[near], freq[near], 1)
    if ko <= 0:
        raise WaveformError("frequency does not rise with vctrl near the lock point")
    return float(f0), float(ko)


# OUTPUT SWING

def output_swing(time, outp, outn, vctrl, centre, width=0.025):
    """Differential peak and common mode of the oscillator over the part of a vctrl ramp within width of centre."""
    time, outp, outn, vctrl = (np.asarray(array, dtype=float) for array in (time, outp, outn, vctrl))
    if not time.shape == outp.shape == outn.shape == vctrl.shape:
        raise WaveformError("the oscillator traces differ in length")
    near = np.abs(vctrl - centre) <= width
    if near.sum() < 20:
        raise WaveformError(f"the ramp spends too few points near vctrl = {centre:.3f} V")
    difference = outp[near] - outn[near]
    return float(0.5 * (difference.max() - difference.min())), float(np.mean(0.5 * (outp[near] + outn[near])))


# DIVIDER DELAY

def divider_delay(oscillator_edges, feedback_edge, driver_delay, fref, ratio=32):
    """theta_d (radians of the divided output) that puts the model's feedback edge where the chip's falls.

    The chip's edge follows an oscillator rising edge by a chain delay that is only known modulo one
    oscillator period, because the dividers' start state picks which edge leads. The remainder is
    taken, less the delay of the driver that follows the divider model.
    """
    edges = np.sort(np.asarray(oscillator_edges, dtype=float))
    before = edges[edges <= feedback_edge]
    if len(before) < 2:
        raise WaveformError("no oscillator edges ahead of the feedback edge")
    period = 1.0 / (ratio * fref)
    if abs(np.mean(np.diff(before[-8:])) / period - 1) > 0.01:
        raise WaveformError("the oscillator edges are not at ratio times the reference")
    remainder = (feedback_edge - before[-1] - driver_delay) % period
    return 2 * math.pi * fref * remainder


def start_phase(theta_d, error, fref, ratio=32):
    """Phase node value (radians of the oscillator) that puts the divider model's rising edges error
    seconds after the reference's, taken modulo one divided cycle to the value nearest zero."""
    phase = ratio * theta_d - 2 * math.pi * ratio * fref * error
    turn = 2 * math.pi * ratio
    return phase - turn * math.floor(phase / turn + 0.5)


# SETTLING

def settling_time(times, errors, limit, hold=1):
    """Time of the first edge after the last error outside ±limit. None unless at least hold edges
    follow that error, so a run that only passes through the limit at its end is not settled."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(times) < 2 or not np.all(np.isfinite(errors)):
        raise WaveformError("settling needs two or more edges with a finite error each")
    outside = np.flatnonzero(np.abs(errors) > limit)
    first = outside[-1] + 1 if len(outside) else 0
    if len(times) - first < hold:
        return None
    return float(times[first])
