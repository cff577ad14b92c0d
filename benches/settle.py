import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import SCALES, resolves  # noqa: E402
from benches.model import filter_values as measure_filter, pump_timing, ramp_load  # noqa: E402
from model import pump  # noqa: E402
from model.acquisition import PRESET_LEVEL, BandTable, Parameters  # noqa: E402
from model.band_table import lock_band, measured_table  # noqa: E402
from model.loop import LoopParameters, scaled_fits, start_time, step_response  # noqa: E402
from model.measure import cycle_means, phase_errors, slope, step_error  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import EVERY_PHASE, search_lock  # noqa: E402
from model.oscillator_model import (charge_scatter, landing_error,  # noqa: E402
                                    model_errors, output_swing, phase_frequency, reference_delay, settled_vctrl,
                                    settling_time, start_phase, step_moment, stepped_edges, tuning_line)
from model.waves import WaveformError, crossings, read_raw  # noqa: E402

RATIO = 32
VCTRL_WIRE = 5e-15  # estimate, filter to varactor
SHARPNESS = 30  # tanh edge of the divider model, about 50 ps 10 to 90 %
PHASE_ERROR = 1e-9  # feedback lag or lead at the first comparison
SETTLED = 10  # last cycles judged
LIMIT = 50e-12
RATE_BELOW = 196.875e6  # references under this set the pump's rate input
PLATE = "v(xfilter.c1top)"
VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(vcp)", "v(phase)", "i(vprobe)", PLATE]
OFFSET_VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vcp)", "i(vprobe)"]

# ACQUISITION
PHASES = 16  # sampling phases of the search, as in the model bench's lock runs
ACQUISITION_MARGIN = 1.3  # run length over the model's acquisition time, before the judged cycles
MODEL_RUN = 4e-6
TAIL = 0.5e-12  # the model's error this close to its end counts as static
SETTLE = 0.9e-6  # shortest run after the release, before the judged cycles

# NEAR-LOCK STEP
# The step keeps the PFD near lock, where the pump's gain is well above its static current.
STEP = 20e-12
STEP_CYCLES = 16
JUDGED_END = 0.2e-9  # reference edges this close to the end of the judged run are not judged

INVERTER = ("sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
            "sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u")

# The bias outputs end in the mirror inputs of the blocks that the models stand in for.
VCO_TAIL = "xvcotail ibn_vco ibn_vco 0 0 sg13_lv_nmos l=0.5u w=16u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u"
CML_TAIL = "xcmltail ibn_cml ibn_cml 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"

# The pump's charge per cycle in lock is a fraction of a femtocoulomb, and ngspice's default reltol
# scattered it by 0.4 fC a cycle and moved the settled error by 3 ps at typical.
SOLVER = ".option method=trap reltol=1e-4"


def driver(name, source, output):
    """Two inverters, as on the reference pin."""
    middle = f"{name}_mid"
    pmos, nmos = INVERTER
    return [f"x{name}p1 {middle} {source} vdd vdd {pmos}", f"x{name}n1 {middle} {source} 0 0 {nmos}",
            f"x{name}p2 {output} {middle} vdd vdd {pmos}", f"x{name}n2 {output} {middle} 0 0 {nmos}"]


def models(target, f0, ko, amplitude, common, cvar):
    return [
        f".model oscillator vco_model ftarget={target:.6e} f0={f0:.9e} ko={ko:.6e} amplitude={amplitude:.4f} "
        f"common={common:.4f} cvar={cvar:.4e}",
        f".model divider divider_model ftarget={target:.6e} ratio={RATIO} sharpness={SHARPNESS}",
    ]


def clock_loads(node):
    return [f"cwire_{node} {node} 0 10f $ estimate, across the macro to the PFD",
            f"cdiv4_{node} {node} 0 4f $ estimate, clock input of its tspc_div4 (1.7 um of gate) and wire"]


def loop_blocks(rate, vdd):
    """Bias, PFD, pump and filter on transistors, with the pump current read in vprobe."""
    return [
        f"vrate rate 0 {rate * vdd:g}",
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref ipfd 0 bias",
        VCO_TAIL,
        CML_TAIL,
        "xpfd vdd 0 ref fb up upb dn dnb ipfd pfd",
        "xpump vdd 0 up upb dn dnb icp_ref en_pump rate pump_out charge_pump",
        "vprobe pump_out vcp 0",
        "xfilter vdd 0 vcp vctrl preset loop_filter",
        f"cwire_vctrl vctrl 0 {VCTRL_WIRE:g} $ estimate, filter to varactor",
    ]


# CLOSED-LOOP RUN

