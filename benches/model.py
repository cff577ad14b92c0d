import csv
import dataclasses
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.acquisition import PRESET_LEVEL  # noqa: E402
from model.band_table import TARGET_COUNT, measured_table, write as write_table  # noqa: E402
from model.fit import (filter_values as fit_filter, landing_range, load_capacitance, pump_delay, ramp_loads,  # noqa: E402
                       reset_width, source_admittance, worst_points)
from model.loop import LoopParameters, bandwidth, phase_margin, unity_gain  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.pump import near_lock  # noqa: E402
from model.noise import (SpectrumError, clock_budget, edge_timing, filter_phase, gate_bias_phase,  # noqa: E402
                         kick_response, oscillator_phase, pump_phase, read_spectrum, reference_phase, settled_gain)
from model.measure import cycle_means  # noqa: E402
from model.oscillator import EVERY_PHASE, bench_body, held_slopes, search_lock, stimulus  # noqa: E402
from model.waves import WaveformError, crossings, read_raw  # noqa: E402

RATIO = 32
RATE_REFERENCE = 193.75e6  # the pump's rate input is set at this reference
KO_SPAN = 0.05  # Ko is the slope over the lock point +- this, V
BANDWIDTH_ROW = (3.0e6, 5.5e6)  # the specification's bandwidth limits, to pick the worst lock point
LANDING = 0.009  # half a band step plus one count, the least landing error allowed for
LANDING_POINTS = 9
# A step cap of 4 ps in place of 2 ps moved Td by -0.01 ps at slow and +0.03 ps at typical. The reset
# width keeps 2 ps, where 4 ps moved it by 0.05 ps.
DELAY_STEP = 4e-12
RESET_RUN = 1e-9  # aligned edges to the end of the reset run; the pulse ends 0.53 ns after them at slow
DRIVER = [
    "xn1{tag} {tag}_mid {tag}_source vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "xn2{tag} {tag}_mid {tag}_source 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "xp1{tag} {tag} {tag}_mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "xp2{tag} {tag} {tag}_mid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
]

# GATES IN THE TIMING PATH
# Counted from the cells: the reference driver and the PFD on one side, and clk_fb's cml2cmos, the
# TSPC divide-by-16 with its output buffer and the PFD on the other. The clock leaves through cml2cmos.
LOOP_EDGES = 24
CLOCK_EDGES = 3

# OSCILLATOR KICKS
KICKS = 24
KICK_START = 28e-9  # after the bias nodes have settled
KICK_SPACING = 10.618  # oscillator cycles; the fraction spreads the kicks over the cycle
KICK_CURRENT = 1e-3
KICK_WIDTH = 4e-12  # flat top, with 1 ps edges
BIAS_POINTS = 8
HELD = ("outp", "outn", "xvco.gatep", "xvco.gaten")
NOISE_SWEEP = "dec 10 1k 10g"
# The varactor curve bends, and a 70 mV step read the gain 6 % above its slope at the operating point at
# slow, so the step is kept near 8 mV.
GATE_CURRENT = 10e-6
GATE_LEAD = 2.5e-9  # last kick to the step, 1 ns more than the span read before it
# The gates follow vgate through 1.1 kohm, and the follower's gate takes over 10 ns to recover from the
# step, so the level after it is read 20 ns later.
GATE_SETTLE = 20e-9
GATE_SPAN = 1.5e-9

# LOCK TIME
THRESHOLD = 100e-12  # phase_monitor nominal
OSCILLATOR_START = 50e-9  # after en_vco, and from about 180 ns the first search window counts short
BIAS_CYCLES = 16  # the sequencer's bias wait, in logic cycles of four reference cycles
BIAS_RUN = 400e-9
ENABLE_AT = 20e-9
LOCK_LIMIT = 20e-6  # the logic run ends here if neither locked nor cal_fail has risen
PHASES = 16  # feedback divider starts, which set the phase error at the preset release


class LockError(RuntimeError):
    pass


def rate_set(session):
    return abs(session.fref - RATE_REFERENCE) < 1e3


def supplies(session, rate):
    return [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vrate rate 0 {session.vdd if rate else 0:g}",
    ]


# PUMP

def pump_instance(tag, up, down, vcp, vdd):
    """A bias cell and the pump it feeds, switches held, vcp held at vcp. Bias outputs carry diode loads."""
    return [
        f"xbias{tag} vdd 0 en ibn_vco_{tag} ibn_cml_{tag} icp_ref_{tag} 0 0 bias",
        f"xdvco{tag} ibn_vco_{tag} ibn_vco_{tag} 0 0 sg13_lv_nmos w=16u l=0.5u as=3.64p ad=3.04p ps=23.64u pd=19.04u",
        f"xdcml{tag} ibn_cml_{tag} ibn_cml_{tag} 0 0 sg13_lv_nmos w=16u l=0.5u as=3.64p ad=3.04p ps=23.64u pd=19.04u",
        f"vup{tag} up_{tag} 0 {up * vdd:g}",
        f"vupb{tag} upb_{tag} 0 {(1 - up) * vdd:g}",
        f"vdn{tag} dn_{tag} 0 {down * vdd:g}",
        f"vdnb{tag} dnb_{tag} 0 {(1 - down) * vdd:g}",
        f"xpump{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_ref_{tag} en rate vcp_{tag} charge_pump",
        f"vhold{tag} vcp_{tag} 0 {vcp:.5f}",
    ]


