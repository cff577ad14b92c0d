import math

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


def test_each_run_records_its_own_cpu_in_order(tmp_path):
    run = session(tmp_path)
    run.operating_point("divider", run.deck("divider", "vin in 0 1\nr1 in out 1k\nr2 out 0 1k"), ["v(out)"])
    run.simulate("rc", run.deck("rc step", RC), ["v(out)"])
    assert [name for name, _ in run.spent] == ["divider", "rc"]
    assert all(seconds >= 0 for _, seconds in run.spent)
    assert sum(seconds for _, seconds in run.spent) == pytest.approx(run.cpu_seconds, rel=1e-12, abs=0)
