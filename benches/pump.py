import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pump  # noqa: E402
from model.measure import largest  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.waves import WaveformError  # noqa: E402


def main():
    session = Session()
    held, spent = {}, {}
    for label, vpoint in pump.points(session.vdd).items():
        before = session.cpu_seconds
        held[label] = pump.hold(session, f"hold_{label}", vpoint)
        spent[label] = session.cpu_seconds - before

    print(f"static_phase_error_ps = {largest([run.offset for run in held.values()]) * 1e12:.2f}")
    for label, run in held.items():
        print(f"offset_{label}_ps = {run.offset * 1e12:.2f}")
    print(f"reset_width_ps = {max(run.overlap for run in held.values()) * 1e12:.1f}")
    print(f"dummy_error_mv = {max(run.dummy for run in held.values()) * 1e3:.2f}")
    print(f"settle_ps = {max(run.move for run in held.values()) * 1e12:.3f}")
    for label, seconds in spent.items():
        print(f"cpu_hold_{label}_minutes = {seconds / 60:.3f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