def pump_current(session, vlock, rate, noise=False, extra=()):
    """UP and DN currents into vcp held at vlock; with noise, also the current noise of both sources steered
    into vcp (A^2/Hz), from a third copy with both switches on; and the mean of UP and DN at each of extra."""
    body = supplies(session, rate) + pump_instance("up", 1, 0, vlock, session.vdd) + pump_instance("dn", 0, 1, vlock, session.vdd)
    control = ["op", "let icp_up = i(vholdup)", "let icp_dn = -i(vholddn)", "print icp_up icp_dn"]
    if noise:
        body += pump_instance("both", 1, 1, vlock, session.vdd)
        body += ["hsense sense 0 vholdboth 1", "vstim stim 0 dc 0 ac 1", "rstim stim 0 1k"]
        control += [f"noise v(sense) vstim dec 10 1k 100meg", "setplot noise1", "wrdata pump_noise.txt onoise_spectrum"]
    for index, level in enumerate(extra):
        control += [f"alter vholdup dc = {level:.5f}", f"alter vholddn dc = {level:.5f}", "op",
                    f"let icp_up{index} = i(vholdup)", f"let icp_dn{index} = -i(vholddn)", f"print icp_up{index} icp_dn{index}"]
    names = [f"icp_{side}{suffix}" for suffix in ["", *range(len(extra))] for side in ("up", "dn")]
    found = session.measure("pump", session.deck(f"pump current at {session.corner}", "\n".join(body)), "\n".join(control), names)
    if not all(found[name] > 0 for name in names):
        raise SimulationError(f"pump currents {found} are not all into the loop's sense")
    spectrum = None
    if noise:
        freq, amplitude = read_spectrum(session.folder / "pump_noise.txt")
        spectrum = (freq, amplitude ** 2)
    means = [0.5 * (found[f"icp_up{index}"] + found[f"icp_dn{index}"]) for index in range(len(extra))]
    return found["icp_up"], found["icp_dn"], spectrum, means


def pump_gains(session, volts, rate):
    """Near-lock gain of the PFD and pump (A) with vcp held at each of volts, one deck each. A deck with a copy
    for each point cost more than the separate decks together, since each copy's edges cut the others' steps."""
    return [near_lock(session, f"pump_gain_{level:.4f}", level, rate).gain for level in volts]


def timing_copy(tag, lead, vlock, vdd, start):
    """Bias, PFD and pump fed through the input drivers, the feedback edge lead after the reference edge."""
    lines = []
    for side, delay in (("ref", 0.0), ("fb", lead)):
        name = f"{side}_{tag}"
        lines += [f"v{name} {name}_source 0 pulse(0 {{vdd}} {start + delay:.4e} 40p 40p 2n 10n)"]
        lines += [line.format(tag=name) for line in DRIVER]
    return lines + [
        f"xbias{tag} vdd 0 en ibn_vco_{tag} ibn_cml_{tag} icp_ref_{tag} ipfd_{tag} 0 bias",
        f"xdvco{tag} ibn_vco_{tag} ibn_vco_{tag} 0 0 sg13_lv_nmos w=16u l=0.5u as=3.64p ad=3.04p ps=23.64u pd=19.04u",
        f"xdcml{tag} ibn_cml_{tag} ibn_cml_{tag} 0 0 sg13_lv_nmos w=16u l=0.5u as=3.64p ad=3.04p ps=23.64u pd=19.04u",
        f"xpfd{tag} vdd 0 ref_{tag} fb_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} ipfd_{tag} pfd",
        f"xpump{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_ref_{tag} en rate vcp_{tag} charge_pump",
        f"vhold{tag} vcp_{tag} 0 {vlock:.5f}",
        f".nodeset v(xpfd{tag}.q_ref)=0 v(xpfd{tag}.q_fb)=0 v(xpfd{tag}.rst)=0",
        f".ic v(xpfd{tag}.a_ref)={vdd:g} v(xpfd{tag}.b_ref)={vdd:g} v(xpfd{tag}.a_fb)={vdd:g} v(xpfd{tag}.b_fb)={vdd:g}",
    ]


def pump_timing(session, vlock, rate, width=True):
    """Sampling delay (the pump current's centroid after the centre of the PFD input pulse) and, with width,
    the on-time of the switches with aligned inputs (the reset width), through real input drivers."""
    vdd, lead = session.vdd, 1e-9
    start, stop = 1e-9, 5e-9
    body = supplies(session, rate) + timing_copy("wide", lead, vlock, vdd, start)
    body += [".option method=trap", f".tran 1p {stop:.3e} 0 {DELAY_STEP:g}"]
    vectors = ["v(ref_wide)", "v(fb_wide)", "i(vholdwide)"]
    time, traces = session.simulate("pump_timing", session.deck(f"PFD and pump timing at {session.corner}", "\n".join(body)), vectors)
    delay, charge = pump_delay(time, traces["v(ref_wide)"], traces["v(fb_wide)"], traces["i(vholdwide)"], vdd, start)
    if not width:
        return delay, None, charge

    # The aligned copy has its own short run. In the 5 ns run it doubled the cost of the whole tail.
    body = supplies(session, rate) + timing_copy("zero", 0.0, vlock, vdd, start)
    body += [".option method=trap", f".tran 1p {start + RESET_RUN:.3e} 0 2p"]
    vectors = ["v(up_zero)", "v(dn_zero)"]
    time, traces = session.simulate("pump_reset", session.deck(f"PFD reset width at {session.corner}", "\n".join(body)), vectors)
    return delay, reset_width(time, [traces["v(up_zero)"], traces["v(dn_zero)"]], vdd), charge


# LOOP FILTER

