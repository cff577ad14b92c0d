import bisect
import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


# The loop filter's preset divider (cells/loop_filter.sp) holds the C1 top plate at this fraction of vdd during
# the band search, 0.417 to 0.432 over the corners with its rail switches. It sits below vdd/2 because the band's
# curve holds more tuning below vdd/2 than above.
PRESET_LEVEL = 0.42


class TableError(ValueError):
    pass


class BandTable:
    """Oscillator frequency (Hz) of each band against vctrl (V), linear between the points and held
    flat beyond the end points, where the varactor stops tuning."""

    def __init__(self, points, frequencies):
        self.points = [float(point) for point in points]
        self.frequencies = [[float(value) for value in row] for row in frequencies]
        if len(self.points) < 2 or any(b <= a for a, b in zip(self.points, self.points[1:])):
            raise TableError("vctrl points must rise and number at least two")
        if len(self.frequencies) != 16:
            raise TableError(f"expected 16 bands, found {len(self.frequencies)}")
        for band, row in enumerate(self.frequencies):
            if len(row) != len(self.points):
                raise TableError(f"band {band} has {len(row)} values for {len(self.points)} points")
            if not all(math.isfinite(value) and value > 0 for value in row):
                raise TableError(f"band {band} has a value that is not a positive frequency")
        self.slopes = [[(row[i + 1] - row[i]) / (self.points[i + 1] - self.points[i]) for i in range(len(row) - 1)]
                       for row in self.frequencies]

    @classmethod
    def read(cls, path):
        """A CSV with a header row (band, then vctrl points in V) and a row a band in GHz; lines that
        begin with # are comments."""
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
        rows = list(csv.reader(lines))
        if not rows or rows[0][0].strip() != "band":
            raise TableError(f"{path}: no header row starting with band")
        try:
            points = [float(value) for value in rows[0][1:]]
            bands = [int(row[0]) for row in rows[1:]]
            values = [[float(value) * 1e9 for value in row[1:]] for row in rows[1:]]
        except (ValueError, IndexError) as error:
            raise TableError(f"{path}: {error}") from None
        if bands != list(range(len(bands))):
            raise TableError(f"{path}: bands are not 0, 1, 2 and so on")
        return cls(points, values)

    def lookup(self, band, vctrl):
        """Frequency and its slope against vctrl."""
        points, row = self.points, self.frequencies[band]
        if vctrl <= points[0]:
            return row[0], 0.0
        if vctrl >= points[-1]:
            return row[-1], 0.0
        index = bisect.bisect_right(points, vctrl) - 1
        slope = self.slopes[band][index]
        return row[index] + slope * (vctrl - points[index]), slope

    def frequency(self, band, vctrl):
        return self.lookup(band, vctrl)[0]

    def scaled(self, factor):
        return BandTable(self.points, [[value * factor for value in row] for row in self.frequencies])

    def linear(self, ko, centre):
        """Each band as a straight line of slope ko through its own frequency at centre."""
        return BandTable(self.points, [[self.frequency(band, centre) + ko * (point - centre) for point in self.points]
                                       for band in range(16)])

    def vctrl_for(self, band, frequency):
        """Control voltage that gives frequency in band, or None outside the table."""
        row = self.frequencies[band]
        for index in range(len(row) - 1):
            low, high = row[index], row[index + 1]
            if min(low, high) <= frequency <= max(low, high) and high != low:
                return self.points[index] + (frequency - low) / (high - low) * (self.points[index + 1] - self.points[index])
        return None


@dataclass
class Parameters:
    table: BandTable
    fref: float = 200e6
    icp: float = 200e-6
    rate_gain: float = 1.05            # pump current with CTRL.rate set
    r1: float = 4.81e3
    c1: float = 36e-12
    c2: float = 1.5e-12
    r3: float = 8e3
    c3: float = 0.2e-12
    cvar: float = 0.465e-12            # varactor load on vctrl, landing ramp at typical and 200 MHz
    vdd: float = 1.2
    preset_resistance: float = 580.0   # divider's two legs in parallel, onto the C1 top plate
    threshold: float = 100e-12         # phase_monitor
    ratio: int = 32
    start_delay: float = 50e-9         # oscillator swing after en_vco with the bias on
    phase: float = 0.0                 # feedback divider start, as a fraction of a feedback period
    step: float = 1.25e-9              # longest integration step
    headroom: float = 0.1              # pump current stops this close to a rail
    leakage: float = 0.0               # steady current into vcp with the preset released (A)


