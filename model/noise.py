from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .jitter import LOW, HIGH, integrated_jitter, to_dbc
from .loop import oscillator_transfer, reference_transfer
from .measure import cycle_means
from .waves import WaveformError

BOLTZMANN = 1.380649e-23

# REFERENCE MODEL
REFERENCE_NEAR = -130.0  # dBc/Hz at 10 kHz
REFERENCE_NEAR_OFFSET = 10e3
REFERENCE_FLOOR = -150.0  # dBc/Hz


class SpectrumError(ValueError):
    pass


# SPECTRA FROM NGSPICE

def read_spectrum(path):
    """Frequency and one-sided density of an ngspice wrdata file of one noise vector (two columns)."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such spectrum file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2:
            raise SpectrumError(f"{path}:{number}: {len(values)} columns, expected frequency and density")
        rows.append(values)
    if len(rows) < 5:
        raise SpectrumError(f"{path}: only {len(rows)} points")
    freq, density = np.array(rows).T
    check_spectrum(freq, density, str(path))
    return freq, density


def check_spectrum(freq, density, where="spectrum"):
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise SpectrumError(f"{where}: a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise SpectrumError(f"{where}: frequencies are not positive and increasing")
    if np.any(density < 0):
        raise SpectrumError(f"{where}: a negative density")


def split_flicker(freq, density):
    """White level and the flicker excess above it. The white level is read where the spectrum is flattest,
    so a roll-off at the top of the sweep does not pull it down."""
    check_spectrum(freq, density)
    if np.any(density <= 0):
        raise SpectrumError("a noise density must be positive to split off its flicker part")
    slope = np.abs(np.diff(np.log(density)) / np.diff(np.log(freq)))
    flattest = int(np.argmin(slope))
    white = float(np.sqrt(density[flattest] * density[flattest + 1]))
    return white, np.clip(density - white, 0.0, None)


def resample(freq, source_freq, source_density):
    """Log-log interpolation of a density onto freq; a density of zero stays zero."""
    source_density = np.asarray(source_density, dtype=float)
    if not np.any(source_density > 0):
        return np.zeros(np.shape(freq))
    floor = 1e-300
    return np.exp(np.interp(np.log(freq), np.log(source_freq), np.log(np.maximum(source_density, floor))))


# PM SOURCES, REFERENCE RADIANS AT THE PFD INPUT

def reference_phase(freq):
    near = 10 ** (REFERENCE_NEAR / 10) - 10 ** (REFERENCE_FLOOR / 10)
    return 2 * (near * REFERENCE_NEAR_OFFSET / np.asarray(freq, dtype=float) + 10 ** (REFERENCE_FLOOR / 10))


def pump_phase(freq, noise_freq, noise_density, icp, on_time, fref):
    """The pump's current noise reaches vcp only while a switch steers it there, a gate of duty d. The gated
    noise keeps d^2 of the spectrum at each offset, and the white level at the top of the sweep folds down
    from the gate's harmonics with d(1 - d)."""
    duty = on_time * fref
    if not 0 < duty < 1:
        raise SpectrumError(f"pump duty {duty:.3g} is outside (0, 1)")
    check_spectrum(noise_freq, noise_density)
    top = noise_freq >= noise_freq[-1] / 10
    white = float(np.min(noise_density[top]))
    current = duty ** 2 * resample(freq, noise_freq, noise_density) + duty * (1 - duty) * white
    return current / (icp / (2 * np.pi)) ** 2


def edge_timing(freq, noise_freq, noise_density, slew, edges, rate):
    """Timing spectrum (s^2/Hz) of edges sampled at rate through gates with the given input-referred noise
    and slew. The white part of each edge is independent from edge to edge."""
    if slew <= 0 or edges < 0 or rate <= 0:
        raise SpectrumError("slew and rate must be positive and the edge count not negative")
    white, flicker = split_flicker(noise_freq, noise_density)
    variance = np.trapezoid(np.minimum(noise_density, white), noise_freq)
    return edges * (2 * variance / rate + resample(freq, noise_freq, flicker)) / slew ** 2


# FM SOURCES, OSCILLATOR RADIANS