def filter_values(session):
    """R1, C1, C2, R3, C3 from the cell's admittance: vcp driven with vctrl at AC ground, and the reverse."""
    half = session.vdd / 2
    body = [
        "vsupply vdd 0 {vdd}",
        "xfa vdd 0 vcpa vctrla 0 loop_filter",
        f"vdrivea vcpa 0 dc {half:g} ac 1",
        f"vgnda vctrla 0 dc {half:g} ac 0",
        "xfb vdd 0 vcpb vctrlb 0 loop_filter",
        f"vgndb vcpb 0 dc {half:g} ac 0",
        f"vdriveb vctrlb 0 dc {half:g} ac 1",
    ]
    control = []
    for label, freq in (("low", 1e3), ("mid", 1e6)):
        control += [f"ac lin 1 {freq:g} {freq:g}"]
        control += [f"let {side}_{part}_{label} = {part}(i(vdrive{side}))" for side in ("a", "b") for part in ("real", "imag")]
        control += ["print " + " ".join(f"{side}_{part}_{label}" for side in ("a", "b") for part in ("real", "imag"))]
    names = [f"{side}_{part}_{label}" for side in ("a", "b") for part in ("real", "imag") for label in ("low", "mid")]
    found = session.measure("filter", session.deck(f"loop filter admittance at {session.corner}", "\n".join(body)), "\n".join(control), names)
    admittance = {f"{side}_{label}": source_admittance(found[f"{side}_real_{label}"], found[f"{side}_imag_{label}"])
                  for side in ("a", "b") for label in ("low", "mid")}
    return fit_filter(admittance["a_low"], admittance["a_mid"], admittance["b_low"], admittance["b_mid"],
                      2 * np.pi * 1e3, 2 * np.pi * 1e6)


# OSCILLATOR

def held_vctrl(body, vlock, ac=False):
    """The oscillator bench with vctrl held at vlock by a source in place of the filter and its vcp ramp, so that
    an AC current into vctrl sees the varactors alone."""
    line = f"vtune vctrl 0 dc {vlock:.5f}" + (" ac 1" if ac else "")
    text, found = re.subn(r"(?m)^vtune .*$", line, body)
    text, filters = re.subn(r"(?m)^(xfilter|vpreset) .*\n", "", text)
    if found != 1 or filters != 2:
        raise SimulationError("the oscillator bench has no single vtune line, filter and preset")
    return text


def held_runs(session, band, volts, noise=False):
    """Small-signal capacitance at vctrl of the oscillator bench's operating point at 1 MHz, with vctrl held at
    each of volts and the tank at rest. With noise, the same deck also gives the tank and divider common modes
    at volts[0] and the noise spectrum of the varactor gates' common mode there (V^2/Hz); otherwise both are
    None."""
    body = held_vctrl(bench_body(session.vdd, band)[0], volts[0], ac=True)
    control, names = [], []
    if noise:
        # vtune carries the AC drive of the loads as well, which leaves the output noise as it is.
        body += "\negates gate_common 0 poly(2) xvco.gatep 0 xvco.gaten 0 0 0.5 0.5\nvstim stim 0 dc 0 ac 1\nrstim stim 0 1k\n"
        control += ["op", "let tank_mode = v(outp)", "let divider_mode = v(ip)", "print tank_mode divider_mode",
                    "noise v(gate_common) vstim dec 10 1k 100meg", "setplot noise1", "wrdata gate_common_noise.txt onoise_spectrum"]
        names += ["tank_mode", "divider_mode"]
        (session.folder / "gate_common_noise.txt").unlink(missing_ok=True)
    for index, level in enumerate(volts):
        control += [f"alter vtune dc = {level:.5f}", "ac lin 1 1meg 1meg",
                    f"let load_real{index} = real(i(vtune))", f"let load_imag{index} = imag(i(vtune))",
                    f"print load_real{index} load_imag{index}"]
    names += [f"load_{part}{index}" for index in range(len(volts)) for part in ("real", "imag")]
    name, title = ("held_oscillator", "held oscillator") if noise else ("varactor", "varactor load")
    found = session.measure(name, session.deck(f"{title} at {session.corner}", body), "\n".join(control), names)
    loads = [load_capacitance(found[f"load_real{index}"], found[f"load_imag{index}"], 1e6) for index in range(len(volts))]
    if len(loads) > 1 and len(set(loads)) == 1:
        raise SimulationError("every vctrl gave the same varactor load; the held source was not altered")
    if not noise:
        return loads, None, None
    freq, amplitude = read_spectrum(session.folder / "gate_common_noise.txt")
    return loads, {"tank": found["tank_mode"], "divider": found["divider_mode"]}, (freq, amplitude ** 2)


def ramp_load(session, band, r3, c3, kind="landing"):
    """Varactor load at each vctrl, as a function of a list of vctrl, from the lag of vctrl behind vcp on the
    band's tuning curve of the given kind, where the tank swings and vctrl sits behind R3 and C3 as in the chip."""
    time, traces = read_raw(session.folder / f"band{band:02d}.raw", ["v(outp)", "v(outn)", "v(vcp)", "v(vctrl)"])
    edges = crossings(time, traces["v(outp)"] - traces["v(outn)"], 0.0, "rise")
    vcp, vctrl = (cycle_means(time, traces[name], edges) for name in ("v(vcp)", "v(vctrl)"))
    parts = stimulus(session.vdd, kind, PRESET_LEVEL * session.vdd)[1]
    return lambda volts: ramp_loads(edges, vcp, vctrl, parts, r3, c3, volts)


