import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.duty import complement_skew, duty_cycle, farthest  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.tank import source  # noqa: E402
from model.waves import WaveformError  # noqa: E402

FIN = float(os.environ.get("SIGNOFF_FIN_GHZ", "6.4")) * 1e9
SETTLE = 3.5e-9
STOP = 5.0e-9
STEPS = 50  # time steps in a cycle of the input
PHASES = ("clk0", "clk90", "clk180", "clk270")
PAIRS = (("clk0", "clk180"), ("clk90", "clk270"))
FEEDBACK = "clk_fb"

# Q carries the same two buffer inputs as I, so the divider's loads stay equal.
BUFFERS = (
    "xclk0 vdd_buf 0 ip in clk0 clk180 cml2cmos",
    "xclk90 vdd_buf 0 qp qn clk90 clk270 cml2cmos",
    "xclkfb vdd_buf 0 ip in clk_fb cml2cmos_feedback",
    "xdummy vdd_buf 0 qp qn cml2cmos_dummy",
)


def body(session, frequency=FIN, stop=STOP, step=None):
    try:
        tank = source(os.environ.get("SIGNOFF_PROCESS", "tt"), frequency)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    high, low = session.vdd - 0.2, session.vdd - 0.5
    step = 1 / (STEPS * frequency) if step is None else step
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "vbuffer vdd_buf 0 {vdd}",
        "vbias vdd_bias 0 {vdd}",
        "ven en 0 {vdd}",

        # BIAS AND ITS OTHER LOADS
        "xbias vdd_bias 0 en ibn_vco ibn_cml icp_ref 0 0 bias",
        "xvcoref ibn_vco ibn_vco 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u",
        "xpumpref icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u",

        # TANK
        *tank,

        # DIVIDER AND BUFFERS AS PLACED IN THE CHIP
        "xdiv2 vdd 0 outp outn ibn_cml ip in qp qn cml_div2",
        *BUFFERS,

        # LOADS
        *(f"cload_{name} {name} 0 50f" for name in PHASES),
        "cload_clk_fb clk_fb 0 12f $ estimate, tspc_div16 input and wire",

        # The divider is symmetric and would stay balanced, so its outputs start apart.
        f".ic v(ip)={high:.3f} v(in)={low:.3f} v(qp)={high:.3f} v(qn)={low:.3f}",
        ".option method=trap",
        f".tran 1p {stop:g} 0 {step:g}",
    ])


def main():
    session = Session()
    text = session.deck(f"divider and clock buffers at {session.corner}", body(session))
    vectors = [f"v({name})" for name in PHASES + (FEEDBACK,)] + ["i(vsupply)", "i(vbuffer)"]
    time, traces = session.simulate("clock", text, vectors)

    duties = {}
    for name in PHASES:
        duties[name] = 100 * duty_cycle(time, traces[f"v({name})"], 0.1 * session.vdd, 0.9 * session.vdd, start=SETTLE)
    worst, value = farthest(duties, centre=50.0)

    # clk_fb has a smaller buffer of its own and is kept out of duty_pct, but a missed cycle or a
    # short swing there still fails the run, because the feedback divider would then miscount.
    feedback = 100 * duty_cycle(time, traces[f"v({FEEDBACK})"], 0.1 * session.vdd, 0.9 * session.vdd, start=SETTLE)

    skews = {}
    for first, second in PAIRS:
        skews[first, second] = 1e12 * complement_skew(time, traces[f"v({first})"], traces[f"v({second})"], 0.5 * session.vdd,
                                                      start=SETTLE)
    largest = max(skews.values(), key=abs)

    late = time >= SETTLE
    clk0 = traces["v(clk0)"][late]
    buffer_power = -np.trapezoid(traces["i(vbuffer)"][late], time[late]) / (time[-1] - SETTLE) * session.vdd
    divider_power = -np.trapezoid(traces["i(vsupply)"][late], time[late]) / (time[-1] - SETTLE) * session.vdd

    print(f"duty_pct = {value:.3f}")
    for name in PHASES:
        print(f"duty_pct_{name} = {duties[name]:.3f}")
    print(f"worst_phase = {PHASES.index(worst) * 90}")
    print(f"duty_pct_clk_fb = {feedback:.3f}")
    for (first, second), skew in skews.items():
        print(f"skew_ps_{first[3:]}_{second[3:]} = {skew:.3f}")
    print(f"skew_ps = {largest:.3f}")
    print(f"clk0_low_v = {clk0.min():.4f}")
    print(f"clk0_high_v = {clk0.max():.4f}")
    print(f"buffer_power_mw = {buffer_power * 1e3:.3f}")
    print(f"divider_power_mw = {divider_power * 1e3:.3f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