def oscillator_phase(freq, isf_phase, isf_gain, points, tank_density):
    """Free-running phase of the oscillator from its impulse sensitivity (rad per coulomb of differential charge),
    the differential noise current at bias points over the cycle (phase, frequency, density) and the coil's own
    noise current (A^2/Hz) at the oscillation. White noise adds as the cycle mean of gain^2 x density; flicker
    as the square of the cycle mean of gain x amplitude, so only the ISF's mean upconverts it."""
    order = np.argsort(isf_phase)
    phase, gain = np.asarray(isf_phase, dtype=float)[order], np.asarray(isf_gain, dtype=float)[order]
    if len(phase) < 8 or not np.all(np.isfinite(gain)):
        raise SpectrumError("the ISF needs eight or more finite points")
    if not points or tank_density < 0:
        raise SpectrumError("the oscillator needs bias points and a coil noise density")
    at_points = np.interp([point[0] for point in points], phase, gain, period=2 * np.pi)
    white = np.zeros(len(points))
    amplitude = np.zeros((len(points), len(freq)))
    for index, (_, noise_freq, density) in enumerate(points):
        white[index], flicker = split_flicker(noise_freq, density)
        amplitude[index] = np.sqrt(resample(freq, noise_freq, flicker))
    rate = np.mean(at_points ** 2 * white) + np.mean(gain ** 2) * tank_density
    rate = rate + np.mean(at_points[:, None] * amplitude, axis=0) ** 2
    return rate / (2 * np.pi * np.asarray(freq, dtype=float)) ** 2


def gate_bias_phase(freq, noise_freq, noise_density, gain):
    """Varactor gate bias noise (V^2/Hz) as FM with gain in Hz/V."""
    frequency_noise = gain ** 2 * resample(freq, noise_freq, noise_density)
    return frequency_noise / np.asarray(freq, dtype=float) ** 2


# GATE BIAS GAIN

def settled_gain(time, drive, edges, step, settle, span, tolerance=0.02, smallest=1e-3):
    """Oscillator frequency change per volt of drive (Hz/V) across a step at time step, and the drive's change.
    Each cycle between rising edges gives a frequency (the inverse of its period) and a drive (its mean over the
    cycle). Both are read over the span before the step and over the span that starts settle after it. Over
    either span a line fitted to each must move by less than tolerance of that quantity's change."""
    edges = np.asarray(edges, dtype=float)
    if settle < 0 or span <= 0 or not 0 < tolerance < 1:
        raise ValueError("settle must not be negative, span must be positive and tolerance inside (0, 1)")
    levels = cycle_means(time, drive, edges)
    starts, stops = edges[:-1], edges[1:]
    freqs = 1 / (stops - starts)
    centres = 0.5 * (starts + stops)
    spans = {"before": (starts >= step - span) & (stops <= step),
             "after": (starts >= step + settle) & (stops <= step + settle + span)}
    for name, inside in spans.items():
        if np.count_nonzero(inside) < 4:
            raise WaveformError(f"only {np.count_nonzero(inside)} whole cycles in the span {name} the step")

    freq_change = np.mean(freqs[spans["after"]]) - np.mean(freqs[spans["before"]])
    drive_change = np.mean(levels[spans["after"]]) - np.mean(levels[spans["before"]])
    if abs(drive_change) < smallest:
        raise WaveformError(f"the step moved the drive by {drive_change * 1e3:.3g} mV, under {smallest * 1e3:g} mV")

    for name, inside in spans.items():
        for what, values, change in (("frequency", freqs, freq_change), ("drive", levels, drive_change)):
            drift = np.polyfit(centres[inside], values[inside], 1)[0] * span
            if abs(drift) >= tolerance * abs(change):
                raise WaveformError(f"the {what} moves by {drift:.4g} over the span {name} the step, against a change "
                                    f"of {change:.4g}; it has not settled")
    return float(freq_change / drive_change), float(drive_change)


