import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import cycle_means, phase_errors, slope  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import find_lock  # noqa: E402
from model.oscillator_model import divider_delay, output_swing, settling_time, start_phase, tuning_line  # noqa: E402
from model.waves import WaveformError, crossings, read_raw  # noqa: E402

RATIO = 32
BAND_STEP = 0.008  # band step at mid-window, for the search's guesses
CVAR = 0.3e-12  # varactor load on vctrl
SHARPNESS = 30  # tanh edge of the divider model, about 50 ps 10 to 90 %
PHASE_ERROR = 1e-9  # feedback behind the reference at the first comparison
SETTLE = 1.5e-6
SETTLED = 10  # last cycles judged
LIMIT = 50e-12
DELAY_CYCLES = 2.2  # length of the divider run in reference periods
RATE_BELOW = 196.875e6  # references under this set the pump's rate input
VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(vcp)", "v(phase)"]

INVERTER = ("sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
            "sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u")

# The bias outputs end in the mirror inputs of the blocks that the models stand in for.
VCO_TAIL = "xvcotail ibn_vco ibn_vco 0 0 sg13_lv_nmos l=0.5u w=16u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u"
CML_TAIL = "xcmltail ibn_cml ibn_cml 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"


def driver(name, source, output):
    """Two inverters, as on the reference pin."""
    middle = f"{name}_mid"
    pmos, nmos = INVERTER
    return [f"x{name}p1 {middle} {source} vdd vdd {pmos}", f"x{name}n1 {middle} {source} 0 0 {nmos}",
            f"x{name}p2 {output} {middle} vdd vdd {pmos}", f"x{name}n2 {output} {middle} 0 0 {nmos}"]


def models(target, f0, ko, amplitude, common, theta_d):
    return [
        f".model oscillator vco_model ftarget={target:.6e} f0={f0:.9e} ko={ko:.6e} amplitude={amplitude:.4f} "
        f"common={common:.4f} cvar={CVAR:g}",
        f".model divider divider_model ftarget={target:.6e} ratio={RATIO} delay={theta_d:.6f} sharpness={SHARPNESS}",
    ]


def clock_loads(node):
    return [f"cwire_{node} {node} 0 10f $ estimate, across the macro to the PFD",
            f"cdiv4_{node} {node} 0 4f $ estimate, clock input of its tspc_div4 (1.7 um of gate) and wire"]


# DIVIDER DELAY RUN

def delay_body(target, fitted, vhold, kicks="", stop=0.0):
    """The transistor divider chain and the divider model with its driver, both from one model oscillator."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vtune vctrl 0 {vhold:.6f}",
        *models(target, *fitted, 0.0),
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref ipfd 0 bias",
        "xpumpref icp_ref icp_ref 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
        VCO_TAIL,
        "noscillator vctrl outp outn phase 0 oscillator",
        "xdiv2 vdd 0 outp outn ibn_cml ip in qp qn cml_div2",
        "xclk0 vdd 0 ip in clk0 clk180 cml2cmos",
        "xclk90 vdd 0 qp qn clk90 clk270 cml2cmos",
        "xclkfb vdd 0 ip in clk_fb clk_fb_dummy cml2cmos",
        "xdummy vdd 0 qp qn clk_dummy clk_dummy_b cml2cmos",
        *(f"cload_{name} {name} 0 50f" for name in ("clk0", "clk180", "clk90", "clk270")),
        *(f"cwire_{name} {name} 0 12f $ estimate, matches clk_fb with the divider input" for name in ("clk_fb_dummy", "clk_dummy", "clk_dummy_b")),
        "cwire_clkfb clk_fb 0 5f $ estimate",
        "xdiv16 vdd 0 clk_fb fb tspc_div16",
        "ndivider phase divided vdd 0 divider",
        *driver("fbdrive", "divided", "fb_model"),
        # One PFD loads both chains, the model's on its reference input.
        "xpfd vdd 0 fb_model fb up upb dn dnb ipfd pfd",
        *clock_loads("fb"),
        *clock_loads("fb_model"),
    ]
    if kicks:
        lines += [".ic v(phase)=0", kicks, ".save v(outp) v(outn) v(fb) v(divided) v(fb_model)",
                  ".option method=trap", f".tran 1p {stop:.6e} 0 3p"]
    return "\n".join(lines)


def fit_delay(session, target, fitted):
    """theta_d from a short run of the transistor dividers, and the driver's own delay."""
    f0, ko = fitted[0], fitted[1]
    vhold = (target - f0) / ko
    body = delay_body(target, fitted, vhold)
    found = session.operating_point("op_dividers", session.deck(f"divider chain at {session.corner}", body),
                                    ["v(ip)", "v(in)"])
    middle = 0.5 * (found["v(ip)"] + found["v(in)"])
    # The latches sit balanced in the operating point and a balanced clock would keep them there.
    kicks = ".ic " + " ".join(f"v({node})={middle + sign * 0.15:.4f}"
                              for node, sign in (("ip", 1), ("in", -1), ("qp", 1), ("qn", -1)))
    body = delay_body(target, fitted, vhold, kicks, DELAY_CYCLES * RATIO / target)
    time, traces = session.simulate("dividers", session.deck(f"divider chain at {session.corner}", body),
                                    ["v(outp)", "v(outn)", "v(fb)", "v(divided)", "v(fb_model)"])
    vdd = session.vdd
    oscillator = crossings(time, traces["v(outp)"] - traces["v(outn)"], 0.0, "rise")
    # A rising edge counts once the divider has toggled, since the first level is the operating point's.
    falls = crossings(time, traces["v(fb)"], vdd / 2, "fall")
    chip = crossings(time, traces["v(fb)"], vdd / 2, "rise")
    chip = chip[chip > falls[0]] if len(falls) else chip[:0]
    model = crossings(time, traces["v(fb_model)"], vdd / 2, "rise")
    divided = crossings(time, traces["v(divided)"], vdd / 2, "rise")
    if len(chip) < 1 or len(model) < 1 or len(divided) < 1 or model[-1] < divided[0]:
        raise WaveformError(f"the divider run gave {len(chip)} chip and {len(model)} model feedback edges")
    driver_delay = model[-1] - divided[divided <= model[-1]][-1]
    return divider_delay(oscillator, chip[-1], driver_delay, target / RATIO, RATIO), driver_delay