@dataclass
class Controls:
    en_bias: bool = False
    en_vco: bool = False
    preset: bool = False
    en_pump: bool = False
    band: int = 8
    rate: bool = False


@dataclass
class Events:
    feedback: list = field(default_factory=list)   # fb rising edges, each a toggle of fb/2
    monitor: list = field(default_factory=list)    # (from, to) while up and dn stand apart by over the threshold
    reference: list = field(default_factory=list)  # reference rising edges


class _Modes:
    """Modal form of a linear network x' = A x + u with eigenvalues that are real."""

    def __init__(self, matrix):
        values, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(values.imag)) > 1e-6 * np.max(np.abs(values.real)):
            raise ValueError("the filter network has complex modes")
        self.values = [float(value) for value in values.real]
        self.vectors = vectors.real.tolist()
        self.inverse = np.linalg.inv(vectors.real).tolist()

    def into(self, vector):
        return [sum(row[j] * vector[j] for j in range(3)) for row in self.inverse]

    def out_of(self, modal, row):
        return sum(self.vectors[row][j] * modal[j] for j in range(3))


class Loop:
    """Phase-domain model of the analog loop: tri-state PFD and phase_monitor, pump, third-order
    filter with the preset divider, and the banded oscillator with its feedback divider. Node
    voltages are the C1 top plate, vcp and vctrl."""

    def __init__(self, parameters):
        self.parameters = p = parameters
        self.preset_level = PRESET_LEVEL * p.vdd
        cload = p.c3 + p.cvar
        free = np.array([
            [-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0.0],
            [1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2), 1 / (p.r3 * p.c2)],
            [0.0, 1 / (p.r3 * cload), -1 / (p.r3 * cload)],
        ])
        held = free.copy()
        held[0, 0] -= 1 / (p.preset_resistance * p.c1)
        self.free, self.held = _Modes(free), _Modes(held)
        self.pump_input = self.free.into([0.0, 1 / p.c2, 0.0])
        self.preset_input = self.held.into([self.preset_level / (p.preset_resistance * p.c1), 0.0, 0.0])

        self.time = 0.0
        self.nodes = [0.0, 0.0, 0.0]
        self.controls = Controls()
        self.period = 1.0 / p.fref
        self.next_reference = self.period
        self.pfd = 0             # +1 up, -1 down
        self.pulse_start = 0.0
        self.flagged = False
        self.flag_from = None
        self.running = False
        self.start_time = None
        self.cycles = p.phase * p.ratio
        self.next_edge = float(p.ratio)
        self.errors = []         # (time, feedback minus reference edge time) at each PFD reset
        self.table = p.table

    @property
    def vctrl(self):
        return self.nodes[2]

    @property
    def vcp(self):
        return self.nodes[1]

    def reference_edges(self, count):
        """Times of the next count reference edges, summed as advance() will sum them."""
        edges, time = [], self.next_reference
        for _ in range(count):
            edges.append(time)
            time += self.period
        return edges

    def set_reference(self, frequency):
        """A new reference frequency from the next reference edge on."""
        self.period = 1.0 / frequency

    def set_table(self, table):
        self.table = table

    def apply(self, controls):
        if controls.en_bias and controls.en_vco:
            if not self.running and self.start_time is None:
                self.start_time = self.time + self.parameters.start_delay
        else:
            self.running = False
            self.start_time = None
        self.controls = controls

    def _current(self):
        p, controls = self.parameters, self.controls
        if controls.preset:
            return 0.0
        return p.leakage + self._pump()

    def _pump(self):
        p, controls = self.parameters, self.controls
        if not (controls.en_pump and controls.en_bias) or self.pfd == 0:
            return 0.0
        if self.pfd > 0 and self.nodes[1] > p.vdd - p.headroom or self.pfd < 0 and self.nodes[1] < p.headroom:
            return 0.0
        return self.pfd * p.icp * (p.rate_gain if controls.rate else 1.0)

    def _solve(self, duration, current):
        """Node voltages after duration and the integral of vctrl over it, with a constant pump current."""
        if self.controls.preset:
            modes, drive = self.held, self.preset_input
        else:
            modes, drive = self.free, [current * value for value in self.pump_input]
        start = modes.into(self.nodes)
        after, area = [], []
        for value, z, u in zip(modes.values, start, drive):
            if abs(value * duration) < 1e-9:
                after.append(z + u * duration)
                area.append(z * duration + 0.5 * u * duration * duration)
            else:
                grow = math.exp(value * duration)
                gain = (grow - 1.0) / value
                after.append(grow * z + u * gain)
                area.append(z * gain + u * (gain - duration) / value)
        nodes = [modes.out_of(after, row) for row in range(3)]
        return nodes, modes.out_of(area, 2)

    def _advance_to(self, end, current, base, slope, v0):
        """Integrate to end; returns the phase gained in oscillator cycles."""
        duration = end - self.time
        nodes, area = self._solve(duration, current)
        gained = 0.0
        if self.running:
            gained = base * duration + slope * (area - v0 * duration)
        self.nodes, self.time = nodes, end
        return gained

    def advance(self, until):
        """Run the loop to time until (s); returns the events on the way."""
        p = self.parameters
        events = Events()
        # A feedback edge found at the very end of a step leaves the time at until; a reference edge due there
        # is still taken, or the next call would start one period late.
        while self.time < until or self.next_reference <= until:
            candidates = [until, self.next_reference, self.time + p.step]
            if self.start_time is not None and not self.running:
                candidates.append(self.start_time)
            if self.pfd != 0 and not self.flagged:
                candidates.append(self.pulse_start + p.threshold)
            end = max(min(candidates), self.time)
            current = self._current()
            v0 = self.nodes[2]
            base, slope = self.table.lookup(self.controls.band, v0) if self.running else (0.0, 0.0)

            # FEEDBACK EDGE INSIDE THE STEP
            if self.running:
                duration = end - self.time
                nodes, area = self._solve(duration, current)
                gained = base * duration + slope * (area - v0 * duration)
                if self.cycles + gained >= self.next_edge:
                    edge = self._crossing(self.next_edge - self.cycles, duration, current, base, slope, v0)
                    self.cycles += self._advance_to(self.time + edge, current, base, slope, v0)
                    self.cycles = self.next_edge
                    self.next_edge += p.ratio
                    events.feedback.append(self.time)
                    self._feedback_edge(events)
                    continue
            self.cycles += self._advance_to(end, current, base, slope, v0)

            # EVENTS AT THE END OF THE STEP
            if self.start_time is not None and not self.running and self.time >= self.start_time:
                self.running, self.start_time = True, None
            if self.pfd != 0 and not self.flagged and self.time >= self.pulse_start + p.threshold:
                self.flagged, self.flag_from = True, self.time
            if self.time >= self.next_reference:
                events.reference.append(self.time)
                self.next_reference += self.period
                self._reference_edge(events)
        if self.flag_from is not None:
            events.monitor.append((self.flag_from, self.time))
            self.flag_from = self.time
        return events

    def _crossing(self, needed, duration, current, base, slope, v0):
        """Time into the step at which the phase has gained needed cycles (Newton on the modal solution)."""
        guess = min(max(needed / base, 0.0), duration)
        for _ in range(4):
            nodes, area = self._solve(guess, current)
            error = base * guess + slope * (area - v0 * guess) - needed
            rate = base + slope * (nodes[2] - v0)
            guess = min(max(guess - error / rate, 0.0), duration)
        return guess

    def _start_pulse(self, sign):
        self.pfd, self.pulse_start, self.flagged = sign, self.time, False

    def _end_pulse(self, error, events):
        self.errors.append((self.time, error))
        if self.flag_from is not None:
            events.monitor.append((self.flag_from, self.time))
            self.flag_from = None
        self.pfd = 0

    def _reference_edge(self, events):
        if self.pfd < 0:
            self._end_pulse(self.pulse_start - self.time, events)
        elif self.pfd == 0:
            self._start_pulse(+1)

    def _feedback_edge(self, events):
        if self.pfd > 0:
            self._end_pulse(self.time - self.pulse_start, events)
        elif self.pfd == 0:
            self._start_pulse(-1)


def window_count(frequency, fref, reference_cycles=256, ratio=32):
    """Half-cycles of fb/2 in a window of reference cycles for a steady oscillator frequency."""
    return reference_cycles * frequency / (ratio * fref)


def settled_time(errors, limit=50e-12):
    """Time of the first PFD cycle after the last one whose error was outside +-limit, or None
    when the last cycle is itself outside."""
    last = None
    for index, (_, error) in enumerate(errors):
        if abs(error) > limit:
            last = index
    if last is None:
        return errors[0][0] if errors else None
    if last + 1 >= len(errors):
        return None
    return errors[last + 1][0]
