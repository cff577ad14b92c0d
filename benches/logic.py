import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic_bench"))

FREQUENCIES = {"bring_up_200": "200", "bring_up_193m75_rate": "193m75"}


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def closed_loop(folder):
    """The cocotb bench; returns the case records and the number of tests that failed or crashed."""
    import run

    cases = folder / "cases.jsonl"
    cases.unlink(missing_ok=True)
    runner = run.build(folder)
    _, failed = run.run(runner, folder, extra_env={"CHIVEL_LOGIC_RESULTS": str(cases)})
    if not cases.is_file():
        raise BenchError(f"the cocotb bench reported no case; see {folder / 'test.log'}")
    return read_cases(cases.read_text()), failed


def read_cases(text):
    records = [json.loads(line) for line in text.splitlines() if line.strip()]
    if not records or any(not isinstance(record.get("passed"), bool) or "case" not in record for record in records):
        raise BenchError("the case records are empty or garbled")
    return records


def read_unknowns(text):
    found = re.findall(r"(?m)^reset_unknowns = (\d+)$", text)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def reset_test(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources,
                            str(ROOT / "benches" / "logic_bench" / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test: {build.stderr.strip()[:500]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the reset test stopped with exit {done.returncode}; see {folder / 'reset.log'}")
    return read_unknowns(done.stdout)


def structure(folder):
    """The crossing paths with their problems, and a case record for the clear output, which must
    come from flops alone."""
    import crossing

    try:
        found = crossing.check(folder)
    except crossing.CrossingError as error:
        raise BenchError(f"crossing check: {error}") from None
    inputs = found["clear_inputs"]
    problems = [f"clear has a path from input {name} through no flop" for name in inputs]
    return found["paths"], {"case": "clear_from_flops", "passed": not problems, "problems": problems}


def main():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    records, crashed = closed_loop(folder)
    unknowns = reset_test(folder)
    paths, clear_case = structure(folder)
    records.append(clear_case)
    faults = [path for path in paths if path["problems"]]

    failures = sum(not record["passed"] for record in records) + crashed
    for record in records:
        if not record["passed"]:
            print(f"failed case {record['case']}: {'; '.join(record['problems'])}")
    if crashed:
        print(f"{crashed} cocotb tests failed or stopped early; see {folder / 'test.log'}")
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"reset_unknowns = {unknowns}")
    for path in faults:
        print(f"bad crossing {path['from']}[{path['bit']}] to {path['to']}[{path['to_bit']}]: "
              f"{'; '.join(path['problems'])}")
    print(f"crossing_paths = {len(paths)}")
    print(f"crossing_faults = {len(faults)}")
    for record in records:
        label = FREQUENCIES.get(record["case"])
        if label and record.get("lock_time_us") is not None:
            print(f"lock_time_{label}_us = {record['lock_time_us']}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, SystemExit, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
