import argparse
import os
import pickle
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.crossings import (CROSSINGS, FigureError, figure, header, largest_signed, localise, printed,  # noqa: E402
                             sample_band, verdict)

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BUILD = ROOT / "build" / "crossings"
LIMITS = "benches/crossings.limits.toml"
DOCUMENT = ROOT / "doc" / "crossings.md"
RUNS = BUILD / "runs.pickle"


@dataclass
class Run:
    block: str
    crossing: str
    folder: Path
    cpu_seconds: float = 0.0
    outputs: dict = field(default_factory=dict)  # deck or bench output by tag
    netlist: str = ""
    error: str = ""


@dataclass
class Figure:
    label: str
    unit: str
    read: object  # function of a Run's outputs, returning the value
    low: float = None
    high: float = None
    source: str = ""
    digits: int = 1
    row: bool = False  # judged by signoff sim against the row of benches/crossings.limits.toml


# RUNNING

def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {MODELS}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def execute(command, folder, log, environ=None):
    """Run command in folder with its output in log; returns (exit status, CPU seconds of it and its children)."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environ)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_decks(run, decks):
    """Hand testbenches, each localised to the crossing and run by ngspice in the run's folder."""
    crossing_header = "\n".join([header(CROSSINGS[run.crossing], MODELS),
                                 f".include {MODELS / 'models' / 'sg13g2_bondpad.lib'}"])
    (run.folder / ".spiceinit").write_text(spiceinit())
    run.netlist = "schematic " + " and ".join(sorted({Path(line.split()[1]).stem for _, deck, _ in decks
                                                     for line in (ROOT / deck).read_text().splitlines()
                                                     if line.lower().startswith(".include cells/")} - {"coil"}))
    for tag, deck, parameters in decks:
        text = localise((ROOT / deck).read_text(), crossing_header, ROOT, parameters)
        (run.folder / f"{tag}.sp").write_text(text)
        status, seconds = execute(["ngspice", "-b", f"{tag}.sp"], run.folder, run.folder / f"{tag}.log")
        run.cpu_seconds += seconds
        output = (run.folder / f"{tag}.log").read_text(errors="replace")
        # A failed .meas is left to show as a missing figure, since some decks expect them in their sweeps.
        if status != 0 or "no such command" in output or "aborted" in output:
            run.error = f"ngspice failed on {tag} (exit {status}), see {(run.folder / f'{tag}.log').relative_to(ROOT)}"
            return
        run.outputs[tag] = printed(output)


def run_signoff(run, bench, config):
    """A command bench at the crossing through signoff sim, which writes into the run's folder."""
    log = run.folder.parent / f"{run.crossing}.log"
    command = ["signoff", "sim", "-j", "1", "--out", str(run.folder), str(config), bench, "--corner", run.crossing]
    status, seconds = execute(command, ROOT, log)
    run.cpu_seconds += seconds
    run.netlist = netlists(run.folder / "netlists")
    spec = run.folder / "spec"
    logs = sorted((spec / bench).glob(f"{run.crossing}*/command.log"))
    if not logs:
        run.error = f"signoff sim wrote no bench log (exit {status}), see {log.relative_to(ROOT)}"
        return
    run.outputs["samples"] = [printed(path.read_text(errors="replace")) for path in logs]
    run.outputs["values"] = (spec / "values.csv").read_text() if (spec / "values.csv").exists() else ""
    run.outputs["status"] = row_status((spec / "table.md").read_text() if (spec / "table.md").exists() else "")
    if status != 0 and not run.outputs["status"]:
        run.error = f"signoff sim exited {status}, see {log.relative_to(ROOT)}"


def netlists(folder):
    """Which cells signoff simulated from their schematic and which from their extracted layout."""
    kinds = {"schematic": [], "extracted": []}
    for path in sorted(folder.glob("*.spice")):
        name, _, rest = path.name.partition(".")
        kinds["schematic" if rest == "schematic.spice" else "extracted"].append(name)
    return ", ".join(f"{kind} {' and '.join(names)}" for kind, names in kinds.items() if names)


