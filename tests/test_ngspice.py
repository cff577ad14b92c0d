import math

import numpy as np
import pytest

from model.ngspice import Session, SimulationError

RC = "\n".join([
    "vstep in 0 pwl(0 0 1n 0 1.01n 1)",
    "rseries in out 1k",
    "cload out 0 1p",
    ".tran 10p 5n",
])


def session(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return Session({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                    "SIGNOFF_VDD": "1.2"})


def test_a_transient_runs_on_klu_and_gives_the_rc_answer(tmp_path):
    run = session(tmp_path)
    time, traces = run.simulate("rc", run.deck("rc step", RC), ["v(out)"])
    assert "Using KLU as Direct Linear Solver" in (tmp_path / "rc.log").read_text()
    after = time > 2e-9  # one time constant after the step
    reached = traces["v(out)"][after][0]
    assert reached == pytest.approx(1 - math.exp(-(time[after][0] - 1.01e-9) / 1e-9), abs=0.01)


def test_an_operating_point_stays_on_sparse(tmp_path):
    run = session(tmp_path)
    found = run.operating_point("divider", run.deck("divider", "vin in 0 1\nr1 in out 1k\nr2 out 0 1k"), ["v(out)"])
    assert found["v(out)"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert "KLU" not in (tmp_path / "divider.log").read_text()


def test_a_misspelled_control_line_voids_the_run(tmp_path):
    # ngspice prints "meass: no such command available in ngspice" on stderr and still exits 0
    run = session(tmp_path)
    deck = run.deck("divider", "vin in 0 1\nr1 in out 1k\nr2 out 0 1k")
    with pytest.raises(SimulationError, match="no such command"):
        run.operating_point("divider", deck, ["v(out)"], before="meass tran foo")


PULSE = "\n".join([
    "vstep in 0 pulse(0 1 1n 10p 10p 10n 20n)",
    "rseries in out 1k",
    "cload out 0 1p",
    ".tran 10p 4n",
])


def reached(time, values, after):
    """v(out) at the first point after the given time, and that time past the step."""
    index = int(np.argmax(time > after))
    return values[index], time[index] - 1.01e-9


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_each_labelled_run_keeps_its_own_alter(tmp_path, order):
    run = session(tmp_path)
    resistors = {"slow": "2k", "fast": "1k"}
    steps = [(label, [f"alter rseries {resistors[label]}"]) for label in order]
    runs = run.simulate_each("rc_each", run.deck("rc steps", PULSE), ["v(out)"], steps)
    for label, tau in (("slow", 2e-9), ("fast", 1e-9)):
        time, traces = runs[label]
        value, since = reached(time, traces["v(out)"], 2e-9)
        assert value == pytest.approx(1 - math.exp(-since / tau), abs=0.01), label
    assert "Using KLU as Direct Linear Solver" in (tmp_path / "rc_each.log").read_text()


def test_a_run_whose_alter_fails_voids_the_session(tmp_path):
    run = session(tmp_path)
    steps = [("first", []), ("second", ["alter rmissing 2k"])]
    with pytest.raises(SimulationError, match="no such device"):
        run.simulate_each("rc_each", run.deck("rc steps", PULSE), ["v(out)"], steps)


def test_a_missing_vector_voids_the_session(tmp_path):
    run = session(tmp_path)
    with pytest.raises(SimulationError):
        run.simulate_each("rc_each", run.deck("rc steps", PULSE), ["v(nowhere)"], [("first", []), ("second", [])])


def test_each_run_records_its_own_cpu_in_order(tmp_path):
    run = session(tmp_path)
    run.operating_point("divider", run.deck("divider", "vin in 0 1\nr1 in out 1k\nr2 out 0 1k"), ["v(out)"])
    run.simulate("rc", run.deck("rc step", RC), ["v(out)"])
    assert [name for name, _ in run.spent] == ["divider", "rc"]
    assert all(seconds >= 0 for _, seconds in run.spent)
    assert sum(seconds for _, seconds in run.spent) == pytest.approx(run.cpu_seconds, rel=1e-12, abs=0)


def test_a_moved_session_sets_its_supply_and_temperature_after_the_header(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n.temp -40\n.param vdd=1.26\n")
    netlist.write_text("* no cells\n")
    run = Session({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.26", "SIGNOFF_TEMP": "-40"})
    # tc1 moves the resistor by 0.1 % a degree from 27 C, so its current tells the temperature.
    body = "vin in 0 {vdd}\nr1 in 0 1k tc1=1e-3"
    control = "op\nlet supply = v(in)\nlet current = -i(vin)\nprint supply current"
    here = run.measure("here", run.deck("here", body), control, ["supply", "current"])
    moved = run.at(1.14, 125, fref=193.75e6)
    there = moved.measure("there", moved.deck("there", body), control, ["supply", "current"])
    assert here["supply"] == pytest.approx(1.26) and here["current"] == pytest.approx(1.26 / (1e3 * (1 - 67e-3)))
    assert there["supply"] == pytest.approx(1.14) and there["current"] == pytest.approx(1.14 / (1e3 * (1 + 98e-3)))
    assert (moved.vdd, moved.temp, moved.fref, run.vdd, run.temp) == (1.14, 125, 193.75e6, 1.26, -40)
    assert (moved.folder / "there.log").is_file() and not (tmp_path / "there.log").exists()
    # Both runs count in the first session's CPU.
    assert run.runs == 2 and run.cpu_seconds == moved.cpu_seconds


def failing_on_klu(run, message):
    """Replaces the session's ngspice call with one that fails with message whenever KLU is asked for."""
    calls = []

    def fake(name, text, control):
        calls.append(control)
        (run.folder / f"{name}.log").write_text(control)
        if "option klu" in control:
            raise SimulationError(message)
        return ""

    run._run = fake
    run._read = lambda raw, vectors: ("time", {vector: "trace" for vector in vectors})
    return calls


def test_a_transient_whose_operating_point_fails_on_klu_runs_again_on_sparse(tmp_path):
    run = session(tmp_path)
    calls = failing_on_klu(run, "ngspice failed on a.sp (exit 1): Error: Transient op failed, timestep too small")
    assert run.simulate("a", "deck", ["v(out)"]) == ("time", {"v(out)": "trace"})
    assert len(calls) == 2 and "option klu" in calls[0] and "option klu" not in calls[1]
    assert calls[1].endswith("write a.raw v(out)") and run.resolved == ["a"]
    assert "option klu" in (tmp_path / "a.klu.log").read_text()


def test_a_transient_that_fails_otherwise_is_not_run_again(tmp_path):
    run = session(tmp_path)
    calls = failing_on_klu(run, "ngspice failed on a.sp (exit 1): Error: timestep too small")
    with pytest.raises(SimulationError, match="timestep too small"):
        run.simulate("a", "deck", ["v(out)"])
    assert len(calls) == 1 and run.resolved == []


def test_a_transient_whose_operating_point_fails_on_both_solvers_fails(tmp_path):
    run = session(tmp_path)

    def fake(name, text, control):
        raise SimulationError("Error: The operating point could not be simulated successfully.")

    run._run = fake
    with pytest.raises(SimulationError, match="operating point"):
        run.simulate("a", "deck", ["v(out)"])
