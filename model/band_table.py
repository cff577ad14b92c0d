import argparse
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