def row_status(table):
    """Status of the one row in a table.md that signoff sim wrote for a run."""
    rows = [line for line in table.splitlines() if line.startswith("|") and not line.startswith("|---")][1:]
    if len(rows) != 1:
        return ""
    return rows[0].strip("|").split("|")[-1].strip()


def crossings_config():
    """The crossings' corners and rows with the library, cells, spice and benches of the signoff configurations."""
    chivel = tomllib.loads((ROOT / "signoff" / "chivel.toml").read_text())
    divider = tomllib.loads((ROOT / "signoff" / "div2.toml").read_text())
    benches = [bench for bench in chivel["bench"] if bench["name"] in ("pump", "clock", "phase_monitor")]
    benches += [dict(bench, cell=["cml_div2"]) for bench in divider["bench"] if bench["name"] == "divider"]
    lines = [f'include = "{LIMITS}"', "", "[library]", *assignments(chivel["library"]), ""]
    for cell in chivel.get("cell", []):
        lines += ["[[cell]]", *assignments(cell), ""]
    lines += ["[spice]", *assignments(chivel["spice"]), ""]
    for bench in benches:
        lines += ["[[bench]]", *assignments(bench), ""]
    path = BUILD / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def assignments(table):
    def value(item):
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, (int, float)):
            return repr(item)
        if isinstance(item, list):
            return "[" + ", ".join(value(entry) for entry in item) + "]"
        raise ValueError(f"cannot write {item!r} into the crossings configuration")
    return [f"{key} = {value(item)}" for key, item in table.items()]


# BLOCKS

def once(tag, name, scale=1.0):
    return lambda outputs: figure(outputs[tag], name) * scale


def each_sample(name):
    def values(outputs):
        return [figure(sample, name) for sample in outputs["samples"]]
    return values


def samples_checked(outputs, count=10):
    if len(outputs["samples"]) != count:
        raise FigureError(f"{len(outputs['samples'])} samples ran where {count} were asked for")
    return outputs["samples"]


def band(row, end):
    def value(outputs):
        return sample_band(outputs["values"], row)[end]
    return value


def row_met(outputs):
    status = outputs.get("status", "")
    if not status:
        raise FigureError("signoff wrote no status for the row")
    return 1.0 if status.startswith("met") else 0.0


BIAS = [
    Figure("start-up from en, slowest output", "ns",
           lambda out: max(figure(out["bias"], name) for name in ("t_start_vco", "t_start_cml", "t_start_icp")) * 1e9,
           high=300, source="plan"),
    Figure("ibn_vco", "uA", once("bias", "i_vco", 1e6)),
    Figure("ibn_cml", "uA", once("bias", "i_cml", 1e6)),
    Figure("icp_ref", "uA", once("bias", "i_icp", 1e6), digits=2),
    Figure("Icp times R1, error", "%", once("bias", "icp_r1_error_pct"), low=-6, high=8, source="plan"),
]

PFD_SKEWS = ("skew_up_rise_ps", "skew_up_fall_ps", "skew_dn_rise_ps", "skew_dn_fall_ps")
PFD = [
    Figure("reset width, ref leading (dn)", "ps", once("pfd", "reset_dn_ps"), low=100, high=200, source="plan"),
    Figure("reset width, fb leading (up)", "ps", once("pfd", "reset_up_ps"), low=100, high=200, source="plan"),
    Figure("overlap, aligned inputs", "ps", once("pfd", "overlap_lock_ps"), low=100, high=200, source="plan"),
    Figure("up/upb and dn/dnb alignment, largest", "ps",
           lambda out: abs(largest_signed(figure(out["pfd"], name) for name in PFD_SKEWS)), high=10, source="plan"),
]

PUMP = [
    Figure("static phase error, worst sample", "ps",
           lambda out: largest_signed(each_sample("static_phase_error_ps")(dict(out, samples=samples_checked(out)))),
           digits=2),
    Figure("static phase error, mean - 3 sigma", "ps", band("static_phase_error", 0), low=-50, source="spec", digits=2,
           row=True),
    Figure("static phase error, mean + 3 sigma", "ps", band("static_phase_error", 1), high=50, source="spec", digits=2,
           row=True),
    Figure("dummy error in lock, largest", "mV", lambda out: max(each_sample("dummy_error_mv")(out)), high=10,
           source="plan", digits=2),
]

