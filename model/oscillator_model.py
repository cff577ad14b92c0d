import math
from dataclasses import replace

import numpy as np

from .acquisition import Controls, Loop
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


def settled_vctrl(vpreset, landing, ko):
    """vctrl at which a line that runs landing (Hz) above the target at vpreset reaches the target."""
    if any(value is None or not np.isfinite(value) for value in (vpreset, landing, ko)) or ko <= 0:
        raise WaveformError(f"no lock point from vpreset {vpreset}, landing {landing} and Ko {ko}")
    return float(vpreset - landing / ko)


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


# START PHASE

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


# LANDING ERROR

def landing_error(table, target, vpreset, phases, search_band):
    """Band and frequency error (Hz) at the preset of the worst landing over the sampling phases.

    search_band(freqs, target, phase) is the logic's band choice from each band's frequency at the
    preset. The error of largest magnitude is returned, the higher band on a tie.
    """
    freqs = [table.frequency(band, vpreset) for band in range(len(table.frequencies))]
    landed = sorted({search_band(freqs, target, phase) for phase in phases})
    if not landed:
        raise WaveformError("no sampling phases to search with")
    errors = [(abs(freqs[band] - target), band) for band in landed]
    _, band = max(errors)
    return band, freqs[band] - target


# PUMP CHARGE SCATTER

def charge_scatter(charges):
    """Largest departure of a cycle's pump charge from the mean of the cycles given, in C."""
    charges = np.asarray(charges, dtype=float)
    if charges.size < 3 or not np.all(np.isfinite(charges)):
        raise WaveformError("the scatter needs three or more finite cycle charges")
    return float(np.max(np.abs(charges - charges.mean())))


# ACQUISITION MODEL

def reference_delay(error):
    """First reference edge of a closed-loop run that starts error seconds behind. A lead puts the first
    feedback edge ahead of the first reference edge, so that the PFD reads it as a lead."""
    return -2.0 * error if error < 0 else 0.0


def model_errors(parameters, error, release, stop):
    """Reference edge times and PFD errors after release from the acquisition model, started as the
    closed-loop run is.

    The reference rises at reference_delay(error) and every period after, the oscillator runs from
    0 s with its first feedback edge error seconds after the first reference edge at ratio times
    fref, every filter node starts at the preset level, and the preset and the pump switch over at release.
    """
    delay = reference_delay(error)
    # The model's reference first rises one period after its start, so its oscillator starts late by
    # shift, and its times are shifted back.
    shift = 1.0 / parameters.fref - delay
    p = replace(parameters, phase=1.0 - parameters.fref * (delay + error), start_delay=shift)
    loop = Loop(p)
    loop.nodes = [loop.preset_level] * 3
    loop.apply(Controls(en_bias=True, en_vco=True))
    loop.advance(shift + release)
    loop.apply(Controls(en_bias=True, en_vco=True, en_pump=True))
    loop.advance(shift + stop)
    # Each error is logged at the later of its two edges, and is put back on its reference edge.
    cycles = [(time - shift - max(value, 0.0), value) for time, value in loop.errors if time - shift > release]
    if len(cycles) < 2:
        raise WaveformError("the acquisition model ran under two cycles after the release")
    times, values = zip(*cycles)
    return np.array(times), np.array(values)


def acquisition_time(parameters, error, release, stop, limit, hold=1):
    """Time from the pump enable to the PFD error within ±limit for good in the acquisition model, judged
    as settling_time judges the transistors' errors, or None if the run ends unsettled."""
    settled = settling_time(*model_errors(parameters, error, release, stop), limit, hold)
    return None if settled is None else settled - release


# NEAR-LOCK STEP

def step_moment(delay, period, after):
    """Time at which to move a reference pulse train that rises at delay and every period after. It falls a
    quarter period after the first rising edge at or after the time after, while the source is high and flat."""
    if not period > 0 or not all(math.isfinite(value) for value in (delay, period, after)):
        raise WaveformError(f"no step moment from delay {delay}, period {period} and time {after}")
    return delay + math.ceil((after - delay) / period) * period + 0.25 * period


def stepped_edges(edges, moment, period, step, count, tolerance=1e-12):
    """The last reference edge before moment and the count edges after it, which must come step early and
    then every period, each within tolerance."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveformError("the reference edges are not finite and increasing")
    before, after = edges[edges < moment], edges[edges > moment]
    if len(before) < 1 or len(after) < count:
        raise WaveformError(f"{len(before)} reference edges before the step and {len(after)} after it, expected "
                            f"one and {count}")
    spacing = np.diff(np.concatenate([before[-1:], after[:count]]))
    expected = np.full(count, period)
    expected[0] -= step
    worst = float(np.max(np.abs(spacing - expected)))
    if worst > tolerance:
        raise WaveformError(f"the reference edges after the step are {worst * 1e12:.2f} ps off a {step * 1e12:.0f} ps step")
    return float(before[-1]), after[:count]


def phase_frequency(time, phase, start, stop):
    """Mean frequency (Hz) of the oscillator model above its ftarget from start to stop, read off its phase
    node in radians ahead of ftarget."""
    time, phase = np.asarray(time, dtype=float), np.asarray(phase, dtype=float)
    if time.shape != phase.shape or len(time) < 2 or not np.all(np.isfinite(phase)):
        raise WaveformError("the phase node is missing, short or not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the span {start:g} to {stop:g} s is empty or reaches outside the run")
    turns = np.interp([start, stop], time, phase)
    return float(turns[1] - turns[0]) / (2 * math.pi * (stop - start))
