import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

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


# CROSSING CHECK
def crossing_module():
    spec = importlib.util.spec_from_file_location("logic_crossing", ROOT / "benches" / "logic_bench" / "crossing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PAIR = """
module pair (input logic clk, input logic fb2, input logic rst_n, output logic [3:0] seen, output logic clear);
    logic [3:0] binary, gray, stage;
    always_ff @(posedge fb2 or negedge rst_n)
        if (!rst_n) begin binary <= '0; gray <= '0; end
        else begin binary <= binary + 1'b1; gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1); end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin stage <= '0; seen <= '0; end
        else begin stage <= SOURCE; seen <= SECOND; end
    assign clear = CLEAR;
endmodule
"""


def run_pair(tmp_path, source="gray", second="stage", clear="seen[0]"):
    checker = crossing_module()
    design = tmp_path / "pair.sv"
    design.write_text(PAIR.replace("SOURCE", source).replace("SECOND", second).replace("CLEAR", clear))
    return checker, checker.check(tmp_path / "out", [design], top="pair")


def test_gray_register_into_a_synchroniser_is_a_good_crossing(tmp_path):
    _, found = run_pair(tmp_path)
    assert len(found["paths"]) == 4
    assert not any(path["problems"] for path in found["paths"])
    assert found["clear_inputs"] == []


@pytest.mark.parametrize("source, second, problem", [
    ("binary", "stage", "more than one bit"),
    ("gray ^ {3'd0, gray[3]}", "stage", "through logic"),
    ("gray", "stage + 1'b1", "first flop of a synchroniser"),
])
def test_bad_crossings_are_counted(tmp_path, source, second, problem):
    _, found = run_pair(tmp_path, source, second)
    bad = [path for path in found["paths"] if path["problems"]]
    assert bad
    assert all(any(problem in text for text in path["problems"]) for path in bad)


def test_a_clear_gated_by_the_clock_is_found(tmp_path):
    _, found = run_pair(tmp_path, clear="clk & seen[0]")
    assert found["clear_inputs"] == ["clk"]


def test_no_crossing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no path"):
        run_pair(tmp_path, source="4'd5")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    checker = crossing_module()
    monkeypatch.setattr(checker.shutil, "which", lambda name: None)
    with pytest.raises(checker.CrossingError, match="not installed"):
        checker.check(tmp_path, [tmp_path / "none.sv"])


VCD = """$scope module top $end
$var wire 1 ! fb2 $end
$var reg 3 " count [2:0] $end
$upscope $end
$enddefinitions $end
#0
bx "
0!
#5
b000 "
#10
b001 "
1!
#20
b011 "
#30
b100 "
"""


def test_waves_are_read_and_jumps_counted():
    checker = crossing_module()
    history = checker.read_vcd(VCD)
    assert history["count"][-1] == (30, "100")
    values = checker.steps(history, [("count", 0), ("count", 1), ("count", 2)])
    assert values == [("0", "0", "0"), ("1", "0", "0"), ("1", "1", "0"), ("0", "0", "1")]
    assert checker.gray_like(values) == (1, 4)


@pytest.mark.parametrize("text", ["", "$var wire 1 ! a $end\n", "$enddefinitions $end\n#0\n"])
def test_garbled_waves_fail(text):
    checker = crossing_module()
    with pytest.raises(checker.CrossingError):
        checker.read_vcd(text)


def test_bench_refuses_a_failed_crossing_check(monkeypatch, tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "logic_bench"))
    import crossing

    def broken(folder):
        raise crossing.CrossingError("no path from the fb2 domain")

    monkeypatch.setattr(crossing, "check", broken)
    with pytest.raises(bench.BenchError, match="no path"):
        bench.structure(tmp_path)


def test_bench_turns_a_clock_in_clear_into_a_failed_case(monkeypatch, tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "logic_bench"))
    import crossing

    monkeypatch.setattr(crossing, "check", lambda folder: {"paths": [{"problems": []}], "clear_inputs": ["clk"]})
    paths, case = bench.structure(tmp_path)
    assert len(paths) == 1
    assert case["case"] == "clear_from_flops" and not case["passed"]


# LOCK DECISION
def decision_module():
    sys.path.insert(0, str(ROOT / "benches" / "logic_bench"))
    import test_chivel_logic

    return test_chivel_logic


def decision_bench(wide=(3, 4), locked_from=22, counts=((10, 65), (20, 63), (21, 64)), pump_from=3, cycles=30):
    """Logic cycles 20 ns apart with the flag set at the indices in wide; counts are (index, count)."""
    states = [{"time": index * 20e-9, "en_pump": index >= pump_from, "wide": int(index in wide),
               "locked": int(locked_from is not None and index >= locked_from)} for index in range(cycles)]
    return SimpleNamespace(cycles=states, lock_counts=[(index * 20e-9, count) for index, count in counts])


def test_lock_decision_known_answer():
    checks = decision_module()
    problems = []
    figures = checks.decision_checks(decision_bench(), problems, 63)
    assert problems == []
    assert figures == {"count_in_hand": 63, "lock_lag_cycles": 2}


def test_a_flag_restarts_the_quiet_run():
    checks = decision_module()
    problems = []
    figures = checks.decision_checks(decision_bench(wide=(6,), locked_from=24), problems, 64)
    assert problems == []
    assert figures == {"count_in_hand": 64, "lock_lag_cycles": 2}


@pytest.mark.parametrize("held, expected", [(63, 65), (65, 63)])
def test_the_wrong_count_in_hand_fails(held, expected):
    checks = decision_module()
    problems = []
    figures = checks.decision_checks(decision_bench(counts=((10, 64), (18, held))), problems, expected)
    assert figures["count_in_hand"] == held
    assert len(problems) == 1 and f"is {held}, not {expected}" in problems[0]


@pytest.mark.parametrize("locked_from, lag", [(20, 0), (23, 3), (31, None)])
def test_a_lock_off_the_decision_fails(locked_from, lag):
    checks = decision_module()
    problems = []
    figures = checks.decision_checks(decision_bench(locked_from=locked_from), problems, 63)
    assert figures["lock_lag_cycles"] == lag
    assert len(problems) == 1 and "locked" in problems[0]


@pytest.mark.parametrize("changes", [{"wide": range(5, 30, 8)}, {"pump_from": 30}, {"counts": ()}])
def test_a_missing_decision_fails(changes):
    checks = decision_module()
    problems = []
    checks.decision_checks(decision_bench(**changes), problems, 63)
    assert problems
