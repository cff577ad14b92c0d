import re

import numpy as np
import pytest

from model import pump
from model.pump import cycle_charges, cycle_timing, reference_edges
from model.waves import WaveformError

PERIOD = 5e-9
VDD = 1.2


def pulse_train(time, edges, start, width, level):
    values = np.zeros_like(time)
    for edge in edges:
        values[(time >= edge + start) & (time < edge + start + width)] = level
    return values


def grid(cycles):
    return np.linspace(0, reference_edges(PERIOD, cycles)[-1] + PERIOD, 400001)


# CHARGE PER CYCLE

def test_charge_of_known_pulses():
    time = grid(4)
    edges = reference_edges(PERIOD, 4)
    current = pulse_train(time, edges, 50e-12, 230e-12, 200e-6) - pulse_train(time, edges, 50e-12, 220e-12, 200e-6)
    assert cycle_charges(time, current, edges[1:], PERIOD) == pytest.approx(np.full(3, 2e-15), rel=5e-3, abs=0)


def test_charge_tells_sign_and_size():
    time = grid(3)
    edges = reference_edges(PERIOD, 3)
    current = -pulse_train(time, edges, 50e-12, 20e-12, 200e-6)
    assert cycle_charges(time, current, edges[1:], PERIOD) == pytest.approx(np.full(2, -4e-15), rel=5e-3, abs=0)
    assert cycle_charges(time, 2 * current, edges[1:], PERIOD) == pytest.approx(np.full(2, -8e-15), rel=5e-3, abs=0)


def test_charge_outside_the_run_fails():
    time = grid(2)
    edges = reference_edges(PERIOD, 3)
    with pytest.raises(WaveformError):
        cycle_charges(time, np.zeros_like(time), edges, PERIOD)


# PFD TIMING

def pfd_traces(offset, width=200e-12, cycles=3):
    """ref and fb edges offset apart, up and dn rising 50 ps after them and both falling width after the later."""
    time = np.linspace(0, cycles * PERIOD + 1e-9, 600001)
    edges = reference_edges(PERIOD, cycles)
    late = max(offset, 0.0)
    traces = {
        "v(ref)": pulse_train(time, edges, 0.0, PERIOD / 2, VDD),
        "v(fb)": pulse_train(time, edges, offset, PERIOD / 2, VDD),
        "v(up)": pulse_train(time, edges, 50e-12, late + width, VDD),
        "v(dn)": pulse_train(time, edges, 50e-12 + offset, late - offset + width, VDD),
    }
    return time, traces, edges


def test_late_feedback_gives_a_positive_offset():
    time, traces, edges = pfd_traces(12e-12)
    offset, overlap = cycle_timing(time, traces, VDD, edges[1], PERIOD)
    assert offset == pytest.approx(12e-12, abs=0.1e-12)
    assert overlap == pytest.approx(200e-12, abs=0.1e-12)


def test_early_feedback_gives_a_negative_offset():
    time, traces, edges = pfd_traces(-20e-12, width=150e-12)
    offset, overlap = cycle_timing(time, traces, VDD, edges[1], PERIOD)
    assert offset == pytest.approx(-20e-12, abs=0.1e-12)
    assert overlap == pytest.approx(150e-12, abs=0.1e-12)


def test_missing_edge_fails():
    time, traces, edges = pfd_traces(12e-12)
    traces["v(dn)"] = np.zeros_like(time)
    with pytest.raises(WaveformError):
        cycle_timing(time, traces, VDD, edges[1], PERIOD)


# HOLD

class HeldSession:
    """Stands in for ngspice: every cycle has fb at its own offset after ref and a net charge into vcp."""

    fref, vdd, corner = 1 / PERIOD, VDD, "typical"

    def __init__(self, offsets, charge, dummy=4e-3, short=0.0):
        self.offsets, self.charge, self.dummy, self.short = offsets, charge, dummy, short
        self.control = ""

    def deck(self, title, body):
        return body

    def simulate(self, name, text, vectors, control):
        self.control = control
        stop = float(re.search(r"\.tran 10p (\S+) 0 100p", text).group(1)) - self.short
        time = np.arange(0, stop, 0.1e-12)
        edges = reference_edges(PERIOD, len(self.offsets))
        traces = {name: np.zeros_like(time) for name in vectors}
        for edge, offset in zip(edges, self.offsets):
            late = edge + max(offset, 0.0)
            for name, start, stop_at in (("v(ref)", edge, edge + PERIOD / 2), ("v(fb)", edge + offset, edge + offset + PERIOD / 2),
                                         ("v(up)", edge + 50e-12, late + 200e-12), ("v(dn)", edge + offset + 50e-12, late + 200e-12)):
                traces[name][(time >= start) & (time < stop_at)] = VDD
            traces["i(vprobe)"][(time >= edge + 1e-9) & (time < edge + 1.1e-9)] = self.charge / 100e-12
        traces["v(vcp)"][:] = 0.6
        traces["v(xpump.dummy)"][:] = 0.6 + self.dummy
        return time, traces


def test_hold_reads_the_zero_charge_offset_of_the_last_three_cycles():
    session = HeldSession([40e-12, 25e-12, 10e-12, 10e-12, 10e-12], 1e-15)
    held = pump.hold(session, "hold", 0.6, cycles=5)
    assert "while cycle lt 4" in session.control
    assert held.offset == pytest.approx(5e-12, abs=0.05e-12)
    assert held.overlap == pytest.approx(150e-12, abs=0.2e-12)
    assert held.dummy == pytest.approx(4e-3, abs=1e-9)


def test_hold_keeps_the_sign_of_an_early_feedback():
    session = HeldSession([-8e-12] * 5, -1e-15, dummy=-3e-3)
    held = pump.hold(session, "hold", 0.6, cycles=5)
    assert held.offset == pytest.approx(-3e-12, abs=0.05e-12)
    assert held.dummy == pytest.approx(3e-3, abs=1e-9)


def test_hold_that_still_moves_fails():
    with pytest.raises(WaveformError):
        pump.hold(HeldSession([10e-12, 10e-12, 10e-12, 14e-12, 10e-12], 0.0), "hold", 0.6, cycles=5)


def test_hold_cut_short_fails():
    with pytest.raises(WaveformError):
        pump.hold(HeldSession([10e-12] * 5, 0.0, short=0.5e-9), "hold", 0.6, cycles=5)
