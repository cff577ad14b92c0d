import math
from dataclasses import astuple

import pytest

from benches.crossings import (BIAS, CLOCK, PFD, PUMP, Cell, Figure, Run, evaluate, netlists, overall, row_status, shown,
                               spiceinit)
from model.crossings import (CROSSINGS, FigureError, figure, header, largest_signed, localise, printed, sample_band,
                             verdict)

NGSPICE = """
No. of Data Rows : 4995
swing_final         =  7.865232e-01 at=  8.124450e-08
tcycles             =  6.644951e-09 targ=  8.668585e-08 trig=  8.004090e-08
swing_final = 0.786523
t90_after_en_ns = 15.9626
skew_up_fall_ps = -5.6400000000e+00
Error: measure  tb  when(WHEN) : out of interval
div16_fmax_mhz = 5000
"""


# PRINTED FIGURES

def test_printed_reads_meas_echo_and_print_lines():
    values = printed(NGSPICE)
    assert values["tcycles"] == [pytest.approx(6.644951e-09, rel=1e-12, abs=0)]
    assert values["t90_after_en_ns"] == [pytest.approx(15.9626, rel=1e-12, abs=0)]
    assert values["skew_up_fall_ps"] == [pytest.approx(-5.64, rel=1e-12, abs=0)]
    assert values["div16_fmax_mhz"] == [5000.0]
    assert "Error" not in values


def test_figure_takes_a_meas_line_and_its_echo_as_one_value():
    assert figure(printed(NGSPICE), "swing_final") == pytest.approx(0.7865232, rel=1e-9, abs=0)


def test_figure_refuses_two_different_values_unless_indexed():
    values = printed("freq_ghz = 6.0\nfreq_ghz = 6.2\n")
    with pytest.raises(FigureError):
        figure(values, "freq_ghz")
    assert figure(values, "freq_ghz", index=1) == pytest.approx(6.2, rel=1e-12, abs=0)
    with pytest.raises(FigureError):
        figure(values, "freq_ghz", index=2)


def test_figure_refuses_a_missing_or_garbled_value():
    with pytest.raises(FigureError):
        figure(printed(NGSPICE), "reset_up_ps")
    with pytest.raises(FigureError):
        figure(printed("reset_up_ps = nan\n"), "reset_up_ps")
    assert "reset_up_ps" not in printed("reset_up_ps = 1.2.3e\n")
    assert "reset_up_ps" not in printed("reset_up_ps = \n")


# WORST VALUES

@pytest.mark.parametrize("values, worst", [([-30.0, 20.0], -30.0), ([20.0, -30.0], -30.0), ([30.0, -20.0], 30.0),
                                           ([-20.0, 30.0], 30.0)])
def test_largest_signed_keeps_the_sign_in_either_order(values, worst):
    assert largest_signed(values) == worst


def test_largest_signed_refuses_no_values_or_nan():
    with pytest.raises(FigureError):
        largest_signed([])
    with pytest.raises(FigureError):
        largest_signed([1.0, math.nan])


VALUES = """row,where,value,unit,netlist
duty_cycle,"ss_cold, 3sigma of 10 samples",48.25,%,schematic
duty_cycle,"ss_cold, 3sigma of 10 samples",51.75,%,schematic
static_phase_error,"ss_cold, 3sigma of 10 samples",31.5,ps,schematic
static_phase_error,"ss_cold, 3sigma of 10 samples",-12.25,ps,schematic
"""


def test_sample_band_reads_low_and_high_in_either_order():
    assert sample_band(VALUES, "duty_cycle") == (48.25, 51.75)
    assert sample_band(VALUES, "static_phase_error") == (-12.25, 31.5)


def test_sample_band_refuses_a_missing_single_or_garbled_row():
    with pytest.raises(FigureError):
        sample_band(VALUES, "top_frequency")
    with pytest.raises(FigureError):
        sample_band(VALUES.replace("-12.25", "n/a"), "static_phase_error")
    with pytest.raises(FigureError):
        sample_band("\n".join(VALUES.splitlines()[:2]), "duty_cycle")


def test_verdict_against_open_and_closed_windows():
    assert verdict(100.0, 100, 200) == "pass"
    assert verdict(99.9, 100, 200) == "fail"
    assert verdict(200.1, 100, 200) == "fail"
    assert verdict(-51.0, low=-50) == "fail"
    assert verdict(7.2, low=7.3) == "fail"
    assert verdict(1.0) == ""


# HAND TESTBENCHES

