import json
import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import COUNT, CTRL, SLIP, STATUS, ClosedLoop, Results
from model.acquisition import BandTable, Parameters, window_count

ROOT = Path(__file__).resolve().parents[2]
TABLE = BandTable.read(ROOT / "tests" / "cases" / "band_table_typical.csv")
VDD = 1.2
WINDOW_LOW, WINDOW_HIGH = 0.3, VDD - 0.3
LOCK_LIMIT = 10e-6          # reset release to lock
CAL_FAIL_LIMIT = 13e-6      # a failing search must have said so by then
SETTLE_AFTER = 2e-6         # run on after lock to see the phase error stay inside 50 ps
LOCK_TIME_MODE = "CHIVEL_LOCK_PARAMETERS" in os.environ


def parameters(fref=200e6, **changes):
    return Parameters(table=TABLE, fref=fref, vdd=VDD, **changes)


async def bring_up(dut, params, rate=False, manual_band=None, **placement):
    bench = ClosedLoop(dut, params, **placement).start()
    await bench.reset()
    if rate or manual_band is not None:
        value = 1 | (rate << 9)
        if manual_band is not None:
            value |= 2 | (manual_band << 4)
        await bench.write(CTRL, value)
    return bench


def lock_checks(bench, problems, limit=LOCK_LIMIT):
    locked, settled, total = bench.lock_time()
    if locked is None:
        problems.append("locked never rose")
    elif locked > limit:
        problems.append(f"locked rose {locked * 1e6:.2f} us after reset release")
    if bench.ever("cal_fail"):
        problems.append("cal_fail set")
    if bench.ever("lol"):
        problems.append("lol set")
    vctrl = bench.loop.vctrl
    if not WINDOW_LOW <= vctrl <= WINDOW_HIGH:
        problems.append(f"landed vctrl {vctrl:.3f} V is outside the control window")
    return locked, settled, total


def lock_figures(locked, settled, total):
    return {"locked_us": locked and round(locked * 1e6, 3), "settled_us": settled and round(settled * 1e6, 3),
            "lock_time_us": total and round(total * 1e6, 3)}


def cal_fail_checks(bench, problems):
    """cal_fail rises ten 64-cycle windows after the preset release, within the logic's own latency."""
    release, failed = bench.first("en_pump"), bench.first("cal_fail")
    if release is None or failed is None:
        problems.append("the pump never started or cal_fail never rose")
        return None
    windows = (failed - release) * bench.parameters.fref / 64
    if not 10 <= windows <= 10.3:
        problems.append(f"cal_fail rose {windows:.2f} windows after the preset release, not 10")
    return round(windows, 3)


def counts_checks(bench, problems, expect_lock_counts=True):
    """Every lock-window count after locked rose is within one of 64, and every search count within
    one of the count of the band's frequency at the preset level."""
    locked = bench.first("locked")
    if expect_lock_counts and locked is not None:
        bad = [count for time, count in bench.lock_counts if time > locked and abs(count - 64) > 1]
        if bad:
            problems.append(f"lock-window counts off target after lock: {bad[:5]}")
    fref = bench.parameters.fref
    for _, band, count in bench.search_counts:
        expected = window_count(TABLE.frequency(band, VDD / 2), fref)
        if abs(count - expected) >= 1.0:
            problems.append(f"band {band} counted {count}, its frequency gives {expected:.2f}")


