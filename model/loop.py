import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar


@dataclass
class LoopParameters:
    icp: float  # PFD and pump gain near lock, A (charge per cycle per second of phase error)
    r1: float  # zero resistor, ohm
    c1: float  # integrating capacitor, F
    c2: float  # ripple capacitor at vcp, F
    r3: float  # ripple resistor from vcp to vctrl, ohm
    c3: float  # ripple capacitor at vctrl, F
    cvar: float  # varactor load on vctrl, F
    ko: float  # oscillator gain at the lock point, Hz/V
    fref: float  # reference, Hz
    ratio: int = 32
    delay: float = 0.0  # sampling delay of the PFD and pump, s

    def check(self):
        values = [self.icp, self.r1, self.c1, self.c2, self.r3, self.c3, self.cvar, self.ko, self.fref, self.ratio, self.delay]
        if not all(np.isfinite(value) for value in values):
            raise ValueError(f"loop parameters hold a non-finite value: {self}")
        if min(self.icp, self.r1, self.c1, self.ko, self.fref, self.ratio) <= 0:
            raise ValueError(f"icp, r1, c1, ko, fref and ratio must be positive: {self}")
        if min(self.c2, self.r3, self.c3, self.cvar, self.delay) < 0:
            raise ValueError(f"c2, r3, c3, cvar and delay cannot be negative: {self}")
        return self


# FREQUENCY DOMAIN

def filter_impedance(params, freq):
    """vctrl per unit of pump current (ohm): C2 and the R1 C1 branch at vcp, then R3 into C3 and the varactor."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    load = params.c3 + params.cvar
    y_zero = s * params.c1 / (1 + s * params.r1 * params.c1)
    y_ripple = s * load / (1 + s * params.r3 * load)
    z_vcp = 1 / (s * params.c2 + y_zero + y_ripple)
    return z_vcp / (1 + s * params.r3 * load)


def open_loop(params, freq):
    """Loop gain: PFD and pump Icp/2pi, filter, oscillator 2pi Ko/s, divider 1/N, and the sampling delay."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    pump = params.icp / (2 * np.pi)
    oscillator = 2 * np.pi * params.ko / s
    return pump * filter_impedance(params, freq) * oscillator / params.ratio * np.exp(-s * params.delay)


def reference_transfer(params, freq):
    """Output phase per unit of phase at the PFD input (reference, PFD, pump, dividers); N at low offsets."""
    gain = open_loop(params, freq)
    return params.ratio * gain / (1 + gain)


def oscillator_transfer(params, freq):
    """Output phase per unit of the oscillator's own phase; 1 at high offsets."""
    return 1 / (1 + open_loop(params, freq))