def loop_body(session, target, fitted, cvar, rate, length, error):
    """The loop from error behind, held in preset for 1.5 reference periods, released and judged up to stop.
    The control lines then move the reference edges STEP earlier at moment and run on to end, STEP_CYCLES
    cycles later."""
    vdd, period = session.vdd, 1.0 / session.fref
    delay = reference_delay(error)
    release = 1.5 * period
    stop = release + length + 0.6 * period
    high = period / 2 - 40e-12
    # The step comes after every judged edge and the alter changes nothing before it, so the judged cycles
    # stay those of the run without the step.
    moment = step_moment(delay, period, stop - JUDGED_END)
    end = moment + (STEP_CYCLES + 0.35) * period
    control = "\n".join([
        f"stop when time > {moment:.6e}",
        "run",
        f"alter @vrefsource[pulse] = [ 0 {vdd:g} {delay - STEP:.6e} 4e-11 4e-11 {high:.6e} {period:.6e} ]",
        "delete all",
        "resume",
    ])
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vpreset preset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
        f"ven_pump en_pump 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})",
        # The reference's first edge comes at 0 s, ahead of the divider model's first edge, so that the PFD
        # pairs each feedback edge with the reference edge before it and starts on the intended error.
        # A lead is started with the reference delayed past the first feedback edge.
        f"vrefsource ref_source 0 pulse(0 {{vdd}} {delay:.6e} 40p 40p {high:.6e} {period:.6e})",
        *driver("refdrive", "ref_source", "ref"),
        *clock_loads("ref"),
        *loop_blocks(rate, vdd),
        *models(target, *fitted, cvar),
        "noscillator vctrl outp outn phase 0 oscillator",
        "ndivider phase divided vdd 0 divider",
        *driver("fbdrive", "divided", "fb"),
        *clock_loads("fb"),
        # The divider model has no delay of its own. A fixed delay there would only shift the phase node,
        # and the start phase would take it back, so the loop cannot see it.
        f".ic v(phase)={start_phase(0.0, delay + error, session.fref, RATIO):.6f}",
        f".save {' '.join(VECTORS)}",
        SOLVER,
        # The divider model bounds the step at its own edges, so the step elsewhere is left free.
        f".tran 10p {end:.6e} 0 1n",
    ])
    return body, release, stop, control, moment, end


class Run:
    """Phase errors at the PFD inputs of a closed-loop run after its release."""

    def __init__(self, session, name, title, body, release, stop, control="run"):
        self.time, self.traces = session.simulate(name, session.deck(title, body), VECTORS, control=control)
        half = session.vdd / 2
        reference = crossings(self.time, self.traces["v(ref)"], half, "rise")
        self.feedback = crossings(self.time, self.traces["v(fb)"], half, "rise")
        self.edges = reference
        self.reference = reference[(reference > release) & (reference < stop - JUDGED_END)]
        if len(self.reference) < SETTLED + 2:
            raise WaveformError(f"{name}: only {len(self.reference)} reference edges after the release")
        self.errors = phase_errors(self.reference, self.feedback)
        self.settled = settling_time(self.reference, self.errors, LIMIT, SETTLED)
        self.release = release

    def last(self, name):
        """Cycle means of a trace over the judged cycles."""
        return cycle_means(self.time, self.traces[name], self.reference[-SETTLED - 1:])

    def charges(self, period):
        """Pump charge into vcp in each judged cycle."""
        return pump.cycle_charges(self.time, self.traces["i(vprobe)"], self.reference[-SETTLED - 1:-1], period)


# ZERO-CHARGE OFFSET

def offset_body(session, vpoint, rate, stop, cvar):
    """The closed-loop run's blocks with the filter charged to vpoint and both PFD inputs from sources,
    for the pump module's servo."""
    period = 1.0 / session.fref
    high = period / 2 - pump.EDGE
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        "ven_pump en_pump 0 {vdd}",
        f"vrefsource ref_source 0 pulse(0 {{vdd}} {pump.FIRST_EDGE:.6e} {pump.EDGE:.3e} {pump.EDGE:.3e} {high:.6e} {period:.6e})",
        f"vfbsource fb_source 0 pulse(0 {{vdd}} {pump.FIRST_EDGE:.6e} {pump.EDGE:.3e} {pump.EDGE:.3e} {high:.6e} {period:.6e})",
        *driver("refdrive", "ref_source", "ref"),
        *clock_loads("ref"),
        *driver("fbdrive", "fb_source", "fb"),
        *clock_loads("fb"),
        *loop_blocks(rate, session.vdd),
        f"cvaractor vctrl 0 {cvar:.4e} $ the oscillator model's load",
        ".nodeset v(xpfd.q_ref)=0 v(xpfd.q_fb)=0 v(xpfd.rst)=0",
        ".ic v(xpfd.a_ref)={vdd} v(xpfd.b_ref)={vdd} v(xpfd.a_fb)={vdd} v(xpfd.b_fb)={vdd}",
        f".ic v(vcp)={vpoint:.5f} v(xfilter.c1top)={vpoint:.5f} v(vctrl)={vpoint:.5f}",
        SOLVER,
        f".tran 10p {stop:.6e} 0 100p",
    ]
    return "\n".join(lines)


