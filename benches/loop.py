import csv
import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import fit_blocks, rate_set  # noqa: E402
from model.loop import scaled_fits, start_time, step_response  # noqa: E402
from model.measure import (correction_sign, counts_per_cycle, cycle_means, edge_frequency, phase_errors, slope,  # noqa: E402
                           step_error)
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import bias_nodes, find_lock, start_state  # noqa: E402
from model.waves import WaveformError, crossings  # noqa: E402

# The step must exceed the lock_typical row's 50 ps, so that a loop that does not correct fails it.
STEP = 120e-12
CYCLES = 40  # reference cycles judged after the step
LEAD = 3  # closed-loop reference cycles before the step
SETTLED = 10  # last cycles judged for lock
# Only lock_typical needs a settled loop. At slow and fast the settle bench is the settling run, and ten
# cycles after the step still show the count, the correction and the loop gain.
SHORT_CYCLES = 10
SHORT_CORNERS = ("slow", "fast")
RATIO = 32
PRE_RUN = 40e-9
PRE_RUNS = 1
LOCK_TOLERANCE = 3e-4  # oscillator offset from 32 x fref left uncorrected
EARLIEST_ENABLE = 34e-9
EDGE = 40e-12  # reference source rise and fall
TIME_STEP = 3e-12
SCALES = (0.7, 1.3)  # model Ko errors that the loop-gain fit must resolve
GAIN_WINDOW = (0.85, 1.15)  # loop_gain_ratio row
FOLLOWERS = ["v(xchip.vcp)", "v(xchip.xpump.dummy)", "v(xchip.xpump.replica)"]  # nodes that track vcp
PLATE = "v(xchip.xfilter.c1top)"
VECTORS = ["v(ref)", "v(xchip.fb)", "v(xchip.outp)", "v(xchip.outn)", "v(xchip.vcp)", "v(vctrl)", PLATE, "v(en_pump)",
           "i(vsupply)"]


def judged_cycles(corner):
    return SHORT_CYCLES if corner in SHORT_CORNERS else CYCLES


def settled_names(cycles):
    """Names of the largest error and the slope over the last SETTLED cycles. Only the 40-cycle run's are
    lock_typical's, so a shorter run names the cycles that it read."""
    if cycles == CYCLES:
        return "phase_error_ps", "phase_slope_ps"
    if cycles < SETTLED:
        raise ValueError(f"{cycles} cycles are fewer than the {SETTLED} that the lock figures read")
    span = f"cycles_{cycles - SETTLED + 1}_{cycles}"
    return f"phase_error_{span}_ps", f"phase_slope_{span}_ps"


def resolves(scaled):
    """True when every fit of a Ko-scaled model falls outside the loop_gain_ratio row's window."""
    scaled = np.asarray(scaled, dtype=float)
    if scaled.size == 0 or not np.all(np.isfinite(scaled)):
        raise ValueError(f"no finite fit of the scaled models: {scaled}")
    low, high = GAIN_WINDOW
    return bool(np.all((scaled < low) | (scaled > high)))


def reference_source(vdd, period, delay, stop, step_at=None):
    """A pulse train from delay on, in which every edge from the falling edge ahead of step_at is moved STEP earlier."""
    points = [(0.0, 0.0)]
    high = period / 2 - EDGE
    rise = delay
    while rise < stop:
        for start, low_to_high in ((rise, True), (rise + EDGE + high, False)):
            if step_at is not None and start >= step_at - period / 2 - 1e-15:
                start -= STEP
            before, after = (0.0, vdd) if low_to_high else (vdd, 0.0)
            points += [(start, before), (start + EDGE, after)]
        rise += period
    points = [point for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]]
    pairs = [f"{time:.6e} {value:g}" for time, value in points]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "vrefsource ref_source 0 pwl(\n+ " + "\n+ ".join(lines) + ")"


