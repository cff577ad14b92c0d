import re
from types import SimpleNamespace

import pytest

from benches.clock import STOP, body

SESSION = SimpleNamespace(vdd=1.2)


def step_of(text):
    return float(re.search(r"(?m)^\.tran 1p (\S+) 0 (\S+)$", text).group(2))


def test_step_is_fifty_to_a_cycle_of_the_input():
    assert step_of(body(SESSION, frequency=6.4e9)) == pytest.approx(3.125e-12, rel=1e-6, abs=0)
    assert step_of(body(SESSION, frequency=8e9)) == pytest.approx(2.5e-12, rel=1e-6, abs=0)


def test_given_step_and_stop_are_kept():
    text = body(SESSION, frequency=12e9, stop=3e-9, step=1.5e-12)
    assert step_of(text) == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert ".tran 1p 3e-09 0" in text
    assert f".tran 1p {STOP:g} 0" in body(SESSION)


def instances(text, cell):
    return [line.split() for line in text.splitlines() if line.startswith("x") and line.split()[-1] == cell]


def test_i_and_q_each_carry_a_phase_buffer_and_a_feedback_input():
    text = body(SESSION)
    inputs = sorted(tuple(line[3:5]) for line in instances(text, "cml2cmos"))
    assert inputs == [("ip", "in"), ("qp", "qn")]
    assert [line[3:6] for line in instances(text, "cml2cmos_feedback")] == [["ip", "in", "clk_fb"]]
    assert [line[3:5] for line in instances(text, "cml2cmos_dummy")] == [["qp", "qn"]]
