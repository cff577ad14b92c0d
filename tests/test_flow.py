import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CORNERS = (CASES / "flow_corners.rpt").read_text()
CLEAR = (CASES / "flow_clear.json").read_text()
WIDE = (CASES / "flow_wide.json").read_text()


def swap_corners(text):
    return text.replace("slow", "corner").replace("fast", "slow").replace("corner", "fast")


# CORNER SLACK
def test_worst_slack_of_each_kind():
    assert bench.worst_slacks(CORNERS) == (pytest.approx(3.2042, rel=1e-9, abs=0), pytest.approx(0.1029, rel=1e-9, abs=0))


def test_worst_slack_in_either_corner():
    assert bench.worst_slacks(swap_corners(CORNERS)) == (pytest.approx(3.2042, rel=1e-9, abs=0),
                                                         pytest.approx(0.1029, rel=1e-9, abs=0))


def test_negative_slack_is_kept():
    text = CORNERS.replace("hold_slack_slow_ns = 0.2499", "hold_slack_slow_ns = -0.0500")
    assert bench.worst_slacks(text)[1] == pytest.approx(-0.05, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    "setup_slack_slow_ns = 3.2042\nhold_slack_slow_ns = 0.2499\n",
    CORNERS.replace("hold_slack_fast_ns = 0.1029\n", ""),
    CORNERS.replace("setup_slack_slow_ns = 3.2042", "setup_slack_slow_ns = 3.2.04"),
    CORNERS.replace("hold_slack_fast_ns = 0.1029", "hold_slack_fast_ns = nan"),
    CORNERS.replace("setup_slack_fast_ns = 4.3010", "setup_slack_fast_ns = 1e+39"),
    CORNERS + "hold_slack_fast_ns = 0.3000\n",
    "",
])
def test_missing_or_garbled_corner_fails(text):
    with pytest.raises(bench.BenchError):
        bench.worst_slacks(text)


def test_corner_not_run_fails():
    with pytest.raises(bench.BenchError, match="typical"):
        bench.worst_slacks(CORNERS, corners=("slow", "fast", "typical"))


# SYNTHESIS AND ROUTING
def test_cell_count():
    assert bench.cell_count((CASES / "flow_synth_stat.txt").read_text()) == 1871


@pytest.mark.parametrize("text", ["", "     1871 2.78E+04 cells\n     1871 2.78E+04 cells\n",
                                  "     18x1 2.78E+04 cells\n"])
def test_missing_cell_count_fails(text):
    with pytest.raises(bench.BenchError):
        bench.cell_count(text)


def test_route_violations():
    assert bench.route_violations((CASES / "flow_route.json").read_text()) == 3


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "3"}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors__iter:0": 0}'])
def test_missing_route_count_fails(text):
    with pytest.raises(bench.BenchError):
        bench.route_violations(text)


def test_core_area():
    assert bench.metric('{"finish__design__core__area": 68606.1}', "finish__design__core__area") \
        == pytest.approx(68606.1, rel=1e-9, abs=0)


# CLEAR AND WIDE LOOP
def test_clear_wide_parts():
    loop = bench.clear_wide(CLEAR, WIDE)
    assert loop["clear_out_ns"] == pytest.approx(0.25, rel=1e-9, abs=0)
    assert loop["wide_in_ns"] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert loop["sync_hold_ns"] == pytest.approx(0.03, rel=1e-9, abs=0)
    assert loop["clock_skew_ns"] == pytest.approx(0.05, rel=1e-9, abs=0)
    assert loop["clear_wide_margin_ns"] == pytest.approx(0.67, rel=1e-9, abs=0)


def test_clear_wide_margin_can_be_negative():
    wide = json.loads(WIDE)
    wide["checks"][0]["margin"] = 9.0e-10
    assert bench.clear_wide(CLEAR, json.dumps(wide))["clear_wide_margin_ns"] == pytest.approx(-0.2, rel=1e-9, abs=0)


def garble(text, change):
    report = json.loads(text)
    change(report["checks"][0])
    return json.dumps(report)


@pytest.mark.parametrize("clear, wide", [
    (WIDE, CLEAR),
    (CLEAR, garble(WIDE, lambda check: check.pop("target_clock_path"))),
    (garble(CLEAR, lambda check: check.pop("source_clock_path")), WIDE),
    (CLEAR, garble(WIDE, lambda check: check.update(margin="x"))),
    (garble(CLEAR, lambda check: check.update(data_arrival_time=None)), WIDE),
    (garble(CLEAR, lambda check: check.update(path_type="max")), WIDE),
    (CLEAR, garble(WIDE, lambda check: check.update(endpoint="counter.rise_sync.stage[0]$_DFF_PN0_/D"))),
    (CLEAR, json.dumps({"checks": json.loads(WIDE)["checks"] * 2})),
    (CLEAR, '{"checks": []}'),
    (CLEAR, WIDE[:200]),
    ("", WIDE),
])
def test_garbled_loop_report_fails(clear, wide):
    with pytest.raises(bench.BenchError):
        bench.clear_wide(clear, wide)