# NORMAL OPERATION
@cocotb.test(skip=LOCK_TIME_MODE)
async def reset_and_bring_up(dut):
    results = Results(dut._log)

    bench = ClosedLoop(dut, parameters()).start()
    dut.rst_n.value = 0
    await Timer(3, unit="ns")
    problems = []
    quiet = {"en_bias": 0, "en_vco": 0, "preset": 0, "en_pump": 0, "locked": 0, "clear": 0, "rate": 0}
    for name, value in quiet.items():
        if int(getattr(dut, name).value) != value:
            problems.append(f"{name} is {getattr(dut, name).value} during reset")
    await bench.reset()
    await bench.run_until(lambda state: state["preset"], 1e-6)
    preset = bench.first("preset")
    if preset is None or not 0.3e-6 <= preset - bench.release <= 0.5e-6:
        problems.append("oscillator and preset did not start 0.3 to 0.5 us after release")
    bench.stop()
    results.case("reset", problems)

    for fref, rate, name in ((200e6, False, "bring_up_200"), (193.75e6, True, "bring_up_193m75_rate")):
        bench = await bring_up(dut, parameters(fref), rate=rate)
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
        await bench.run_for(SETTLE_AFTER)
        bench.stop()
        problems = []
        figures = lock_figures(*lock_checks(bench, problems))
        if figures["lock_time_us"] is None or figures["lock_time_us"] > LOCK_LIMIT * 1e6:
            problems.append(f"lock time {figures['lock_time_us']} us")
        if rate and not int(dut.rate.value):
            problems.append("rate is not set")
        counts_checks(bench, problems)
        results.case(name, problems, band=int(dut.band.value), vctrl=round(bench.loop.vctrl, 4), **figures)


# SEARCHES THAT CANNOT SUCCEED
@cocotb.test(skip=LOCK_TIME_MODE)
async def impossible_searches(dut):
    results = Results(dut._log)
    for name, target, band in (("above_band_15", 7.25e9, 15), ("below_band_0", 5.90e9, 0)):
        bench = await bring_up(dut, parameters(target / 32))
        done = await bench.run_until(lambda state: state["cal_fail"] or state["locked"], CAL_FAIL_LIMIT)
        bench.stop()
        problems = []
        if not done or not bench.ever("cal_fail"):
            problems.append("cal_fail was not set")
        if bench.ever("locked"):
            problems.append("locked rose")
        if int(dut.band.value) != band:
            problems.append(f"ended on band {int(dut.band.value)}")
        windows = cal_fail_checks(bench, problems)
        results.case(name, problems, cal_fail_windows=windows)

    bench = await bring_up(dut, parameters(icp=0.0))
    await bench.run_until(lambda state: state["cal_fail"] or state["locked"], CAL_FAIL_LIMIT)
    await bench.run_for(1e-6)
    bench.stop()
    problems = []
    close = [count for _, count in bench.lock_counts if abs(count - 64) <= 1]
    if len(close) < len(bench.lock_counts) or not close:
        problems.append(f"the dead-pump counts are not all within one of 64: {[c for _, c in bench.lock_counts]}")
    if bench.ever("locked"):
        problems.append("locked rose with a dead pump")
    windows = cal_fail_checks(bench, problems)
    results.case("dead_pump", problems, cal_fail_windows=windows)


# SEARCH OVER THE BAND TABLE
@cocotb.test(skip=LOCK_TIME_MODE)
async def target_sweep(dut):
    results = Results(dut._log)
    low, high = TABLE.frequency(0, 0.45), TABLE.frequency(15, 0.75)
    steps = 11
    for index in range(steps):
        target = low + (high - low) * index / (steps - 1)
        bench = await bring_up(dut, parameters(target / 32), delay=(100 + 200 * index) * 1e-12)
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
        await bench.run_for(0.5e-6)
        bench.stop()
        problems = []
        figures = lock_figures(*lock_checks(bench, problems))
        counts_checks(bench, problems)
        results.case(f"target_{target / 1e9:.3f}_ghz", problems, band=int(dut.band.value),
                     vctrl=round(bench.loop.vctrl, 4), **figures)


@cocotb.test(skip=LOCK_TIME_MODE)
async def band_zero_search(dut):
    results = Results(dut._log)
    target = TABLE.frequency(0, VDD / 2)
    for index in range(6):
        placement = {"reference_state": index % 4, "fb2_level": index % 2, "delay": (100 + 400 * index) * 1e-12}
        bench = await bring_up(dut, parameters(target / 32, phase=index / 6), **placement)
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
        await bench.run_for(0.5e-6)
        bench.stop()
        problems = []
        figures = lock_figures(*lock_checks(bench, problems))
        counts_checks(bench, problems)
        searched = [band for _, band, _ in bench.search_counts]
        if searched != [8, 4, 2, 1, 0]:
            problems.append(f"searched bands {searched}, not 8, 4, 2, 1 and 0")
        if int(dut.band.value) != 0:
            problems.append(f"ended on band {int(dut.band.value)}")
        results.case(f"band_0_phase_{index}", problems, **figures)


