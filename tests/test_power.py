from pathlib import Path

import numpy as np
import pytest

from model.power import PowerError, flow_power, mean_power, mismatch, split_supply, subckt_ports
from model.waves import WaveformError

ROOT = Path(__file__).resolve().parent.parent

CELLS = """
.subckt amp vdd vss in out w=1u
m1 out in vss vss nmos
.ends amp
.subckt late vss in out vdd
r1 in out 1k
.ends late
.subckt coil a b vss
l1 a b 1n
.ends coil
"""

TOP = """* top
.subckt chip vdd vss in out
xfirst vdd vss in mid amp w=2u $ first stage
xsecond vss mid
+ out vdd late
xcoil mid out vss coil
cwire mid vss 5f
.ends chip
"""


def split(top=TOP, cells=CELLS):
    return split_supply(top, subckt_ports(cells), cell="chip")


# METERED NETLIST

def test_every_block_gets_its_own_meter_on_its_supply_pin():
    text, metered = split()
    assert metered == ["xfirst", "xsecond"]
    lines = text.splitlines()
    assert "xfirst vdd_xfirst vss in mid amp w=2u" in lines
    assert "xsecond vss mid out vdd_xsecond late" in lines
    assert "xcoil mid out vss coil" in lines
    assert "vmeter_xfirst vdd vdd_xfirst 0" in lines
    assert "vmeter_xsecond vdd vdd_xsecond 0" in lines
    assert lines.index("vmeter_xsecond vdd vdd_xsecond 0") < lines.index(".ends chip")


def test_ports_come_from_subckt_lines_without_parameters():
    assert subckt_ports(CELLS) == {"amp": ["vdd", "vss", "in", "out"], "late": ["vss", "in", "out", "vdd"],
                                   "coil": ["a", "b", "vss"]}


@pytest.mark.parametrize("line, says", [
    ("xthird vss vss in mid amp", "has vss on the vdd pin"),
    ("xthird vdd vss vdd mid amp", "ties vdd to port in"),
    ("xthird vdd vss in amp", "has 3 nodes"),
    ("xthird vdd vss in mid unknown", "is not defined"),
    ("xcoil mid vdd vss coil", "ties vdd to port b"),
    ("cdecap vdd vss 1p", "with no meter"),
])
def test_a_supply_the_meters_would_miss_fails(line, says):
    with pytest.raises(PowerError, match=says):
        split(TOP.replace("cwire mid vss 5f", line))


def test_a_missing_or_open_cell_fails():
    with pytest.raises(PowerError, match="no subckt chip"):
        split(TOP.replace("chip", "other"))
    with pytest.raises(PowerError, match="no .ends"):
        split(TOP.replace(".ends chip", ""))
    with pytest.raises(PowerError, match="no vdd port"):
        split(TOP.replace("chip vdd vss", "chip vcc vss"))
    with pytest.raises(PowerError, match="appears twice"):
        split(TOP.replace("cwire mid vss 5f", "xfirst vdd vss in mid amp"))


def test_the_chip_netlist_meters_every_block_and_nothing_else_on_vdd():
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    text, metered = split_supply((ROOT / "cells" / "chivel.sp").read_text(), subckt_ports(cells))
    assert {"xbias", "xvco", "xdiv2", "xclk0", "xdiv16"} <= set(metered)
    assert "xcoil" not in metered
    body = [line.split() for line in text.splitlines() if not line.startswith((".", "vmeter_"))]
    assert not [tokens for tokens in body if "vdd" in tokens]


# AVERAGES

def test_power_is_the_mean_over_whole_cycles():
    time = np.linspace(0, 10e-9, 10001)
    ripple = 1e-3 * np.sin(2 * np.pi * time / 1e-9)
    currents = {"flat": 2e-3 + ripple, "ramp": 1e-3 * time / 1e-9, "negative": -2e-3 - ripple}
    power = mean_power(time, currents, [1e-9, 2e-9, 3e-9], 1.2)
    assert power["flat"] == pytest.approx(2.4e-3, rel=1e-6, abs=0)
    assert power["ramp"] == pytest.approx(2.4e-3, rel=1e-6, abs=0)  # 2 mA at the middle of 1 to 3 ns
    assert power["negative"] == pytest.approx(-2.4e-3, rel=1e-6, abs=0)


def test_power_needs_a_whole_cycle_inside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(PowerError, match="one whole cycle"):
        mean_power(time, {"flat": np.ones_like(time)}, [1e-9], 1.2)
    with pytest.raises(WaveformError, match="outside"):
        mean_power(time, {"flat": np.ones_like(time)}, [1e-9, 12e-9], 1.2)
    with pytest.raises(PowerError, match="vdd"):
        mean_power(time, {"flat": np.ones_like(time)}, [1e-9, 2e-9], float("nan"))


def test_mismatch_is_signed_and_relative_to_the_total():
    assert mismatch(10.0, [6.0, 5.0]) == pytest.approx(0.1, rel=1e-12, abs=0)
    assert mismatch(10.0, [4.0, 5.0]) == pytest.approx(-0.1, rel=1e-12, abs=0)
    with pytest.raises(PowerError):
        mismatch(0.0, [1.0])
    with pytest.raises(PowerError):
        mismatch(1.0, [])


# FLOW REPORT

REPORT = """==========================================================================
resizer report_power
--------------------------------------------------------------------------
Corner: slow
Total                  5.00e-04   1.00e-04   1.00e-06   6.01e-04 100.0%
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.40e-04   1.61e-05   5.31e-07   6.57e-04  55.3%
Combinational          9.32e-05   1.13e-04   7.47e-07   2.07e-04  17.4%
Clock                  2.04e-04   1.20e-04   2.10e-07   3.24e-04  27.3%
----------------------------------------------------------------
Total                  9.37e-04   2.49e-04   1.49e-06   1.19e-03 100.0%
                          78.9%      20.9%       0.1%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.44e-03   3.72e-04   8.69e-07   1.81e-03 100.0%
                          79.4%      20.5%       0.0%

==========================================================================
finish report_design_area
"""


def test_flow_power_reads_each_corner_of_the_last_section():
    corners = flow_power(REPORT)
    assert list(corners) == ["slow", "fast"]
    assert corners["slow"]["total"] == pytest.approx(1.19e-3, rel=1e-9, abs=0)
    assert corners["slow"]["switching"] == pytest.approx(2.49e-4, rel=1e-9, abs=0)
    assert corners["fast"]["total"] == pytest.approx(1.81e-3, rel=1e-9, abs=0)
    assert corners["fast"]["leakage"] == pytest.approx(8.69e-7, rel=1e-9, abs=0)


@pytest.mark.parametrize("report, says", [
    ("", "no report_power"),
    (REPORT.replace("Total                  1.44e-03", "Total                  garbled"), "no Total row"),
    (REPORT.replace("1.81e-03 100.0%", "3.62e-03 100.0%"), "add up"),
    (REPORT.replace("Corner: fast", "Corner: slow"), "twice"),
    (REPORT.replace("Corner: ", "Scene: "), "names no corner"),
])
def test_a_garbled_flow_report_fails(report, says):
    with pytest.raises(PowerError, match=says):
        flow_power(report)
