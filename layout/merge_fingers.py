import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(text):
    pairs = [item.split("=", 1) for item in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise NetlistError(f"unreadable parameters {text}")
    return {key.lower(): value for key, value in pairs}


def merge(lines):
    """The netlist lines with fingers in parallel joined into one device each, at the place of its first finger.

    Magic extracts every gate finger as a device of its own, which gives the divider six times the PSP
    instances of its schematic and every bench about a quarter more CPU. Fingers with the same gate,
    bulk, model and other parameters on the same two diffusion nets, in either order, become one device
    with ng set to their count and their widths, junction areas and perimeters summed on each net. Every
    other line, the extracted capacitances among them, is kept as it is.
    """
    groups, kept = defaultdict(list), []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read, so a device could lose its parameters")
        match = MOS.match(line.strip())
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "ng" in values and number(values["ng"]) != 1:
            raise NetlistError(f"{name} already has ng={values['ng']}")
        missing = [key for key in (*SUMMED, "l") if key not in values]
        if missing:
            raise NetlistError(f"{name} has no {', '.join(missing)}")
        others = tuple(sorted((key, value) for key, value in values.items() if key not in (*SUMMED, "ng")))
        key = (frozenset((drain, source)), gate, bulk, model, others)
        if key not in groups:
            kept.append(key)
        groups[key].append((name, drain, source, values))

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, _ = fingers[0]
        _, gate, bulk, model, others = item
        sums = {"w": sum(number(values["w"]) for *_, values in fingers)}
        for side, own, other in (("d", "ad", "as"), ("s", "as", "ad")):
            for _, finger_drain, _, values in fingers:
                key = own if finger_drain == drain else other
                sums[f"a{side}"] = sums.get(f"a{side}", 0.0) + number(values[key])
                perimeter = "p" + key[1]
                sums[f"p{side}"] = sums.get(f"p{side}", 0.0) + number(values[perimeter])
        text = " ".join([f"w={sums['w'] * 1e6:.6g}u", f"l={dict(others)['l']}", f"ng={len(fingers)}",
                         f"as={sums['as'] * 1e12:.6g}p", f"ad={sums['ad'] * 1e12:.6g}p",
                         f"ps={sums['ps'] * 1e6:.6g}u", f"pd={sums['pd'] * 1e6:.6g}u",
                         *(f"{key}={value}" for key, value in others if key != "l")])
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")
    return merged


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    Path(target).write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
