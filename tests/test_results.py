import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_references_in_their_order(tmp_path, order):
    lines = ["bandwidth,slow fref_mhz=200,3.026,MHz,schematic\n", "bandwidth,slow fref_mhz=193.75,4.5,MHz,schematic\n"]
    values = results.read_values(write(tmp_path, HEADER + lines[order[0]] + lines[order[1]]))
    assert results.cell(values["bandwidth"]["slow"], 2, "MHz") == "3.03 / 4.50 MHz"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sample_range_low_first(tmp_path, order):
    lines = ['static_phase_error,"slow, 3sigma of 10 samples",32.1,ps,schematic\n',
             'static_phase_error,"slow, 3sigma of 10 samples",-24.3,ps,schematic\n']
    values = results.read_values(write(tmp_path, HEADER + lines[order[0]] + lines[order[1]]))
    assert results.cell(values["static_phase_error"]["slow"], 1, "ps") == "-24.3 to 32.1 ps"


def test_limits():
    assert results.limit({"min": -50, "max": 50, "unit": "ps"}) == "within ±50 ps"
    assert results.limit({"min": 3.0, "max": 5.5, "unit": "MHz"}) == "3 to 5.5 MHz"
    assert results.limit({"max": -40, "unit": "dBc"}) == "at most -40 dBc"
    assert results.limit({"min": 50, "unit": "deg"}) == "at least 50 deg"


def test_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError):
        results.read_values(write(tmp_path, "name;value\nbandwidth;3.0\n"))
    with pytest.raises(ValueError):
        results.read_values(write(tmp_path, HEADER + "bandwidth,slow fref_mhz=200,three,MHz,schematic\n"))


def test_missing_row_fails(tmp_path):
    values = results.read_values(write(tmp_path, HEADER + "range_low,typical,6.0,GHz,schematic\n"))
    rows = {name: {"min": 0, "unit": ""} for name in results.ROWS}
    with pytest.raises(ValueError, match="no figure"):
        results.table(values, rows)


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("# nothing\n")
    with pytest.raises(ValueError):
        results.replace(document, "| a |\n", "run")
