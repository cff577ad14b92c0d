from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, crossings

FIRST_EDGE = 1e-9  # first reference edge
EDGE = 40e-12  # source edge time ahead of the drivers
MARGIN = 0.30  # control window margin to each rail, V
CYCLES = 6
ICP = 200e-6  # nominal pump current, the servo's slope
# The least varactor load over the control window at any corner (0.279 pF at typical, vdd - 0.3 V), since
# the least load gives the most ripple on vctrl. The held offset hardly depends on it.
VARACTOR = 0.28e-12
LEAD = 1e-9  # a measured cycle starts this long before its reference edge
SETTLED = 3e-12  # largest spread of the zero-charge offset over the last three cycles
QUIET = (1.3e-9, 1.05e-9)  # quiet part of a cycle, after the reference edge and before the next
MEASURED = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vcp)", "v(vctrl)", "v(xpump.dummy)", "i(vprobe)"]


def driver(name, source):
    """Two inverters between a clock source and the PFD input, sized like the chip's reference buffer."""
    middle = f"{name}_mid"
    return [
        f"x{name}1p {middle} {source} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        f"x{name}1n {middle} {source} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"x{name}2p {name} {middle} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        f"x{name}2n {name} {middle} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"cw_{middle} {middle} 0 2f",
    ]


def front_end(vdd, period, vpoint, stop, rate=False, holds=None):
    """Bias, PFD, pump and loop filter with the filter charged to vpoint; one ngspice transient. With holds (a
    pair of offsets) vcp is held at vpoint by a source in place of the filter, and fb sits HOLD_CYCLES cycles
    at each offset from ref in turn."""
    high = period / 2 - EDGE
    fb = f"vfbsource fb_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})"
    if holds is not None:
        fb = f"vfbsource fb_source 0 pwl({train(vdd, period, holds, HOLD_CYCLES)})"
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *([] if holds else ["vpreset preset 0 0"]),
        f"vrate rate 0 {'{vdd}' if rate else 0}",

        # BIAS AND ITS LOADS
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref ipfd imon bias",
        "xloadvco ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xloadcml ibn_cml ibn_cml 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",

        # CLOCKS
        f"vrefsource ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})",
        fb,
        *driver("ref", "ref_source"),
        *driver("fb", "fb_source"),

        # PFD, PUMP AND FILTER
        "xpfd vdd 0 ref fb up upb dn dnb ipfd pfd",
        "xpump vdd 0 up upb dn dnb icp_ref en rate pump_out charge_pump",
        "vprobe pump_out vcp 0",
        *([f"vhold vcp 0 {vpoint:.5f}"] if holds else ["xfilter vdd 0 vcp vctrl preset loop_filter", f"cvar vctrl 0 {VARACTOR:g}"]),

        # MONITOR LOAD AND COMPLEMENT DUMMIES
        # The dummy is the monitor's input buffer with its gates, so it stands in for the monitor on up
        # and dn as well, with far fewer devices to simulate.
        "xloadup vdd 0 up phase_monitor_dummy",
        "xloaddn vdd 0 dn phase_monitor_dummy",
        "xdummyupb vdd 0 upb phase_monitor_dummy",
        "xdummydnb vdd 0 dnb phase_monitor_dummy",

        # PFD idle, filter charged to the point
        ".nodeset v(xpfd.q_ref)=0 v(xpfd.q_fb)=0 v(xpfd.rst)=0",
        ".ic v(xpfd.a_ref)={vdd} v(xpfd.b_ref)={vdd} v(xpfd.a_fb)={vdd} v(xpfd.b_fb)={vdd}",
        *([] if holds else [f".ic v(vcp)={vpoint:.5f} v(xfilter.c1top)={vpoint:.5f} v(vctrl)={vpoint:.5f}"]),
        # The charge per cycle is a few fC out of 40 fC pulses. A 100 ps step cap with reltol 1e-4
        # keeps it within 0.05 fC of a 2 ps step run at a quarter of the cost. The held decks read the
        # difference of two such charges, where 1e-4 scattered the edges by up to 0.3 ps from cycle to cycle.
        f".option method=trap reltol={'1e-5' if holds else '1e-4'}",
        f".tran 10p {stop:.6e} 0 100p",
    ]
    return "\n".join(lines)