def chip_body(session, band, vlock, reference, enable, stop, state=None, guesses=None, driver_supply="vdd"):
    vdd = session.vdd
    bits = {bit: (band >> bit) & 1 for bit in range(4)}
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "ven_bias en_bias 0 {vdd}",
        "ven_vco en_vco 0 {vdd}",
        f"ven_pump en_pump 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {{vdd}})",
        "vpreset preset 0 0",
        f"vrate rate 0 {vdd if rate_set(session) else 0:g}",
        *(f"vband{bit} band{bit} 0 {bits[bit] * vdd:g}" for bit in (3, 2, 1, 0)),
        # REFERENCE DRIVER
        reference,
        f"xrefn1 ref_mid ref_source {driver_supply} {driver_supply} sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xrefn2 ref_mid ref_source 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"xrefp1 ref ref_mid {driver_supply} {driver_supply} sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xrefp2 ref ref_mid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        # CHIP AND ITS LOADS
        "xchip vdd 0 ref en_bias en_vco en_pump preset band3 band2 band1 band0 rate clk0 clk90 clk180 clk270 ref4 fb4 fb2 vctrl wide clear chivel",
        *(f"cload_{name} {name} 0 50f" for name in ("clk0", "clk90", "clk180", "clk270", "ref4", "fb4", "fb2", "wide")),
        "vclear clear 0 0",
        # The control nodes float in DC with the pump off, and the dividers' and the PFD's dynamic nodes nearly
        # do. At 1 Tohm the operating point fails at the fast corner, so every node is shunted by 10 Gohm. That
        # leaks under 0.13 nA, which moves the lock point by a few femtoseconds.
        ".option method=trap rshunt=1e10",
        *(start(state, vlock, stop) if state else held(vlock, guesses or {})),
    ])


def held(vlock, guesses):
    """vctrl held by a source for the operating point, with guesses at the pump's followers and the varactor
    bias nodes. A guess at every oscillator node, the bank's among them, made it fail."""
    values = [f"{node}={vlock:.5f}" for node in FOLLOWERS] + [f"{node}={value:.6g}" for node, value in guesses.items()]
    return [
        f"vhold vctrl 0 {vlock:.5f}",
        *(".nodeset " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8)),
    ]


def start(state, vlock, stop):
    """Initial conditions of a transient from the held operating point.

    The control nodes and the oscillator kicks are forced; every other node is only a guess for the
    operating point. The pump's followers are guessed at vlock, since the state may come from another vlock.
    """
    common = {"tank": state["v(xchip.outp)"], "divider": state["v(xchip.ip)"]}
    kicked = start_state("xchip.", common)
    forced = {"v(xchip.vcp)", "v(vctrl)", "v(xchip.xfilter.c1top)", *re.findall(r"v\([^)]*\)", kicked)}
    state = state | {node: vlock for node in FOLLOWERS}
    guesses = [f"{node}={value:.6g}" for node, value in state.items() if node not in forced]
    return [
        f".ic v(xchip.vcp)={vlock:.5f} v(vctrl)={vlock:.5f} v(xchip.xfilter.c1top)={vlock:.5f}",
        kicked,
        *(".nodeset " + " ".join(guesses[index:index + 8]) for index in range(0, len(guesses), 8)),
        f".tran 1p {stop:.6e} 0 {TIME_STEP:g}",
    ]


def held_state(session, band, vlock):
    """Every node of the chip's operating point with vctrl held at vlock, solved once for every later run."""
    period = 1.0 / session.fref
    body = chip_body(session, band, vlock, reference_source(session.vdd, period, 0.0, period), 1e-6, 1e-6,
                     guesses=bias_nodes(session, band, "xchip."))
    return session.operating_point("op_held", session.deck(f"chivel held at vctrl {vlock:.4f} V", body, top=True))


def run_chip(session, name, band, vlock, reference, enable, stop, state):
    body = chip_body(session, band, vlock, reference, enable, stop, state)
    return session.simulate(name, session.deck(f"chivel closed loop {name} at {session.corner}", body, top=True), VECTORS)


def oscillator_edges(time, traces):
    return crossings(time, traces["v(xchip.outp)"] - traces["v(xchip.outn)"], 0.0, "rise")


@dataclass
class LockPoint:
    band: int
    vlock: float
    curve: tuple  # control voltages and frequencies of the lock band
    ko: float
    state: dict
    running: float  # oscillator frequency in the last pre-run
    delay: float  # reference source delay that lines its edges up with the feedback
    enable: float
    first: float  # first feedback edge after start-up
    driver: float  # first edge of the reference driver


