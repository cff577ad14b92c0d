import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOP = "chivel_logic"
SETTINGS = {"table", "ko", "icp", "rate_gain", "threshold", "fref", "rate", "vdd", "start_delay", "phases", "limit",
            "r1", "c1", "c2", "r3", "c3", "cvar"}


class BenchError(RuntimeError):
    pass


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise BenchError("no RTL in rtl/")
    return found


def build(folder):
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=Path(folder) / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=Path(folder) / "build.log")
    return runner


def run(runner, folder, testcase=None, extra_env=None):
    """Run the cocotb tests; returns the results file and the number of failed or crashed tests."""
    folder = Path(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    environment.update(extra_env or {})
    runner.test(hdl_toplevel=TOP, test_module="test_chivel_logic", test_dir=HERE, build_dir=folder / "sim_build",
                results_xml=str(results), extra_env=environment, testcase=testcase, log_file=folder / "test.log")
    if not results.is_file():
        raise BenchError(f"cocotb wrote no {results}")
    failed = 0
    for test in ElementTree.parse(results).getroot().iter("testcase"):
        if test.find("failure") is not None or test.find("error") is not None:
            failed += 1
    return results, failed


def lock_time(settings, folder=None):
    """Lock time of the logic closed around the acquisition model.

    settings holds any of table (a band-table CSV), ko (Hz/V), icp (A), rate_gain, threshold (s),
    fref (Hz), rate (bool), vdd (V), start_delay (s, oscillator swing after en_vco), phases
    (feedback divider starts, fractions of a feedback period), limit (s) and the filter values
    r1, c1, c2, r3, c3 and cvar. Returns locked_us, settled_us and lock_time_us (None where the
    run did not get there), phase, band, vctrl and cal_fail of the slowest start, and runs, the
    same for every start.
    """
    unknown = set(settings) - SETTINGS
    if unknown:
        raise BenchError(f"unknown lock-time settings: {', '.join(sorted(unknown))}")
    folder = Path(folder or tempfile.mkdtemp(prefix="chivel_lock_"))
    folder.mkdir(parents=True, exist_ok=True)
    request, answer = folder / "lock_parameters.json", folder / "lock_result.json"
    if settings.get("table"):
        settings = dict(settings, table=str(Path(settings["table"]).resolve()))
    request.write_text(json.dumps(settings))
    answer.unlink(missing_ok=True)
    runner = build(folder)
    _, failed = run(runner, folder, testcase="lock_time",
                    extra_env={"CHIVEL_LOCK_PARAMETERS": str(request), "CHIVEL_LOCK_RESULT": str(answer)})
    if failed or not answer.is_file():
        raise BenchError(f"the lock-time run failed; see {folder / 'test.log'}")
    return json.loads(answer.read_text())


if __name__ == "__main__":
    print(json.dumps(lock_time(json.loads(sys.argv[1]) if len(sys.argv) > 1 else {})))
