import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.acquisition import BandTable, TableError  # noqa: E402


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


# CORNER TABLE

def fill_bands(known, step):
    """Frequencies of all 16 bands from those known (band: Hz). A band between two known ones lies at a
    constant ratio a band between them, and one beyond them at the mean ratio of the known bands, or at
    1 + step with a single band known."""
    if not known:
        raise TableError("no band is known")
    for band, freq in known.items():
        if not (isinstance(band, int) and 0 <= band < 16):
            raise TableError(f"band {band} is not in the bank")
        if not (math.isfinite(freq) and freq > 0):
            raise TableError(f"band {band}: {freq} is not a positive frequency")
    codes = sorted(known)
    first, last = codes[0], codes[-1]
    ratio = (known[last] / known[first]) ** (1 / (last - first)) if last > first else 1 + step
    freqs = []
    for band in range(16):
        if band in known:
            freqs.append(known[band])
        elif band < first:
            freqs.append(known[first] * ratio ** (band - first))
        elif band > last:
            freqs.append(known[last] * ratio ** (band - last))
        else:
            low = max(code for code in codes if code < band)
            high = min(code for code in codes if code > band)
            freqs.append(known[low] * (known[high] / known[low]) ** ((band - low) / (high - low)))
    return freqs


def deciding_bands(freqs, target, phase=0.5, visited=False):
    """Bands whose counts decide the search's choice at one sampling phase: the last slow and last fast
    trials, bands 1 and 8 where band 0 is estimated from them, or band 15 alone. With visited, every band
    that a window counts, band 0 included where every trial is fast, as a search with a fifth window does."""
    counts = window_counts(freqs, target, phase)
    band, trials = search(counts)
    slow = [trial for trial in trials if counts[trial] < TARGET_COUNT]
    fast = [trial for trial in trials if counts[trial] >= TARGET_COUNT]
    if visited:
        return set(trials) | {band} | (set() if slow else {0})
    if not fast:
        return {15}
    if not slow:
        return {1, 8}
    return {slow[-1], fast[-1]}


def measured_table(curves, presets, centre):
    """The corner's band table from its own runs. A band with a curve (band: (points, freqs)) takes it, a band
    read only at the preset (band: Hz at vctrl = centre) takes the nearest curve's shape through its read, and
    every other band lies between those at each vctrl as fill_bands places it. Only measured bands may decide
    a search, so the filled ones never set a count."""
    if not curves:
        raise TableError("no band has a measured curve")
    points = [float(point) for point in next(iter(curves.values()))[0]]
    rows = {}
    for band, (where, freqs) in curves.items():
        if len(where) != len(freqs) or len(where) < 2:
            raise TableError(f"band {band}: the curve has {len(where)} points and {len(freqs)} frequencies")
        rows[band] = list(np.interp(points, where, freqs))
    for band, freq in presets.items():
        if band in rows:
            continue
        nearest = min(rows, key=lambda code: (abs(code - band), code))
        level = float(np.interp(centre, points, rows[nearest]))
        rows[band] = [value * freq / level for value in rows[nearest]]
    for band, row in list(rows.items()):
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise TableError(f"band {band} has a value that is not a positive frequency")
    columns = [fill_bands({band: row[index] for band, row in rows.items()}, 0.0) for index in range(len(points))]
    return BandTable(points, [[column[band] for column in columns] for band in range(16)])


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
