import json
import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import COUNT, CTRL, SLIP, STATUS, ClosedLoop, Results, signed
from model.acquisition import PRESET_LEVEL, BandTable, Parameters, window_count
from model.band_table import TARGET_COUNT, search

ROOT = Path(__file__).resolve().parents[2]
TABLE = BandTable.read(ROOT / "tests" / "cases" / "band_table_typical.csv")
VDD = 1.2
WINDOW_LOW, WINDOW_HIGH = 0.3, VDD - 0.3
LOCK_LIMIT = 10e-6          # reset release to lock
CAL_FAIL_LIMIT = 13e-6      # a failing search must have said so by then
SETTLE_AFTER = 2e-6         # run on after lock to see the phase error stay inside 50 ps
BUSY_LIMIT = 21             # logic cycles from a phase error held over the threshold to lol
QUIET_CYCLES = 16           # quiet monitor cycles before lock
DECISION_LAG = 2            # logic cycles from the sixteenth quiet cycle to locked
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
        expected = window_count(TABLE.frequency(band, PRESET_LEVEL * VDD), fref)
        if abs(count - expected) >= 1.0:
            problems.append(f"band {band} counted {count}, its frequency gives {expected:.2f}")


def preset_counts(fref):
    return [window_count(TABLE.frequency(band, PRESET_LEVEL * VDD), fref) for band in range(16)]


def search_checks(bench, problems):
    """The band follows the search rule on the counts that the logic measured, and it is the nearer
    of the two bands that bracket the target by their counts at the preset, except inside the tie
    zone where count quantisation can pick either. The landing error is at most half a step plus
    one count, and at band 0 also the estimate's own error."""
    band = int(bench.dut.band.value)
    counts = preset_counts(bench.parameters.fref)
    measured = [round(count) for count in counts]
    tried = [trial for _, trial, _ in bench.search_counts]
    for _, trial, count in bench.search_counts:
        measured[trial] = count
    rule, trials = search(measured)
    if trials != tried:
        problems.append(f"searched bands {tried}, the rule searches {trials}")
    elif band != rule:
        problems.append(f"ended on band {band}, the measured counts give band {rule}")

    lower = max([index for index, count in enumerate(counts) if count < TARGET_COUNT] or [0])
    lower = min(lower, 14)
    upper = lower + 1
    step = counts[upper] - counts[lower]
    middle, tie, slack = (counts[lower] + counts[upper]) / 2, 1.0, 0.0
    if lower == 0:
        # Band 0 is judged on c1 less the mean step, so the middle moves by half the estimate's error
        # and the count errors of c1 and c8 weigh 15/14 and 1/14.
        estimate = counts[1] - (counts[8] - counts[1]) / 7
        slack = abs(estimate - counts[0])
        middle, tie = (counts[1] + estimate) / 2, 16 / 14 + slack / 2
    if abs(middle - TARGET_COUNT) > tie:
        nearer = lower if middle > TARGET_COUNT else upper
        if band != nearer:
            problems.append(f"ended on band {band}, band {nearer} is nearer the target")
    if band not in (lower, upper):
        problems.append(f"ended on band {band}, outside the bracketing bands {lower} and {upper}")
        return None
    error = counts[band] - TARGET_COUNT
    beyond = (counts[0] - TARGET_COUNT > (counts[1] - counts[0]) / 2
              or TARGET_COUNT - counts[15] > (counts[15] - counts[14]) / 2)
    if beyond:
        return None
    if abs(error) > step / 2 + 1 + slack:
        problems.append(f"landed {error:+.2f} counts off with a step of {step:.2f}")
    return round(error, 3)


