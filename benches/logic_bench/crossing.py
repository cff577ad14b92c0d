import json
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "chivel_logic"
LOGIC_CLOCK, FEEDBACK_CLOCK = "clk", "fb2"
SIM_CYCLES = 1100  # more than the 1024 steps of a 10-bit counter, so every value is seen


class CrossingError(RuntimeError):
    pass


# NETLIST
def yosys(sources, folder, top=TOP, clock=FEEDBACK_CLOCK, reset="rst_n", cycles=SIM_CYCLES):
    """Flattened netlist as the JSON module, and the VCD of a run with only clock toggling."""
    if shutil.which("yosys") is None:
        raise CrossingError("yosys is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, waves = folder / "crossing.json", folder / "crossing.vcd"
    for path in (netlist, waves):
        path.unlink(missing_ok=True)
    files = " ".join(str(Path(source).resolve()) for source in sources)
    script = (f"read_slang {files} --top {top}; hierarchy -top {top}; proc; flatten; opt_clean; "
              f"write_json {netlist}; sim -clock {clock} -resetn {reset} -rstlen 4 -n {cycles} -vcd {waves}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=folder)
    (folder / "crossing.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"yosys stopped with exit {done.returncode}; see {folder / 'crossing.log'}")
    if not netlist.is_file() or not waves.is_file():
        raise CrossingError("yosys wrote no netlist or no waves")
    try:
        module = json.loads(netlist.read_text())["modules"][top]
    except (ValueError, KeyError) as error:
        raise CrossingError(f"the netlist has no module {top}: {error}") from None
    return module, waves.read_text()


class Netlist:
    """Bit-level view of a flattened Yosys JSON module. Every cell with a CLK port is a flop, and
    every other cell passes each input bit to each output bit."""

    def __init__(self, module):
        try:
            self.ports = {name: port["bits"] for name, port in module["ports"].items()}
            self.directions = {name: port["direction"] for name, port in module["ports"].items()}
            self.cells = module["cells"]
            self.names = module.get("netnames", {})
        except (KeyError, TypeError) as error:
            raise CrossingError(f"the netlist is garbled: {error}") from None
        self.readers = defaultdict(list)   # bit: (cell, port, index)
        self.driver = {}                   # bit: (cell, port, index)
        for name, cell in self.cells.items():
            directions = cell.get("port_directions", {})
            for port, bits in cell["connections"].items():
                if directions.get(port) not in ("input", "output"):
                    raise CrossingError(f"cell {name} port {port} has no direction")
                for index, bit in enumerate(bits):
                    if isinstance(bit, str):
                        continue
                    if directions[port] == "output":
                        self.driver[bit] = (name, port, index)
                    else:
                        self.readers[bit].append((name, port, index))
        self.port_of = {bit: name for name, bits in self.ports.items() for bit in bits if not isinstance(bit, str)}

    def is_flop(self, name):
        return "CLK" in self.cells[name]["connections"]

    def domain(self, name):
        clock = self.cells[name]["connections"]["CLK"][0]
        return self.port_of.get(clock, f"net {clock}")

    def flops(self):
        return [name for name in self.cells if self.is_flop(name)]

    def fanout(self, bit):
        """Flop inputs reached from bit, each with whether combinational logic lay on the way."""
        reached, seen = [], set()
        stack = [(bit, False)]
        while stack:
            current, through = stack.pop()
            if (current, through) in seen:
                continue
            seen.add((current, through))
            for cell, port, index in self.readers.get(current, []):
                if self.is_flop(cell):
                    if port != "CLK":
                        reached.append((cell, port, index, through))
                    continue
                for out_port, bits in self.cells[cell]["connections"].items():
                    if self.cells[cell]["port_directions"][out_port] == "output":
                        stack.extend((out, True) for out in bits if not isinstance(out, str))
        return reached

    def fanin_ports(self, bits):
        """Module input ports reached backwards from bits through combinational cells only."""
        found, seen, stack = set(), set(), [bit for bit in bits if not isinstance(bit, str)]
        while stack:
            bit = stack.pop()
            if bit in seen:
                continue
            seen.add(bit)
            if bit in self.port_of and self.directions[self.port_of[bit]] == "input":
                found.add(self.port_of[bit])
            if bit not in self.driver:
                continue
            cell = self.driver[bit][0]
            if self.is_flop(cell):
                continue
            for port, inputs in self.cells[cell]["connections"].items():
                if self.cells[cell]["port_directions"][port] == "input":
                    stack.extend(inputs)
        return found

    def wire_of(self, bit):
        """A public net name holding bit, and the bit's index in it."""
        for name, net in self.names.items():
            if net.get("hide_name"):
                continue
            if bit in net["bits"]:
                return name, net["bits"].index(bit)
        return None


# WAVES
def read_vcd(text):
    """Value history of every variable: name to a list of (time, value string, MSB first)."""
    if "$enddefinitions" not in text:
        raise CrossingError("the VCD has no definitions")
    head, body = text.split("$enddefinitions", 1)
    codes = {}
    for width, code, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", head):
        codes.setdefault(code, []).append((name, int(width)))
    history = defaultdict(list)
    time = 0
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            time = int(line[1:])
            continue
        if line[0] in "bB":
            value, code = line[1:].split()
        else:
            value, code = line[0], line[1:]
        for name, width in codes.get(code, []):
            history[name].append((time, value.rjust(width, value[0] if value[0] in "xz" else "0")))
    if not history:
        raise CrossingError("the VCD holds no values")
    return history


def steps(history, bits):
    """Successive known values of the given (wire, index) bits, sampled at every time one changes."""
    times = sorted({time for wire, _ in bits for time, _ in history.get(wire, [])})
    values, now = [], {}
    for wire, _ in bits:
        if wire not in history:
            raise CrossingError(f"{wire} is not in the waves")
    changes = {wire: iter(history[wire]) for wire, _ in bits}
    pending = {wire: next(changes[wire], None) for wire in changes}
    for time in times:
        for wire in pending:
            while pending[wire] is not None and pending[wire][0] <= time:
                now[wire] = pending[wire][1]
                pending[wire] = next(changes[wire], None)
        word = []
        for wire, index in bits:
            text = now.get(wire)
            word.append(None if text is None else text[len(text) - 1 - index])
        if all(bit in "01" for bit in word if bit is not None) and None not in word:
            if not values or values[-1] != tuple(word):
                values.append(tuple(word))
    return values


def gray_like(values):
    """Steps that change more than one bit, and the number of distinct values seen."""
    jumps = sum(1 for old, new in zip(values, values[1:]) if sum(a != b for a, b in zip(old, new)) > 1)
    return jumps, len(set(values))


# CHECKS
def crossings(module, vcd_text, source=FEEDBACK_CLOCK, target=LOGIC_CLOCK):
    """Every flop-to-flop bit path between the two clock domains, judged. A path is good when it
    goes from a source register straight into the D pin of a first synchroniser flop, whose
    output feeds exactly one flop of its own clock, and the source bits that reach one
    destination register change one at a time over a whole run of the counters."""
    net = Netlist(module)
    history = read_vcd(vcd_text)
    paths = []
    for flop in net.flops():
        domain = net.domain(flop)
        if domain not in (source, target):
            continue
        for index, bit in enumerate(net.cells[flop]["connections"]["Q"]):
            if isinstance(bit, str):
                continue
            for cell, port, dest_index, through in net.fanout(bit):
                if net.domain(cell) != domain:
                    paths.append({"from": flop, "bit": index, "to": cell, "port": port, "to_bit": dest_index,
                                  "logic": through, "into": net.domain(cell), "problems": []})

    groups = defaultdict(list)
    for path in paths:
        if path["into"] != target:
            path["problems"].append(f"enters the {path['into']} domain")
            continue
        if path["logic"] or path["port"] != "D":
            path["problems"].append(f"reaches {path['port']} through logic" if path["logic"] else
                                    f"reaches the {path['port']} pin")
            continue
        out = net.cells[path["to"]]["connections"]["Q"][path["to_bit"]]
        readers = net.readers.get(out, [])
        if len(readers) != 1 or not net.is_flop(readers[0][0]) or readers[0][1] != "D" \
                or net.domain(readers[0][0]) != target or out in net.port_of:
            path["problems"].append("the destination is not the first flop of a synchroniser")
        groups[path["to"]].append(path)

    for destination, members in groups.items():
        bits = []
        for path in members:
            wire = net.wire_of(net.cells[path["from"]]["connections"]["Q"][path["bit"]])
            if wire is None:
                raise CrossingError(f"no named wire holds the output of {path['from']}")
            bits.append(wire)
        jumps, distinct = gray_like(steps(history, bits))
        if distinct < 2:
            problem = "the source never changed in the run"
        elif jumps:
            problem = f"the source changed more than one bit in {jumps} steps"
        else:
            continue
        for path in members:
            path["problems"].append(problem)
    return paths


def clear_inputs(module, output="clear"):
    """Module inputs with a path to output that passes through no flop."""
    net = Netlist(module)
    if output not in net.ports:
        raise CrossingError(f"the netlist has no port {output}")
    return sorted(net.fanin_ports(net.ports[output]))


def check(folder, sources=None, top=TOP):
    sources = sources or sorted((ROOT / "rtl").glob("*.sv"))
    module, vcd_text = yosys(sources, folder, top=top)
    paths = crossings(module, vcd_text)
    if not paths:
        raise CrossingError(f"no path from the {FEEDBACK_CLOCK} domain into the {LOGIC_CLOCK} domain was found")
    return {"paths": paths, "clear_inputs": clear_inputs(module)}


if __name__ == "__main__":
    found = check(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "crossing")
    for path in found["paths"]:
        print(path["from"], path["bit"], "->", path["to"], path["to_bit"], "; ".join(path["problems"]) or "good")
    print("clear inputs:", found["clear_inputs"])