def _crossing(function, low, high, points=400):
    """Lowest frequency in [low, high] at which function changes sign, by a log scan and bisection."""
    grid = np.logspace(np.log10(low), np.log10(high), points)
    values = np.array([function(freq) for freq in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size == 0:
        return None
    index = change[0]
    return brentq(function, grid[index], grid[index + 1], xtol=1e-6 * grid[index])


def unity_gain(params):
    params.check()
    found = _crossing(lambda freq: np.log(abs(open_loop(params, freq))), 1.0, params.fref / 2)
    if found is None:
        raise ValueError("the loop gain does not cross unity below half the reference")
    return found


def phase_margin(params):
    gain = open_loop(params, unity_gain(params))
    return float(180.0 + np.degrees(np.angle(gain)))


def bandwidth(params):
    """Closed-loop -3 dB frequency (Hz): where |H| falls through 1/sqrt(2) of its low-frequency value, above any peak."""
    params.check()

    def excess(freq):
        return abs(reference_transfer(params, freq)) / params.ratio - np.sqrt(0.5)

    grid = np.logspace(0, np.log10(params.fref / 2), 600)
    above = np.array([excess(freq) > 0 for freq in grid])
    if not above[0] or above[-1]:
        raise ValueError("the closed loop has no -3 dB point below half the reference")
    last = np.flatnonzero(above)[-1]
    return brentq(excess, grid[last], grid[last + 1], xtol=1e-6 * grid[last])


# TIME DOMAIN

def _phi1(x):
    """(e^x - 1) / x, with its series near zero, where the filter's charge mode sits."""
    small = np.abs(x) < 1e-8
    return np.where(small, 1 + x / 2, np.expm1(x) / np.where(small, 1.0, x))


def _phi2(x):
    """(e^x - 1 - x) / x^2, with its series near zero."""
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    return np.where(small, 0.5 + x / 6 + x ** 2 / 24, (np.expm1(safe) - safe) / safe ** 2)


class _PhaseDomain:
    """Filter nodes (C1 plate, vcp, vctrl, as offsets from lock) and the feedback's phase lead u in reference
    cycles. Between pump edges the current is constant, so each interval is solved exactly on the filter's
    modes. A matrix exponential per interval gave the same answer, but OpenBLAS threads spun on its 5 x 5
    products and cost about 5 CPU seconds a response."""

    def __init__(self, params):
        params.check()
        if params.c2 <= 0 or params.r3 <= 0 or params.c3 + params.cvar <= 0:
            raise ValueError("the time-domain model needs C2, R3 and C3 with the varactor above zero")
        p = params
        load = p.c3 + p.cvar
        self.params = p
        self.matrix = np.array([
            [-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0, 0],
            [1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2), 1 / (p.r3 * p.c2), 0],
            [0, 1 / (p.r3 * load), -1 / (p.r3 * load), 0],
            [0, 0, p.ko / p.ratio, 0],
        ])
        self.input = np.array([0, 1 / p.c2, 0, 0])

        # FILTER MODES
        rates, modes = np.linalg.eig(self.matrix[:3, :3])
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates)):
            raise ValueError("the filter has complex modes")
        self.rates, self.modes = rates.real, modes.real
        self.inverse = np.linalg.inv(self.modes)
        self.drive = self.inverse @ self.input[:3]
        self.gain = p.ko / p.ratio * self.modes[2]

    def advance(self, state, interval, current):
        if interval < 0:
            raise ValueError("time runs backwards")
        if interval == 0:
            return state
        x = self.rates * interval
        first, second = interval * _phi1(x), interval ** 2 * _phi2(x)
        modal = self.inverse @ state[:3]
        drive = self.drive * current
        nodes = self.modes @ (np.exp(x) * modal + drive * first)
        return np.append(nodes, state[3] + self.gain @ (modal * first + drive * second))

    def cycles(self, time, state):
        """Feedback edges counted at time: the ideal grid plus the phase lead."""
        return self.params.fref * time + state[3]

    def edge(self, time, state, current, count, limit):
        """Time of feedback edge count within (time, limit] at constant current, or None."""
        if self.cycles(time, state) >= count:
            raise ValueError(f"feedback edge {count} came before the PFD was ready for it: the loop slipped")
        if self.cycles(limit, self.advance(state, limit - time, current)) < count:
            return None
        return brentq(lambda moment: self.cycles(moment, self.advance(state, moment - time, current)) - count,
                      time, limit, xtol=1e-17, rtol=1e-15)


def start_time(params, step, phase_error=0.0):
    """Time at which step_response starts, a tenth of a period before the earlier of reference edge 0 (at
    -step) and its feedback edge, on the time axis where the unstepped reference edge 0 is at zero."""
    return min(-step, phase_error) - 0.1 / params.fref