def decision_checks(bench, problems, expected):
    """locked rises within DECISION_LAG logic cycles of the sixteenth consecutive quiet cycle of the
    synchronised monitor flag, and the window count in hand at that cycle reads expected."""
    quiet, decided = 0, None
    for index, state in enumerate(bench.cycles):
        quiet = quiet + 1 if state["en_pump"] and not state["wide"] else 0
        if quiet == QUIET_CYCLES:
            decided = index
            break
    if decided is None:
        problems.append(f"the monitor was never quiet for {QUIET_CYCLES} cycles")
        return {}
    moment = bench.cycles[decided]["time"]
    in_hand = [count for time, count in bench.lock_counts if time <= moment]
    count = in_hand[-1] if in_hand else None
    if count != expected:
        problems.append(f"the window count in hand at the lock decision is {count}, not {expected}")
    locked = next((index for index, state in enumerate(bench.cycles) if state["locked"]), None)
    lag = None if locked is None else locked - decided
    if lag is None:
        problems.append("locked never rose after the sixteenth quiet cycle")
    elif not 0 < lag <= DECISION_LAG:
        problems.append(f"locked rose {lag:+d} logic cycles from the sixteenth quiet cycle, "
                        f"not +1 to +{DECISION_LAG}")
    return {"count_in_hand": count, "lock_lag_cycles": lag}


def slip_checks(bench, slip, problems, from_slip=True):
    """At loss of lock SLIP holds the sum of the window errors since lock, which reached 2 in size
    with the last window. A loss of lock from the monitor leaves it under 2."""
    locked, lol = bench.first("locked"), bench.first("lol")
    errors = [count - 64 for time, count in bench.lock_counts if locked and lol and locked < time < lol]
    if not from_slip:
        if abs(slip) >= 2:
            problems.append(f"SLIP reads {slip} at a loss of lock from the monitor")
    elif not errors or abs(slip) < 2 or abs(slip - errors[-1]) >= 2:
        problems.append(f"SLIP reads {slip} at loss of lock after window errors {errors[-4:]}")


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