def tuning_slope(points, freqs, vlock):
    low, high = max(points[0], vlock - KO_SPAN), min(points[-1], vlock + KO_SPAN)
    return float(np.interp(high, points, freqs) - np.interp(low, points, freqs)) / (high - low)


def measure_blocks(session, lock, noise=False, extra=(), near=True):
    """Loop parameters from block runs at session's corner, with the pump's near-lock gain as Icp, and the
    static Icp, the near-lock gain and Cv at each vctrl of extra. With noise also the inputs of the jitter
    budget that come from the same runs (None without): the pump's on-time and current noise, and the held
    oscillator's common modes and gate bias noise at the lock point. The static Icp at the lock point comes
    last. Without near the parameters take the static Icp and no gain is measured."""
    rate = rate_set(session)
    band, vlock, (points, freqs) = lock
    up, down, spectrum, currents = pump_current(session, vlock, rate, noise, extra)
    gain, *gains = pump_gains(session, [vlock, *extra], rate) if near else [0.5 * (up + down), *currents]
    delay, on_time, _ = pump_timing(session, vlock, rate, width=noise)
    values = filter_values(session)
    (load, *loads), common, gate_bias = held_runs(session, band, [vlock, *extra], noise)
    params = LoopParameters(icp=gain, cvar=load, ko=tuning_slope(points, freqs, vlock),
                            fref=session.fref, ratio=RATIO, delay=delay, **values).check()
    shared = {"on_time": on_time, "pump_noise": spectrum, "common": common, "gate_bias": gate_bias} if noise else None
    return params, shared, dict(zip(extra, zip(currents, gains, loads))), 0.5 * (up + down)


def fit_blocks(session, target, lock=None):
    """Loop parameters from block runs at session's corner, and the held varactor load; lock is (band, vctrl,
    (points, freqs)) if known, and the band's whole-window curve must sit in the session's folder either way.
    The load in the parameters is read off that curve at vctrl, as the model bench reads its landing curve.
    The pump carries its static current, because the loop bench's 120 ps step spends its judged cycles at
    offsets where the transistor loop follows that current and not the near-lock gain."""
    if lock is None:
        lock = search_lock(session, target).triple()
    params = measure_blocks(session, lock, near=False)[0]
    band, vlock, _ = lock
    load = ramp_load(session, band, params.r3, params.c3, "window")([vlock])[0]
    return dataclasses.replace(params, cvar=load).check(), params.cvar


# LOCK POINTS

def landing_error(presets, band):
    """Half the larger measured step to a neighbour plus one count, and at band 0 the difference between its
    own step and the mean step over bands 1 to 8 that the search takes for it; never below LANDING."""
    steps = [presets[other] / presets[other - 1] - 1 for other in (band, band + 1)
             if 0 < other < 16 and other in presets and other - 1 in presets]
    error = 0.5 * max(steps) + 1 / TARGET_COUNT if steps else 0.0
    if band == 0 and steps and all(code in presets for code in (1, 8)):
        error += abs(steps[0] - ((presets[8] / presets[1]) ** (1 / 7) - 1))
    return max(error, LANDING)


def range_span(session, lock):
    """The lock band's landing range, and the part of it where the loop is judged: the range less KO_SPAN at a
    curve end, widened to the lock point."""
    curve = lock.curve
    low, high = landing_range(*curve, PRESET_LEVEL * session.vdd, landing_error(lock.presets, lock.band))
    judged = (max(low, curve[0][0] + KO_SPAN), min(high, curve[0][-1] - KO_SPAN))
    return (low, high), (min(judged[0], lock.vctrl), max(judged[1], lock.vctrl)), judged


def range_points(lock, judged, held):
    """(label, band, vctrl) of the least and most held Ko over the judged part of the landing range."""
    volts = np.linspace(*judged, LANDING_POINTS)
    gains = [held.at(level) for level in volts]
    return [("least Ko", lock.band, float(volts[int(np.argmin(gains))])), ("most Ko", lock.band, float(volts[int(np.argmax(gains))]))]


def held_gain(session, held, points):
    """Held Ko at each (label, band, vctrl) of points. held holds the staircases read so far by band, and gains
    one for each band with a point that none of them covers."""
    missing = {}
    for _, band, level in points:
        if not any(slopes.covers(level) for slopes in held.get(band, [])):
            missing.setdefault(band, []).append(level)
    for band, levels in missing.items():
        held.setdefault(band, []).append(held_slopes(session, band, min(levels), max(levels)))
    gains = []
    for _, band, level in points:
        covering = [slopes for slopes in held[band] if slopes.covers(level)]
        if not covering:
            raise WaveformError(f"band {band}: no held staircase covers {level:.4f} V")
        gains.append(covering[0].at(level))
    return gains


def landed_points(lock, runs):
    """(label, band, vctrl) of every distinct point, to the mV, that a start landed on."""
    points = []
    for run in runs:
        band, volts = int(run["band"]), round(float(run["vctrl"]), 3)
        if band not in lock.presets:
            raise LockError(f"a start landed in band {band}, which the search did not read")
        if all((band, volts) != (other, level) for _, other, level in points):
            points.append(("landed", band, volts))
    return points


