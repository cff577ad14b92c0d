"""Area estimate of each block from the kit's PCells of its devices, with spacing factors checked on the drawn divider."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
# Spacing and wiring factors on the PCell bounding boxes. MIM and rppd arrays pack close; MOS
# devices take wells, guard rings and routing. The drawn divider is estimated the same way and
# printed beside its measured area as a check.
PACKING = {"cmim": 1.2, "rppd": 1.5, "nmos": 4.0, "pmos": 4.0}
PARAMETERS = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rppd": ("w", "l", "b"), "cmim": ("w", "l")}


def subcircuits(paths):
    """Each subcircuit's instances as (master, parameters), from SPICE files."""
    found, current = {}, None
    for path in paths:
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current.append((nodes[-1], parameters))
    return found


class Footprints:
    """Bounding-box area of each device's PCell, drawn once per parameter set."""

    def __init__(self):
        import klayout.db as db

        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cache = {}

    def area(self, master, parameters):
        pcell = PCELLS[master]
        chosen = {name: parameters[name] for name in PARAMETERS[pcell] if name in parameters}
        if "ng" in chosen:
            chosen["ng"] = str(int(chosen["ng"]))
        key = (pcell, tuple(sorted(chosen.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(pcell, "SG13_dev", chosen)
            if cell is None:
                raise ValueError(f"the kit has no PCell {pcell}")
            box = cell.dbbox()
            if box.empty():
                raise ValueError(f"PCell {pcell} {chosen} drew nothing")
            self.cache[key] = box.width() * box.height()
        return self.cache[key]


def device_area(name, circuits, footprints, found=None):
    """Summed device footprints of one subcircuit, its own subcircuits included, by device kind."""
    found = defaultdict(float) if found is None else found
    if name not in circuits:
        raise ValueError(f"no subcircuit {name}")
    for master, parameters in circuits[name]:
        if master in PCELLS:
            found[PCELLS[master]] += footprints.area(master, parameters)
        else:
            device_area(master, circuits, footprints, found)
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="chivel")
    parser.add_argument("--drawn", default="cml_div2", help="the drawn block, counted at its measured area")
    parser.add_argument("--drawn-area", type=float, required=True, help="the drawn block's measured area, um2")
    parser.add_argument("--coil-um", type=float, default=200.0, help="side of the coil's square footprint, um")
    arguments = parser.parse_args(argv)

    circuits = subcircuits(sorted((ROOT / "cells").glob("*.sp")))
    footprints = Footprints()
    drawn = device_area(arguments.drawn, circuits, footprints)

    def estimate_of(kinds):
        return sum(area * PACKING[kind] for kind, area in kinds.items())

    blocks = defaultdict(int)
    for master, _ in circuits[arguments.top]:
        blocks[master] += 1
    print("| block | copies | device footprints, um2 | estimate, um2 |")
    print("|---|---|---|---|")
    total = 0.0
    for block, copies in blocks.items():
        if block == "coil":
            estimate = arguments.coil_um ** 2
            print(f"| coil | 1 | | {estimate:.0f} |")
        else:
            kinds = device_area(block, circuits, footprints)
            devices = copies * sum(kinds.values())
            estimate = copies * (arguments.drawn_area if block == arguments.drawn else estimate_of(kinds))
            print(f"| {block} | {copies} | {devices:.0f} | {estimate:.0f} |")
        total += estimate
    print(f"| total | | | {total:.0f} |")
    print(f"drawn_estimate_um2 = {estimate_of(drawn):.0f}")
    print(f"drawn_measured_um2 = {arguments.drawn_area:.1f}")
    print(f"drawn_devices = {', '.join(f'{kind} {area:.0f}' for kind, area in sorted(drawn.items()))}")


# Run by KLayout (klayout -zz -r layout/area.py -rd args="..."), which loads the kit's PCells
if __name__ == "__main__":
    try:
        main(globals().get("args", "").split() or sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