# MONITOR CLEAR
@cocotb.test(skip=LOCK_TIME_MODE)
async def clear_pulse(dut):
    """clear is low at every sampling edge and high through the high half after it. The bench
    holds the monitor's flag clear while clear is high, and sets it 50 ps before some edges, each
    of which must reach the synchroniser."""
    results = Results(dut._log)
    half = 10_000
    for name in ("clk", "rst_n", "fb2", "wide", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    problems, flags, synced = [], [], []
    for cycle in range(16):
        await Timer(half - 50, unit="ps")
        flag = cycle >= 5 and cycle % 3 == 1
        if flag:
            dut.wide.value = 1
        await Timer(49, unit="ps")
        running = cycle >= 5  # the reset synchroniser releases on edge 4
        if running and int(dut.clear.value):
            problems.append(f"clear is high 1 ps before rising edge {cycle}")
        await Timer(1, unit="ps")
        dut.clk.value = 1
        await Timer(1, unit="ps")
        if running:
            flags.append(flag)
            synced.append(int(dut.wide_synced.value))
            if not int(dut.clear.value):
                problems.append(f"clear is low after rising edge {cycle}")
        if int(dut.clear.value):
            dut.wide.value = 0
        await Timer(half - 1, unit="ps")
        dut.clk.value = 0
        await Timer(1, unit="ps")
        if int(dut.clear.value):
            problems.append(f"clear is high after falling edge {cycle}")
        if cycle == 2:
            dut.rst_n.value = 1
    expected = [int(flag) for flag in flags[:-1]]
    if synced[1:] != expected:
        problems.append(f"the synchroniser read {synced[1:]} for flags {expected}")
    results.case("clear_pulse", problems)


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


# DEAD PUMP
@cocotb.test(skip=LOCK_TIME_MODE)
async def dead_pump(dut):
    """With no pump the oscillator stays on its band at the preset level. The quiet rule must hold
    off lock at a landing 0.1% off or more, and a nearer landing that locks must lose lock as soon
    as the phase has drifted out of the threshold and the busy rule has run. The band is set by
    hand to skip the search, which the other cases cover."""
    results = Results(dut._log)
    centre = TABLE.frequency(6, PRESET_LEVEL * VDD)
    # The feedback phase at the release decides when the drifting phase error passes zero, so a
    # start is chosen that passes it inside the ten windows.
    for offset, phase in ((0.0003, 0.0), (-0.0006, 0.5), (0.001, 0.5), (-0.001, 0.5), (0.0015, 0.5),
                          (0.002, 0.5), (0.0025, 0.5), (-0.003, 0.5)):
        bench = await bring_up(dut, parameters(centre / (1 + offset) / 32, icp=0.0, phase=phase), manual_band=6)
        await bench.run_until(lambda state: state["cal_fail"] or state["lol"], CAL_FAIL_LIMIT)
        bench.stop()
        problems = []
        fref = bench.parameters.fref
        landed = TABLE.frequency(int(dut.band.value), bench.loop.vctrl) / (32 * fref) - 1
        bad = [count for _, count in bench.lock_counts if abs(count - 64) > 1]
        if bad or not bench.lock_counts:
            problems.append(f"the dead-pump counts are not all within one of 64: {bad[:5]}")
        locked, lol = bench.first("locked"), bench.first("lol")
        figures = {"landed_percent": round(100 * landed, 3)}
        if locked is None:
            figures["cal_fail_windows"] = cal_fail_checks(bench, problems)
        elif abs(landed) >= 0.001:
            problems.append(f"locked rose with the pump dead and the landing {100 * landed:+.3f}% off")
        elif lol is None:
            problems.append("locked rose and lol never followed")
        else:
            drift = 2 * bench.parameters.threshold * fref / abs(landed) / 4
            cycles = (lol - locked) * fref / 4
            figures["lol_after_cycles"] = round(cycles, 1)
            if cycles > drift + BUSY_LIMIT:
                problems.append(f"lol came {cycles:.0f} logic cycles after locked, over {drift + BUSY_LIMIT:.0f}")
        results.case(f"dead_pump_{100 * offset:+.2f}_percent", problems, **figures)


# LOCK WINDOW EDGES
@cocotb.test(skip=LOCK_TIME_MODE)
async def lock_window_edges(dut):
    """A lock-window count one off the target must be accepted on either side. The oscillator lands
    0.3% off on a manual band 6, and the settling phase error carries one feedback edge across a
    sampling edge of the logic clock inside the window that lock detect holds when the monitor
    has been quiet for 16 cycles."""
    results = Results(dut._log)
    centre = TABLE.frequency(6, PRESET_LEVEL * VDD)
    # Fast landing: clk rises 50 ps ahead of a reference edge, and the phase error rises through
    # -50 ps in the second window, which counts 63. Slow landing: clk rises 50 ps after the edge,
    # and from this start the phase error falls from about +580 ps through +50 ps in the first
    # window, which counts 65.
    for name, offset, phase, lead, expected in (("lock_at_floor", 0.003, 0.5, True, 63),
                                                ("lock_at_ceiling", -0.003, 0.0, False, 65)):
        fref = centre / (1 + offset) / 32
        delay = 1 / fref - 50e-12 if lead else 50e-12
        bench = await bring_up(dut, parameters(fref, phase=phase), manual_band=6, delay=delay)
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT)
        await bench.run_for(1e-6)
        bench.stop()
        problems = []
        figures = lock_figures(*lock_checks(bench, problems))
        counts_checks(bench, problems)
        figures.update(decision_checks(bench, problems, expected))
        results.case(name, problems, **figures)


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
        landing = search_checks(bench, problems)
        results.case(f"target_{target / 1e9:.3f}_ghz", problems, band=int(dut.band.value), landing_counts=landing,
                     vctrl=round(bench.loop.vctrl, 4), **figures)


@cocotb.test(skip=LOCK_TIME_MODE)
async def band_zero_search(dut):
    results = Results(dut._log)

    # Band 1 counts 1.5 over the middle of bands 0 and 1 as the logic estimates it, beyond the tie zone.
    first, eighth = TABLE.frequency(1, PRESET_LEVEL * VDD), TABLE.frequency(8, PRESET_LEVEL * VDD)
    target = (15 * first - eighth) / 14 * TARGET_COUNT / (TARGET_COUNT + 1.5)
    for index in range(6):
        placement = {"reference_state": index % 4, "fb2_level": index % 2, "delay": (100 + 400 * index) * 1e-12}
        bench = await bring_up(dut, parameters(target / 32, phase=index / 6), **placement)
        await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
        await bench.run_for(0.5e-6)
        bench.stop()
        problems = []
        figures = lock_figures(*lock_checks(bench, problems))
        counts_checks(bench, problems)
        landing = search_checks(bench, problems)
        searched = [band for _, band, _ in bench.search_counts]
        if searched != [8, 4, 2, 1]:
            problems.append(f"searched bands {searched}, not 8, 4, 2 and 1")
        if int(dut.band.value) != 0:
            problems.append(f"ended on band {int(dut.band.value)}")
        results.case(f"band_0_phase_{index}", problems, landing_counts=landing, **figures)


