import math
from pathlib import Path

import numpy as np
from spicelib import RawRead


class WaveformError(ValueError):
    pass


# RAW FILES

def read_raw(path, names):
    """Time and the named traces of an ngspice transient raw file, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        known = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in known:
            raise WaveformError(f"{path}: not a transient run (no time axis)")
        time = np.abs(np.asarray(raw.get_trace(known["time"]).get_wave(), dtype=float))
        traces = {}
        for name in names:
            if name.lower() not in known:
                raise WaveformError(f"{path}: no trace {name}; it has {', '.join(known.values())}")
            traces[name] = np.asarray(raw.get_trace(known[name.lower()]).get_wave(), dtype=float)
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"{path}: unreadable raw file ({error})") from None
    check_time(time, path)
    for name, values in traces.items():
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}: trace {name} is cut short or holds non-finite values")
    return time, traces


def check_time(time, where="waveform"):
    if len(time) < 3:
        raise WaveformError(f"{where}: only {len(time)} points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise WaveformError(f"{where}: time is not finite and non-decreasing")


def waveform(time, values, what="waveform"):
    """time and values as float arrays of one length, time non-decreasing and every value finite."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise WaveformError("time and values differ in length")
    check_time(time)
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"the {what} holds non-finite values")
    return time, values


# EDGES

def crossings(time, values, level, edge="rise"):
    """Interpolated times at which values cross level, rising, falling or both."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise WaveformError("time and values differ in length")
    check_time(time)
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif edge == "both":
        index = np.flatnonzero(above[:-1] != above[1:])
    else:
        raise ValueError(f"edge is rise, fall or both, not {edge}")
    v0, v1 = values[index], values[index + 1]
    share = (level - v0) / (v1 - v0)
    return time[index] + share * (time[index + 1] - time[index])


def differential(positive, negative):
    return np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)


def finite(number, what):
    if number is None or not math.isfinite(number):
        raise WaveformError(f"{what} is not finite")
    return number
