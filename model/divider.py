import numpy as np

from .waves import WaveformError, crossings, waveform


def quadrature_phase(time, clock, inphase, quadrature, frequency, start, cycles=8, swing=0.1):
    """Phase in degrees by which Q lags I, where I and Q are the clock divided by two.

    The clock and both outputs are differential and centred on zero. Every output cycle after start
    must last two clock periods within 5%, swing beyond +-swing, and hold one rising edge of Q, so a
    divider that runs at its own frequency, stalls, divides by another ratio or swaps I and Q is
    refused rather than read. At least cycles whole output cycles are needed.
    """
    time, clock = waveform(time, clock, "clock")
    _, inphase = waveform(time, inphase, "I output")
    _, quadrature = waveform(time, quadrature, "Q output")
    if frequency <= 0:
        raise ValueError("the clock frequency must be positive")
    period = 2 / frequency

    # CLOCK PRESENT
    clock_rises = crossings(time, clock, 0.0, "rise")
    clock_rises = clock_rises[clock_rises >= start]
    if len(clock_rises) < 2 * cycles or abs(np.median(np.diff(clock_rises)) * frequency - 1) > 0.01:
        raise WaveformError(f"the clock does not run at {frequency:g} Hz after {start:g} s")

    # PERIOD OF I
    rises = crossings(time, inphase, 0.0, "rise")
    rises = rises[rises >= start]
    if len(rises) < cycles + 1:
        raise WaveformError(f"only {max(len(rises) - 1, 0)} whole output cycles after {start:g} s, {cycles} needed")
    periods = np.diff(rises)
    wrong = np.abs(periods / period - 1) > 0.05
    if np.any(wrong):
        raise WaveformError(f"an output cycle lasts {periods[wrong][0] / period * 2:.3f} clock periods, not 2")

    # SWING OF BOTH
    for name, values in (("I", inphase), ("Q", quadrature)):
        for first, second in zip(rises[:-1], rises[1:]):
            cycle = values[(time >= first) & (time <= second)]
            if cycle.size == 0 or cycle.max() < swing or cycle.min() > -swing:
                raise WaveformError(f"{name} does not swing beyond +-{swing:g} V in the cycle at {first:g} s")

    # Q LAG, ONE EDGE A CYCLE
    quadrature_rises = crossings(time, quadrature, 0.0, "rise")
    lags = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = quadrature_rises[(quadrature_rises > first) & (quadrature_rises <= second)]
        if len(inside) != 1:
            raise WaveformError(f"Q has {len(inside)} rising edges in the output cycle at {first:g} s")
        lags.append((inside[0] - first) / (second - first))
    lag = 360 * float(np.mean(lags))
    if not 45 <= lag <= 135:
        raise WaveformError(f"Q lags I by {lag:.1f} degrees, not near 90")
    return lag


def passing_range(results, centre):
    """(lowest, highest) stepped frequency divided correctly on an unbroken run of steps through centre.

    results maps each stepped frequency to True where it was divided correctly. A failing step ends the
    run on its side, so a divider that misses one step and divides again above it is held to the step
    below the miss. Returns None where centre itself was not divided.
    """
    if centre not in results:
        raise ValueError(f"no result at the centre frequency {centre:g}")
    if not results[centre]:
        return None
    steps = sorted(results)
    index = steps.index(centre)
    low = index
    while low > 0 and results[steps[low - 1]]:
        low -= 1
    high = index
    while high < len(steps) - 1 and results[steps[high + 1]]:
        high += 1
    return steps[low], steps[high]