def filter_phase(params, freq, temperature):
    """Thermal noise of R1 and R3 at vctrl with the pump open, as FM of the oscillator."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    load = params.c3 + params.cvar
    y_zero = 1 / (params.r1 + 1 / (s * params.c1))
    y_node = s * params.c2 + y_zero
    r1_gain = y_zero / (y_node + s * load / (1 + s * params.r3 * load)) / (1 + s * params.r3 * load)
    r3_gain = (1 / (s * load)) / (params.r3 + 1 / y_node + 1 / (s * load))
    volts = 4 * BOLTZMANN * temperature * (params.r1 * abs(r1_gain) ** 2 + params.r3 * abs(r3_gain) ** 2)
    return params.ko ** 2 * volts / np.asarray(freq, dtype=float) ** 2


# THE CLOCK'S PHASE NOISE

@dataclass
class Budget:
    freq: np.ndarray
    carrier: float  # the clock's frequency, Hz
    sources: dict = field(default_factory=dict)  # name -> one-sided phase spectrum at the clock, rad^2/Hz

    def add(self, name, spectrum):
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != self.freq.shape or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise SpectrumError(f"source {name}: spectrum is not finite and non-negative on the grid")
        self.sources[name] = spectrum

    def total(self):
        if not self.sources:
            raise SpectrumError("no sources")
        return np.sum(list(self.sources.values()), axis=0)

    def jitter(self, name=None):
        spectrum = self.total() if name is None else self.sources[name]
        return integrated_jitter(self.freq, to_dbc(np.maximum(spectrum, 1e-300)), self.carrier, LOW, HIGH)

    def dbc(self, name=None):
        return to_dbc(np.maximum(self.total() if name is None else self.sources[name], 1e-300))


def frequency_grid(points_per_decade=40):
    return np.logspace(np.log10(LOW), np.log10(HIGH), int(4 * points_per_decade) + 1)


def clock_budget(params, division, pm, fm, clock_pm=None, freq=None):
    """Phase noise of the clock at ratio x fref / division. pm holds reference-radian spectra at the PFD input,
    fm free-running oscillator spectra, clock_pm spectra added after the loop at the clock itself."""
    freq = frequency_grid() if freq is None else freq
    budget = Budget(freq, params.ratio * params.fref / division)
    pm_gain = abs(reference_transfer(params, freq)) ** 2 / division ** 2
    fm_gain = abs(oscillator_transfer(params, freq)) ** 2 / division ** 2
    for name, spectrum in pm.items():
        budget.add(name, pm_gain * spectrum)
    for name, spectrum in fm.items():
        budget.add(name, fm_gain * spectrum)
    for name, spectrum in (clock_pm or {}).items():
        budget.add(name, spectrum)
    return budget


# IMPULSE SENSITIVITY FROM KICKS

def kick_response(edges, kicks, settle=3, span=6):
    """Phase shift (s, positive when the edges move later) that each kick leaves on the oscillator, and the
    kick's place in the cycle (rad after the last rising edge). Straight lines are fitted to span edges before
    the kick and to span edges after it, leaving settle edges for the amplitude to recover, and the shift is
    their difference at the kick."""
    edges, kicks = np.asarray(edges, dtype=float), np.asarray(kicks, dtype=float)
    if edges.size < 2 * span + settle + 2 or np.any(np.diff(edges) <= 0):
        raise SpectrumError("too few edges, or edges not increasing, for the kick fits")
    shifts, phases = [], []
    for kick in kicks:
        before = np.flatnonzero(edges < kick)
        if before.size < span:
            raise SpectrumError(f"kick at {kick:.4g} s has fewer than {span} edges before it")
        first_after = before[-1] + 1 + settle
        if first_after + span > edges.size:
            raise SpectrumError(f"kick at {kick:.4g} s has too few edges after it")
        if kicks[kicks > kick].size and edges[first_after + span - 1] >= kicks[kicks > kick][0]:
            raise SpectrumError("kicks are too close together for the fits")
        early = before[-span:]
        late = np.arange(first_after, first_after + span)
        fit_early = np.polyfit(early, edges[early], 1)
        fit_late = np.polyfit(late, edges[late], 1)
        place = before[-1] + (kick - edges[before[-1]]) / fit_early[0]
        shifts.append(np.polyval(fit_late, place) - np.polyval(fit_early, place))
        phases.append(2 * np.pi * (kick - edges[before[-1]]) / fit_early[0])
    return np.array(shifts), np.array(phases)
