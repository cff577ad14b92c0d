import numpy as np

from .waves import WaveformError, crossings, waveform


def duty_cycle(time, values, low, high, start=0.0, cycles=3):
    """Share of each period spent above the midpoint of low and high, over whole cycles after start.

    The period runs from one rising midpoint crossing to the next. Every cycle must swing below low
    and above high, so a clock that no longer reaches the rails is refused rather than read. A glitch
    shows as a short period and is refused too.
    """
    time, values = waveform(time, values, "clock")
    if not low < high:
        raise ValueError("low must lie below high")

    level = 0.5 * (low + high)
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if len(rises) < cycles + 1:
        raise WaveformError(f"only {max(len(rises) - 1, 0)} whole cycles after {start:g} s, {cycles} needed")

    # EDGE ORDER
    inside = [falls[(falls > first) & (falls < second)] for first, second in zip(rises[:-1], rises[1:])]
    if any(len(fall) != 1 for fall in inside):
        raise WaveformError("rising and falling edges do not alternate")
    falls = np.array([fall[0] for fall in inside])
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)):
        raise WaveformError("the period wanders by over 10%, so an edge is missing or extra")

    # FULL SWING
    for first, second in zip(rises[:-1], rises[1:]):
        cycle = values[(time >= first) & (time <= second)]
        if cycle.size == 0 or cycle.min() > low or cycle.max() < high:
            raise WaveformError(f"the cycle at {first:g} s does not swing from {low:g} to {high:g}")

    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def farthest(duties, centre=0.5):
    """(name, duty) of the duty farthest from centre, with its own value rather than its distance."""
    if not duties:
        raise WaveformError("no duty cycles")
    name = max(duties, key=lambda key: abs(duties[key] - centre))
    return name, duties[name]
