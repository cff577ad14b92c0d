import argparse
import csv
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import LoopParameters, bandwidth, oscillator_transfer, phase_margin, reference_transfer  # noqa: E402
from model.noise import Budget, clock_budget, filter_phase  # noqa: E402

DIVISION = 2  # the 3.2 GHz clock is the oscillator over the CML divide-by-2
PM_SOURCES = ("reference", "pfd_pump", "dividers_gates")
FM_SOURCES = ("oscillator", "varactor_gate_bias", "filter_resistors")
CLOCK_SOURCES = ("cml2cmos",)
AGREEMENT = 0.002  # the rebuilt budget must give the bench's jitter within this fraction

# SLOW CORNER BLOCK RUNS
# Hand runs at 1.14 V and 125 C on the model bench's slow netlist, recorded in the model notes.
# The tail was widened and narrowed with the pairs unchanged; its current and the tank's peak
# differential swing are taken as ratios to the cell as built. The tank compresses, so the swing
# grows more slowly than the current, and more slowly still at the top.
TAIL_SWING = (
    (0.6181, 0.6828),
    (0.8197, 0.8700),
    (1.0, 1.0),
    (1.1657, 1.1014),
    (1.3803, 1.2157),
)
TAIL_CURRENT = 2.283e-3  # oscillator tail in oscillation
PUMP_CURRENT = 0.388e-3  # charge pump cell with both sources steered into the dummy, as in lock
CHIP_POWER = 14.2e-3  # whole loop in lock, loop bench at slow

PUMP_SCALES = (0.5, 0.71, 1.0, 1.41, 2.0, 2.83, 4.0)
TAIL_SCALES = tuple(current for current, _ in TAIL_SWING)


class TradeError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    params: LoopParameters
    freq: np.ndarray
    clock: dict  # name -> phase spectrum at the 3.2 GHz clock, rad^2/Hz
    jitter: float  # the bench's own figure, s
    isf_rms: float  # rad/C
    coil: float  # coil noise current at the oscillation, A^2/Hz


# RUN FOLDER

def read_printed(path):
    if not path.is_file():
        raise TradeError(f"{path}: no such file")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text())}


def read_parameters(path):
    if not path.is_file():
        raise TradeError(f"{path}: no such file")
    with open(path, newline="") as stream:
        values = {row["name"]: float(row["value"]) for row in csv.DictReader(stream)}
    names = [name for name in LoopParameters.__dataclass_fields__]
    missing = [name for name in names if name not in values]
    if missing:
        raise TradeError(f"{path}: no value for {', '.join(missing)}")
    values["ratio"] = int(round(values["ratio"]))
    try:
        return LoopParameters(**{name: values[name] for name in names}).check()
    except ValueError as error:
        raise TradeError(f"{path}: {error}") from None


def read_phase_noise(path):
    """Offsets and each source's phase spectrum at the clock (rad^2/Hz) from the bench's dBc table."""
    if not path.is_file():
        raise TradeError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) < 10:
        raise TradeError(f"{path}: only {len(rows)} offsets")
    names = [name for name in rows[0] if name not in ("offset_hz", "total")]
    known = set(PM_SOURCES + FM_SOURCES + CLOCK_SOURCES)
    if set(names) != known:
        raise TradeError(f"{path}: sources {sorted(names)} are not the model's {sorted(known)}")
    try:
        freq = np.array([float(row["offset_hz"]) for row in rows])
        clock = {name: 2 * 10 ** (np.array([float(row[name]) for row in rows]) / 10) for name in names}
    except (TypeError, ValueError) as error:
        raise TradeError(f"{path}: {error}") from None
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise TradeError(f"{path}: offsets are not positive and increasing")
    if not all(np.all(np.isfinite(spectrum)) for spectrum in clock.values()):
        raise TradeError(f"{path}: a non-finite level")
    return freq, clock


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TradeError(f"{folder}: no such run folder; run the model bench at slow first")
    params = read_parameters(folder / "loop_parameters.csv")
    freq, clock = read_phase_noise(folder / "phase_noise.csv")
    printed = read_printed(folder / "command.log")
    for name in ("jitter_ps", "isf_rms_per_pc"):
        if name not in printed:
            raise TradeError(f"{folder / 'command.log'}: the bench printed no {name}")
    coil = read_printed(folder / "coil.log").get("coil")
    if coil is None or not coil > 0:
        raise TradeError(f"{folder / 'coil.log'}: no coil noise")
    return Run(folder, params, freq, clock, printed["jitter_ps"] * 1e-12, printed["isf_rms_per_pc"] * 1e12, coil)


