import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("area", ROOT / "layout" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

NETLIST = """.subckt leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ comment w=9u
xc1 a vss cap_cmim w=10u l=10u
cwire a vss 5f
.ends leaf
.subckt top a b vss
xl1 a b vss leaf
xl2 a b vss
+ leaf
xr1 a b vss rppd w=1u l=4u b=0
.ends top
"""


class Squares:
    """Footprint of w times l, so the sums have a known answer."""

    def area(self, master, parameters):
        return float(parameters["w"].rstrip("u")) * float(parameters["l"].rstrip("u"))


def test_hierarchy_sums_every_copy(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    circuits = area.subcircuits([path])
    kinds = area.device_area("top", circuits, Squares())
    assert kinds["nmos"] == pytest.approx(2 * 2 * 0.13, abs=0)
    assert kinds["cmim"] == pytest.approx(2 * 100, abs=0)
    assert kinds["rppd"] == pytest.approx(4, abs=0)
    assert "c" not in kinds


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace(".subckt leaf", ".subckt other"))
    with pytest.raises(ValueError, match="no subcircuit leaf"):
        area.device_area("top", area.subcircuits([path]), Squares())
