"""Writes the results table of the README and the datasheet from one signoff run's values.csv."""
import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
REFERENCES = ("200", "193.75")
BEGIN = "<!-- results begin"
END = "<!-- results end -->"

# row: what it is, its bench and source, decimals
ROWS = {
    "range_low": ("lowest frequency of band 0", "vco, schematic and extracted divider", 3),
    "range_high": ("highest frequency of band 15", "vco, schematic and extracted divider", 3),
    "band_overlap": ("smallest overlap of adjacent bands", "vco, schematic and extracted divider", 0),
    "drift": ("window left after the measured landing error, supply and temperature moves (project's row)",
              "vco, schematic and extracted divider", 0),
    "drift_bandwidth": ("closed-loop -3 dB at the worst lock point of a band held through supply and temperature moves "
                        "(project's row)", "vco, model", 2),
    "drift_phase_margin": ("at the worst lock point of a band held through supply and temperature moves (project's row)",
                           "vco, model", 1),
    "top_frequency": ("highest input divided correctly", "divider, extracted", 1),
    "bandwidth": ("closed-loop -3 dB, at the worst lock point of the landing range", "model", 2),
    "phase_margin": ("at the worst lock point of the landing range", "model", 1),
    "lock_time": ("reset release to lock", "model, logic in Icarus", 2),
    "jitter": ("3.2 GHz clock, 10 kHz to 100 MHz (stretch 1.2 ps)", "model, estimate", 2),
    "spur": ("reference spur (stretch -45 dBc)", "spur, schematic and extracted divider", 1),
    "static_phase_error": ("3 sigma of 10 mismatch samples", "pump, schematic", 1),
    "duty_cycle": ("3 sigma of 10 mismatch samples", "clock, schematic and extracted divider", 1),
    "power": ("whole loop in lock", "loop, schematic and extracted divider", 1),
    "lock_typical": ("largest PFD error over cycles 31 to 40 after a 120 ps step", "loop, schematic and extracted divider", 2),
    "lock_count": ("oscillator cycles a reference cycle off 32", "loop, schematic and extracted divider", 0),
    "lock_correction": ("sign of the pump's correction", "loop, schematic and extracted divider", 0),
    "model_agreement": ("model against transistors on the step (40 cycles at typical, 10 at slow and fast)",
                        "loop, transistors and model", 1),
    "loop_gain_ratio": ("factor on the model's Ko that best fits the step (project's row)", "loop, transistors and model", 3),
    "lock_settled": ("from the worst landing and a 1 ns phase error, run until static",
                     "settle, model oscillator and dividers", 2),
    "settle_offset": ("settled error less the bench's own zero-charge offset (project's row)",
                      "settle, model oscillator and dividers", 2),
    "acquisition_agreement": ("acquisition time on transistors over the acquisition model's (project's row)",
                              "settle and acquisition model", 3),
    "near_lock_gain_ratio": ("factor on the model's Ko that best fits a 20 ps step near lock, the model on the "
                             "pump's near-lock gain (project's row)", "settle, model oscillator and dividers", 3),
    "monitor_threshold": ("phase monitor (project's row)", "phase_monitor, schematic", 1),
    "logic_bench": ("failed cases of the logic bench", "logic, RTL in Icarus", 0),
    "logic_cases": ("cases of the logic bench", "logic, RTL in Icarus", 0),
    "logic_reset": ("unknown outputs in the reset test", "logic, RTL in Icarus", 0),
    "logic_crossing": ("fb/2-domain bit paths into the logic clock that are not Gray registers into a first "
                       "synchroniser flop (project's row)", "logic, RTL in Yosys", 0),
    "flow_setup": ("worst setup slack, slow and fast with a 5 % derate", "flow, routed logic", 3),
    "flow_hold": ("worst hold slack, slow and fast with a 5 % derate", "flow, routed logic", 3),
    "flow_route": ("detailed-routing violations", "flow, routed logic", 0),
}


def specs(config):
    """Every spec row of a signoff configuration and the files it includes, by name."""
    found = {}
    data = tomllib.loads(config.read_text())
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(specs(ROOT / included))
    for row in data.get("spec", []):
        found[row["name"]] = row
    return found


def read_values(path):
    """Figures by row and corner, each a list of (reference, value), from values.csv."""
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values table")
        for line in reader:
            corner = line["where"].split()[0].rstrip(",")
            reference = re.search(r"fref_mhz=([0-9.]+)", line["where"])
            values[line["row"]][corner].append((reference.group(1) if reference else "", float(line["value"])))
    return values


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        if spec["min"] == -spec["max"]:
            return f"within ±{spec['max']:g} {unit}".strip()
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip() if spec["max"] else "0"
    return f"at least {spec['min']:g} {unit}".strip()


def cell(entries, decimals, unit):
    if not entries:
        return ""
    if all(reference for reference, _ in entries) and len(entries) == 2:
        ordered = sorted(entries, key=lambda entry: REFERENCES.index(entry[0]))
        text = " / ".join(f"{value:.{decimals}f}" for _, value in ordered)
    elif len(entries) == 2:
        low, high = sorted(value for _, value in entries)
        text = f"{low:.{decimals}f} to {high:.{decimals}f}"
    elif len(entries) == 1:
        text = f"{entries[0][1]:.{decimals}f}"
    else:
        raise ValueError(f"{len(entries)} figures in one cell")
    return f"{text} {unit}".strip()


def table(values, rows):
    lines = ["| row | limit | typical | slow | fast | bench, source |", "|---|---|---|---|---|---|"]
    for name, (about, source, decimals) in ROWS.items():
        if name not in rows:
            raise ValueError(f"{name}: no such row in the configuration")
        if name not in values:
            raise ValueError(f"{name}: no figure in the run")
        unit = rows[name].get("unit", "")
        cells = [cell(values[name].get(corner, []), decimals, unit) for corner in CORNERS]
        lines.append(f"| {name}, {about} | {limit(rows[name])} | {' | '.join(cells)} | {source} |")
    return "\n".join(lines) + "\n"


def replace(document, text, run):
    content = document.read_text()
    start, stop = content.find(BEGIN), content.find(END)
    if start < 0 or stop < start:
        raise ValueError(f"{document}: no results markers")
    marker = f"{BEGIN}: generated by doc/results.py from the values of {run} -->\n"
    document.write_text(content[:start] + marker + text + content[stop:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run the figures come from, as the documents name it")
    parser.add_argument("values", nargs="+", type=Path, help="values.csv of each configuration")
    parser.add_argument("--write", nargs="*", type=Path, default=[ROOT / "README.md", ROOT / "doc" / "datasheet.md"])
    arguments = parser.parse_args()
    values, rows = {}, {}
    for path in arguments.values:
        values.update(read_values(path))
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if not config.name.endswith(".limits.toml"):
            rows.update(specs(config))
    text = table(values, rows)
    for document in arguments.write:
        replace(document, text, arguments.run)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