# SETTLING RUN

def settle_body(session, target, fitted, theta_d, rate):
    vdd, period = session.vdd, 1.0 / session.fref
    release = 1.5 * period
    stop = release + SETTLE + 0.6 * period
    high = period / 2 - 40e-12
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vpreset preset 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
        f"ven_pump en_pump 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})",
        f"vrate rate 0 {rate * vdd:g}",
        # The reference's first edge comes at 0 s, ahead of the divider model's first edge, so that the PFD
        # pairs each feedback edge with the reference edge before it and starts on the intended error.
        f"vrefsource ref_source 0 pulse(0 {{vdd}} 0 40p 40p {high:.6e} {period:.6e})",
        *driver("refdrive", "ref_source", "ref"),
        *clock_loads("ref"),
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref ipfd 0 bias",
        VCO_TAIL,
        CML_TAIL,
        "xpfd vdd 0 ref fb up upb dn dnb ipfd pfd",
        "xpump vdd 0 up upb dn dnb icp_ref en_pump rate vcp charge_pump",
        "xfilter vdd 0 vcp vctrl preset loop_filter",
        "cwire_vctrl vctrl 0 5f $ estimate, filter to varactor",
        *models(target, *fitted, theta_d),
        "noscillator vctrl outp outn phase 0 oscillator",
        "ndivider phase divided vdd 0 divider",
        *driver("fbdrive", "divided", "fb"),
        *clock_loads("fb"),
        f".ic v(phase)={start_phase(theta_d, PHASE_ERROR, session.fref, RATIO):.6f}",
        f".save {' '.join(VECTORS)}",
        ".option method=trap",
        # The divider model bounds the step at its own edges, so the step elsewhere is left free.
        f".tran 10p {stop:.6e} 0 1n",
    ])
    return body, release, stop


def main():
    session = Session()
    target = RATIO * session.fref
    rate = int(session.fref < RATE_BELOW)

    # OSCILLATOR FIT
    band, vlock, (points, freqs) = find_lock(session, target, step=BAND_STEP)
    f0, ko = tuning_line(points, freqs, vlock)
    time, traces = read_raw(session.folder / f"band{band:02d}.raw", ["v(outp)", "v(outn)", "v(vctrl)"])
    amplitude, common = output_swing(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"], vlock)
    fitted = (f0, ko, amplitude, common)

    # DIVIDER DELAY
    theta_d, driver_delay = fit_delay(session, target, fitted)

    # SETTLING
    body, release, stop = settle_body(session, target, fitted, theta_d, rate)
    time, traces = session.simulate("settle", session.deck(f"chivel settling at {session.corner}", body), VECTORS)
    reference = crossings(time, traces["v(ref)"], session.vdd / 2, "rise")
    feedback = crossings(time, traces["v(fb)"], session.vdd / 2, "rise")
    reference = reference[(reference > release) & (reference < stop - 0.2e-9)]
    if len(reference) < SETTLED + 2:
        raise WaveformError(f"only {len(reference)} reference edges after the release")
    errors = phase_errors(reference, feedback)
    settled = settling_time(reference, errors, LIMIT, SETTLED)
    vctrl = cycle_means(time, traces["v(vctrl)"], reference[-SETTLED - 1:])

    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"model_f0_ghz = {f0 / 1e9:.6f}")
    print(f"ko_mhz_v = {ko / 1e6:.1f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"common_v = {common:.4f}")
    print(f"divider_delay_ps = {theta_d / (2 * np.pi * session.fref) * 1e12:.2f}")
    print(f"driver_delay_ps = {driver_delay * 1e12:.2f}")
    print(f"rate = {rate}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"vctrl_final_v = {np.mean(vctrl):.4f}")
    print(f"phase_error_ps = {np.max(np.abs(errors[-SETTLED:])) * 1e12:.2f}")
    print(f"phase_slope_ps = {slope(errors[-SETTLED:] * 1e12):.3f}")
    if settled is None:
        print(f"settle bench: the phase error is not within {LIMIT * 1e12:.0f} ps over the last {SETTLED} cycles",
              file=sys.stderr)
    else:
        print(f"settling_us = {(settled - release) * 1e6:.4f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
