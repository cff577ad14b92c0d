import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import chip_body, lock_point, reference_source  # noqa: E402
from model.measure import phase_errors  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.power import PowerError, flow_power, mean_power, mismatch, split_supply, subckt_ports  # noqa: E402
from model.waves import WaveformError, crossings  # noqa: E402

SKIP = 2  # reference cycles after the pump is enabled, left out of the average
# The supply repeats every four reference cycles with the two divide-by-4 counters (0.1 mW from cycle to
# cycle), so the window must hold a whole multiple of four.
CYCLES = 4
AGREEMENT = 1e-3  # largest mismatch of the blocks' sum from the chip's draw on the main supply
DRIVER = "vdd_driver"


def header_includes(header, root):
    """Files of the project that the signoff header includes (the coil)."""
    found = re.findall(r'(?mi)^\.include\s+"?([^"\s]+)"?', header.read_text())
    return [Path(path) for path in found if Path(path).resolve().is_relative_to(root.resolve())]


def split_chip(session):
    """cells/chivel.sp with a meter on the supply of every block, written beside the decks."""
    netlists = [Path(session.cells()), *header_includes(session.header, session.root)]
    ports = subckt_ports("\n".join(path.read_text() for path in netlists))
    text, metered = split_supply((session.root / "cells" / "chivel.sp").read_text(), ports)
    path = session.folder / "chivel_metered.sp"
    path.write_text(text)
    return path, metered


def logic_power(report):
    """The logic's power from the flow's final report, printed at each corner the flow analysed."""
    corners = flow_power(Path(report).read_text())
    print(f"logic power from report_power in {report}")
    print("activity: OpenSTA's default, the SDC clocks at their periods and 0.1 transitions an input per fastest clock period")
    for corner, values in corners.items():
        print(f"logic_{corner}_mw = {values['total'] * 1e3:.3f}")
    return corners


def main():
    session = Session()
    vdd, period = session.vdd, 1.0 / session.fref
    spent = {}

    # LOCK POINT AND START STATE
    point = lock_point(session, spent)

    # METERED CHIP IN LOCK
    metered_chip, metered = split_chip(session)
    stop = point.first + (SKIP + CYCLES) * period + 0.3e-9
    reference = reference_source(vdd, period, point.delay, stop)
    body = chip_body(session, point.band, point.vlock, reference, point.enable, stop, point.state, driver_supply=DRIVER)
    body = "\n".join([f'.include "{metered_chip}"', body, f"vdriver vdd {DRIVER} 0"])
    meters = {name: f"i(v.xchip.vmeter_{name})" for name in metered}
    vectors = ["v(ref)", "v(xchip.fb)", "i(vsupply)", "i(vdriver)", *meters.values()]
    deck = session.deck(f"chivel metered supply at {session.corner}", body)
    time, traces = session.simulate("metered", deck, vectors)
    spent["metered"] = session.cpu_seconds - sum(spent.values())

    # WHOLE CYCLES IN LOCK
    edges = crossings(time, traces["v(ref)"], vdd / 2, "rise")
    edges = edges[edges > point.enable]
    if len(edges) < SKIP + CYCLES + 1:
        raise WaveformError(f"only {len(edges)} reference edges after the pump was enabled")
    window = edges[SKIP:SKIP + CYCLES + 1]
    errors = phase_errors(window, crossings(time, traces["v(xchip.fb)"], vdd / 2, "rise"))
    currents = {name: traces[vector] for name, vector in meters.items()}
    currents |= {"supply": -traces["i(vsupply)"], "driver": traces["i(vdriver)"]}
    power = mean_power(time, currents, window, vdd)
    blocks = {name: power[name] for name in metered}
    chip = power["supply"] - power["driver"]
    off = mismatch(chip, list(blocks.values()))

    print(f"lock_band = {point.band}")
    print(f"vctrl_lock_v = {point.vlock:.4f}")
    print(f"averaged_cycles = {CYCLES}")
    print(f"pump_enable_ns = {point.enable * 1e9:.2f}")
    print(f"window_start_ns = {(window[0] - point.enable) * 1e9:.2f}")
    print(f"window_phase_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    for name, watts in blocks.items():
        print(f"{name}_mw = {watts * 1e3:.4f}")
        print(f"{name}_share_pct = {watts / chip * 100:.2f}")
    print(f"blocks_sum_mw = {sum(blocks.values()) * 1e3:.4f}")
    print(f"chip_mw = {chip * 1e3:.4f}")
    print(f"driver_mw = {power['driver'] * 1e3:.4f}")
    print(f"power_mw = {power['supply'] * 1e3:.3f}")
    print(f"sum_mismatch_pct = {off * 100:.4f}")
    for stage, seconds in spent.items():
        print(f"cpu_{stage}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")
    if abs(off) > AGREEMENT:
        raise PowerError(f"the blocks add up to {off * 100:.3f} % off the chip's draw, over {AGREEMENT * 100:g} %")

    # LOGIC FROM THE FLOW
    report = os.environ.get("CHIVEL_FLOW_REPORT", "")
    if not report or not Path(report).is_file():
        raise PowerError(f"no flow report at '{report}' for the logic's power (set CHIVEL_FLOW_REPORT)")
    logic_power(report)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, PowerError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