# LOSS OF LOCK
@cocotb.test(skip=LOCK_TIME_MODE)
async def loss_of_lock(dut):
    results = Results(dut._log)

    # With a monitor that never flags, loss of lock must come from the slip alone.
    for name in ("reference_switch", "pinned_at_window_edge", "slip_with_blind_monitor"):
        blind = name == "slip_with_blind_monitor"
        bench = await bring_up(dut, parameters(threshold=1.0 if blind else 100e-12))
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
        await bench.run_for(1e-6)
        problems = []
        if not bench.ever("locked") or bench.ever("lol"):
            problems.append("no clean lock before the disturbance")
        disturbed = bench.now()
        if name == "reference_switch":
            bench.loop.set_reference(193.75e6)
        else:
            bench.loop.set_table(TABLE.scaled(0.96))
        await bench.run_until(lambda state: state["lol"], disturbed - bench.release + 4e-6)
        status = await bench.read(STATUS)
        slip = await bench.read(SLIP)
        if not status & 0x2 or status & 0x1:
            problems.append(f"STATUS reads {status:#x} after the disturbance, not lol without locked")
        slip = slip - (1 << 32) if slip & 0x80000000 else slip
        if name != "reference_switch" and bench.loop.vcp < VDD - 0.15:
            problems.append(f"vcp {bench.loop.vcp:.3f} V is not pinned at the top")
        if blind and abs(slip) < 2:
            problems.append(f"SLIP reads {slip} at loss of lock")
        lol_time = bench.first("lol")
        figures = {"slip": slip, "lol_after_us": lol_time and round((lol_time - disturbed) * 1e6, 3)}

        # relock onto the new reference, with rate set for 193.75 MHz
        if name == "reference_switch":
            await bench.write(CTRL, 1 | (1 << 8) | (1 << 9))
            relocked_from = bench.now()
            await bench.run_until(lambda state: state["locked"] and state["time"] > relocked_from + 1e-6,
                                  relocked_from - bench.release + LOCK_LIMIT)
            if not any(state["locked"] for state in bench.cycles if state["time"] > relocked_from + 1e-6):
                problems.append("no lock after relock at 193.75 MHz")
            if not WINDOW_LOW <= bench.loop.vctrl <= WINDOW_HIGH:
                problems.append(f"vctrl {bench.loop.vctrl:.3f} V after relock")
            figures["relocked_band"] = int(dut.band.value)
        bench.stop()
        results.case(name, problems, **figures)


@cocotb.test(skip=LOCK_TIME_MODE)
async def divider_phase_sweep(dut):
    results = Results(dut._log)
    for state in range(4):
        for level in range(2):
            # A zero delay puts fb/2 edges on the logic clock edges once locked.
            delay = 0.0 if (state + level) % 2 == 0 else 2.5e-9
            placement = {"reference_state": state, "fb2_level": level, "delay": delay}
            bench = await bring_up(dut, parameters(phase=(2 * state + level) / 8), **placement)
            await bench.run_until(lambda s: s["locked"] or s["cal_fail"], LOCK_LIMIT + 1e-6)
            await bench.run_for(SETTLE_AFTER)
            bench.stop()
            problems = []
            figures = lock_figures(*lock_checks(bench, problems))
            counts_checks(bench, problems)
            results.case(f"divider_start_{state}_{level}", problems, **figures)


