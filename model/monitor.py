import numpy as np

from .waves import WaveformError, check_time, crossings


def pulse_width(time, values, level, after):
    """Width of the first whole high pulse that starts after the given time."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[rises > after]
    if not len(rises):
        raise WaveformError(f"no rising edge after {after:.4g} s")
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise WaveformError(f"the pulse rising at {rises[0]:.4g} s never falls")
    return float(falls[0] - rises[0])


def logic_level(time, values, at, vdd):
    """True or False for the value at a time; a value between 20 and 80% of vdd is an error."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise WaveformError("time and values differ in length")
    check_time(time)
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.4g} s is outside the waveform")
    value = float(np.interp(at, time, values))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise WaveformError(f"level {value:.3f} V at {at:.4g} s is neither high nor low")
    return value >= 0.8 * vdd


def narrow(quiet, flagged, offset, set_there):
    """The bracket (largest quiet offset, smallest flagged offset) after one more trial offset."""
    if not quiet < offset < flagged:
        raise ValueError(f"offset {offset} is outside the bracket ({quiet}, {flagged})")
    return (quiet, offset) if set_there else (offset, flagged)


def farthest(values, low, high):
    """The value farthest from the middle of the band from low to high, the one that fails first."""
    if not values:
        raise ValueError("no values")
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))