MONITOR = [
    Figure("threshold", "ps", lambda out: figure(out["samples"][0], "threshold_ps"), low=70, high=140, source="spec",
           row=True),
]


def edge(tag):
    return once(tag, "freq_ghz")


OSCILLATOR_RUNS = [(f"band{band_code}_{end}", "benches/vco_startup_tb.sp", {"band": band_code, "vcp": vcp})
                   for band_code in (0, 15) for end, vcp in (("low", 0.3), ("high", "{vdd-0.3}"))]
OSCILLATOR = [
    Figure("band 0 at vcp = 0.3 V", "GHz", edge("band0_low"), high=6.15, source="spec", digits=4),
    Figure("band 0 at vcp = vdd - 0.3 V", "GHz", edge("band0_high"), digits=4),
    Figure("band 15 at vcp = 0.3 V", "GHz", edge("band15_low"), digits=4),
    Figure("band 15 at vcp = vdd - 0.3 V", "GHz", edge("band15_high"), low=6.45, source="spec", digits=4),
    Figure("swing, smallest of the four", "V", lambda out: min(figure(out[tag], "swing_final")
                                                               for tag, _, _ in OSCILLATOR_RUNS),
           low=0.6, source="plan", digits=3),
    Figure("90 % of swing after en, slowest", "ns", lambda out: max(figure(out[tag], "t90_after_en_ns")
                                                                   for tag, _, _ in OSCILLATOR_RUNS)),
    Figure("start-up gm margin, band 0, ideal 100 uA tail reference", "", once("margin", "gm_margin"), low=2,
           source="plan", digits=2),
]

DIVIDER = [
    Figure("top input frequency", "GHz", lambda out: figure(out["samples"][0], "fmax_ghz"), low=7.3, source="spec",
           digits=2, row=True),
    Figure("bottom input frequency", "GHz", lambda out: figure(out["samples"][0], "fmin_ghz"), high=5.5,
           source="plan", digits=2),
]

CLOCK = [
    Figure("duty, mean - 3 sigma", "%", band("duty_cycle", 0), low=47, source="spec", digits=2, row=True),
    Figure("duty, mean + 3 sigma", "%", band("duty_cycle", 1), high=53, source="spec", digits=2, row=True),
    Figure("duty, worst sample", "%", lambda out: 50 + largest_signed(
        value - 50 for value in each_sample("duty_pct")(dict(out, samples=samples_checked(out)))), digits=2),
]

TSPC = [
    Figure("divide-by-16 top input frequency", "MHz", once("tspc", "div16_fmax_mhz"), low=4000, source="plan",
           digits=0),
    Figure("nominal run failures at 3.2 GHz", "", once("tspc", "nominal_fails"), high=0, source="bench", digits=0),
]


@dataclass
class Block:
    name: str
    title: str
    figures: list
    decks: list = field(default_factory=list)  # (tag, deck, parameters) run by hand
    bench: str = ""  # command bench run through signoff sim
    method: str = ""