# REGISTERS
@cocotb.test(skip=LOCK_TIME_MODE)
async def registers(dut):
    results = Results(dut._log)
    bench = ClosedLoop(dut, parameters()).start()
    await bench.reset()
    problems = []
    expected = {CTRL: 0x1, STATUS: 0x80, COUNT: 0x0, SLIP: 0x0}
    for address, value in expected.items():
        read = await bench.read(address)
        if read != value:
            problems.append(f"register {address:#x} reads {read:#x} after reset, not {value:#x}")

    await bench.write(CTRL, 0x2A3)
    read = await bench.read(CTRL)
    if read != 0x2A3:
        problems.append(f"CTRL reads {read:#x} after writing 0x2a3")
    await bench.write(CTRL, 0x1 | (1 << 8))
    read = await bench.read(CTRL)
    if read != 0x1:
        problems.append(f"CTRL reads {read:#x} after a relock write, not 0x1")
    for address in (STATUS, COUNT, SLIP):
        before = await bench.read(address)
        await bench.write(address, 0xFFFFFFFF)
        after = await bench.read(address)
        if before != after:
            problems.append(f"register {address:#x} changed on a write")

    await bench.write(CTRL, 0x0)
    await bench.cycles_of(4)
    if int(dut.en_bias.value) or int(dut.en_vco.value):
        problems.append("bias or oscillator still enabled with CTRL.enable clear")
    await bench.write(CTRL, 0x1)
    await bench.run_until(lambda state: state["locked"] or state["cal_fail"], 13e-6)
    count = await bench.read(COUNT)
    if abs(count - 64) > 1:
        problems.append(f"COUNT reads {count} in lock")
    status = await bench.read(STATUS)
    if status & 0xF != 0x5 or (status >> 4) != int(dut.band.value):
        problems.append(f"STATUS reads {status:#x} in lock")
    bench.stop()
    results.case("registers", problems)

    # MANUAL BAND AND RELOCK
    bench = await bring_up(dut, parameters(), manual_band=6)
    await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT)
    problems = []
    if bench.search_counts:
        problems.append("a manual band still ran the search")
    lock_checks(bench, problems)
    await bench.write(CTRL, 0x1 | (1 << 8))
    relocked_from = bench.now()
    await bench.cycles_of(5)
    if int(dut.locked.value) or not int(dut.preset.value):
        problems.append("relock did not drop locked and preset the filter")
    await bench.run_until(lambda state: state["locked"] and state["time"] > relocked_from + 1e-6,
                          relocked_from - bench.release + LOCK_LIMIT)
    bench.stop()
    if not any(state["locked"] for state in bench.cycles if state["time"] > relocked_from + 1e-6):
        problems.append("no lock after relock")
    if len(bench.search_counts) < 4:
        problems.append("relock without the manual bit ran no search")
    results.case("manual_band_and_relock", problems, band=int(dut.band.value))


# LOCK TIME FOR GIVEN MODEL PARAMETERS
@cocotb.test(skip=not LOCK_TIME_MODE)
async def lock_time(dut):
    settings = json.loads(Path(os.environ["CHIVEL_LOCK_PARAMETERS"]).read_text())
    table = BandTable.read(settings["table"]) if settings.get("table") else TABLE
    if settings.get("ko"):
        table = table.linear(settings["ko"], settings.get("vdd", VDD) / 2)
    params = Parameters(table=table, fref=settings.get("fref", 200e6), icp=settings.get("icp", 200e-6),
                        threshold=settings.get("threshold", 100e-12), vdd=settings.get("vdd", VDD))
    tuned = ("r1", "c1", "c2", "r3", "c3", "cvar", "rate_gain", "start_delay")
    params = replace(params, **{key: settings[key] for key in tuned if key in settings})

    # The feedback phase at the preset release follows from the divider's start, and acquisition
    # time depends on it, so the worst run over the given starts is returned.
    runs = []
    for phase in settings.get("phases", [0.0]):
        bench = await bring_up(dut, replace(params, phase=phase), rate=bool(settings.get("rate")))
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], settings.get("limit", 20e-6))
        await bench.run_for(SETTLE_AFTER)
        bench.stop()
        figures = lock_figures(*bench.lock_time())
        figures.update(phase=phase, band=int(dut.band.value), vctrl=round(bench.loop.vctrl, 4),
                       cal_fail=int(bench.ever("cal_fail")))
        runs.append(figures)
    worst = max(runs, key=lambda run: math.inf if run["lock_time_us"] is None or run["cal_fail"] else run["lock_time_us"])
    Path(os.environ["CHIVEL_LOCK_RESULT"]).write_text(json.dumps(dict(worst, runs=runs)) + "\n")