def judge(session, params, points, known, loads, held):
    """Bandwidth and phase margin at each lock point, with held Ko and Cv and the pump's near-lock gain of that
    point. known holds (static Icp, near-lock gain, Cv) by vctrl, and a point within a mV of one takes it; loads
    gives Cv at the others. held holds the staircases by band, as held_gain takes them."""
    def near(level):
        return min(known, key=lambda volts: abs(volts - level)) if known else None

    rest = sorted({level for _, _, level in points if near(level) is None or abs(near(level) - level) > 1e-3})
    if rest:
        rate = rate_set(session)
        up, down, _, currents = pump_current(session, rest[0], rate, extra=rest[1:])
        currents = [0.5 * (up + down), *currents]
        known = {**known, **dict(zip(rest, zip(currents, pump_gains(session, rest, rate), loads(rest))))}
    rows = []
    for (label, band, level), ko in zip(points, held_gain(session, held, points)):
        current, gain, load = known[near(level)]
        there = dataclasses.replace(params, icp=gain, cvar=load, ko=ko).check()
        rows.append({"label": label, "band": band, "vctrl": level, "ko": there.ko, "cvar": load, "icp": current,
                     "gain": gain, "bandwidth": bandwidth(there), "phase_margin": phase_margin(there)})
    return rows


# LOCK TIME

def cpu_seconds():
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def bias_start(session):
    """Time from en to the slowest bias output reaching 90% of its final current, en driven through a
    logic output's 500 ohm and each output loaded by a diode."""
    outputs = ("ibn_vco", "ibn_cml", "icp_ref")
    body = [
        "vsupply vdd 0 {vdd}",
        f"venable enable_source 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 0.1e-9:g} {session.vdd:g})",
        "renable enable_source en 500",
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref 0 0 bias",
    ]
    for name in outputs:
        body += [f"vsense_{name} {name} load_{name} 0",
                 f"xload_{name} load_{name} load_{name} 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u"]
    body += [".option method=trap", f".tran 0.2n {BIAS_RUN:g}"]
    vectors = [f"i(vsense_{name})" for name in outputs]
    time, traces = session.simulate("bias_start", session.deck(f"bias start-up at {session.corner}", "\n".join(body)), vectors)
    return max(start_time(time, traces[vector], ENABLE_AT, name) for name, vector in zip(outputs, vectors))


def start_time(time, current, enable, name="current", tail=50e-9):
    """Time after enable at which current first reaches 90% of its final value, the mean of the last
    tail seconds, which must be flat within 2%."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    last = current[time > time[-1] - tail]
    if len(last) < 2:
        raise WaveformError(f"{name}: the run is too short")
    final = float(np.mean(last))
    if final <= 0:
        raise WaveformError(f"{name} carries no current at the end of the run")
    if np.ptp(last) > 0.02 * final:
        raise WaveformError(f"{name} has not settled by the end of the run")
    reached = crossings(time, current, 0.9 * final, "rise")
    reached = reached[reached > enable]
    if len(reached) == 0:
        raise WaveformError(f"{name} never reached 90% of its final current")
    return float(reached[0]) - enable


def corner_table(session, lock):
    """The corner's band table from its own curves and preset reads, and its copy beside the decks."""
    table = measured_table(lock.curves, lock.presets, PRESET_LEVEL * session.vdd)
    curves = ", ".join(str(band) for band in sorted(lock.curves))
    reads = ", ".join(str(band) for band in sorted(set(lock.presets) - set(lock.curves))) or "none"
    path = session.folder / "band_table.csv"
    write_table(table, path, f"benches/model.py at {session.corner} and {session.fref / 1e6:g} MHz: curves of bands {curves}, "
                             f"bands {reads} read at the preset level, the others filled between them and never counted")
    return table, path


def lock_run(session, params, path, current):
    """Reset release to lock of the logic under Icarus closed around the acquisition model at the corner,
    with the band table at path. The model's pump carries the static current, since acquisition runs at
    offsets far beyond those where the near-lock gain holds."""
    from benches.logic_bench.run import lock_time

    start = bias_start(session)
    wait = BIAS_CYCLES * 4 / session.fref
    settings = {
        "table": str(path),
        "icp": current,
        # The fitted Icp was measured with rate set at 193.75 MHz, so the model must add no rate gain.
        "rate": rate_set(session),
        "rate_gain": 1.0,
        "fref": session.fref,
        "vdd": session.vdd,
        "threshold": THRESHOLD,
        "start_delay": OSCILLATOR_START + max(0.0, start - wait),
        "phases": [index / PHASES for index in range(PHASES)],
        "limit": LOCK_LIMIT,
        **{name: getattr(params, name) for name in ("r1", "c1", "c2", "r3", "c3", "cvar")},
    }
    before = cpu_seconds()
    result = lock_time(settings, session.folder / "lock")
    used = cpu_seconds() - before
    return slowest_start(result.get("runs"), PHASES), result["runs"], start, used


def slowest_start(runs, expected):
    """The run with the longest lock time, and the shortest lock time; every run must have locked."""
    if not isinstance(runs, list) or len(runs) != expected:
        raise LockError(f"the logic run reported {len(runs) if isinstance(runs, list) else 'no'} starts, not {expected}")
    for run in runs:
        if run.get("cal_fail") or any(not isinstance(run.get(key), (int, float)) for key in ("locked_us", "settled_us", "lock_time_us")):
            raise LockError(f"the logic did not lock around the model: {run}")
    worst = max(runs, key=lambda run: run["lock_time_us"])
    return worst, min(run["lock_time_us"] for run in runs)


# OSCILLATOR NOISE

