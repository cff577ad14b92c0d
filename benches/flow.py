import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RUN = Path("ihp-sg13g2") / "chivel_logic" / "base"


class BenchError(RuntimeError):
    pass


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} is not a number: {value!r}")
    return float(value)


def number(text, name):
    """The one value printed as 'name = number'. OpenSTA's 1e30 for a corner with no
    constrained path is refused with the rest."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise BenchError(f"{name} is not a slack: {found[0]}")
    return value


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners of the final corner report."""
    setup = min(number(text, f"setup_slack_{corner}_ns") for corner in corners)
    hold = min(number(text, f"hold_slack_{corner}_ns") for corner in corners)
    return setup, hold


def cell_count(text):
    """Cells in Yosys's statistics of the synthesised netlist."""
    found = re.findall(r"(?m)^\s*(\d+)\s+\S+\s+cells\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one cell count in the synthesis statistics, found {len(found)}")
    return int(found[0])


def metric(text, key):
    try:
        metrics = json.loads(text)
    except ValueError:
        raise BenchError(f"metrics for {key} are not JSON") from None
    if key not in metrics:
        raise BenchError(f"metric {key} is missing")
    return finite(metrics[key], key)


def route_violations(text):
    count = metric(text, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise BenchError(f"detailed routing reports {count} violations")
    return int(count)


def one_check(text, kind, endpoint):
    """The single path of an OpenSTA JSON report, checked for its kind and endpoint."""
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"the {endpoint} path report is not OpenSTA's JSON") from None
    if len(checks) != 1:
        raise BenchError(f"expected one path to {endpoint}, found {len(checks)}")
    check = checks[0]
    if check.get("type") != kind or check.get("path_type") != "min" \
            or not str(check.get("endpoint", "")).startswith(endpoint):
        raise BenchError(f"the path report is not a min {kind} path to {endpoint}")
    return check


def last_arrival(check, key):
    points = check.get(key)
    if not points:
        raise BenchError(f"the path to {check['endpoint']} has no {key}")
    return finite(points[-1].get("arrival"), f"{key} arrival")


def clear_wide(clear_text, wide_text):
    """The loop from the clear flop's clock through clear, the monitor's latch (taken as zero
    delay) and wide to the first wide_sync flop, against that flop's hold, in ns."""
    clear = one_check(clear_text, "output_delay", "clear")
    wide = one_check(wide_text, "check", "wide_sync.stage")
    if not wide.get("source_path"):
        raise BenchError("the path from wide has no source_path")
    clear_clock = last_arrival(clear, "source_clock_path")
    sync_clock = last_arrival(wide, "target_clock_path")
    wide_start = finite(wide["source_path"][0].get("arrival"), "wide arrival")
    parts = {
        "clear_out_ns": finite(clear.get("data_arrival_time"), "clear arrival") - clear_clock,
        "wide_in_ns": finite(wide.get("data_arrival_time"), "wide arrival") - wide_start,
        "sync_hold_ns": finite(wide.get("margin"), "hold time"),
        "clock_skew_ns": sync_clock - clear_clock,
    }
    parts = {name: value * 1e9 for name, value in parts.items()}
    parts["clear_wide_margin_ns"] = (parts["clear_out_ns"] + parts["wide_in_ns"]
                                     - parts["sync_hold_ns"] - parts["clock_skew_ns"])
    return parts


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    log = folder / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], stdout=output, stderr=subprocess.STDOUT,
                              env={**os.environ, "FLOW_WORK": str(work)})
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        last = [line for line in log.read_text(errors="replace").splitlines() if line.strip()][-3:]
        raise BenchError(f"the flow stopped with exit {done.returncode} ({' / '.join(last)}); see {log}")

    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    setup, hold = worst_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.json"))
    loop = clear_wide(read(reports / "6_clear.json"), read(reports / "6_wide.json"))
    cells = cell_count(read(reports / "synth_stat.txt"))
    core_area = metric(read(logs / "6_report.json"), "finish__design__core__area")

    if loop["clear_wide_margin_ns"] < 0:
        print(f"the clear/wide loop misses the synchroniser's hold by {-loop['clear_wide_margin_ns']:.3f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    for name, value in loop.items():
        print(f"{name} = {value:.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"wall_minutes = {wall / 60:.2f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
