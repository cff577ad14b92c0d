import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import band_overlaps, lock_point, tuning_gain  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.oscillator import tuning_curve  # noqa: E402
from model.waves import WaveformError  # noqa: E402

BANDS = range(16)
TARGETS = (6.4e9, 6.2e9)


def main():
    session = Session()
    curves, swings, currents = {}, {}, {}
    for band in BANDS:
        points, freqs, time, traces = tuning_curve(session, band)
        curves[band] = freqs
        late = time > time[-1] - 1e-9
        swings[band] = float(np.max(np.abs(traces["v(outp)"][late] - traces["v(outn)"][late])))
        currents[band] = float(-np.mean(traces["i(vsupply)"][late]))

    with open(session.folder / "tuning.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", *(f"{point:.3f}" for point in points)])
        for band in BANDS:
            table.writerow([band, *(f"{freq / 1e9:.5f}" for freq in curves[band])])

    overlaps = band_overlaps({band: list(curves[band]) for band in BANDS})
    print(f"fmin_ghz = {curves[0][0] / 1e9:.5f}")
    print(f"fmax_ghz = {curves[15][-1] / 1e9:.5f}")
    print(f"overlap_mhz = {min(overlaps) / 1e6:.2f}")
    print(f"swing_min_v = {min(swings.values()):.4f}")
    print(f"current_ma = {np.mean(list(currents.values())) * 1e3:.3f}")
    for target in TARGETS:
        label = f"{target / 1e8:.0f}"
        reach = [(band, lock_point(points, curves[band], target)) for band in BANDS]
        reach = [(band, volts) for band, volts in reach if volts is not None]
        if not reach:
            print(f"lock_bands_{label} = 0")
            continue
        band, volts = min(reach, key=lambda pair: abs(pair[1] - 0.5 * session.vdd))
        low, high = tuning_gain(points, curves[band])
        print(f"lock_band_{label} = {band}")
        print(f"lock_vctrl_{label}_v = {volts:.4f}")
        print(f"ko_low_{label}_mhz_v = {low / 1e6:.1f}")
        print(f"ko_high_{label}_mhz_v = {high / 1e6:.1f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