def lock_point(session, spent):
    """Lock band, vctrl and held state of the chip, and the reference timing that starts the pump in lock."""
    vdd, period = session.vdd, 1.0 / session.fref
    target = RATIO * session.fref

    # LOCK POINT FROM THE TUNING CURVE
    band, vlock, (points, freqs) = find_lock(session, target)
    ko = float(np.interp(vlock + 0.05, points, freqs) - np.interp(vlock - 0.05, points, freqs)) / 0.1
    spent["tuning"] = session.cpu_seconds
    state = held_state(session, band, vlock)
    spent["operating_point"] = session.cpu_seconds - sum(spent.values())

    # PRE-RUNS, PUMP OFF
    # The whole chip runs about 0.1 % away from the oscillator bench at the same vctrl, so the lock point is
    # corrected on the chip. One pre-run measures it, and the correction along the bench's slope is not
    # checked by a second, since the state before the step is measured anyway.
    tried = []
    free_running = reference_source(vdd, period, 0.0, PRE_RUN)
    for attempt in range(PRE_RUNS):
        time, traces = run_chip(session, f"prerun{attempt}", band, vlock, free_running, PRE_RUN + 1e-9, PRE_RUN, state)
        running = edge_frequency(oscillator_edges(time, traces), PRE_RUN - 6e-9, PRE_RUN)
        tried.append((vlock, running))
        if abs(running / target - 1) < LOCK_TOLERANCE:
            break
        gain = ko if len(tried) < 2 else (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if gain <= 0:
            raise WaveformError(f"the pre-runs give a tuning slope of {gain / 1e6:.0f} MHz/V")
        vlock += (target - running) / gain
    spent["pre_runs"] = session.cpu_seconds - sum(spent.values())

    feedback = crossings(time, traces["v(xchip.fb)"], vdd / 2, "rise")
    reference = crossings(time, traces["v(ref)"], vdd / 2, "rise")
    feedback = feedback[feedback > EARLIEST_ENABLE]
    if len(feedback) < 1 or len(reference) < 2:
        raise WaveformError("the pre-run gave no feedback edge after start-up")
    # After an unchecked correction the oscillator runs at the target, so the feedback edges come earlier or
    # later in proportion; without this the pump starts on a 10 ps error after a 300 ppm correction.
    first = feedback[0] * (running / target if abs(running / target - 1) >= LOCK_TOLERANCE else 1.0)
    driver = reference[0]
    delay = (first - driver) - math.floor((first - driver) / period) * period
    return LockPoint(band, vlock, (points, freqs), ko, state, tried[-1][1], delay, first - period / 2, first, driver)


def main():
    session = Session()
    vdd, period = session.vdd, 1.0 / session.fref
    target = RATIO * session.fref
    cycles = judged_cycles(session.corner)
    spent = {}

    point = lock_point(session, spent)
    band, vlock, ko, state = point.band, point.vlock, point.ko, point.state
    points, freqs = point.curve
    delay, enable, first, driver = point.delay, point.enable, point.first, point.driver
    step_at = first + LEAD * period
    stop = step_at + (cycles - 1) * period + 0.3e-9

    # CLOSED LOOP, STEP AFTER LEAD CYCLES
    stepped = reference_source(vdd, period, delay, stop, step_at - driver)
    time, traces = run_chip(session, "loop", band, vlock, stepped, enable, stop, state)
    spent["loop"] = session.cpu_seconds - sum(spent.values())
    reference = crossings(time, traces["v(ref)"], vdd / 2, "rise")
    feedback = crossings(time, traces["v(xchip.fb)"], vdd / 2, "rise")
    reference = reference[reference > enable]
    if len(reference) < LEAD + cycles:
        raise WaveformError(f"only {len(reference)} reference edges after the pump was enabled")
    reference = reference[:LEAD + cycles]
    errors = phase_errors(reference, feedback)
    paired = feedback[np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)]
    oscillator = oscillator_edges(time, traces)
    counts = counts_per_cycle(oscillator, paired)

    # STEP RESPONSE
    after = errors[LEAD:]
    correction = correction_sign(time, traces["v(xchip.vcp)"], reference[LEAD], period, after[0], ko)
    window = (time >= reference[-SETTLED]) & (time <= reference[-1])
    current = -np.trapezoid(traces["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
    vctrl_means = cycle_means(time, traces["v(vctrl)"], np.concatenate([[reference[0] - period], reference]))

    # MODEL FROM THE SAME STATE
    # The model starts from the filter less its C1 plate and from the measured frequency error, which places its
    # own C1 plate. Absolute voltages would turn a few MHz of error in its fitted lock point into a start error.
    fitted, held = fit_blocks(session, target, lock=(band, vlock, (points, freqs)))
    plate = traces[PLATE]
    begin = reference[LEAD] + STEP + start_time(fitted, STEP, after[0] - STEP)
    around = [begin - 0.5 / target, begin + 0.5 / target]
    start = {
        "phase_error": after[0] - STEP,
        "frequency_error": edge_frequency(oscillator, reference[LEAD - 1], reference[LEAD]) - target,
        "vcp": float(cycle_means(time, traces["v(xchip.vcp)"] - plate, around)[0]),
        "vctrl": float(cycle_means(time, traces["v(vctrl)"] - plate, around)[0]),
        "vctrl_mean": float(cycle_means(time, traces["v(vctrl)"] - plate, reference[LEAD - 1:LEAD + 1])[0]),
    }
    predicted = step_response(fitted, STEP, cycles, **start)

    # LOOP-GAIN FIT
    # A response that no gain fits, such as a loop that does not correct, still prints the transistors' figures
    # and then fails the bench.
    unfitted = None
    try:
        gain, *scaled = scaled_fits(fitted, after, STEP, SCALES, **start)
    except ValueError as error:
        unfitted = error
    spent["model"] = session.cpu_seconds - sum(spent.values())

    with open(session.folder / "loop_model.json", "w") as stream:
        json.dump({"parameters": asdict(fitted), "start": start, "step": STEP}, stream, indent=1)
    with open(session.folder / "loop_cycles.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "vctrl_mean_v", "oscillator_edges", "model_error_ps"])
        for index, (edge, error, volts) in enumerate(zip(reference, errors, vctrl_means)):
            table.writerow([index - LEAD, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{volts:.5f}",
                            counts[index] if index < len(counts) else "",
                            f"{predicted[index - LEAD] * 1e12:.3f}" if index >= LEAD else ""])

    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"start_offset_ppm = {(point.running / target - 1) * 1e6:.0f}")
    print(f"ko_mhz_v = {ko / 1e6:.1f}")
    print(f"cvar_pf = {fitted.cvar * 1e12:.3f}")
    print(f"cvar_held_pf = {held * 1e12:.3f}")
    print(f"rate = {int(rate_set(session))}")
    print(f"step_phase_ps = {start['phase_error'] * 1e12:.2f}")
    print(f"step_frequency_ppm = {start['frequency_error'] / target * 1e6:.1f}")
    print(f"step_vcp_mv = {start['vcp'] * 1e3:.2f}")
    print(f"step_vctrl_mv = {start['vctrl'] * 1e3:.2f}")
    print(f"initial_error_ps = {after[0] * 1e12:.2f}")
    error_name, slope_name = settled_names(cycles)
    print(f"judged_cycles = {cycles}")
    print(f"{error_name} = {np.max(np.abs(after[-SETTLED:])) * 1e12:.2f}")
    print(f"{slope_name} = {slope(after[-SETTLED:] * 1e12):.3f}")
    print(f"count_error = {int(np.max(np.abs(counts - RATIO)))}")
    print(f"correction_sign = {correction}")
    print(f"power_mw = {current * vdd * 1e3:.3f}")
    print(f"step_error_pct = {step_error(after, predicted, STEP):.2f}")
    if unfitted is None:
        print(f"loop_gain_ratio = {gain:.3f}")
        for scale, value in zip(SCALES, scaled):
            print(f"loop_gain_ratio_ko{round(scale * 100)} = {value:.3f}")
    for stage, seconds in spent.items():
        print(f"cpu_{stage}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")
    if unfitted is not None:
        raise WaveformError(f"no loop gain fits the transistors' step response: {unfitted}")
    # The short run stands in for the 40 cycles only while its fit still tells a 30 % gain error.
    if cycles < CYCLES and not resolves(scaled):
        found = ", ".join(f"{value:.3f}" for value in scaled)
        raise WaveformError(f"over {cycles} cycles the models with Ko x {SCALES} fit at {found}, not all outside "
                            f"{GAIN_WINDOW}, so this corner needs {CYCLES} cycles")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