BLOCKS = [
    Block("bias", "Bias", BIAS, decks=[("bias", "benches/bias_tb.sp", {})],
          method="`benches/bias_tb.sp`, each output into a 4/0.5 um nmos diode. Start-up is the time from en "
                 "to 90 % of the final current."),
    Block("pfd", "PFD", PFD, decks=[("pfd", "benches/pfd_tb.sp", {})],
          method="`benches/pfd_tb.sp`, the PFD loaded by the pump with the bias cell feeding iref, inputs 300 ps "
                 "apart in both orders and aligned. The alignment is the largest of the four up/upb and dn/dnb edge "
                 "skews."),
    Block("pump", "Charge pump", PUMP, bench="pump",
          method="The pump bench (`benches/pump.py`) through `signoff sim`, seeds 1 to 10. Each sample gives the "
                 "largest offset of its three holds with its sign, and the 3 sigma band is taken as the "
                 "static_phase_error row takes it."),
    Block("phase_monitor", "Phase monitor", MONITOR, bench="phase_monitor",
          method="The phase monitor bench (`benches/phase_monitor.py`) through `signoff sim`, bisected to 2.2 ps."),
    Block("oscillator", "Oscillator", OSCILLATOR, decks=[
        *OSCILLATOR_RUNS, ("margin", "benches/vco_tb.sp", {"band": 0})],
          method="`benches/vco_startup_tb.sp` in bands 0 and 15 with vcp held at each end of the control window "
                 "behind the loop filter, and en rising at 5 ns with the bias cell already on. The frequency is read "
                 "over 80 to 100 ns, and the swing is the peak differential there. The gm margin comes from the "
                 "operating point and AC run of `benches/vco_tb.sp` in band 0, whose tail reference is an ideal "
                 "100 uA source."),
    Block("divider", "CML divide-by-2", DIVIDER, bench="divider",
          method="The divider bench (`benches/divider.py`) through `signoff sim`, on the extracted divider. It "
                 "steps up from 6.4 GHz by 1 GHz from 7.3 GHz and bisects the first miss to 0.1 GHz. Downwards it "
                 "only tries 5.5, 4.75 and 4.0 GHz, so the bottom figure is the lowest of those that divides."),
    Block("cml2cmos", "cml2cmos", CLOCK, bench="clock",
          method="The clock bench (`benches/clock.py`) through `signoff sim` at 6.4 GHz, seeds 1 to 10. A "
                 "sample's duty is its phase farthest from 50 %."),
    Block("tspc", "TSPC dividers", TSPC, decks=[("tspc", "benches/tspc_tb.sp", {})],
          method="`benches/tspc_tb.sp`. The divide-by-16 input sweep steps through 2, 3.2, 4, 4.5 and then every "
                 "0.5 GHz to 8 GHz, then 9 GHz, and stops at the first step that does not divide by 16, so the top "
                 "figure is good to 0.5 GHz (1 GHz above 8 GHz)."),
]


def run_job(block, crossing, config):
    folder = BUILD / block.name / crossing
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    run = Run(block.name, crossing, folder)
    try:
        if block.bench:
            run_signoff(run, block.bench, config)
        else:
            run_decks(run, block.decks)
    except (OSError, FigureError) as error:
        run.error = str(error)
    print(f"{block.name} {crossing}: {'failed, ' + run.error if run.error else 'done'}, "
          f"{run.cpu_seconds / 60:.2f} CPU minutes", flush=True)
    return run


# RESULTS

@dataclass
class Cell:
    value: float = None
    verdict: str = ""
    error: str = ""


def evaluate(item, run):
    if run.error:
        return Cell(error="run failed")
    try:
        value = float(item.read(run.outputs))
        if item.row:
            judged = "pass" if row_met(run.outputs) else "fail"
        else:
            judged = verdict(value, item.low, item.high)
    except (FigureError, KeyError, IndexError, ValueError, TypeError) as error:
        return Cell(error=f"missing ({error})")
    return Cell(value, judged)


def window(item):
    if item.low is not None and item.high is not None:
        text = f"{item.low:g} to {item.high:g}"
    elif item.low is not None:
        text = f"at least {item.low:g}"
    elif item.high is not None:
        text = f"at most {item.high:g}"
    else:
        return "none"
    return f"{text} ({item.source})"


def shown(item, cell):
    if cell.error:
        return "**failed**"
    text = f"{cell.value:.{item.digits}f}"
    return f"**{text}** (missed)" if cell.verdict == "fail" else text


def overall(cells, names):
    if any(cell.error for cell in cells):
        return "failed"
    missed = [name for cell, name in zip(cells, names) if cell.verdict == "fail"]
    if missed:
        return "missed at " + ", ".join(missed)
    return "met" if any(cell.verdict for cell in cells) else "no limit"


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith("doc/crossings.md")]
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if changed else "")


