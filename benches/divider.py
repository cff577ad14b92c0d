import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.clock import body  # noqa: E402
from model.divider import passing_range, quadrature_phase  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.waves import WaveformError  # noqa: E402

CENTRE = 6.4e9
# Upward steps stop at the first miss, which is then bisected to 0.1 GHz; downward steps stop at the
# first miss or at 4 GHz, well under the band range of 5.5 to 7.3 GHz.
UPWARD = tuple(frequency * 1e9 for frequency in (7.3, 8.3, 9.3, 10.3, 11.3, 12.3, 13.3, 14.3, 15.3, 16.3, 17.3, 18.3))
DOWNWARD = (5.5e9, 4.75e9, 4.0e9)
RESOLUTION = 0.1e9
SETTLE = 1.5e-9
OUTPUT_CYCLES = 8
SWING = 0.15  # V peak differential, well inside what the cml2cmos preamplifier resolves

# The bias and the buffers stay schematic here, since the divider is the only drawn block.
INCLUDES = ("bias", "cml2cmos", "cml2cmos_feedback", "cml2cmos_dummy")


def divide(session, frequency):
    """(Q lag in degrees, I swing, divider supply current) at one input frequency, or None where it
    does not divide."""
    stop = SETTLE + (OUTPUT_CYCLES + 1.5) * 2 / frequency
    lines = [f'.include "{session.root / "cells" / f"{name}.sp"}"' for name in INCLUDES]
    lines.append(body(session, frequency=frequency, stop=stop, step=min(2e-12, 1 / (50 * frequency))))
    text = session.deck(f"divider at {frequency / 1e9:.3f} GHz, {session.corner}", "\n".join(lines))
    vectors = ["v(outp)", "v(outn)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vsupply)"]
    time, traces = session.simulate(f"divider_{frequency / 1e6:.0f}", text, vectors)

    inphase = traces["v(ip)"] - traces["v(in)"]
    try:
        lag = quadrature_phase(time, traces["v(outp)"] - traces["v(outn)"], inphase, traces["v(qp)"] - traces["v(qn)"],
                               frequency, SETTLE, cycles=OUTPUT_CYCLES, swing=SWING)
    except WaveformError as error:
        print(f"note: no division at {frequency / 1e9:.3f} GHz: {error}")
        return None
    late = time >= SETTLE
    current = -np.trapezoid(traces["i(vsupply)"][late], time[late]) / (time[-1] - SETTLE)
    return lag, float(np.max(np.abs(inphase[late]))), current


def main():
    session = Session()
    readings = {}

    def step(frequency):
        readings[frequency] = divide(session, frequency)
        return readings[frequency] is not None

    # UPWARD
    passed = CENTRE if step(CENTRE) else None
    failed = None
    if passed is not None:
        for frequency in UPWARD:
            if not step(frequency):
                failed = frequency
                break
            passed = frequency
        if failed is not None:
            while failed - passed > RESOLUTION * 1.01:
                middle = round((passed + failed) / 2 / 0.05e9) * 0.05e9
                if step(middle):
                    passed = middle
                else:
                    failed = middle

    # DOWNWARD
    if readings[CENTRE] is not None:
        for frequency in DOWNWARD:
            if not step(frequency):
                break

    span = passing_range({frequency: reading is not None for frequency, reading in readings.items()}, CENTRE)
    print(f"steps = {len(readings)}")
    if span is None:
        print("note: the divider does not divide at 6.4 GHz, so no frequency is divided correctly")
        print("fmax_ghz = 0")
    else:
        low, high = span
        if failed is None:
            print(f"note: the divider still divides at {high / 1e9:.3f} GHz, the last upward step")
        lag, swing, current = readings[CENTRE]
        print(f"fmax_ghz = {high / 1e9:.3f}")
        print(f"fmin_ghz = {low / 1e9:.3f}")
        print(f"iq_phase_deg = {lag:.3f}")
        print(f"iq_error_deg = {lag - 90:.3f}")
        print(f"i_swing_v = {swing:.4f}")
        print(f"i_swing_at_fmax_v = {readings[high][1]:.4f}")
        print(f"divider_power_mw = {current * session.vdd * 1e3:.3f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