def servo(vdd, period, cycles, current, gain=0.8, window=(0.5e-9, 2e-9)):
    """ngspice control lines that move the feedback clock after every cycle by the offset that would
    cancel that cycle's charge into vcp, as a loop with a fast integrator would.

    The source is altered while fb is still high, so that only the next rising edge moves.
    """
    high = period / 2 - EDGE
    before, after = window
    lines = [
        "let offset = 0",
        "let cycle = 0",
        f"stop when time > {FIRST_EDGE + after:.6e}",
        "run",
        f"while cycle lt {cycles - 1}",
        f"  let opening = {FIRST_EDGE - before:.6e} + cycle*{period:.6e}",
        f"  let closing = {FIRST_EDGE + after:.6e} + cycle*{period:.6e}",
        # A failed measure leaves charge at 1 C, which throws fb out of the cycle, so the run's own
        # edge checks fail rather than pass on a stale value.
        "  let charge = 1",
        "  meas tran charge integ i(vprobe) from=$&opening to=$&closing",
        f"  let offset = offset - {gain:g}*charge/{current:.6e}",
        f"  let delay = {FIRST_EDGE:.6e} + offset",
        f"  alter @vfbsource[pulse] = [ 0 {vdd:g} $&delay {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e} ]",
        "  let cycle = cycle + 1",
        f"  let closing = {FIRST_EDGE + after:.6e} + cycle*{period:.6e}",
        "  delete all",
        "  stop when time > $&closing",
        "  resume",
        "end",
        "delete all",
        "resume",
    ]
    return "\n".join(lines)


def reference_edges(period, cycles):
    return FIRST_EDGE + period * np.arange(cycles)


