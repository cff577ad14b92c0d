import copy
import os
import re
import resource
import subprocess
from pathlib import Path

from .waves import WaveformError, read_raw

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|unknown subckt|could not find|no such vector|no such command")


# KLU in place of ngspice's default Sparse 1.3: on the typical lock-band tuning curve it gave the same
# frequencies within 1e-5 ppm for 25% less CPU. Only transients use it, since KLU breaks .noise.
TRANSIENT = "option klu\nset filetype=binary"
SPARSE = "set filetype=binary"
# KLU can find the matrix singular while it steps towards an operating point that Sparse solves (the near-lock
# deck at ss, 1.26 V, -40 C with rate set and vcp at 0.4129 V). Such a transient runs once more on Sparse.
OPERATING_POINT_FAILED = re.compile(r"(?i)transient op failed|operating point could not be simulated")


class SimulationError(RuntimeError):
    pass


class Session:
    """A bench's ngspice runs at one corner, in the folder that signoff gives it."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        self.fref = float(environ.get("SIGNOFF_FREF_MHZ", "200")) * 1e6
        self.root = Path.cwd()
        self.behavioural = [name for name in environ.get("CHIVEL_BEHAVIOURAL", "").split(",") if name]
        self.spent = []  # (deck, CPU seconds) of each run in order
        self.resolved = []  # transients whose operating point failed on KLU and were run on Sparse
        self.moved = []  # deck lines after the header that set another supply or temperature

    @property
    def cpu_seconds(self):
        return sum(seconds for _, seconds in self.spent)

    @property
    def runs(self):
        return len(self.spent)

    def at(self, vdd, temp, fref=None):
        """The same corner's models at another supply and temperature (and reference, if given): its decks set
        them after the header, and its runs go to a folder of their own. Its runs count in this session's CPU."""
        moved = copy.copy(self)
        moved.vdd, moved.temp = float(vdd), float(temp)
        moved.fref = self.fref if fref is None else float(fref)
        moved.folder = self.folder / f"at_{moved.vdd:g}v_{moved.temp:g}c_{moved.fref / 1e6:g}mhz"
        moved.folder.mkdir(exist_ok=True)
        moved.moved = [f".temp {moved.temp:g}", f".param vdd={moved.vdd:g}"]
        moved.corner = f"{self.corner}, {moved.vdd:g} V, {moved.temp:g} C"
        return moved

    def deck(self, title, body, top=False):
        lines = [f"* {title}", f'.include "{self.header}"', *self.moved, f'.include "{self.cells()}"']
        if top:
            lines.append(f'.include "{self.root / "cells" / "chivel.sp"}"')
        return "\n".join(lines + [body, ".end", ""])

    def cells(self):
        """The signoff netlist, with the blocks named in CHIVEL_BEHAVIOURAL swapped for their bench models."""
        if not self.behavioural:
            return self.netlist
        text = self.netlist.read_text()
        for name in self.behavioural:
            model = self.root / "benches" / "behavioural" / f"{name}.sp"
            if not model.is_file():
                raise SimulationError(f"no behavioural model of {name}")
            text, found = re.subn(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n", "", text)
            if not found:
                raise SimulationError(f"{name} is not in the netlist")
            text += "\n" + model.read_text()
        mixed = self.folder / "cells_mixed.spice"
        mixed.write_text(text)
        return mixed

    def _run(self, name, text, control):
        """Run a deck with the given control block; returns ngspice's output. Any ngspice error raises."""
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(text.replace("\n.end\n", f"\n.control\n{control}\n.endc\n.end\n"))
        started = _child_cpu()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        used = _child_cpu() - started
        self.spent.append((name, used))
        bad = [line.strip() for line in (done.stdout + done.stderr).split("\n") if ERRORS.search(line)]
        if done.returncode != 0 or bad:
            raise SimulationError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")
        return done.stdout

    def operating_point(self, name, text, nodes=None, before=""):
        """Node voltages of the DC operating point of a deck that has no analysis of its own; every node without
        nodes. before holds control lines run ahead of op."""
        output = self._run(name, text, f"{before}\nop\nprint {' '.join(nodes) if nodes else 'all'}".lstrip("\n"))
        printed = dict(re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$", output))
        if nodes:
            values = {node: float(printed[node]) for node in nodes if node in printed}
            missing = len(values) != len(nodes)
        else:
            values = {f"v({node})": float(value) for node, value in printed.items() if "#" not in node and "(" not in node}
            missing = not values
        if missing:
            raise SimulationError(f"the operating point of {name}.sp printed no value for some nodes; see {self.folder / name}.log")
        return values

    def measure(self, name, text, control, wanted):
        """Run a deck with its own control lines; returns the named scalars that they print."""
        output = self._run(name, text, control)
        printed = dict(re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$", output))
        missing = [value for value in wanted if value not in printed]
        if missing:
            raise SimulationError(f"{name}.sp printed no value for {', '.join(missing)}; see {self.folder / name}.log")
        return {value: float(printed[value]) for value in wanted}

    def simulate(self, name, text, vectors, control="run"):
        """Run one transient deck; returns (time, {vector: values}). Any ngspice error raises. control
        replaces the plain run, for a transient that is stopped, altered and resumed."""
        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        tail = f"{control}\nwrite {raw.name} {' '.join(vectors)}"
        try:
            self._run(name, text, f"{TRANSIENT}\n{tail}")
        except SimulationError as error:
            if not OPERATING_POINT_FAILED.search(str(error)):
                raise
            log = self.folder / f"{name}.log"
            if log.is_file():
                log.replace(self.folder / f"{name}.klu.log")
            self.resolved.append(name)
            self._run(name, text, f"{SPARSE}\n{tail}")
        return self._read(raw, vectors)

    def simulate_each(self, name, text, vectors, steps):
        """Several transients of one deck in one ngspice session, which saves parsing it for each. steps
        holds (label, control lines) pairs, each run after its lines (alters) and written to label.raw.
        Returns {label: (time, {vector: values})}."""
        control = [TRANSIENT]
        for label, lines in steps:
            (self.folder / f"{label}.raw").unlink(missing_ok=True)
            control += [*lines, "run", f"write {label}.raw {' '.join(vectors)}"]
        self._run(name, text, "\n".join(control))
        return {label: self._read(self.folder / f"{label}.raw", vectors) for label, _ in steps}

    def _read(self, raw, vectors):
        try:
            return read_raw(raw, vectors)
        except WaveformError as error:
            raise SimulationError(str(error)) from None


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