def step_response(params, step, cycles, phase_error=0.0, frequency_error=0.0, offset=0.0, vcp=0.0, vctrl=0.0,
                  vctrl_mean=None):
    """PFD phase error (s), feedback edge minus reference edge as in model.measure.phase_errors, at each of cycles
    reference edges after the reference is advanced by step at edge 0. Just before the step the loop has the
    given phase error and oscillator frequency error (Hz from ratio x fref). offset is a static phase error at
    which the pump puts no net charge into the filter, so the loop settles there.

    vcp and vctrl are those nodes less the C1 plate at start_time, and vctrl_mean is vctrl less the C1 plate
    averaged over the cycle in which frequency_error was measured (vctrl if None). The C1 plate is placed
    where that mean gives frequency_error through Ko, so the model's own lock voltage never enters."""
    if offset:
        return offset + step_response(params, step, cycles, phase_error - offset, frequency_error, 0.0, vcp, vctrl,
                                      vctrl_mean)
    model = _PhaseDomain(params)
    period, delay, icp = 1 / params.fref, params.delay, params.icp
    if cycles < 1:
        raise ValueError("cycles must be one or more")
    if vctrl_mean is None:
        vctrl_mean = vctrl
    if not all(np.isfinite([step, phase_error, frequency_error, vcp, vctrl, vctrl_mean])):
        raise ValueError("the start state holds a non-finite value")

    # START JUST BEFORE EDGE 0
    plate = frequency_error / params.ko - vctrl_mean
    first_reference, first_feedback = -step, phase_error
    time = start_time(params, step, phase_error)
    running = params.ko * (plate + vctrl)
    lead = -params.fref * first_feedback - running / params.ratio * (first_feedback - time)
    state = np.array([plate, plate + vcp, plate + vctrl, lead])

    errors = []
    for count in range(cycles):
        reference = count * period - step
        feedback = model.edge(time, state, 0.0, count, reference)
        if feedback is not None:
            # DN FIRST
            pulses = [(feedback + delay, 0.0), (reference + delay, -icp)]
        else:
            state = model.advance(state, reference - time, 0.0)
            time = reference
            feedback = model.edge(time, state, 0.0, count, reference + delay)
            if feedback is None:
                state = model.advance(state, delay, 0.0)
                time = reference + delay
                feedback = model.edge(time, state, icp, count, time + period / 2)
                if feedback is None:
                    raise ValueError(f"no feedback edge within half a period of reference edge {count}: the loop slipped")
                pulses = [(feedback + delay, icp)]
            else:
                pulses = [(reference + delay, 0.0), (feedback + delay, icp)]
        for moment, current in pulses:
            state = model.advance(state, moment - time, current)
            time = moment
        errors.append(feedback - reference)
        if abs(errors[-1]) > period / 2 - delay:
            raise ValueError(f"phase error {errors[-1]:.3g} s at edge {count} leaves the PFD's linear range")
    return np.array(errors)


# LOOP-GAIN FIT

def loop_gain_ratio(params, measured, step, **start):
    """Factor g on the model's Ko whose step response best fits measured (s) in least squares, with start
    holding step_response's start state.

    g is searched from 0.25 to 4 on a grid first, so that the fit does not stop in a side minimum. A best fit
    at either end of the range is refused."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 10:
        raise ValueError(f"a loop-gain fit needs ten or more samples, not {measured.size}")
    if not np.all(np.isfinite(measured)):
        raise ValueError("the measured response holds a non-finite sample")
    if not math.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and non-zero")

    def misfit(log_gain):
        scaled = replace(params, ko=params.ko * math.exp(log_gain))
        try:
            predicted = step_response(scaled, step, measured.size, **start)
        except ValueError:
            return math.inf
        return float(np.sum((predicted - measured) ** 2)) / step ** 2

    grid = np.linspace(math.log(0.25), math.log(4.0), 25)
    values = [misfit(point) for point in grid]
    best = int(np.argmin(values))
    if not math.isfinite(values[best]) or best in (0, len(grid) - 1):
        raise ValueError("the loop-gain fit has no minimum between 0.25 and 4")
    found = minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-5})
    return math.exp(found.x if found.fun <= values[best] else grid[best])


def scaled_fits(params, measured, step, scales, **start):
    """loop_gain_ratio of params, then of params with Ko times each of scales."""
    return [loop_gain_ratio(replace(params, ko=params.ko * scale), measured, step, **start) for scale in (1.0, *scales)]
