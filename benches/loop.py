import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import counts_per_cycle, cycle_means, phase_errors, slope  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import bias_nodes, find_lock, start_state  # noqa: E402
from model.waves import WaveformError, crossings  # noqa: E402

STEP = 40e-12  # reference phase step, a quarter oscillator period
CYCLES = 40
SETTLED = 10  # last cycles judged for lock
RATIO = 32
PRE_RUN = 40e-9
PRE_RUNS = 4
LOCK_TOLERANCE = 3e-4  # oscillator offset from 32 x fref accepted at the start
EARLIEST_ENABLE = 34e-9
FOLLOWERS = ["v(xchip.vcp)", "v(xchip.xpump.dummy)", "v(xchip.xpump.replica)"]  # nodes that track vcp
VECTORS = ["v(ref)", "v(xchip.fb)", "v(xchip.outp)", "v(xchip.outn)", "v(xchip.vcp)", "v(vctrl)", "v(en_pump)", "i(vsupply)"]


def chip_body(session, band, vlock, delay, enable, stop, state=None, guesses=None):
    vdd, period = session.vdd, 1.0 / session.fref
    bits = {bit: (band >> bit) & 1 for bit in range(4)}
    high = period / 2 - 40e-12
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "ven_bias en_bias 0 {vdd}",
        "ven_vco en_vco 0 {vdd}",
        f"ven_pump en_pump 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {{vdd}})",
        "vpreset preset 0 0",
        "vrate rate 0 0",
        *(f"vband{bit} band{bit} 0 {bits[bit] * vdd:g}" for bit in (3, 2, 1, 0)),
        # REFERENCE DRIVER
        f"vrefsource ref_source 0 pulse(0 {{vdd}} {delay:.6e} 40p 40p {high:.6e} {period:.6e})",
        "xrefn1 ref_mid ref_source vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xrefn2 ref_mid ref_source 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xrefp1 ref ref_mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xrefp2 ref ref_mid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        # CHIP AND ITS LOADS
        "xchip vdd 0 ref en_bias en_vco en_pump preset band3 band2 band1 band0 rate clk0 clk90 clk180 clk270 ref4 fb4 fb2 vctrl wide clear chivel",
        *(f"cload_{name} {name} 0 50f" for name in ("clk0", "clk90", "clk180", "clk270", "ref4", "fb4", "fb2", "wide")),
        "vclear clear 0 0",
        # The control nodes float in DC with the pump off, and the operating point fails without a shunt.
        # 1 Tohm leaks under 1 pA, far below the filter switches' own leakage.
        ".option method=trap rshunt=1e12",
        *(start(state, vlock, stop) if state else held(vlock, guesses or {})),
    ])


def held(vlock, guesses):
    """vctrl held by a source for the operating point. Without guesses at the pump's follower nodes and
    at the varactor bias nodes the operating point of the whole chip does not converge. A guess at every
    oscillator node, the bank's among them, made it fail again."""
    values = [f"{node}={vlock:.5f}" for node in FOLLOWERS] + [f"{node}={value:.6g}" for node, value in guesses.items()]
    return [
        f"vhold vctrl 0 {vlock:.5f}",
        *(".nodeset " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8)),
    ]


