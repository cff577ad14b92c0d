import math
import re

import numpy as np

from .measure import cycle_means


class PowerError(ValueError):
    pass


# NETLIST

def logical_lines(text):
    """SPICE lines with continuations joined and comments removed, blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PowerError(f"a continuation line opens the netlist: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text):
    """Port names of every subcircuit defined in a netlist, by subcircuit name, in lower case."""
    ports = {}
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise PowerError(f"a .subckt line has no name: {line}")
            ports[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    return ports


def instance_nodes(tokens):
    """Nodes and subcircuit of an instance line split into tokens, without its parameters."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise PowerError(f"instance {tokens[0]} names no nodes")
    return positional[:-1], positional[-1]


def split_supply(text, ports, cell="chivel", supply="vdd"):
    """The netlist with every instance inside cell fed from supply through its own 0 V source.

    An instance xname whose subcircuit has a supply port gets the node supply_xname there, and
    vmeter_xname runs from supply to it. Anything else that touches supply inside the cell is refused,
    since its current would reach no meter. Returns the new text and the metered instances in order.
    """
    out, metered, inside, found = [], [], False, False
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            if supply not in tokens[2:]:
                raise PowerError(f"subckt {cell} has no {supply} port")
            inside = found = True
            out.append(line)
            continue
        if not inside:
            out.append(line)
            continue
        if tokens[0].startswith(".ends"):
            out += [f"vmeter_{name} {supply} {supply}_{name} 0" for name in metered]
            out.append(line)
            inside = False
            continue
        if tokens[0].startswith("x"):
            nodes, subckt = instance_nodes(tokens)
            if subckt not in ports:
                if supply in nodes:
                    raise PowerError(f"{tokens[0]} reaches {supply}, but its subckt {subckt} is not defined")
                out.append(line)
                continue
            if len(nodes) != len(ports[subckt]):
                raise PowerError(f"{tokens[0]} has {len(nodes)} nodes, and subckt {subckt} {len(ports[subckt])} ports")
            at = ports[subckt].index(supply) if supply in ports[subckt] else None
            stray = [index for index, node in enumerate(nodes) if node == supply and index != at]
            if stray:
                raise PowerError(f"{tokens[0]} ties {supply} to port {ports[subckt][stray[0]]} of {subckt}")
            if at is None:
                out.append(line)
                continue
            if nodes[at] != supply:
                raise PowerError(f"{tokens[0]} has {nodes[at]} on the {supply} pin of {subckt}")
            name = tokens[0]
            if name in metered:
                raise PowerError(f"instance {name} appears twice in {cell}")
            metered.append(name)
            nodes[at] = f"{supply}_{name}"
            params = [token for token in line.split()[1:] if "=" in token]
            out.append(" ".join([name, *nodes, subckt, *params]))
            continue
        if not tokens[0].startswith(".") and supply in tokens[1:]:
            raise PowerError(f"{tokens[0]} inside {cell} ties to {supply} with no meter")
        out.append(line)
    if not found:
        raise PowerError(f"no subckt {cell} in the netlist")
    if inside:
        raise PowerError(f"subckt {cell} has no .ends")
    if not metered:
        raise PowerError(f"no instance in {cell} has a {supply} pin")
    return "\n".join(out) + "\n", metered


# AVERAGES

def mean_power(time, currents, edges, vdd):
    """Mean power in W of each current from vdd, over the whole cycles from the first edge to the last."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise PowerError("the power window needs at least one whole cycle")
    if not math.isfinite(vdd) or vdd <= 0:
        raise PowerError(f"vdd of {vdd} V")
    return {name: vdd * float(cycle_means(time, values, edges[[0, -1]])[0]) for name, values in currents.items()}


def mismatch(total, parts):
    """Relative difference of the sum of parts from total."""
    if not parts or total <= 0:
        raise PowerError(f"no parts, or a total of {total} W")
    return (sum(parts) - total) / total


# FLOW REPORT

COMPONENTS = ("internal", "switching", "leakage", "total")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def flow_power(text):
    """Internal, switching, leakage and total power in W of each corner of the last report_power section in
    an OpenROAD report.

    A corner's Total row must equal the sum of its components within the report's three digits.
    """
    sections = re.split(r"(?m)^.*report_power\s*$", text)
    if len(sections) < 2:
        raise PowerError("no report_power section in the flow report")
    section = re.split(r"(?m)^=+\s*$", sections[-1])[0]
    corners = {}
    for block in re.split(r"(?m)^Corner:\s*", section)[1:]:
        name = block.split(None, 1)[0] if block.strip() else ""
        total = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", block)
        if not name or total is None:
            raise PowerError(f"corner {name or '(unnamed)'} of the power report has no Total row")
        values = dict(zip(COMPONENTS, (float(value) for value in total.groups())))
        if any(value < 0 or not math.isfinite(value) for value in values.values()):
            raise PowerError(f"corner {name} reports {values}")
        parts = values["internal"] + values["switching"] + values["leakage"]
        if not math.isclose(parts, values["total"], rel_tol=0.01, abs_tol=1e-8):
            raise PowerError(f"corner {name}: components add up to {parts:.3e} W, not the total {values['total']:.3e} W")
        if name in corners:
            raise PowerError(f"corner {name} appears twice in the power report")
        corners[name] = values
    if not corners:
        raise PowerError("the report_power section names no corner")
    return corners