# SOURCES BEFORE THE LOOP

def sources(run):
    """The bench's PM sources at the PFD input, FM sources of the free-running oscillator and the clock's
    own PM, taken back through the fitted loop's transfers. The oscillator is split into the coil's part
    (the ISF's rms times its noise current) and the devices' part."""
    pm_gain = abs(reference_transfer(run.params, run.freq)) ** 2 / DIVISION ** 2
    fm_gain = abs(oscillator_transfer(run.params, run.freq)) ** 2 / DIVISION ** 2
    pm = {name: run.clock[name] / pm_gain for name in PM_SOURCES}
    fm = {name: run.clock[name] / fm_gain for name in FM_SOURCES}
    coil = run.isf_rms ** 2 * run.coil / (2 * np.pi * run.freq) ** 2
    devices = fm.pop("oscillator") - coil
    if np.any(devices < -1e-3 * coil):
        raise TradeError("the coil alone gives more oscillator noise than the bench's oscillator term")
    fm["oscillator_devices"] = np.clip(devices, 0.0, None)
    fm["oscillator_coil"] = coil
    clock = {name: run.clock[name] for name in CLOCK_SOURCES}
    return pm, fm, clock


# SCALING LAWS

def scaled_loop(params, pump):
    """The pump current, and with it the PFD and pump gain, times pump, with the filter's resistors divided and
    its capacitors multiplied by the same factor. The varactor's load on vctrl stays."""
    if not pump > 0:
        raise ValueError("the pump scale must be positive")
    return replace(params, icp=params.icp * pump, r1=params.r1 / pump, c1=params.c1 * pump, c2=params.c2 * pump,
                   r3=params.r3 / pump, c3=params.c3 * pump)


def budget_at(run, pump=1.0, tail=1.0, parts=None):
    """Phase-noise budget of the clock with the pump and its filter scaled by pump and the oscillator's tail
    current by tail.

    - pump: the pump's noise current grows as its current, so its phase at the PFD input falls as 1/pump
    - filter: R1 and R3 noise is taken through the scaled filter
    - tail: the swing follows TAIL_SWING and the ISF falls as its inverse, the devices' noise current
      grows as tail and the coil's stays
    - the reference, the dividers, the gate bias and cml2cmos do not change"""
    if not (pump > 0 and tail > 0):
        raise ValueError("scales must be positive")
    pm, fm, clock = sources(run) if parts is None else parts
    params = scaled_loop(run.params, pump)
    swing = swing_ratio(tail)
    pm = {**pm, "pfd_pump": pm["pfd_pump"] / pump}
    fm = {**fm,
          "oscillator_devices": fm["oscillator_devices"] * tail / swing ** 2,
          "oscillator_coil": fm["oscillator_coil"] / swing ** 2,
          "filter_resistors": fm["filter_resistors"] * filter_ratio(run.params, params, run.freq)}
    return clock_budget(params, DIVISION, pm, fm, clock, run.freq)


def swing_ratio(tail, table=TAIL_SWING):
    """Swing against tail current, both as ratios to the cell as built, interpolated in log-log within
    the measured points."""
    currents, swings = np.log(np.array(table)).T
    if not currents[0] - 1e-9 <= np.log(tail) <= currents[-1] + 1e-9:
        raise ValueError(f"a tail current of {tail:g} times is outside the measured {np.exp(currents[0]):.3g} "
                         f"to {np.exp(currents[-1]):.3g}")
    return float(np.exp(np.interp(np.log(tail), currents, swings)))


def filter_ratio(before, after, freq):
    """How the R1 and R3 noise at vctrl changes from one filter to another. The temperature cancels."""
    reference = filter_phase(before, freq, 300.0)
    return np.where(reference > 0, filter_phase(after, freq, 300.0) / np.maximum(reference, 1e-300), 1.0)


def power(pump, tail, vdd=1.14):
    return CHIP_POWER + vdd * ((pump - 1) * PUMP_CURRENT + (tail - 1) * TAIL_CURRENT)


def oscillator_jitter(budget):
    """Jitter of the oscillator's two parts together."""
    combined = Budget(budget.freq, budget.carrier)
    combined.add("oscillator", budget.sources["oscillator_devices"] + budget.sources["oscillator_coil"])
    return combined.jitter()