def start(state, vlock, stop):
    """Initial conditions of a transient from an operating point with vctrl held near vlock.

    The control nodes and the oscillator kicks are forced; every other node is only a guess for
    the operating point, which otherwise fails to converge on the floating control nodes. The
    pump's follower nodes are guessed at vlock, since the state may come from another vlock.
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
        f".tran 1p {stop:.6e} 0 3p",
    ]


def held_state(session, band, vlock):
    """Every node of the chip's operating point with vctrl held at vlock. It is solved once: a new
    vlock can cost the operating point many minutes of source stepping, so later runs reuse it."""
    body = chip_body(session, band, vlock, 0.0, 1.0, 1.0, guesses=bias_nodes(session, band, "xchip."))
    # Where stepping fails (the slow and fast corners), ngspice falls back to a transient of 10 us in
    # 100 ns steps, which ran for over ten minutes on the running oscillator without finishing. 5 ns
    # in 10 ps steps leaves a snapshot of the running chip, and that serves as the guesses.
    return session.operating_point("op_held", session.deck(f"chivel held at vctrl {vlock:.4f} V", body, top=True),
                                   before="optran 1 1 1 10p 5n 0")


def run_chip(session, name, band, vlock, delay, enable, stop, state):
    text = session.deck(f"chivel closed loop {name} at {session.corner}", chip_body(session, band, vlock, delay, enable, stop, state), top=True)
    return session.simulate(name, text, VECTORS)


def main():
    session = Session()
    vdd, period = session.vdd, 1.0 / session.fref
    target = RATIO * session.fref
    band, vlock, (points, freqs) = find_lock(session, target)
    ko = float(np.interp(vlock + 0.05, points, freqs) - np.interp(vlock - 0.05, points, freqs)) / 0.1

    state = held_state(session, band, vlock)

    # PRE-RUNS, PUMP OFF
    # The oscillator bench drives vctrl from an ideal source, but in the chip vctrl sees only the
    # filter, and the tank couples onto it. So the lock point is corrected on the whole chip.
    for attempt in range(PRE_RUNS):
        time, traces = run_chip(session, f"prerun{attempt}", band, vlock, 0.0, PRE_RUN + 1e-9, PRE_RUN, state)
        late = time > PRE_RUN - 6e-9
        running = 1.0 / np.mean(np.diff(crossings(time[late], (traces["v(xchip.outp)"] - traces["v(xchip.outn)"])[late], 0.0, "rise")))
        offset = running / target - 1
        if abs(offset) < LOCK_TOLERANCE:
            break
        vlock += (target - running) / ko
    else:
        raise WaveformError(f"the oscillator is still {offset * 1e6:.0f} ppm off target after {PRE_RUNS} pre-runs")
    feedback = crossings(time, traces["v(xchip.fb)"], vdd / 2, "rise")
    reference = crossings(time, traces["v(ref)"], vdd / 2, "rise")
    feedback = feedback[feedback > EARLIEST_ENABLE]
    if len(feedback) < 1 or len(reference) < 2:
        raise WaveformError("the pre-run gave no feedback edge after start-up")
    driver = reference[0]
    wanted = feedback[0] - STEP - driver
    delay = wanted - math.floor(wanted / period) * period
    first = feedback[0] - STEP
    enable = first - period / 2
    stop = first + CYCLES * period + 0.5e-9

    # CLOSED LOOP
    time, traces = run_chip(session, "loop", band, vlock, delay, enable, stop, state)
    reference = crossings(time, traces["v(ref)"], vdd / 2, "rise")
    feedback = crossings(time, traces["v(xchip.fb)"], vdd / 2, "rise")
    reference = reference[(reference > enable) & (reference < stop - 0.2e-9)][:CYCLES]
    if len(reference) < CYCLES:
        raise WaveformError(f"only {len(reference)} reference edges after the pump was enabled")
    errors = phase_errors(reference, feedback)
    paired = feedback[np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)]
    oscillator = crossings(time, traces["v(xchip.outp)"] - traces["v(xchip.outn)"], 0.0, "rise")
    counts = counts_per_cycle(oscillator, paired)

    vcp = traces["v(xchip.vcp)"]
    before = float(np.interp(reference[0] - 0.1e-9, time, vcp))
    after = float(np.interp(reference[0] + period / 2, time, vcp))
    correction = int(np.sign(after - before) * np.sign(errors[0]) * np.sign(ko))

    window = (time >= reference[-SETTLED]) & (time <= reference[-1])
    current = -np.trapezoid(traces["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
    vctrl_means = cycle_means(time, traces["v(vctrl)"], np.concatenate([[reference[0] - period], reference]))

    with open(session.folder / "loop_cycles.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "vctrl_mean_v", "oscillator_edges"])
        for index, (edge, error, volts) in enumerate(zip(reference, errors, vctrl_means)):
            table.writerow([index, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{volts:.5f}",
                            counts[index] if index < len(counts) else ""])

    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"start_offset_ppm = {offset * 1e6:.0f}")
    print(f"ko_mhz_v = {ko / 1e6:.1f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_ps = {np.max(np.abs(errors[-SETTLED:])) * 1e12:.2f}")
    print(f"phase_slope_ps = {slope(errors[-SETTLED:] * 1e12):.3f}")
    print(f"count_error = {int(np.max(np.abs(counts - RATIO)))}")
    print(f"correction_sign = {correction}")
    print(f"power_mw = {current * vdd * 1e3:.3f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
