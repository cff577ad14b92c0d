from pathlib import Path

import pytest

from model import pump

CELL = Path(__file__).resolve().parent.parent / "cells" / "phase_monitor.sp"


def devices(text, name):
    """Transistors of one subckt as (drain, gate, source, bulk, model and sizes)."""
    lines = text.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0].splitlines()
    found = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].startswith("xm"):
            found.append((words[1], words[2], words[3], words[4], " ".join(words[5:])))
    if not found:
        raise ValueError(f"no transistors in {name}")
    return found


def gated(found, gate):
    return sorted((device[4], device[3]) for device in found if device[1] == gate)


@pytest.fixture
def cell():
    text = CELL.read_text()
    return devices(text, "phase_monitor"), devices(text, "phase_monitor_dummy")


# DUMMY AGAINST THE MONITOR

@pytest.mark.parametrize("first, middle, out", [("up", "upx", "upi"), ("dn", "dnx", "dni")])
def test_dummy_matches_each_input_buffer_and_its_load(cell, first, middle, out):
    monitor, dummy = cell
    assert gated(dummy, "in") == gated(monitor, first)
    assert gated(dummy, "mid") == gated(monitor, middle)
    assert gated(dummy, "out") == gated(monitor, out)
    assert len(gated(dummy, "out")) == 7


def test_dummy_loads_only_its_input():
    dummy = devices(CELL.read_text(), "phase_monitor_dummy")
    assert {device[1] for device in dummy} == {"in", "mid", "out"}


def test_a_resized_load_is_caught():
    text = CELL.read_text().replace("xmnsteer vss out vss vss sg13_lv_nmos w=2u", "xmnsteer vss out vss vss sg13_lv_nmos w=1u")
    assert gated(devices(text, "phase_monitor_dummy"), "out") != gated(devices(text, "phase_monitor"), "upi")


def test_missing_subckt_fails():
    with pytest.raises(IndexError):
        devices(CELL.read_text(), "phase_monitor_spare")


# PUMP BENCH LOADS

def test_pump_front_end_carries_the_monitor_and_both_dummies():
    deck = pump.front_end(1.2, 5e-9, 0.6, 30e-9)
    assert "xloadup vdd 0 up phase_monitor_dummy" in deck
    assert "xloaddn vdd 0 dn phase_monitor_dummy" in deck
    assert "xdummyupb vdd 0 upb phase_monitor_dummy" in deck
    assert "xdummydnb vdd 0 dnb phase_monitor_dummy" in deck
    assert "ipfd imon bias" in deck
