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


def complement_skew(time, first, second, level, start=0.0, cycles=3):
    """Mean time by which second rises later than half a period after first, over whole cycles after start.

    Each rise of first is paired with the next rise of second. A pair whose offset strays from half a
    period by over a quarter period is refused, since then the two clocks are not complements.
    """
    time, first = waveform(time, first, "first clock")
    _, second = waveform(time, second, "second clock")
    leading = crossings(time, first, level, "rise")
    trailing = crossings(time, second, level, "rise")
    leading = leading[leading >= start]
    if len(leading) < cycles + 1:
        raise WaveformError(f"only {max(len(leading) - 1, 0)} whole cycles after {start:g} s, {cycles} needed")
    period = float(np.median(np.diff(leading)))

    # PAIRS
    offsets = []
    for edge in leading[:-1]:
        later = trailing[trailing > edge]
        if later.size == 0:
            raise WaveformError(f"the second clock has no rise after {edge:g} s")
        offsets.append(later[0] - edge)
    skews = np.array(offsets) - 0.5 * period
    if np.any(np.abs(skews) > 0.25 * period):
        raise WaveformError("the clocks are not half a period apart")
    return float(np.mean(skews))