def document(runs, names, command):
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `{command}` (`benches/crossings.py`) on commit {commit()}, and every figure in "
        "it comes from that run. Do not edit it by hand.",
        "",
        "Each block's shortest bench is run once at each crossing below, outside CI. A figure that misses its "
        "limit is marked missed, and a run that crashed or a figure that was not printed is marked failed. "
        "A limit marked spec is a row of the specification, and one marked plan is a window of the architecture "
        "plan.",
        "",
        "| crossing | MOS | resistors and capacitors | vdd | temperature |",
        "|---|---|---|---|---|",
        *(f"| {name} | {CROSSINGS[name].process} | {CROSSINGS[name].passives} | {CROSSINGS[name].vdd:.2f} V "
          f"| {CROSSINGS[name].temp:g} C |" for name in names),
    ]
    failures = 0
    for block in BLOCKS:
        block_runs = [runs[(block.name, name)] for name in names]
        netlists = sorted({run.netlist for run in block_runs if run.netlist})
        lines += ["", f"## {block.title}", "", block.method, ""]
        if netlists:
            lines += [f"Netlists: {'; '.join(netlists)}.", ""]
        lines += ["| figure | unit | limit | " + " | ".join(names) + " | verdict |",
                  "|---|---|---|" + "---|" * len(names) + "---|"]
        reasons = [f"{run.crossing}: {run.error}" for run in block_runs if run.error]
        for item in block.figures:
            cells = [evaluate(item, run) for run in block_runs]
            result = overall(cells, names)
            failures += result != "met" and result != "no limit"
            lines.append(f"| {item.label} | {item.unit} | {window(item)} | "
                         + " | ".join(shown(item, cell) for cell in cells) + f" | {result} |")
            reasons += [f"{run.crossing}, {item.label}: {cell.error}" for run, cell in zip(block_runs, cells)
                        if cell.error and not run.error]
        if reasons:
            lines += ["", "Failures:", "", *(f"- {reason}" for reason in reasons)]
        lines += ["", "CPU minutes: " + ", ".join(f"{run.crossing} {run.cpu_seconds / 60:.2f}" for run in block_runs)
                  + f", in all {sum(run.cpu_seconds for run in block_runs) / 60:.2f}."]
    total = sum(run.cpu_seconds for run in runs.values()) / 60
    lines += ["", "## Cost", "", f"The whole run took {total:.1f} CPU minutes, one thread for each ngspice run.", ""]
    DOCUMENT.write_text("\n".join(lines))
    return failures


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the four crossings")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one thread each")
    parser.add_argument("--command", default="make crossings", help="the command named in doc/crossings.md")
    parser.add_argument("--only", nargs="+", metavar="BLOCK", choices=[block.name for block in BLOCKS],
                        help="run these blocks alone and leave doc/crossings.md as it is")
    parser.add_argument("--at", nargs="+", metavar="CROSSING", choices=list(CROSSINGS),
                        help="with --only, run these crossings alone")
    parser.add_argument("--document-again", action="store_true",
                        help="write doc/crossings.md again from the last whole run's saved results")
    arguments = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    if arguments.document_again:
        runs = pickle.loads(RUNS.read_bytes())
        sys.exit(1 if document(runs, list(CROSSINGS), arguments.command) else 0)
    config = crossings_config()
    if arguments.at and not arguments.only:
        parser.error("--at needs --only, since doc/crossings.md holds every crossing")
    names = arguments.at or list(CROSSINGS)
    blocks = [block for block in BLOCKS if not arguments.only or block.name in arguments.only]
    jobs = [(block, name) for block in blocks for name in names]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        done = list(pool.map(lambda job: run_job(*job, config), jobs))
    runs = {(run.block, run.crossing): run for run in done}
    if not arguments.only:
        RUNS.write_bytes(pickle.dumps(runs))

    for block in blocks:
        minutes = sum(runs[(block.name, name)].cpu_seconds for name in names) / 60
        print(f"{block.name}: {minutes:.2f} CPU minutes")
    print(f"total: {sum(run.cpu_seconds for run in done) / 60:.2f} CPU minutes")

    if arguments.only:
        for block in blocks:
            for item in block.figures:
                cells = [evaluate(item, runs[(block.name, name)]) for name in names]
                print(f"{block.name}, {item.label}: " + ", ".join(shown(item, cell) for cell in cells))
        sys.exit(1 if any(run.error for run in done) else 0)
    failures = document(runs, names, arguments.command)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}, {failures} figure(s) missed or failed")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
