import csv

import numpy as np
import pytest

from model import trade
from model.loop import LoopParameters, bandwidth
from model.noise import clock_budget, frequency_grid

ISF_RMS = 1.3e12  # rad/C
COIL = 7e-23  # A^2/Hz


def plan_loop(cvar=0.0):
    return LoopParameters(icp=200e-6, r1=5.5e3, c1=36e-12, c2=1.5e-12, r3=8e3, c3=0.2e-12, cvar=cvar, ko=500e6,
                          fref=200e6, ratio=32, delay=0.3e-9)


def sources(freq):
    coil = ISF_RMS ** 2 * COIL / (2 * np.pi * freq) ** 2
    pm = {"reference": 2e-15 * (1 + 1e4 / freq), "pfd_pump": 4e-15 * (1 + 3e4 / freq), "dividers_gates": 1e-15 + 0 * freq}
    fm = {"oscillator": coil + 3 * coil * (1 + 1e5 / freq), "varactor_gate_bias": 1e2 / freq ** 3,
          "filter_resistors": 2e-1 / freq ** 2}
    return pm, fm, {"cml2cmos": 1e-17 + 0 * freq}, coil


def write_run(folder, params, jitter=None, drop=None, garble=None):
    """A run folder as the model bench leaves it at slow, from known sources."""
    freq = frequency_grid()
    pm, fm, clock, _ = sources(freq)
    budget = clock_budget(params, 2, pm, fm, clock, freq)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "loop_parameters.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["name", "value"])
        for name, value in vars(params).items():
            table.writerow([name, f"{value:.6g}"])
    with open(folder / "phase_noise.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        names = list(budget.sources)
        table.writerow(["offset_hz", *names, "total"])
        for index, offset in enumerate(budget.freq):
            levels = [f"{budget.dbc(name)[index]:.3f}" for name in names]
            if garble is not None and index == garble:
                levels[1] = "nan"
            table.writerow([f"{offset:.6g}", *levels, f"{budget.dbc()[index]:.3f}"])
    printed = budget.jitter() * 1e12 if jitter is None else jitter
    (folder / "command.log").write_text(f"icp_ua = 200.00\nisf_rms_per_pc = {ISF_RMS * 1e-12:.3f}\njitter_ps = {printed:.4f}\n")
    (folder / "coil.log").write_text(f"Circuit: coil noise at slow\n\ncoil = {COIL:.10e}\n")
    if drop:
        (folder / drop).unlink()
    return budget


# THE BENCH'S OWN FIGURE

@pytest.mark.parametrize("cvar", [0.0, 0.35e-12])
def test_scale_one_gives_the_bench_budget(tmp_path, cvar):
    budget = write_run(tmp_path / "run", plan_loop(cvar))
    run = trade.read_run(tmp_path / "run")
    rebuilt = trade.budget_at(run)
    assert rebuilt.jitter() == pytest.approx(budget.jitter(), rel=1e-4, abs=0)
    for name in ("reference", "pfd_pump", "varactor_gate_bias", "filter_resistors", "cml2cmos"):
        assert rebuilt.jitter(name) == pytest.approx(budget.jitter(name), rel=1e-4, abs=0)
    assert trade.check_agreement(run) == pytest.approx(budget.jitter(), rel=1e-4, abs=0)


def test_oscillator_is_split_into_coil_and_devices(tmp_path):
    write_run(tmp_path / "run", plan_loop())
    run = trade.read_run(tmp_path / "run")
    _, fm, _ = trade.sources(run)
    _, known, _, coil = sources(run.freq)
    assert fm["oscillator_coil"] == pytest.approx(coil, rel=1e-9, abs=0)
    assert fm["oscillator_devices"] == pytest.approx(known["oscillator"] - coil, rel=2e-3, abs=0)


def test_bench_figure_that_does_not_match_fails(tmp_path):
    budget = write_run(tmp_path / "run", plan_loop(), jitter=None)
    write_run(tmp_path / "off", plan_loop(), jitter=budget.jitter() * 1e12 * 1.01)
    with pytest.raises(trade.TradeError):
        trade.check_agreement(trade.read_run(tmp_path / "off"))


# SCALING LAWS

def test_pump_scale_holds_the_loop_and_follows_its_laws(tmp_path):
    # With no varactor load the filter scales exactly, so the transfers stay and each law shows alone.
    write_run(tmp_path / "run", plan_loop())
    run = trade.read_run(tmp_path / "run")
    one, four = trade.budget_at(run), trade.budget_at(run, pump=4.0)
    assert bandwidth(trade.scaled_loop(run.params, 4.0)) == pytest.approx(bandwidth(run.params), rel=1e-6, abs=0)
    assert four.jitter("pfd_pump") == pytest.approx(one.jitter("pfd_pump") / 2, rel=1e-6, abs=0)
    assert four.jitter("filter_resistors") == pytest.approx(one.jitter("filter_resistors") / 2, rel=1e-6, abs=0)
    for name in ("reference", "dividers_gates", "varactor_gate_bias", "oscillator_devices", "oscillator_coil", "cml2cmos"):
        assert four.jitter(name) == pytest.approx(one.jitter(name), rel=1e-6, abs=0)


def test_scaled_loop_moves_each_part_its_own_way():
    params = trade.scaled_loop(plan_loop(0.3e-12), 2.0)
    assert (params.icp, params.r1, params.c1, params.c2, params.r3, params.c3) == pytest.approx(
        (400e-6, 2.75e3, 72e-12, 3e-12, 4e3, 0.4e-12), rel=1e-12, abs=0)
    assert (params.cvar, params.ko, params.fref, params.delay) == (0.3e-12, 500e6, 200e6, 0.3e-9)


def test_tail_scale_follows_the_swing(tmp_path):
    write_run(tmp_path / "run", plan_loop())
    run = trade.read_run(tmp_path / "run")
    one = trade.budget_at(run)
    tail, swing = trade.TAIL_SWING[-1]
    more = trade.budget_at(run, tail=tail)
    assert more.jitter("oscillator_devices") == pytest.approx(one.jitter("oscillator_devices") * np.sqrt(tail) / swing, rel=1e-6, abs=0)
    assert more.jitter("oscillator_coil") == pytest.approx(one.jitter("oscillator_coil") / swing, rel=1e-6, abs=0)
    for name in ("reference", "pfd_pump", "varactor_gate_bias", "filter_resistors"):
        assert more.jitter(name) == pytest.approx(one.jitter(name), rel=1e-9, abs=0)


def test_swing_is_read_from_the_table_and_not_past_it():
    table = ((0.5, 0.6), (1.0, 1.0), (2.0, 1.5))
    assert trade.swing_ratio(1.0, table) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert trade.swing_ratio(2.0, table) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert trade.swing_ratio(np.sqrt(2), table) == pytest.approx(np.sqrt(1.5), rel=1e-9, abs=0)
    assert trade.swing_ratio(1 / np.sqrt(2), table) == pytest.approx(np.sqrt(0.6), rel=1e-9, abs=0)
    for outside in (0.4, 2.1):
        with pytest.raises(ValueError):
            trade.swing_ratio(outside, table)


def test_power_adds_each_block_at_its_own_current():
    assert trade.power(1.0, 1.0) == pytest.approx(trade.CHIP_POWER, rel=1e-6, abs=0)
    assert trade.power(3.0, 1.0) - trade.power(1.0, 1.0) == pytest.approx(2 * 1.14 * trade.PUMP_CURRENT, rel=1e-6, abs=0)
    assert trade.power(1.0, 0.5) - trade.power(1.0, 1.0) == pytest.approx(-0.5 * 1.14 * trade.TAIL_CURRENT, rel=1e-6, abs=0)


def test_sweep_holds_the_as_built_point_on_both_knobs(tmp_path):
    budget = write_run(tmp_path / "run", plan_loop(0.3e-12))
    rows = trade.sweep(trade.read_run(tmp_path / "run"))
    built = [row for row in rows if row["scale"] == 1.0]
    assert [row["knob"] for row in built] == ["pump", "tail"]
    for row in built:
        assert row["jitter_ps"] == pytest.approx(budget.jitter() * 1e12, rel=1e-4, abs=0)
        assert row["power_mw"] == pytest.approx(trade.CHIP_POWER * 1e3, rel=1e-6, abs=0)
    pump = [row["pump_fs"] for row in rows if row["knob"] == "pump"]
    assert pump == sorted(pump, reverse=True)


# MISSING AND GARBLED INPUT

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(trade.TradeError):
        trade.read_run(tmp_path / "absent")
    assert trade.main([str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("drop", ["loop_parameters.csv", "phase_noise.csv", "command.log", "coil.log"])
def test_missing_file_fails(tmp_path, drop):
    write_run(tmp_path / "run", plan_loop(), drop=drop)
    with pytest.raises(trade.TradeError):
        trade.read_run(tmp_path / "run")


def test_garbled_level_fails(tmp_path):
    write_run(tmp_path / "run", plan_loop(), garble=40)
    with pytest.raises(trade.TradeError):
        trade.read_run(tmp_path / "run")


def test_unknown_source_fails(tmp_path):
    write_run(tmp_path / "run", plan_loop())
    path = tmp_path / "run" / "phase_noise.csv"
    path.write_text(path.read_text().replace("cml2cmos", "cml_div2", 1))
    with pytest.raises(trade.TradeError):
        trade.read_run(tmp_path / "run")


def test_cut_parameter_table_fails(tmp_path):
    write_run(tmp_path / "run", plan_loop())
    path = tmp_path / "run" / "loop_parameters.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ko,")) + "\n")
    with pytest.raises(trade.TradeError):
        trade.read_run(tmp_path / "run")


def test_main_writes_the_plot_and_table(tmp_path):
    write_run(tmp_path / "run", plan_loop(0.3e-12))
    assert trade.main([str(tmp_path / "run"), "--plot", str(tmp_path / "trade.png"), "--csv", str(tmp_path / "trade.csv")]) == 0
    assert (tmp_path / "trade.png").stat().st_size > 1000
    rows = list(csv.DictReader(open(tmp_path / "trade.csv")))
    assert len(rows) == len(trade.PUMP_SCALES) + len(trade.TAIL_SCALES)

