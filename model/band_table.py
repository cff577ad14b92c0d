import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.acquisition import BandTable, TableError  # noqa: E402


def scale_to_curve(typical, band, points, freqs):
    """A corner's band table from one measured band: that band takes the measured curve, and every
    other band keeps its typical frequency ratio to it at each vctrl."""
    if not 0 <= band < len(typical.frequencies):
        raise TableError(f"band {band} is not in the table")
    if len(points) != len(freqs) or len(points) < 2:
        raise TableError(f"the measured curve has {len(points)} points and {len(freqs)} frequencies")
    rows = []
    for other in range(len(typical.frequencies)):
        rows.append([measured * typical.frequency(other, point) / typical.frequency(band, point)
                     for point, measured in zip(points, freqs)])
    return BandTable(points, rows)


# BAND SEARCH

TARGET_COUNT = 256  # half-cycles of fb/2 in 256 reference cycles at the target frequency


def window_counts(freqs, target, phase=0.5):
    """Each band's window count with vctrl at the preset. phase is where the count's fraction is cut:
    0.5 rounds, and values near 0 or 1 give the floor or the ceiling that a real sample can take."""
    if not 0.0 <= phase < 1.0:
        raise TableError(f"sampling phase {phase} is outside 0 to 1")
    if not (math.isfinite(target) and target > 0):
        raise TableError(f"target {target} is not a positive frequency")
    counts = []
    for freq in freqs:
        if not (math.isfinite(freq) and freq > 0):
            raise TableError(f"{freq} is not a positive frequency")
        counts.append(math.floor(TARGET_COUNT * freq / target + phase))
    return counts


def search(counts, target=TARGET_COUNT):
    """The band that the logic's binary search lands on, and the bands that it measured, from the
    count that each band would give."""
    if len(counts) != 16:
        raise TableError(f"expected 16 band counts, found {len(counts)}")
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise TableError("band counts must be whole and not negative")
    result, slow, fast, trials = 0, None, None, []
    for bit in (8, 4, 2, 1):
        band = result | bit
        trials.append(band)
        if counts[band] < target:
            result, slow = band, counts[band]
        else:
            fast = counts[band]

    if fast is None:
        return 15, trials

    # Four windows never measure band 0, so its count is taken as band 1's less the mean step.
    if slow is None:
        step = (counts[8] - counts[1]) / 7
        return (0 if counts[1] - target > step / 2 else 1), trials

    return (result + 1 if abs(fast - target) < abs(slow - target) else result), trials


def lock_band(freqs, target, phase=0.5):
    """Band chosen for target from each band's frequency at the preset."""
    return search(window_counts(freqs, target, phase))[0]


def write(table, path, source):
    lines = [f"# Made by model/band_table.py from {source}",
             "band," + ",".join(f"{point:.3f}" for point in table.points)]
    for band, row in enumerate(table.frequencies):
        lines.append(f"{band}," + ",".join(f"{value / 1e9:.5f}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Band table of the acquisition model from a vco bench tuning.csv")
    parser.add_argument("tuning", help="tuning.csv written by benches/vco.py")
    parser.add_argument("output")
    parser.add_argument("--source", required=True, help="the run that wrote tuning.csv, for the first line")
    arguments = parser.parse_args()
    try:
        table = BandTable.read(arguments.tuning)
    except (OSError, TableError) as error:
        sys.exit(f"band table: {error}")
    write(table, arguments.output, arguments.source)


if __name__ == "__main__":
    main()