# SWEEP

def sweep(run):
    parts = sources(run)
    rows = []
    for knob, scales in (("pump", PUMP_SCALES), ("tail", TAIL_SCALES)):
        for scale in scales:
            pump, tail = (scale, 1.0) if knob == "pump" else (1.0, scale)
            params = scaled_loop(run.params, pump)
            budget = budget_at(run, pump, tail, parts)
            rows.append({
                "knob": knob, "scale": scale, "pump_gain_ua": params.icp * 1e6, "c1_pf": params.c1 * 1e12,
                "power_mw": power(pump, tail) * 1e3,
                "bandwidth_mhz": bandwidth(params) / 1e6, "phase_margin_deg": phase_margin(params),
                "pump_fs": budget.jitter("pfd_pump") * 1e15, "oscillator_fs": oscillator_jitter(budget) * 1e15,
                "filter_fs": budget.jitter("filter_resistors") * 1e15,
                "gate_bias_fs": budget.jitter("varactor_gate_bias") * 1e15,
                "jitter_ps": budget.jitter() * 1e12,
            })
    return rows


def check_agreement(run):
    rebuilt = budget_at(run).jitter()
    if abs(rebuilt / run.jitter - 1) > AGREEMENT:
        raise TradeError(f"the rebuilt budget gives {rebuilt * 1e12:.4f} ps against the bench's {run.jitter * 1e12:.4f} ps")
    return rebuilt


def plot(rows, output, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for knob, label, colour in (("pump", "pump current, filter scaled", "tab:blue"), ("tail", "oscillator tail current", "tab:orange")):
        chosen = [row for row in rows if row["knob"] == knob]
        axis.plot([row["power_mw"] for row in chosen], [row["jitter_ps"] for row in chosen], "o-", color=colour,
                  markersize=4, label=label)
        for row in chosen:
            axis.annotate(f"{row['scale']:.3g}x", (row["power_mw"], row["jitter_ps"]), textcoords="offset points",
                          xytext=(3, 4), fontsize=6, color=colour)
    base = next(row for row in rows if row["scale"] == 1.0)
    axis.plot([base["power_mw"]], [base["jitter_ps"]], "ks", markersize=6, label="as built")
    axis.axhline(1.5, color="tab:red", linewidth=0.8, linestyle="--", label="jitter limit")
    axis.axhline(1.2, color="tab:red", linewidth=0.8, linestyle=":", label="stretch")
    axis.set_ylim(0, 1.7)
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("power of the whole loop at the slow corner (mW)")
    axis.set_ylabel("jitter of the 3.2 GHz clock, 10 kHz to 100 MHz (ps)")
    axis.set_title("Jitter against power, slow corner, 200 MHz reference (model estimate)", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.005, f"Generated by model/trade.py from {source}; model estimate; do not edit.", fontsize=6,
                color="grey")
    figure.tight_layout()
    figure.savefig(output, dpi=72)


COLUMNS = ("knob", "scale", "pump_gain_ua", "c1_pf", "power_mw", "bandwidth_mhz", "phase_margin_deg", "pump_fs",
           "oscillator_fs", "filter_fs", "gate_bias_fs", "jitter_ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter against power from the model bench's slow-corner run.")
    parser.add_argument("folder", help="the model bench's run folder at slow")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--csv", help="table to write")
    parser.add_argument("--name", help="the run that made the folder, for the plot's caption")
    args = parser.parse_args(argv)
    try:
        run = read_run(args.folder)
        rebuilt = check_agreement(run)
        rows = sweep(run)
    except (TradeError, ValueError) as error:
        print(f"trade failed: {error}", file=sys.stderr)
        return 1

    print(f"bench jitter {run.jitter * 1e12:.4f} ps, rebuilt {rebuilt * 1e12:.4f} ps")
    print(" ".join(f"{name:>9}" for name in COLUMNS))
    for row in rows:
        print(" ".join(f"{row[name]:>9}" if isinstance(row[name], str) else f"{row[name]:>9.4g}" for name in COLUMNS))
    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            table = csv.DictWriter(stream, COLUMNS)
            table.writeheader()
            table.writerows(rows)
    if args.plot:
        plot(rows, args.plot, f"the model bench at slow, 200 MHz ({args.name or Path(args.folder).name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
