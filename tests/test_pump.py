import math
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


# GAIN NEAR LOCK

def ramp(time, at, rise=10e-12):
    """0 to VDD through VDD/2 at at, straight over rise."""
    return VDD * np.clip((time - at) / rise + 0.5, 0.0, 1.0)


class GainSession:
    """Stands in for ngspice on the near-lock decks: fb crosses where its PWL points put it, ref where its
    pulse does, and each cycle puts gain times (offset - zero) into vcp, plus wobble in alternate cycles and
    ring[k] in the k-th cycle after each move."""

    fref, vdd, corner = 1 / PERIOD, VDD, "typical"

    def __init__(self, gain, zero, wobble=0.0, short=0.0, ring=()):
        self.gain, self.zero, self.wobble, self.short, self.ring = gain, zero, wobble, short, ring
        self.runs, self.texts = [], []

    def deck(self, title, body):
        return body

    def simulate(self, name, text, vectors, control="run"):
        self.runs.append(name)
        self.texts.append(text)
        stop = float(re.search(r"\.tran 10p (\S+) 0 100p", text).group(1)) - self.short
        words = [float(word) for word in re.search(r"vfbsource fb_source 0 pwl\(([^)]*)\)", text).group(1).split()]
        times, levels = np.array(words[0::2]), np.array(words[1::2])
        rises = times[:-1][(levels[:-1] == 0) & (levels[1:] > 0)] + pump.EDGE / 2
        edges = reference_edges(PERIOD, len(rises))
        time = np.arange(0, stop, 0.5e-12)
        traces = {name: np.zeros_like(time) for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vprobe)")}
        for index, (edge, rise) in enumerate(zip(edges + pump.EDGE / 2, rises)):
            offset = rise - edge
            late = max(rise, edge) + 200e-12
            traces["v(ref)"] += ramp(time, edge) - ramp(time, edge + PERIOD / 2)
            traces["v(fb)"] += ramp(time, rise) - ramp(time, rise + PERIOD / 2)
            traces["v(up)"] += ramp(time, edge + 50e-12) - ramp(time, late)
            traces["v(dn)"] += ramp(time, rise + 50e-12) - ramp(time, late)
            charge = self.gain * (offset - self.zero) + self.wobble * (index % 2)
            after = index % pump.HOLD_CYCLES
            charge += self.ring[after] if after < len(self.ring) else 0.0
            traces["i(vprobe)"] += charge * np.exp(-0.5 * ((time - edge - 0.35e-9) / 20e-12) ** 2) / (20e-12 * math.sqrt(2 * math.pi))
        return time, {name: traces[name] for name in vectors}


def test_train_holds_each_shift_for_its_cycles():
    words = [float(word) for word in pump.train(VDD, PERIOD, (-3e-12, 17e-12), pump.HOLD_CYCLES).split()]
    times, levels = np.array(words[0::2]), np.array(words[1::2])
    rises = times[:-1][(levels[:-1] == 0) & (levels[1:] > 0)]
    shifts = np.repeat([-3e-12, 17e-12], pump.HOLD_CYCLES)
    assert rises == pytest.approx(reference_edges(PERIOD, 2 * pump.HOLD_CYCLES) + shifts, rel=0, abs=1e-18)
    assert np.all(np.diff(times) > 0) and set(levels) == {0.0, VDD}


def test_held_front_end_holds_vcp_in_place_of_the_filter():
    deck = pump.front_end(VDD, PERIOD, 0.55, 30e-9, rate=True, holds=(-3e-12, 17e-12))
    assert "vhold vcp 0 0.55000" in deck and "vrate rate 0 {vdd}" in deck and "pwl(" in deck
    assert "xfilter" not in deck and "c1top" not in deck and "vpreset" not in deck
    assert "xdummyupb vdd 0 upb phase_monitor_dummy" in deck


@pytest.mark.parametrize("gain, zero", [(240e-6, 6e-12), (270e-6, -4e-12), (120e-6, 3e-12)])
def test_near_lock_reads_a_known_gain_and_zero_charge_offset(gain, zero):
    session = GainSession(gain, zero)
    found = pump.near_lock(session, "gain", 0.6, False)
    assert found.gain == pytest.approx(gain, rel=2e-3)
    assert found.offset == pytest.approx(zero, abs=0.05e-12)
    centre = gain * zero / pump.GUESS
    assert found.offsets == pytest.approx((centre - pump.SPAN, centre + pump.SPAN), abs=0.05e-12)
    assert found.charges[0] < 0 < found.charges[1]
    assert session.runs == ["gain_aligned", "gain"]
    assert "vrate rate 0 0" in session.texts[0] and "vhold vcp 0 0.60000" in session.texts[1]