def zero_charge_offset(session, vpoint, rate, current, cvar):
    """Feedback minus reference at the PFD inputs where the pump's charge per cycle is zero, with the
    filter held near vpoint by the servo; read over its last three cycles as the pump bench reads it."""
    period = 1.0 / session.fref
    stop = pump.FIRST_EDGE + pump.CYCLES * period - pump.LEAD + 0.2e-9
    text = session.deck(f"zero-charge offset at vcp {vpoint:.4f} V at {session.corner}",
                        offset_body(session, vpoint, rate, stop, cvar))
    time, traces = session.simulate("offset", text, OFFSET_VECTORS,
                                    control=pump.servo(session.vdd, period, pump.CYCLES, current))
    edges = pump.reference_edges(period, pump.CYCLES)[-3:]
    charges = pump.cycle_charges(time, traces["i(vprobe)"], edges, period)
    estimates = [pump.cycle_timing(time, traces, session.vdd, edge, period)[0] - charge / current
                 for edge, charge in zip(edges, charges)]
    if max(estimates) - min(estimates) > pump.SETTLED:
        raise WaveformError(f"the zero-charge offset still spreads over {np.ptp(estimates) * 1e12:.2f} ps")
    vcp = cycle_means(time, traces["v(vcp)"], [edges[0] - pump.LEAD, edges[-1] - pump.LEAD + period])
    return float(np.mean(estimates)), float(np.mean(vcp))


# NEAR-LOCK STEP

def step_start(run, moment, end, target, offset, params):
    """Phase errors at the STEP_CYCLES reference edges after the step, and the phase-domain model's start
    state as the loop bench reads it. The state holds the error that the first moved edge would have had
    unmoved, the oscillator's frequency error over the cycle before it, the given static offset, vcp and vctrl
    less the C1 plate at the model's start, and vctrl less the plate over the cycle before the step."""
    period = 1.0 / params.fref
    before, stepped = stepped_edges(run.edges[run.edges < end - JUDGED_END], moment, period, STEP, STEP_CYCLES)
    after = phase_errors(np.concatenate([[before], stepped]), run.feedback)[1:]
    time, plate = run.time, run.traces[PLATE]
    begin = stepped[0] + STEP + start_time(params, STEP, after[0] - STEP)
    around = [begin - 0.5 / target, begin + 0.5 / target]
    return after, {
        "phase_error": float(after[0] - STEP),
        "frequency_error": phase_frequency(time, run.traces["v(phase)"], before, stepped[0]),
        "offset": offset,
        "vcp": float(cycle_means(time, run.traces["v(vcp)"] - plate, around)[0]),
        "vctrl": float(cycle_means(time, run.traces["v(vctrl)"] - plate, around)[0]),
        "vctrl_mean": float(cycle_means(time, run.traces["v(vctrl)"] - plate, [before, stepped[0]])[0]),
    }


def write_step(path, measured, predicted):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "phase_error_ps", "model_error_ps"])
        for index, error in enumerate(measured):
            table.writerow([index, f"{error * 1e12:.3f}", "" if predicted is None else f"{predicted[index] * 1e12:.3f}"])


# MODEL OF THE ACQUISITION