def kicked_run(session, band, vlock, target, common):
    """One transient of the oscillator bench with small differential charge kicks spread over the cycle, then a
    current step into the varactor gate bias, started from the common modes of the held operating point. The
    settled frequency change per volt of the gates' common mode gives the gate bias's tuning gain."""
    body = held_vctrl(bench_body(session.vdd, band, common)[0], vlock)
    interval = KICK_SPACING / target
    kicks = KICK_START + interval * np.arange(KICKS)
    step = kicks[-1] + GATE_LEAD
    stop = step + GATE_SETTLE + GATE_SPAN
    corners = []
    for kick in kicks:
        corners += [kick, 0.0, kick + 1e-12, KICK_CURRENT, kick + 1e-12 + KICK_WIDTH, KICK_CURRENT, kick + 2e-12 + KICK_WIDTH, 0.0]
    points = " ".join(f"{value:.6e}" for value in corners)
    sources = [f"ikick outn outp pwl(0 0 {points})",
               f"igate 0 xvco.vgate pwl(0 0 {step:.6e} 0 {step + 50e-12:.6e} {GATE_CURRENT:g})"]
    body, found = re.subn(r"(?m)^\.tran .*$", "\n".join(sources) + f"\n.tran 1p {stop:.5e} 0 3p", body)
    if found != 1:
        raise SimulationError("the oscillator bench has no single .tran line")
    vectors = ["v(outp)", "v(outn)", "v(xvco.gatep)", "v(xvco.gaten)"]
    time, traces = session.simulate("kicks", session.deck(f"oscillator kicks at {session.corner}", body), vectors)
    edges = crossings(time, traces["v(outp)"] - traces["v(outn)"], 0.0, "rise")

    # IMPULSE SENSITIVITY
    charge = KICK_CURRENT * (KICK_WIDTH + 1e-12)
    shifts, phases = kick_response(edges, kicks + 0.5e-12 + 0.5 * KICK_WIDTH)
    period = float(np.median(np.diff(edges[(edges > KICK_START) & (edges < step)])))
    sensitivity = -2 * np.pi * shifts / (period * charge)

    # GATE BIAS GAIN
    common = 0.5 * (traces["v(xvco.gatep)"] + traces["v(xvco.gaten)"])
    gate_gain, gate_step = settled_gain(time, common, edges, step, GATE_SETTLE, GATE_SPAN)

    # BIAS POINTS OF ONE CLEAN CYCLE AHEAD OF THE FIRST KICK
    clean = edges[(edges < KICK_START - period) & (edges > KICK_START - 6 * period)]
    if len(clean) < 2:
        raise WaveformError("no clean oscillator cycle before the kicks")
    places = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = clean[-2] + places / (2 * np.pi) * (clean[-1] - clean[-2])
    biases = [{node: float(np.interp(moment, time, traces[f"v({node})"])) for node in HELD} for moment in moments]
    return phases, sensitivity, places, biases, 1 / period, (gate_gain, gate_step)


def tank_noise(session, band, vlock, biases):
    """Differential noise current into the tank with every tank-side node held, at each point of the cycle in
    biases. The coil is left out, since its DC path would carry the held difference; its own noise is run apart."""
    body = held_vctrl(bench_body(session.vdd, band)[0], vlock)
    body = re.sub(r"(?m)^xcoil .*$", "", body)
    sources = {node: f"vheld{number}" for number, node in enumerate(HELD)}
    lines = [f"{sources[node]} {node} 0 {biases[0][node]:.5f}" for node in HELD]
    body += "\n" + "\n".join(lines) + "\n"
    body += (f"hsense sense 0 poly(4) {' '.join(sources[node] for node in HELD)} 0 0.5 -0.5 0.5 -0.5\n"
             "vstim stim 0 dc 0 ac 1\nrstim stim 0 1k\n")

    # One deck for every point, which saves an ngspice start each. A noise run leaves two plots, so point
    # index's spectrum is in noise(2 index + 1).
    control = []
    for index, bias in enumerate(biases):
        control += [f"alter {sources[node]} dc = {bias[node]:.5f}" for node in HELD]
        control += [f"noise v(sense) vstim {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata tank_noise{index}.txt onoise_spectrum"]
    for index in range(len(biases)):
        (session.folder / f"tank_noise{index}.txt").unlink(missing_ok=True)
    session.measure("tank", session.deck(f"tank noise over the cycle at {session.corner}", body), "\n".join(control), [])
    spectra = []
    for index in range(len(biases)):
        freq, amplitude = read_spectrum(session.folder / f"tank_noise{index}.txt")
        spectra.append((freq, amplitude ** 2))

    # An alter that ngspice did not take would repeat the first point without an error.
    if any(np.array_equal(first[1], second[1]) for first, second in zip(spectra, spectra[1:])):
        raise SpectrumError("two cycle points gave the same tank noise; the held sources were not altered")
    return spectra


def coil_noise(session, oscillation):
    body = "vheldp p 0 0\nvheldn n 0 0\nxcoil p n 0 coil\nhsense sense 0 poly(2) vheldp vheldn 0 0.5 -0.5\nvstim stim 0 dc 0 ac 1\nrstim stim 0 1k"
    control = f"noise v(sense) vstim lin 1 {oscillation:.6e} {oscillation:.6e}\nsetplot noise1\nlet coil = mean(onoise_spectrum)^2\nprint coil"
    return session.measure("coil", session.deck(f"coil noise at {session.corner}", body), control, ["coil"])["coil"]


# GATE EDGES