# Spread bound of GainSession's holds, 240 uA over twice the span
BOUND = pump.SPREAD * 240e-6 * 2 * pump.SPAN


def test_near_lock_holds_a_given_span():
    found = pump.near_lock(GainSession(240e-6, 6e-12), "gain", 0.6, True, span=5e-12)
    assert found.offsets[1] - found.offsets[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert found.gain == pytest.approx(240e-6, rel=2e-3)


def test_near_lock_refuses_a_swapped_sign():
    with pytest.raises(WaveformError):
        pump.near_lock(GainSession(-240e-6, 6e-12), "gain", 0.6, False)


def test_near_lock_refuses_holds_beside_the_zero_charge_offset():
    # A gain four times the guess puts the holds far past a zero-charge offset of 20 ps.
    with pytest.raises(WaveformError):
        pump.near_lock(GainSession(1000e-6, 20e-12), "gain", 0.6, False)


def test_near_lock_refuses_a_hold_that_has_not_settled():
    with pytest.raises(WaveformError):
        pump.near_lock(GainSession(240e-6, 6e-12, wobble=2 * BOUND), "gain", 0.6, False)
    assert pump.near_lock(GainSession(240e-6, 6e-12, wobble=0.5 * BOUND), "gain", 0.6, False).spread == \
        pytest.approx(0.5 * BOUND, rel=1e-3)


def test_near_lock_leaves_out_the_cycles_that_ring_after_each_move():
    # The second cycle after a move still sits twice the bound off the later ones, as a hold at tt, 1.14 V,
    # -40 C rang; reading it would refuse the hold.
    found = pump.near_lock(GainSession(240e-6, 6e-12, ring=(20 * BOUND, 2 * BOUND)), "gain", 0.6, False)
    assert found.gain == pytest.approx(240e-6, rel=2e-3)
    assert found.offset == pytest.approx(6e-12, abs=0.05e-12)
    assert found.spread == pytest.approx(0.0, abs=1e-3 * BOUND)


def test_near_lock_cut_short_fails():
    with pytest.raises(WaveformError):
        pump.near_lock(GainSession(240e-6, 6e-12, short=1.5e-9), "gain", 0.6, False)


def hold(offset, charge, wobble=0.0):
    return [offset, offset], [charge, charge + wobble]


def test_hold_gain_of_known_holds():
    found = pump.hold_gain(hold(-4e-12, -2.4e-15), hold(16e-12, 2.4e-15))
    assert found.gain == pytest.approx(240e-6, rel=1e-9)
    assert found.offset == pytest.approx(6e-12, rel=1e-9)
    assert found.spread == 0


@pytest.mark.parametrize("order", [1, -1])
def test_hold_gain_takes_the_larger_spread_in_either_order(order):
    wobbles = [0.004e-15, 0.011e-15][::order]
    found = pump.hold_gain(hold(-4e-12, -2.4e-15, wobbles[0]), hold(16e-12, 2.4e-15, wobbles[1]))
    assert found.spread == pytest.approx(0.011e-15, rel=1e-6)


@pytest.mark.parametrize("below, above", [
    (hold(16e-12, 2.4e-15), hold(-4e-12, -2.4e-15)),  # holds swapped
    (hold(-4e-12, 2.4e-15), hold(16e-12, -2.4e-15)),  # charge falls as fb lags
    (hold(-4e-12, 1e-15), hold(16e-12, 6e-15)),  # zero charge below both holds
    (hold(-4e-12, -6e-15), hold(16e-12, -1e-15)),  # zero charge above both holds
    (hold(-4e-12, -2.4e-15, 1.2 * pump.SPREAD * 4.8e-15), hold(16e-12, 2.4e-15)),  # not settled
    (([-4e-12], [-2.4e-15]), hold(16e-12, 2.4e-15)),  # one read cycle
    (([-4e-12, -4e-12], [-2.4e-15]), hold(16e-12, 2.4e-15)),  # unequal columns
    (hold(-4e-12, math.nan), hold(16e-12, 2.4e-15)),  # garbled charge
    (hold(-4e-12, -2.4e-15), hold(math.inf, 2.4e-15)),  # garbled offset
])
def test_hold_gain_refuses_bad_holds(below, above):
    with pytest.raises(WaveformError):
        pump.hold_gain(below, above)