def pump_current(session, vpoint, rate):
    """Mean of the UP and DN currents into vcp held at vpoint, from the bias cell as loaded in the loop run."""
    vdd = session.vdd
    body = ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}", f"vrate rate 0 {rate * vdd:g}"]
    for tag, up, down in (("up", 1, 0), ("dn", 0, 1)):
        body += [
            f"xbias{tag} vdd 0 en ibn_vco_{tag} ibn_cml_{tag} icp_ref_{tag} ipfd_{tag} 0 bias",
            VCO_TAIL.replace("xvcotail ibn_vco ibn_vco", f"xvcotail{tag} ibn_vco_{tag} ibn_vco_{tag}"),
            CML_TAIL.replace("xcmltail ibn_cml ibn_cml", f"xcmltail{tag} ibn_cml_{tag} ibn_cml_{tag}"),
            f"vup{tag} up_{tag} 0 {up * vdd:g}",
            f"vupb{tag} upb_{tag} 0 {(1 - up) * vdd:g}",
            f"vdn{tag} dn_{tag} 0 {down * vdd:g}",
            f"vdnb{tag} dnb_{tag} 0 {(1 - down) * vdd:g}",
            f"xpump{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_ref_{tag} en rate vcp_{tag} charge_pump",
            f"vhold{tag} vcp_{tag} 0 {vpoint:.5f}",
        ]
    control = "op\nlet icp_up = i(vholdup)\nlet icp_dn = -i(vholddn)\nprint icp_up icp_dn"
    found = session.measure("pump_current", session.deck(f"pump current at {session.corner}", "\n".join(body)),
                            control, ["icp_up", "icp_dn"])
    if not (found["icp_up"] > 0 and found["icp_dn"] > 0):
        raise SimulationError(f"pump currents {found['icp_up']:.3g} A and {found['icp_dn']:.3g} A do not both flow into vcp")
    return 0.5 * (found["icp_up"] + found["icp_dn"])


# MAIN

