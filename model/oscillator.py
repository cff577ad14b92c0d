import numpy as np

from .measure import lock_point
from .waves import WaveformError, crossings

WINDOW = 0.3  # control window margin to each rail, V
# The tail and varactor bias nodes settle for about 15 ns once the swing builds up, so the
# ramp starts only after that.
START = 14e-9
RAMP = 8e-9
HOLD = 1e-9
STEP = 0.05  # tuning-curve point spacing, V


def window(vdd):
    return WINDOW, vdd - WINDOW


def bench_body(vdd, band, common=None):
    """The oscillator with its divider and the divider's six buffers, vctrl ramped over the window."""
    low, high = window(vdd)
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    stop = START + RAMP + HOLD
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *(f"vband{bit} band{bit} 0 {value * vdd:g}" for bit, value in zip((3, 2, 1, 0), bits)),
        f"vtune vctrl 0 pwl(0 {low:g} {START:g} {low:g} {START + RAMP:g} {high:g} {stop:g} {high:g})",
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref bias",
        "xpumpref icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xvco vdd 0 vctrl band3 band2 band1 band0 en ibn_vco outp outn vco",
        "xcoil outp outn 0 coil",
        "xdiv2 vdd 0 outp outn ibn_cml ip in qp qn cml_div2",
        "xclk0 vdd 0 ip in clk0 cml2cmos",
        "xclk180 vdd 0 in ip clk180 cml2cmos",
        "xclkfb vdd 0 ip in clk_fb cml2cmos",
        "xclk90 vdd 0 qp qn clk90 cml2cmos",
        "xclk270 vdd 0 qn qp clk270 cml2cmos",
        "xdummy vdd 0 qp qn clk_dummy cml2cmos",
        *(f"cload_{name} {name} 0 50f" for name in ("clk0", "clk180", "clk90", "clk270", "clk_dummy")),
        "cload_clk_fb clk_fb 0 12f",
    ]
    if common is not None:
        lines += [
            # The oscillator and the divider are exactly symmetric, so ngspice would hold them balanced.
            # The kicks keep the operating point's common mode, so the AC-coupled nodes start settled.
            start_state("", common),
            ".option method=trap",
            f".tran 1p {stop:g} 0 3p",
        ]
    return "\n".join(lines), stop


def start_state(prefix, common):
    tank, divider = common["tank"], common["divider"]
    names = {"outp": tank + 0.02, "outn": tank - 0.02, "ip": divider + 0.15, "in": divider - 0.15,
             "qp": divider + 0.15, "qn": divider - 0.15}
    return ".ic " + " ".join(f"v({prefix}{node})={value:.4f}" for node, value in names.items())


def common_modes(session, body, prefix="", top=False):
    """Tank and divider-output common modes of the balanced operating point."""
    text = session.deck(f"operating point at {session.corner}", body, top=top)
    found = session.operating_point("op_" + (prefix.strip(".") or "oscillator"), text, [f"v({prefix}outp)", f"v({prefix}ip)"])
    return {"tank": found[f"v({prefix}outp)"], "divider": found[f"v({prefix}ip)"]}


BIAS_NODES = ("gatep", "gaten", "vgate", "vref", "vlow", "vmirror", "vdiode")


def bias_nodes(session, band, prefix):
    """The varactor bias nodes of the oscillator bench's balanced operating point, named as inside prefix."""
    text = session.deck(f"oscillator operating point, band {band}, at {session.corner}", bench_body(session.vdd, band)[0])
    found = session.operating_point("op_bias", text, [f"v(xvco.{node})" for node in BIAS_NODES])
    return {f"v({prefix}xvco.{node})": found[f"v(xvco.{node})"] for node in BIAS_NODES}


def curve(time, outp, outn, vctrl, vdd):
    """Frequency at points STEP apart over the window, from the instantaneous period of the ramped run."""
    edges = crossings(time, np.asarray(outp) - np.asarray(outn), 0.0, "rise")
    edges = edges[edges > START - HOLD]
    if len(edges) < 20:
        raise WaveformError(f"the oscillator gave only {len(edges)} edges after start-up")
    middles = 0.5 * (edges[1:] + edges[:-1])
    freqs = 1.0 / np.diff(edges)
    volts = np.interp(middles, time, vctrl)
    low, high = window(vdd)
    points = np.round(np.arange(low, high + 1e-9, STEP), 6)
    points[-1] = high
    table = []
    for point in points:
        near = np.abs(volts - point) <= 0.5 * STEP
        if near.sum() < 3:
            raise WaveformError(f"too few cycles near vctrl = {point:.3f} V")
        table.append(float(np.mean(freqs[near])))
    return points, np.array(table)


def tuning_curve(session, band):
    common = common_modes(session, bench_body(session.vdd, band)[0])
    body, _ = bench_body(session.vdd, band, common)
    text = session.deck(f"oscillator band {band} at {session.corner}", body)
    time, traces = session.simulate(f"band{band:02d}", text, ["v(outp)", "v(outn)", "v(vctrl)", "i(vsupply)"])
    points, freqs = curve(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"], session.vdd)
    return points, freqs, time, traces


def find_lock(session, target, first_band=8, step=0.011):
    """The band whose curve holds target nearest the middle of the window, its lock vctrl, and its curve."""
    tried = {}
    band = first_band
    for _ in range(6):
        if band in tried:
            break
        points, freqs, *_ = tuning_curve(session, band)
        tried[band] = (points, freqs)
        middle = float(np.interp(0.5 * session.vdd, points, freqs))
        guess = band + int(np.round(np.log(target / middle) / np.log(1 + step)))
        band = int(np.clip(guess, 0, 15))
    found = [(code, lock_point(*curve_of, target)) for code, curve_of in tried.items()]
    found = [(code, volts) for code, volts in found if volts is not None]
    if not found:
        raise WaveformError(f"no band among {sorted(tried)} reaches {target / 1e9:.4f} GHz")
    code, volts = min(found, key=lambda pair: abs(pair[1] - 0.5 * session.vdd))
    return code, volts, tried[code]