DECK = """Bias testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2
.temp 27
.param band=8
.param fin=6.4e9 swing=0.6
.include cells/bias.sp
vdd vdd 0 {vdd}
.end
"""


def test_header_of_the_hot_high_supply_crossing():
    text = header(CROSSINGS["ss_bcs_hot_high"], "/pdk")
    assert ".lib /pdk/models/cornerMOSlv.lib mos_ss" in text
    assert ".lib /pdk/models/cornerRES.lib res_bcs" in text
    assert ".lib /pdk/models/cornerCAP.lib cap_bcs" in text
    assert ".param vdd=1.26" in text.splitlines()
    assert ".temp 125" in text.splitlines()


def test_header_puts_passives_against_transistors():
    text = header(CROSSINGS["ss_bcs_hot_high"], "/pdk")
    assert "wcs" not in text and "mos_ff" not in text
    text = header(CROSSINGS["ff_wcs_cold_low"], "/pdk")
    assert "cornerMOSlv.lib mos_ff" in text and "cornerCAP.lib cap_wcs" in text and "bcs" not in text


def test_crossings_are_distinct_and_reach_both_supply_and_temperature_ends():
    rows = [astuple(crossing) for crossing in CROSSINGS.values()]
    assert len(set(rows)) == len(rows) == 4
    assert {vdd for _, _, vdd, _ in rows} == {1.14, 1.26}
    assert {temp for _, _, _, temp in rows} == {-40, 125}
    assert ("ss", "wcs", 1.14, -40) in rows
    assert ("ff", "bcs", 1.14, 125) in rows


def test_localise_replaces_corner_lines_and_sets_parameters():
    lines = localise(DECK, "HEADER", "/root", {"band": 0}).splitlines()
    assert lines[:2] == ["Bias testbench", "HEADER"]
    assert not any(line.startswith((".lib", ".temp", ".param vdd")) for line in lines)
    assert ".param band=0" in lines and ".param band=8" not in lines
    assert ".param fin=6.4e9 swing=0.6" in lines
    assert ".include /root/cells/bias.sp" in lines


def test_localise_refuses_a_deck_it_cannot_move():
    with pytest.raises(FigureError):
        localise(DECK, "HEADER", "/root", {"vcp": 0.3})
    with pytest.raises(FigureError):
        localise(DECK.replace(".temp 27\n", ""), "HEADER", "/root")
    with pytest.raises(FigureError):
        localise(DECK.split("\n", 1)[1], "HEADER", "/root")


def test_spiceinit_keeps_one_thread():
    assert "set num_threads=1" in spiceinit().splitlines()


# FIGURES OF THE BLOCKS

def run_with(outputs, error=""):
    run = Run("block", "ss_cold", None, outputs=outputs)
    run.error = error
    return run


def by_label(figures, start):
    return next(item for item in figures if item.label.startswith(start))


@pytest.mark.parametrize("skews, worst", [((2.0, -11.0, 3.0, 1.0), 11.0), ((-3.0, 2.0, 9.5, -1.0), 9.5)])
def test_pfd_alignment_is_the_largest_skew_of_either_sign(skews, worst):
    names = ("skew_up_rise_ps", "skew_up_fall_ps", "skew_dn_rise_ps", "skew_dn_fall_ps")
    outputs = {"pfd": {name: [value] for name, value in zip(names, skews)}}
    cell = evaluate(by_label(PFD, "up/upb"), run_with(outputs))
    assert cell.value == worst
    assert cell.verdict == ("fail" if worst > 10 else "pass")


def test_pfd_missing_skew_is_a_failure_not_a_zero():
    outputs = {"pfd": {"skew_up_rise_ps": [2.0], "skew_up_fall_ps": [1.0], "skew_dn_rise_ps": [1.0]}}
    cell = evaluate(by_label(PFD, "up/upb"), run_with(outputs))
    assert cell.value is None and cell.error.startswith("missing")


@pytest.mark.parametrize("times", [(26e-9, 14e-9, 134e-9), (134e-9, 26e-9, 14e-9)])
def test_bias_start_up_is_the_slowest_output(times):
    outputs = {"bias": {name: [value] for name, value in zip(("t_start_vco", "t_start_cml", "t_start_icp"), times)}}
    assert evaluate(BIAS[0], run_with(outputs)).value == pytest.approx(134.0, rel=1e-9, abs=0)


def pump_samples(errors, dummies):
    return [{"static_phase_error_ps": [error], "dummy_error_mv": [dummy]} for error, dummy in zip(errors, dummies)]


