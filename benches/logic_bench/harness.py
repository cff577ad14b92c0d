import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.acquisition import Controls, Loop, settled_time  # noqa: E402

CTRL, STATUS, COUNT, SLIP = 0x0, 0x4, 0x8, 0xC
PICOSECOND = 1e-12


def signed(word):
    """A 32-bit register read as a signed number."""
    return word - (1 << 32) if word & 0x80000000 else word


class ClosedLoop:
    """The logic closed around the acquisition model. The model owns the reference, and ref/4
    (the logic clock) rises delay after every fourth reference edge."""

    def __init__(self, dut, parameters, reference_state=0, fb2_level=0, delay=100e-12):
        self.dut = dut
        self.loop = Loop(parameters)
        if not 0 <= delay < self.loop.period:
            raise ValueError("the ref/4 delay must lie within a reference period")
        self.parameters = parameters
        self.delay = delay
        self.fb2 = fb2_level
        self.origin = int(get_sim_time("ps"))
        self.release = None
        self.cycles = []          # per logic cycle: model time and the logic's state
        self.lock_counts = []     # (time, count) of every window closed while tracking
        self.search_counts = []   # (time, band, count) of every search window
        self.bands = []
        self.task = None
        edge = self.loop.reference_edges(reference_state + 1)[-1]
        self.loop.advance(edge)
        self.posedge = edge + delay

    def start(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.fb2.value = self.fb2
        dut.wide.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.task = cocotb.start_soon(self._run())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    # TIME
    def now(self):
        return (int(get_sim_time("ps")) - self.origin) * PICOSECOND

    def _ticks(self, time):
        return self.origin + round(time / PICOSECOND)

    async def _at(self, time):
        wait = self._ticks(time) - int(get_sim_time("ps"))
        if wait > 0:
            await Timer(wait, unit="ps")

    # MAIN LOOP
    async def _run(self):
        dut, loop = self.dut, self.loop
        while True:
            await self._at(self.posedge)
            dut.clk.value = 1
            await Timer(1, unit="ps")

            controls = Controls(
                en_bias=bool(dut.en_bias.value), en_vco=bool(dut.en_vco.value), preset=bool(dut.preset.value),
                en_pump=bool(dut.en_pump.value), band=int(dut.band.value), rate=bool(dut.rate.value))
            loop.apply(controls)
            clearing = bool(dut.clear.value)
            if clearing:
                dut.wide.value = 0
            self._record(controls)

            edges = loop.reference_edges(4)
            negedge = edges[1] + self.delay
            posedge = edges[3] + self.delay
            events = loop.advance(posedge)

            schedule = [(negedge, 0, "clk")]
            schedule += [(time, 1, "fb2") for time in events.feedback]
            for begin, end in events.monitor:
                if not clearing:
                    schedule.append((begin, 2, "wide"))
                elif end > negedge:
                    schedule.append((max(begin, negedge), 2, "wide"))
            for time, _, kind in sorted(schedule):
                await self._at(time)
                if kind == "clk":
                    dut.clk.value = 0
                elif kind == "fb2":
                    self.fb2 ^= 1
                    dut.fb2.value = self.fb2
                else:
                    dut.wide.value = 1
            self.posedge = posedge

    def _record(self, controls):
        dut = self.dut
        state = {
            "time": self.loop.time,
            "locked": int(dut.locked.value),
            "lol": int(dut.detector.lol.value),
            "cal_fail": int(dut.detector.cal_fail.value),
            "cal_done": int(dut.control.cal_done.value),
            "band": controls.band,
            "preset": controls.preset,
            "en_pump": controls.en_pump,
            "wide": int(dut.wide_synced.value),
            "vctrl": self.loop.vctrl,
        }
        self.cycles.append(state)
        if int(dut.counter.count_valid.value):
            count = int(dut.counter.count.value)
            if int(dut.track.value):
                self.lock_counts.append((self.loop.time, count))
            else:
                self.search_counts.append((self.loop.time, self.bands[-1] if self.bands else controls.band, count))
        if int(dut.search.close.value):
            self.bands.append(controls.band)

    # BENCH ACTIONS
    async def cycles_of(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.cycles_of(cycles)
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.release = self.now()

    async def run_until(self, condition, limit):
        """Logic cycles until condition(state) holds, or until limit seconds after reset release."""
        while self.now() - self.release < limit:
            await RisingEdge(self.dut.clk)
            await Timer(2, unit="ps")
            if self.cycles and condition(self.cycles[-1]):
                return True
        return False

    async def run_for(self, duration):
        end = self.now() + duration
        while self.now() < end:
            await RisingEdge(self.dut.clk)

    def first(self, key):
        """Model time at which key was first seen set after the release, or None."""
        for state in self.cycles:
            if state["time"] >= self.release and state[key]:
                return state["time"]
        return None

    def ever(self, key, after=None):
        start = self.release if after is None else after
        return any(state[key] for state in self.cycles if state["time"] >= start)

    def lock_time(self):
        """Reset release to locked, to the phase error inside +-50 ps for good, and the later of the two (s)."""
        locked = self.first("locked")
        errors = [(time, error) for time, error in self.loop.errors if time >= self.release]
        settled = settled_time(errors)
        if locked is None or settled is None:
            return locked, settled, None
        return locked - self.release, settled - self.release, max(locked, settled) - self.release

    # APB
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value, dut.penable.value = 1, 1, address, data, 0
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await FallingEdge(dut.clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.penable.value = 1, 0, address, 0
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await Timer(1, unit="ps")
        value = int(dut.prdata.value)
        await FallingEdge(dut.clk)
        dut.psel.value, dut.penable.value = 0, 0
        return value


class Results:
    """Case results, one JSON line each, in the file named by CHIVEL_LOGIC_RESULTS."""

    def __init__(self, log):
        self.log = log
        self.path = os.environ.get("CHIVEL_LOGIC_RESULTS")
        self.failed = 0

    def case(self, name, problems, **figures):
        passed = not problems
        if not passed:
            self.failed += 1
            for problem in problems:
                self.log.error("%s: %s", name, problem)
        else:
            self.log.info("%s: passed %s", name, figures or "")
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps({"case": name, "passed": passed, "problems": problems, **figures}) + "\n")
        return passed