def cycle_charges(time, current, reference, period, lead=LEAD):
    """Charge into vcp over one reference period around each reference edge, starting lead before it."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    charges = []
    for edge in reference:
        start, stop = edge - lead, edge - lead + period
        if start < time[0] or stop > time[-1]:
            raise WaveformError("a measured cycle reaches outside the run")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def edge_after(edges, start, stop, what):
    found = edges[(edges >= start) & (edges < stop)]
    if len(found) != 1:
        raise WaveformError(f"{len(found)} {what} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, expected one")
    return float(found[0])


def cycle_timing(time, traces, vdd, edge, period):
    """Feedback minus reference edge at the PFD inputs, and the up/dn overlap, in the cycle of edge."""
    half = vdd / 2
    start, stop = edge - period / 2, edge + period / 2
    ref = edge_after(crossings(time, traces["v(ref)"], half, "rise"), start, stop, "ref")
    fb = edge_after(crossings(time, traces["v(fb)"], half, "rise"), start, stop, "fb")
    up_rise = edge_after(crossings(time, traces["v(up)"], half, "rise"), start, stop, "up rising")
    dn_rise = edge_after(crossings(time, traces["v(dn)"], half, "rise"), start, stop, "dn rising")
    up_fall = edge_after(crossings(time, traces["v(up)"], half, "fall"), up_rise, stop, "up falling")
    dn_fall = edge_after(crossings(time, traces["v(dn)"], half, "fall"), dn_rise, stop, "dn falling")
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if overlap <= 0:
        raise WaveformError("up and dn do not overlap")
    return fb - ref, overlap


def points(vdd):
    return {"low": MARGIN, "mid": vdd / 2, "high": vdd - MARGIN}


@dataclass
class Hold:
    offset: float  # feedback minus reference at the PFD inputs where the charge per cycle is zero, s
    overlap: float  # up and dn both high in the last cycle, s
    dummy: float  # largest |dummy - vcp| in the quiet part of the last cycle, V
    move: float  # spread of the zero-charge offset over the last three cycles, s
    time: np.ndarray
    traces: dict
    edges: np.ndarray


def hold(session, name, vpoint, cycles=CYCLES):
    """PFD, pump and filter held at vpoint by the servo, read over its last three cycles."""
    period = 1.0 / session.fref
    stop = FIRST_EDGE + (cycles - 1) * period + period - LEAD + 0.2e-9
    text = session.deck(f"PFD, pump and filter held at vcp {vpoint:.3f} V at {session.corner}",
                        front_end(session.vdd, period, vpoint, stop))
    time, traces = session.simulate(name, text, MEASURED, control=servo(session.vdd, period, cycles, ICP))
    edges = reference_edges(period, cycles)
    charges = cycle_charges(time, traces["i(vprobe)"], edges, period)
    estimates, overlaps = [], []
    for edge, charge in zip(edges[-3:], charges[-3:]):
        offset, overlap = cycle_timing(time, traces, session.vdd, edge, period)
        estimates.append(offset - charge / ICP)
        overlaps.append(overlap)
    move = max(estimates) - min(estimates)
    if move > SETTLED:
        raise WaveformError(f"at vcp {vpoint:.3f} V the zero-charge offset still spreads over {move * 1e12:.2f} ps")
    quiet = (time > edges[-1] + QUIET[0]) & (time < edges[-1] + period - QUIET[1])
    dummy = float(np.max(np.abs(traces["v(xpump.dummy)"][quiet] - traces["v(vcp)"][quiet])))
    return Hold(float(np.mean(estimates)), overlaps[-1], dummy, move, time, traces, edges)


# GAIN NEAR LOCK
SPAN = 10e-12  # hold offset either side of zero charge
HOLD_CYCLES = 4  # per hold
UNREAD = 2  # cycles after each move that are not read
# First guess at the gain, the middle of the 220 to 270 uA found over the landing ranges. With it one
# aligned cycle put the centre of the holds within 2 ps of the zero-charge offset.
GUESS = 250e-6
# Largest spread of one hold's read charges as a share of the difference between the two holds, which keeps
# the gain within 1 %. Over twelve points of the landing ranges at slow, typical and fast the read cycles
# spread by at most 0.015 fC against holds 4 fC or more apart, and at -40 C by up to 0.032 fC. The first
# cycle after a move sat mostly 0.03 to 0.1 fC away from the next. At tt, 1.14 V, -40 C, 193.75 MHz with vcp at
# 0.452 V the second still rang 0.05 fC from the third, against 0.01 fC between the later ones, so the first
# two are not read.
SPREAD = 0.01
ALIGNED = (0.5e-9, 2e-9)  # read window around the aligned edge
GAIN_VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vprobe)"]


def train(vdd, period, shifts, count):
    """PWL points of a clock like the reference that sits count cycles at each shift from it in turn."""
    high = period / 2 - EDGE
    points = [(0.0, 0.0)]
    for index, shift in enumerate(np.repeat(shifts, count)):
        rise = FIRST_EDGE + index * period + shift
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd), (rise + 2 * EDGE + high, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


@dataclass
class Gain:
    gain: float  # charge per cycle over feedback minus reference at the PFD inputs, near zero charge, A
    offset: float  # feedback minus reference at the PFD inputs where the charge per cycle is zero, s
    offsets: tuple  # mean offset of the read cycles of the hold below and of the hold above, s
    charges: tuple  # mean charge per cycle of the same cycles, C
    spread: float  # largest spread of one hold's read charges, C


def hold_gain(below, above, share=SPREAD):
    """Gain and zero-charge offset from two holds given as (offsets, charges) of their read cycles, one below
    the zero-charge offset and one above it. A hold whose charges spread over more than share of the
    difference between the holds has not settled."""
    means, spreads = [], []
    for offsets, charges in (below, above):
        offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
        if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
            raise WaveformError("a hold needs two or more read cycles, each with an offset and a charge")
        if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
            raise WaveformError("a hold's offsets or charges are not finite")
        spreads.append(float(np.ptp(charges)))
        means.append((float(np.mean(offsets)), float(np.mean(charges))))
    (low, low_charge), (high, high_charge) = means
    if high <= low:
        raise WaveformError(f"the upper hold's offset {high * 1e12:.2f} ps is not above the lower's {low * 1e12:.2f} ps")
    gain = (high_charge - low_charge) / (high - low)
    if gain <= 0:
        raise WaveformError(f"the charge per cycle falls as fb lags: {gain * 1e6:.1f} uA")
    bound = share * (high_charge - low_charge)
    if max(spreads) > bound:
        raise WaveformError(f"a hold's charge per cycle spreads over {max(spreads) * 1e15:.3f} fC, above "
                            f"{bound * 1e15:.3f} fC: it has not settled")
    offset = low - low_charge / gain
    if not low <= offset <= high:
        raise WaveformError(f"the zero-charge offset {offset * 1e12:.2f} ps lies outside the holds, "
                            f"{low * 1e12:.2f} to {high * 1e12:.2f} ps")
    return Gain(gain, offset, (low, high), (low_charge, high_charge), max(spreads))


def near_lock(session, name, vpoint, rate, span=SPAN):
    """Charge per cycle over offset of the PFD and pump near lock, with vcp held at vpoint. This is the loop's
    small-signal gain, and near lock it is well above the static pump current.

    One aligned cycle gives the zero-charge offset through GUESS. A second run holds fb span below it and
    then span above it."""
    period = 1.0 / session.fref
    before, after = ALIGNED
    title = f"PFD and pump gain at vcp {vpoint:.4f} V at {session.corner}"

    # ALIGNED CYCLE
    text = session.deck(title, front_end(session.vdd, period, vpoint, FIRST_EDGE + after + 0.1e-9, rate, holds=(0.0, 0.0)))
    time, traces = session.simulate(f"{name}_aligned", text, ["i(vprobe)"])
    charge = cycle_charges(time, traces["i(vprobe)"], [FIRST_EDGE], before + after, lead=before)[0]
    centre = -charge / GUESS
    if not abs(centre) < period / 4:
        raise WaveformError(f"the aligned cycle put {charge * 1e15:.1f} fC into vcp, too far from lock to hold near it")

    # HOLDS
    cycles = 2 * HOLD_CYCLES
    stop = FIRST_EDGE + (cycles - 1) * period + period - LEAD + 0.2e-9
    text = session.deck(title, front_end(session.vdd, period, vpoint, stop, rate, holds=(centre - span, centre + span)))
    time, traces = session.simulate(name, text, GAIN_VECTORS)
    edges = reference_edges(period, cycles)
    charges = cycle_charges(time, traces["i(vprobe)"], edges, period)
    holds = []
    for first in (0, HOLD_CYCLES):
        read = range(first + UNREAD, first + HOLD_CYCLES)
        holds.append(([cycle_timing(time, traces, session.vdd, edges[index], period)[0] for index in read],
                      charges[list(read)]))
    return hold_gain(*holds)