@pytest.mark.parametrize("errors, worst", [([12.0, -31.0] + [5.0] * 8, -31.0), ([-12.0, 31.0] + [5.0] * 8, 31.0)])
def test_pump_worst_sample_keeps_its_sign(errors, worst):
    outputs = {"samples": pump_samples(errors, [4.0, 12.5] + [3.0] * 8), "values": VALUES, "status": "met"}
    assert evaluate(PUMP[0], run_with(outputs)).value == worst
    dummy = evaluate(by_label(PUMP, "dummy"), run_with(outputs))
    assert dummy.value == 12.5 and dummy.verdict == "fail"


def test_pump_needs_all_ten_samples():
    outputs = {"samples": pump_samples([1.0] * 9, [1.0] * 9), "values": VALUES, "status": "met"}
    assert evaluate(PUMP[0], run_with(outputs)).error.startswith("missing")


def test_rows_take_the_verdict_that_signoff_wrote():
    outputs = {"samples": pump_samples([1.0] * 10, [1.0] * 10), "values": VALUES, "status": "missed on the schematic"}
    low = evaluate(by_label(PUMP, "static phase error, mean - 3"), run_with(outputs))
    assert low.value == -12.25 and low.verdict == "fail"
    outputs["status"] = ""
    assert evaluate(by_label(PUMP, "static phase error, mean - 3"), run_with(outputs)).error.startswith("missing")


@pytest.mark.parametrize("duties, worst", [([49.0, 51.5] + [50.0] * 8, 51.5), ([51.5, 48.0] + [50.0] * 8, 48.0)])
def test_clock_worst_sample_is_the_one_farthest_from_half(duties, worst):
    outputs = {"samples": [{"duty_pct": [duty]} for duty in duties], "values": VALUES, "status": "met"}
    assert evaluate(CLOCK[2], run_with(outputs)).value == pytest.approx(worst, rel=1e-12, abs=0)


def test_crashed_run_shows_as_failed_in_every_figure():
    cell = evaluate(BIAS[1], run_with({}, error="ngspice failed"))
    assert cell.error == "run failed" and shown(BIAS[1], cell) == "**failed**"
    assert overall([Cell(1.0, "pass"), cell], ["a", "b"]) == "failed"


def test_overall_names_the_crossings_that_miss():
    item = Figure("width", "ps", None, low=100, high=200, source="plan")
    cells = [Cell(150.0, "pass"), Cell(97.0, "fail"), Cell(201.0, "fail")]
    assert overall(cells, ["a", "b", "c"]) == "missed at b, c"
    assert shown(item, cells[1]) == "**97.0** (missed)"
    assert overall([Cell(3.0, ""), Cell(4.0, "")], ["a", "b"]) == "no limit"


def test_row_status_of_a_one_row_table():
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| smallest offset | at least 70, at most 140 | 131.6 | ps | ss_cold | 131.6 | 131.6 | met on the schematic |\n")
    assert row_status(table) == "met on the schematic"
    assert row_status("") == ""


def test_netlists_tell_schematic_from_extracted(tmp_path):
    for name in ("bias.schematic.spice", "cml2cmos.schematic.spice", "cml_div2.spice"):
        (tmp_path / name).write_text("")
    assert netlists(tmp_path) == "schematic bias and cml2cmos, extracted cml_div2"


def test_document_of_a_failed_and_a_missing_run(tmp_path, monkeypatch):
    import benches.crossings as runner
    monkeypatch.setattr(runner, "DOCUMENT", tmp_path / "crossings.md")
    monkeypatch.setattr(runner, "commit", lambda: "abc1234")
    names = list(CROSSINGS)
    runs = {(block.name, name): Run(block.name, name, None, cpu_seconds=60.0, netlist="schematic bias")
            for block in runner.BLOCKS for name in names}
    runs[("bias", "ss_cold")].outputs = {"bias": {"t_start_vco": [20e-9], "t_start_cml": [30e-9],
                                                  "t_start_icp": [400e-9]}}
    runs[("bias", "ff_hot_low")].error = "ngspice failed on bias"
    failures = runner.document(runs, names, "make crossings")
    text = (tmp_path / "crossings.md").read_text()
    assert failures > 0
    assert "abc1234" in text and "`make crossings`" in text
    assert "| start-up from en, slowest output | ns | at most 300 (plan) | **400.0** (missed) | **failed** |" in text
    assert "- ss_cold, ibn_vco: missing" in text
    assert "- ff_hot_low: ngspice failed on bias" in text
    assert f"{len(runs):.1f} CPU minutes" in text