# LOSS OF LOCK
async def locked_bench(dut, params):
    """A bench brought up and held 1 us in lock, with a problem listed unless the lock was clean."""
    bench = await bring_up(dut, params)
    await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
    await bench.run_for(1e-6)
    problems = []
    if not bench.ever("locked") or bench.ever("lol"):
        problems.append("no clean lock before the disturbance")
    return bench, problems


@cocotb.test(skip=LOCK_TIME_MODE)
async def loss_of_lock(dut):
    results = Results(dut._log)

    # With a monitor that never flags, loss of lock must come from the slip alone.
    for name in ("reference_switch", "pinned_at_window_edge", "slip_with_blind_monitor"):
        blind = name == "slip_with_blind_monitor"
        bench, problems = await locked_bench(dut, parameters(threshold=1.0 if blind else 100e-12))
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
        slip = signed(slip)
        if name != "reference_switch" and bench.loop.vcp < VDD - 0.15:
            problems.append(f"vcp {bench.loop.vcp:.3f} V is not pinned at the top")
        if blind or abs(slip) >= 2:
            slip_checks(bench, slip, problems)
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
async def slip_rule(dut):
    """A blind monitor and a dead pump with the reference 0.5% fast, a third of a count a window,
    so the slip steps by one and SLIP must read exactly -2 at loss of lock."""
    results = Results(dut._log)
    bench, problems = await locked_bench(dut, parameters(threshold=1.0))
    disturbed = bench.now()
    bench.parameters.icp = 0.0
    bench.loop.set_reference(bench.parameters.fref * 1.005)
    await bench.run_until(lambda state: state["lol"], disturbed - bench.release + 5e-6)
    status, slip = await bench.read(STATUS), signed(await bench.read(SLIP))
    bench.stop()
    if not status & 0x2 or status & 0x1:
        problems.append(f"STATUS reads {status:#x}, not lol without locked")
    if slip != -2:
        problems.append(f"SLIP reads {slip} at loss of lock, not -2")
    slip_checks(bench, slip, problems)
    lol = bench.first("lol")
    results.case("slip_rule", problems, slip=slip, lol_after_us=lol and round((lol - disturbed) * 1e6, 3))


@cocotb.test(skip=LOCK_TIME_MODE)
async def monitor_busy_rule(dut):
    """A pump leak holds the phase 1.5 thresholds off with no frequency error, so only the busy
    rule can flag the loss of lock."""
    results = Results(dut._log)
    bench = await bring_up(dut, parameters())
    await bench.run_until(lambda state: state["locked"] or state["cal_fail"], LOCK_LIMIT + 1e-6)
    await bench.run_for(1e-6)
    problems = []
    if not bench.ever("locked") or bench.ever("lol"):
        problems.append("no clean lock before the leak")
    params = bench.parameters
    disturbed = bench.now()
    params.leakage = 1.5 * params.threshold * params.fref * params.icp
    await bench.run_until(lambda state: state["lol"], disturbed - bench.release + 4e-6)
    status, slip = await bench.read(STATUS), signed(await bench.read(SLIP))
    bench.stop()
    if not status & 0x2 or status & 0x1:
        problems.append(f"STATUS reads {status:#x} with the phase held off, not lol without locked")
    slip_checks(bench, slip, problems, from_slip=False)
    lol = bench.first("lol")
    errors = [(time, error) for time, error in bench.loop.errors if disturbed < time < (lol or math.inf)]
    inside = [index for index, (_, error) in enumerate(errors) if abs(error) <= params.threshold]
    figures = {"slip": slip, "offset_ps": round(errors[-1][1] * 1e12, 1) if errors else None}
    if lol is None or not inside or inside[-1] + 1 >= len(errors):
        problems.append("no loss of lock after the phase error left the threshold")
    else:
        cycles = (lol - errors[inside[-1] + 1][0]) * params.fref / 4
        figures["lol_after_cycles"] = round(cycles, 1)
        if cycles > BUSY_LIMIT:
            problems.append(f"lol came {cycles:.1f} logic cycles after the phase error left the threshold")
    results.case("monitor_busy_rule", problems, **figures)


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
        table = table.linear(settings["ko"], PRESET_LEVEL * settings.get("vdd", VDD))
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