def gate_noise(session):
    """Input-referred noise of a 1/2 um inverter with a fan-out of three, held at its trip point by a self-biased
    copy, and the slew of the same gate in a chain. The output noise is referred back through the gate's DC gain,
    so it keeps the output's bandwidth."""
    inverter = "xn{0} {2} {1} 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n" \
               "xp{0} {2} {1} vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
    lines = ["vsupply vdd 0 {vdd}", inverter.format("trip", "trip", "trip"), "etrip gmid 0 trip 0 1",
             "vstim gin gmid dc 0 ac 1", inverter.format("gate", "gin", "gout")]
    lines += [inverter.format(f"load{index}", "gout", f"sink{index}") for index in range(3)]
    lines += ["vchain c0 0 pulse(0 {vdd} 0.2n 40p 40p 0.6n 1.2n)"]
    for stage in range(1, 5):
        lines.append(inverter.format(f"chain{stage}", f"c{stage - 1}", f"c{stage}"))
        lines += [inverter.format(f"fan{stage}_{index}", f"c{stage}", f"f{stage}_{index}") for index in range(2)]
    control = "\n".join([
        "noise v(gout) vstim dec 10 1k 100g", "setplot noise1",
        "wrdata gate_output.txt onoise_spectrum", "wrdata gate_input.txt inoise_spectrum",
        "tran 0.5p 1.4n", "let slope = deriv(v(c3))", "let half = 0.5*v(vdd)[0]",
        "meas tran trise when v(c3)=half rise=1", "meas tran tfall when v(c3)=half fall=1",
        "meas tran slew_rise find slope at=trise", "meas tran slew_fall find slope at=tfall",
        "let slew = (abs(slew_rise) + abs(slew_fall))/2", "print slew"])
    found = session.measure("gate", session.deck(f"gate noise at {session.corner}", "\n".join(lines)), control, ["slew"])
    freq, output = read_spectrum(session.folder / "gate_output.txt")
    input_freq, referred = read_spectrum(session.folder / "gate_input.txt")
    if len(input_freq) != len(freq) or referred[0] <= 0:
        raise SpectrumError("the gate's input and output noise do not match point for point")
    gain = output[0] / referred[0]
    if gain < 1:
        raise SpectrumError(f"the gate at its trip point has a gain of {gain:.3g}, under one")
    return freq, (output / gain) ** 2, found["slew"]


def jitter_budget(session, params, lock, shared):
    """Phase-noise budget of the clock at the lock point. shared holds what the fit's runs gave for it, as
    measure_blocks returns it with noise."""
    band, vlock, _ = lock
    temperature = session.temp + 273.15
    target = RATIO * session.fref
    on_time = shared["on_time"]
    pump_freq, pump_density = shared["pump_noise"]
    vgate_freq, vgate_density = shared["gate_bias"]
    gate_freq, gate_density, slew = gate_noise(session)
    phases, sensitivity, places, biases, oscillation, (gate_gain, gate_step) = kicked_run(session, band, vlock, target, shared["common"])
    points = [(place, freq, density) for place, (freq, density) in zip(places, tank_noise(session, band, vlock, biases))]
    tank = coil_noise(session, oscillation)

    division = 2
    grid = np.logspace(4, 8, 161)
    pm = {
        "reference": reference_phase(grid),
        "pfd_pump": pump_phase(grid, pump_freq, pump_density, params.icp, on_time, params.fref),
        "dividers_gates": (2 * np.pi * params.fref) ** 2 * edge_timing(grid, gate_freq, gate_density, slew, LOOP_EDGES, params.fref),
    }
    fm = {
        "oscillator": oscillator_phase(grid, phases, sensitivity, points, tank),
        "varactor_gate_bias": gate_bias_phase(grid, vgate_freq, vgate_density, gate_gain),
        "filter_resistors": filter_phase(params, grid, temperature),
    }
    clock = params.ratio * params.fref / division
    clock_pm = {"cml2cmos": (2 * np.pi * clock) ** 2 * edge_timing(grid, gate_freq, gate_density, slew, CLOCK_EDGES, clock)}
    budget = clock_budget(params, division, pm, fm, clock_pm, grid)
    details = {"on_time": on_time, "slew": slew, "isf_rms": float(np.sqrt(np.mean(sensitivity ** 2))),
               "isf_mean": float(np.mean(sensitivity)), "tank": tank, "oscillation": oscillation, "gate_gain": gate_gain,
               "gate_step": gate_step}
    return budget, details


