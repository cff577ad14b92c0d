import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pump  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import tuning_curve  # noqa: E402
from model.spur import fm_spur_dbc, harmonic, local_gain, worst  # noqa: E402
from model.waves import WaveformError  # noqa: E402

BAND = 6  # the band that holds 6.4 GHz at every corner on the vco bench
RIPPLE_CYCLES = 2  # last cycles of the held run, read for the ripple


def main():
    session = Session()
    points, freqs, *_ = tuning_curve(session, BAND)
    curve_seconds = session.cpu_seconds

    spurs = {}
    for label, vpoint in pump.points(session.vdd).items():
        held = pump.hold(session, f"lock_{label}", vpoint)
        start = held.edges[-RIPPLE_CYCLES] - pump.LEAD
        ripple = harmonic(held.time, held.traces["v(vctrl)"], session.fref, start, RIPPLE_CYCLES)
        ko = local_gain(points, freqs, vpoint)
        spurs[label] = fm_spur_dbc(ko, ripple, session.fref)
        print(f"ripple_{label}_uv = {ripple * 1e6:.3f}")
        print(f"ko_{label}_mhz_v = {ko / 1e6:.1f}")
        print(f"spur_{label}_dbc = {spurs[label]:.2f}")

    print(f"spur_dbc = {worst(spurs)[1]:.2f}")
    print(f"cpu_curve_minutes = {curve_seconds / 60:.3f}")
    print(f"cpu_hold_minutes = {(session.cpu_seconds - curve_seconds) / 60:.3f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
