from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, crossings

FIRST_EDGE = 1e-9  # first reference edge
EDGE = 40e-12  # source edge time ahead of the drivers
MARGIN = 0.30  # control window margin to each rail, V
CYCLES = 6
ICP = 200e-6  # nominal pump current, the servo's slope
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


def front_end(vdd, period, vpoint, stop):
    """Bias, PFD, pump and loop filter with the filter charged to vpoint; one ngspice transient."""
    high = period / 2 - EDGE
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        "vrate rate 0 0",

        # BIAS AND ITS LOADS
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref ipfd imon bias",
        "xloadvco ibn_vco ibn_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xloadcml ibn_cml ibn_cml 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",

        # CLOCKS
        f"vrefsource ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})",
        f"vfbsource fb_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})",
        *driver("ref", "ref_source"),
        *driver("fb", "fb_source"),

        # PFD, PUMP AND FILTER
        "xpfd vdd 0 ref fb up upb dn dnb ipfd pfd",
        "xpump vdd 0 up upb dn dnb icp_ref en rate pump_out charge_pump",
        "vprobe pump_out vcp 0",
        "xfilter vdd 0 vcp vctrl preset loop_filter",
        "cvar vctrl 0 0.3p $ varactor load, estimate",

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
        f".ic v(vcp)={vpoint:.5f} v(xfilter.c1top)={vpoint:.5f} v(vctrl)={vpoint:.5f}",
        # The charge per cycle is a few fC out of 40 fC pulses. A 100 ps step cap with reltol 1e-4
        # keeps it within 0.05 fC of a 2 ps step run at a quarter of the cost.
        ".option method=trap reltol=1e-4",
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