def main():
    session = Session()
    target = RATIO * session.fref
    stages = {}

    def mark(stage):
        stages[stage] = cpu_seconds() - sum(stages.values())

    lock = search_lock(session, target, phases=EVERY_PHASE, visited=True, kind="landing")
    mark("search")
    # The jitter budget is judged at slow alone and reuses the fit's pump and held oscillator runs.
    noise = session.corner == "slow"
    (low, high), span, judged = range_span(session, lock)
    staircases = {lock.band: [held_slopes(session, lock.band, *span)]}
    ends = range_points(lock, judged, staircases[lock.band][0])
    mark("held")
    params, shared, known, static = measure_blocks(session, lock.triple(), noise, [level for _, _, level in ends])
    ramped = params.ko
    known[lock.vctrl] = (static, params.icp, params.cvar)

    # The held runs read the varactor with the tank at rest and vctrl on a source, which misses up to a third
    # of the load near the lock point. The loop takes its load from the landing curve instead.
    held = params.cvar
    loads = ramp_load(session, lock.band, params.r3, params.c3)
    known = {level: (current, gain, load) for (level, (current, gain, _)), load in zip(known.items(), loads(list(known)))}
    params = dataclasses.replace(params, cvar=known[lock.vctrl][2], ko=staircases[lock.band][0].at(lock.vctrl)).check()
    mark("blocks")

    with open(session.folder / "loop_parameters.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["name", "value"])
        for name, value in vars(params).items():
            table.writerow([name, f"{value:.6g}"])

    print(f"lock_band = {lock.band}")
    print(f"vctrl_lock_v = {lock.vctrl:.4f}")
    print(f"curve_bands = {len(lock.curves)}")
    print(f"preset_reads = {len(set(lock.presets) - set(lock.curves))}")
    print(f"icp_static_ua = {static * 1e6:.2f}")
    print(f"pump_gain_ua = {params.icp * 1e6:.2f}")
    print(f"pump_gain_ratio = {params.icp / static:.3f}")
    print(f"r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"c1_pf = {params.c1 * 1e12:.2f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"r3_kohm = {params.r3 / 1e3:.3f}")
    print(f"c3_pf = {params.c3 * 1e12:.3f}")
    print(f"cvar_pf = {params.cvar * 1e12:.3f}")
    print(f"cvar_held_pf = {held * 1e12:.3f}")
    print(f"ko_mhz_v = {params.ko / 1e6:.1f}")
    print(f"ko_ramp_mhz_v = {ramped / 1e6:.1f}")
    print(f"delay_ps = {params.delay * 1e12:.1f}")
    print(f"unity_gain_mhz = {unity_gain(params) / 1e6:.3f}")
    print(f"bandwidth_lock_mhz = {bandwidth(params) / 1e6:.3f}")
    print(f"phase_margin_lock_deg = {phase_margin(params):.2f}")

    table, path = corner_table(session, lock)
    (worst, fastest), runs, start, used = lock_run(session, params, path, static)
    print(f"bias_start_ns = {start * 1e9:.1f}")
    print(f"search_band = {worst['band']}")
    print(f"vctrl_landed_v = {worst['vctrl']:.4f}")
    print(f"locked_us = {worst['locked_us']:.3f}")
    print(f"settled_us = {worst['settled_us']:.3f}")
    print(f"lock_time_us = {worst['lock_time_us']:.3f}")
    print(f"lock_time_fastest_us = {fastest:.3f}")
    print(f"lock_phase = {worst['phase']:.4f}")
    print(f"lock_cpu_minutes = {used / 60:.2f}")
    mark("lock")

    # WORST LOCK POINTS
    rows = judge(session, params, landed_points(lock, runs) + ends, known, loads, staircases)
    mark("points")
    with open(session.folder / "lock_points.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["point", "band", "vctrl_v", "ko_mhz_v", "cvar_pf", "icp_ua", "pump_gain_ua", "bandwidth_mhz",
                        "phase_margin_deg"])
        for row in rows:
            sheet.writerow([row["label"], row["band"], f"{row['vctrl']:.4f}", f"{row['ko'] / 1e6:.1f}", f"{row['cvar'] * 1e12:.3f}",
                            f"{row['icp'] * 1e6:.2f}", f"{row['gain'] * 1e6:.2f}", f"{row['bandwidth'] / 1e6:.3f}",
                            f"{row['phase_margin']:.2f}"])
    figures = [(index, row["bandwidth"], row["phase_margin"]) for index, row in enumerate(rows)]
    (at_bandwidth, _, _), (at_margin, _, _) = worst_points(figures, *BANDWIDTH_ROW)
    print(f"landing_low_v = {low:.4f}")
    print(f"landing_high_v = {high:.4f}")
    print(f"lock_points = {len(rows)}")
    print(f"bandwidth_least_mhz = {min(row['bandwidth'] for row in rows) / 1e6:.3f}")
    print(f"bandwidth_most_mhz = {max(row['bandwidth'] for row in rows) / 1e6:.3f}")
    for name, index in (("bandwidth", at_bandwidth), ("phase_margin", at_margin)):
        row = rows[index]
        print(f"{name}_band = {row['band']}")
        print(f"{name}_vctrl_v = {row['vctrl']:.4f}")
        print(f"{name}_ko_mhz_v = {row['ko'] / 1e6:.1f}")
    print(f"bandwidth_mhz = {rows[at_bandwidth]['bandwidth'] / 1e6:.3f}")
    print(f"phase_margin_deg = {rows[at_margin]['phase_margin']:.2f}")

    if noise:
        budget, details = jitter_budget(session, params, lock.triple(), shared)
        mark("jitter")
        with open(session.folder / "phase_noise.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            names = list(budget.sources)
            table.writerow(["offset_hz", *names, "total"])
            for index, freq in enumerate(budget.freq):
                table.writerow([f"{freq:.6g}", *(f"{budget.dbc(name)[index]:.3f}" for name in names), f"{budget.dbc()[index]:.3f}"])
        for name in budget.sources:
            print(f"jitter_{name}_fs = {budget.jitter(name) * 1e15:.1f}")
        print(f"pump_on_time_ps = {details['on_time'] * 1e12:.1f}")
        print(f"isf_rms_per_pc = {details['isf_rms'] * 1e-12:.3f}")
        print(f"gate_gain_mhz_v = {details['gate_gain'] / 1e6:.1f}")
        print(f"gate_step_mv = {details['gate_step'] * 1e3:.2f}")
        print(f"jitter_vgate_ps = {budget.jitter('varactor_gate_bias') * 1e12:.4f}")
        print(f"jitter_ps = {budget.jitter() * 1e12:.4f}")

    with open(session.folder / "cpu_runs.csv", "w", newline="") as stream:
        sheet = csv.writer(stream)
        sheet.writerow(["deck", "cpu_s"])
        sheet.writerows([name, f"{seconds:.2f}"] for name, seconds in session.spent)
    for stage, seconds in stages.items():
        print(f"cpu_{stage}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
