import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench_command", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

RECORDS = '{"case": "a", "passed": true, "problems": []}\n{"case": "b", "passed": false, "problems": ["x"]}\n'


def test_case_records_are_read():
    records = bench.read_cases(RECORDS)
    assert [record["case"] for record in records] == ["a", "b"]
    assert sum(not record["passed"] for record in records) == 1


@pytest.mark.parametrize("text", ["", RECORDS[:30], RECORDS.replace('"passed": false', '"passed": "no"'),
                                  RECORDS.replace('"case": "a", ', "")])
def test_garbled_case_records_fail(text):
    with pytest.raises((bench.BenchError, ValueError)):
        bench.read_cases(text)


def test_reset_unknowns_are_read():
    assert bench.read_unknowns("reset_checks = 74\nreset_unknowns = 3\n") == 3
    assert bench.read_unknowns("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_checks = 74\n", "reset_unknowns = x\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_missing_reset_result_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_unknowns(text)


def test_unknown_lock_time_settings_are_refused(tmp_path):
    spec = importlib.util.spec_from_file_location("logic_bench_run", ROOT / "benches" / "logic_bench" / "run.py")
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    with pytest.raises(run.BenchError, match="ico"):
        run.lock_time({"ico": 200e-6}, tmp_path)
    assert not (tmp_path / "lock_parameters.json").exists()
