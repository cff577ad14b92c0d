import csv
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    process: str
    passives: str
    vdd: float
    temp: float

    def describe(self):
        return f"{self.process}, {self.passives} passives, {self.vdd:.2f} V, {self.temp:g} C"


CROSSINGS = {
    "ss_cold": Crossing("ss", "wcs", 1.14, -40),
    "ff_hot_low": Crossing("ff", "bcs", 1.14, 125),
    "ss_bcs_hot_high": Crossing("ss", "bcs", 1.26, 125),
    "ff_wcs_cold_low": Crossing("ff", "wcs", 1.14, -40),
}


# PRINTED FIGURES

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)


def printed(text):
    """Every value printed as 'name = number', by name, in the order printed."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def figure(values, name, index=None):
    """The value printed under name, which must be finite. A name printed more than once must repeat one value
    (a .meas line and its echo), unless index picks one of the prints."""
    found = values.get(name, [])
    if not found:
        raise FigureError(f"{name} was not printed")
    if index is None:
        value = found[0]
        if any(not math.isclose(other, value, rel_tol=1e-5, abs_tol=0) for other in found[1:]):
            raise FigureError(f"{name} printed {len(found)} different values where one was expected")
    else:
        if len(found) <= index:
            raise FigureError(f"{name} printed {len(found)} times, no value {index + 1}")
        value = found[index]
    if not math.isfinite(value):
        raise FigureError(f"{name} is {value}")
    return value


def largest_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise FigureError("a worst value needs finite values")
    return max(values, key=abs)


def sample_band(text, row):
    """(low, high) of a 3-sigma row in a values.csv written by signoff sim."""
    found = []
    for line in csv.DictReader(io.StringIO(text)):
        if line.get("row") == row:
            try:
                found.append(float(line["value"]))
            except (TypeError, ValueError):
                raise FigureError(f"{row} has the value {line.get('value')!r}") from None
    if len(found) != 2 or not all(math.isfinite(value) for value in found):
        raise FigureError(f"{row} has {len(found)} finite values in values.csv where low and high were expected")
    return min(found), max(found)


def verdict(value, low=None, high=None):
    """'pass' or 'fail' against a window whose ends may be open; a value with no window gets no verdict."""
    if low is None and high is None:
        return ""
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "pass" if inside else "fail"


# HAND TESTBENCHES

SECTIONS = (("MOSlv", "mos_{process}"), ("MOShv", "mos_{process}"), ("RES", "res_{passives}"), ("CAP", "cap_{passives}"),
            ("HBT", "hbt_{passives}"), ("DIO", "dio_{process}"))


def header(crossing, models):
    """Model sections, supply and temperature of a crossing, for a deck run by hand."""
    lines = [f".lib {Path(models) / 'models' / f'corner{part}.lib'} {section.format(**crossing.__dict__)}"
             for part, section in SECTIONS]
    lines += [f".param vdd={crossing.vdd}", f".temp {crossing.temp}"]
    return "\n".join(lines)


PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


def localise(deck, crossing_header, root, parameters=None):
    """A hand testbench with its model, supply and temperature lines replaced by the crossing's header,
    its includes made absolute, and the single-valued .param lines named in parameters set anew."""
    parameters = dict(parameters or {})
    lines = deck.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise FigureError("the deck has no title line")
    placed = {"vdd": False, "temp": False}
    out = [lines[0], crossing_header]
    for line in lines[1:]:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".lib "):
            continue
        if lowered.startswith(".temp"):
            placed["temp"] = True
            continue
        match = PARAMETER.match(stripped)
        if match and "," not in stripped and len(stripped.split("=")) == 2:
            name = match.group(1)
            if name == "vdd":
                placed["vdd"] = True
                continue
            if name in parameters:
                out.append(f".param {name}={parameters.pop(name)}")
                continue
        include = INCLUDE.match(stripped)
        if include and not Path(include.group(2)).is_absolute():
            out.append(f"{include.group(1)}{Path(root) / include.group(2)}")
            continue
        out.append(line)
    missing = [name for name, seen in placed.items() if not seen] + sorted(parameters)
    if missing:
        raise FigureError(f"the deck sets no {', '.join(missing)} to replace")
    return "\n".join(out) + "\n"