def main():
    session = Session()
    target = RATIO * session.fref
    rate = int(session.fref < RATE_BELOW)
    period = 1.0 / session.fref
    release = 1.5 * period
    vpreset = PRESET_LEVEL * session.vdd

    # OSCILLATOR FIT
    # Every band that a window can count is read, so the worst landing below comes from this corner's own runs.
    lock = search_lock(session, target, phases=EVERY_PHASE, visited=True)
    band, vlock, (points, freqs) = lock.triple()
    f0, ko = tuning_line(points, freqs, vlock)
    time, traces = read_raw(session.folder / f"band{band:02d}.raw", ["v(outp)", "v(outn)", "v(vctrl)"])
    amplitude, common = output_swing(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"], vlock)

    # WORST LANDING
    # The oscillator line is moved to the band that the search lands in, with Ko kept, since at one
    # frequency the tank capacitance and so Ko do not depend on the band.
    phases = [index / PHASES for index in range(PHASES)]
    landed, landing = landing_error(measured_table(lock.curves, lock.presets, vpreset), target, vpreset, phases, lock_band)
    start = (target + landing - ko * vpreset, ko, amplitude, common)
    vsettled = settled_vctrl(vpreset, landing, ko)

    # VARACTOR LOAD
    # Read off a whole-window curve at the vctrl where the moved line meets the target, which is where the run
    # settles and where the offset run is held. A landed band without a curve of its own takes the lock band's.
    filter_fit = measure_filter(session)
    curve_band = landed if landed in lock.curves else band
    cvar = ramp_load(session, curve_band, filter_fit["r3"], filter_fit["c3"], "window")([vsettled])[0]

    # ACQUISITION MODEL
    params = Parameters(table=BandTable([0.0, session.vdd], [[start[0], start[0] + ko * session.vdd]] * 16),
                        fref=session.fref, icp=pump_current(session, vsettled, rate), rate_gain=1.0,
                        cvar=cvar + VCTRL_WIRE, vdd=session.vdd, ratio=RATIO, **filter_fit)
    # The start is the slower of a lag and a lead in the model, as the model bench keeps its slowest start.
    starts = {error: model_errors(params, error, release, release + MODEL_RUN) for error in (PHASE_ERROR, -PHASE_ERROR)}
    times = {error: settling_time(*run, LIMIT, SETTLED) for error, run in starts.items()}
    if None in times.values():
        raise WaveformError(f"the acquisition model did not settle within {MODEL_RUN * 1e6:g} us")
    error = max(times, key=times.get)
    model = times[error] - release

    # The run lasts until the model's error has come within TAIL of its end, so that the last cycles
    # are static, but at least long enough to see an acquisition slower than the model's. The
    # transistors' last picosecond decays more slowly than the model's, hence the floor of SETTLE.
    edges, values = starts[error]
    quiet = settling_time(edges, values - np.mean(values[-SETTLED:]), TAIL, SETTLED)
    if quiet is None:
        raise WaveformError(f"the acquisition model's error is not static within {MODEL_RUN * 1e6:g} us")

    # CLOSED LOOP
    length = max(SETTLE, quiet - release, ACQUISITION_MARGIN * model) + SETTLED * period
    body, release, stop, control, moment, end = loop_body(session, target, start, cvar, rate, length, error)
    run = Run(session, "settle", f"chivel acquisition and settling at {session.corner}", body, release, stop, control)
    errors = run.errors
    vcp = float(np.mean(run.last("v(vcp)")))
    charges = run.charges(period)
    scatter = charge_scatter(charges)
    settled_error = float(np.mean(errors[-SETTLED:]))

    # OWN ZERO-CHARGE OFFSET
    current = pump_current(session, vcp, rate)
    offset, offset_vcp = zero_charge_offset(session, vcp, rate, current, cvar)
    # The run's error taken back to zero charge, as the servo takes its own, shows how much of the
    # difference is a tail that has not died out.
    corrected = float(np.mean(errors[-SETTLED - 1:-1] - charges / current))

    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"model_f0_ghz = {f0 / 1e9:.6f}")
    print(f"ko_mhz_v = {ko / 1e6:.1f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"common_v = {common:.4f}")
    print(f"rate = {rate}")
    print(f"landing_band = {landed}")
    print(f"landing_error_mhz = {landing / 1e6:.2f}")
    print(f"cvar_vctrl_v = {vsettled:.4f}")
    print(f"cvar_pf = {cvar * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"vctrl_final_v = {np.mean(run.last('v(vctrl)')):.4f}")
    print(f"vcp_final_v = {vcp:.4f}")
    print(f"phase_error_ps = {np.max(np.abs(errors[-SETTLED:])) * 1e12:.2f}")
    print(f"phase_slope_ps = {slope(errors[-SETTLED:] * 1e12):.3f}")
    print(f"charge_scatter_fc = {scatter * 1e15:.3f}")
    print(f"settled_error_ps = {settled_error * 1e12:.2f}")
    print(f"icp_ua = {current * 1e6:.2f}")
    print(f"offset_vcp_v = {offset_vcp:.4f}")
    print(f"own_offset_ps = {offset * 1e12:.2f}")
    print(f"offset_difference_ps = {(settled_error - offset) * 1e12:.2f}")
    print(f"zero_charge_error_ps = {corrected * 1e12:.2f}")
    print(f"run_us = {(stop - release) * 1e6:.3f}")
    print(f"model_acquisition_us = {model * 1e6:.4f}")
    if run.settled is None:
        print(f"settle bench: the phase error is not within {LIMIT * 1e12:.0f} ps over the last {SETTLED} cycles",
              file=sys.stderr)
    else:
        print(f"acquisition_us = {(run.settled - release) * 1e6:.4f}")
        print(f"acquisition_ratio = {(run.settled - release) / model:.3f}")

    # NEAR-LOCK STEP
    before = session.cpu_seconds
    gain = pump.near_lock(session, "near_lock", vcp, rate)
    sampling = pump_timing(session, vcp, rate, width=False)[0]
    added = session.cpu_seconds - before
    near = LoopParameters(icp=gain.gain, cvar=cvar + VCTRL_WIRE, ko=ko, fref=session.fref, ratio=RATIO,
                          delay=sampling, **filter_fit).check()
    after, state = step_start(run, moment, end, target, offset, near)
    # A response that no gain fits still prints the figures above, and then fails the bench.
    unfitted = None
    try:
        predicted = step_response(near, STEP, STEP_CYCLES, **state)
        fitted, *scaled = scaled_fits(near, after, STEP, SCALES, **state)
    except ValueError as error:
        unfitted = error
    write_step(session.folder / "near_lock_cycles.csv", after, None if unfitted else predicted)

    print(f"pump_gain_ua = {gain.gain * 1e6:.2f}")
    print(f"pump_gain_ratio = {gain.gain / current:.3f}")
    print(f"near_lock_delay_ps = {sampling * 1e12:.1f}")
    print(f"near_lock_phase_ps = {state['phase_error'] * 1e12:.2f}")
    print(f"near_lock_frequency_ppm = {state['frequency_error'] / target * 1e6:.2f}")
    if unfitted is None:
        print(f"near_lock_error_pct = {step_error(after, predicted, STEP):.2f}")
        print(f"near_lock_gain_ratio = {fitted:.3f}")
        for scale, value in zip(SCALES, scaled):
            print(f"near_lock_gain_ratio_ko{round(scale * 100)} = {value:.3f}")
    print(f"cpu_near_lock_minutes = {added / 60:.2f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")
    if unfitted is not None:
        raise WaveformError(f"no loop gain fits the transistors' response to the near-lock step: {unfitted}")
    # A fit that cannot tell the Ko-scaled models apart cannot tell a 30 % gain error either.
    if not resolves(scaled):
        found = ", ".join(f"{value:.3f}" for value in scaled)
        raise WaveformError(f"the models with Ko x {SCALES} fit the near-lock step at {found}, not all outside "
                            f"the near_lock_gain_ratio row")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
