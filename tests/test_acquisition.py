import subprocess
import sys
from pathlib import Path

import pytest

from model.acquisition import PRESET_LEVEL, BandTable, Controls, Loop, Parameters, TableError, settled_time, window_count

ROOT = Path(__file__).resolve().parent.parent
POINTS = [0.3, 0.45, 0.6, 0.75, 0.9]
RUNNING = Controls(en_bias=True, en_vco=True, preset=True, en_pump=False, band=3)
TRACKING = Controls(en_bias=True, en_vco=True, preset=False, en_pump=True, band=3)
LEVEL = PRESET_LEVEL * 1.2  # the preset level at the default 1.2 V


def flat(frequency):
    return BandTable(POINTS, [[frequency] * len(POINTS) for _ in range(16)])


def straight(centre, ko):
    return BandTable(POINTS, [[centre + ko * (point - LEVEL) for point in POINTS] for _ in range(16)])


def edges_in_window(loop, cycles=256):
    loop.advance(loop.time + 200e-9)
    start = loop.time
    events = loop.advance(start + cycles * loop.period)
    return len(events.feedback)


# WINDOW COUNTS
def test_window_count_known_answers():
    assert window_count(6.4e9, 200e6) == pytest.approx(256, rel=1e-6, abs=0)
    assert window_count(6.2e9, 193.75e6) == pytest.approx(256, rel=1e-6, abs=0)
    assert window_count(6.4e9 * 1.01, 200e6) == pytest.approx(258.56, rel=1e-6, abs=0)
    assert window_count(6.4e9, 200e6, reference_cycles=64) == pytest.approx(64, rel=1e-6, abs=0)


@pytest.mark.parametrize("frequency, low, high", [(6.4e9, 255, 257), (6.4e9 * 1.01, 258, 259), (6.4e9 * 0.99, 253, 254)])
def test_feedback_edges_per_window(frequency, low, high):
    loop = Loop(Parameters(table=flat(frequency)))
    loop.apply(RUNNING)
    assert low <= edges_in_window(loop) <= high


def test_no_feedback_edges_without_the_oscillator():
    loop = Loop(Parameters(table=flat(6.4e9)))
    loop.apply(Controls(en_bias=True, en_vco=False, preset=True))
    assert edges_in_window(loop) == 0


def test_reference_edges_match_the_model():
    loop = Loop(Parameters(table=flat(6.4e9), fref=193.75e6))
    edges = loop.reference_edges(4)
    events = loop.advance(edges[-1])
    assert events.reference == edges


# PHASE DETECTOR AND MONITOR
@pytest.mark.parametrize("lag, flagged", [(150e-12, True), (80e-12, False)])
def test_phase_error_sign_and_monitor_threshold(lag, flagged):
    period = 5e-9
    loop = Loop(Parameters(table=flat(6.4e9), phase=1 - lag / period))
    loop.apply(RUNNING)
    events = loop.advance(400e-9)
    errors = [error for time, error in loop.errors if time > 100e-9]
    assert errors and all(error == pytest.approx(lag, abs=1e-13) for error in errors)
    late = [(begin, end) for begin, end in events.monitor if begin > 100e-9]
    assert bool(late) == flagged
    if flagged:
        assert all(end - begin == pytest.approx(lag - 100e-12, abs=1e-13) for begin, end in late)


def test_fast_feedback_walks_ahead_to_a_negative_error():
    loop = Loop(Parameters(table=flat(6.4e9 * 1.001), phase=1 - 100e-12 / 5e-9))
    loop.apply(RUNNING)
    loop.advance(400e-9)
    errors = [error for time, error in loop.errors if time > 52e-9]
    assert errors[0] == pytest.approx(95e-12, abs=0.2e-12)
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))
    assert errors[-1] < -100e-12
    assert errors[-1] == pytest.approx(errors[0] - (len(errors) - 1) * 5e-9 * (1 - 1 / 1.001), abs=1e-12)


# CORRECTION
@pytest.mark.parametrize("offset, rises", [(+2e-3, True), (-2e-3, False)])
def test_pump_corrects_towards_the_reference(offset, rises):
    fref = 200e6 * (1 + offset)
    loop = Loop(Parameters(table=straight(6.4e9, 500e6), fref=fref))
    loop.apply(RUNNING)
    loop.advance(300e-9)
    assert loop.vctrl == pytest.approx(LEVEL, abs=1e-3)
    loop.apply(TRACKING)
    loop.advance(loop.time + 100e-9)
    assert (loop.vctrl > LEVEL + 0.005) == rises
    assert (loop.vctrl < LEVEL - 0.005) == (not rises)


def test_loop_settles_at_the_control_voltage_of_the_target():
    fref = 200.5e6
    loop = Loop(Parameters(table=straight(6.4e9, 500e6), fref=fref))
    loop.apply(RUNNING)
    loop.advance(300e-9)
    loop.apply(TRACKING)
    loop.advance(loop.time + 4e-6)
    assert loop.vctrl == pytest.approx(LEVEL + (32 * fref - 6.4e9) / 500e6, abs=1e-3)
    assert abs(loop.errors[-1][1]) < 1e-12


# LEAKAGE
def test_leakage_charges_the_whole_filter_with_the_pump_off():
    loop = Loop(Parameters(table=flat(6.4e9), leakage=1e-6, cvar=0.465e-12))
    loop.apply(Controls(en_bias=True, en_vco=False, preset=False))
    loop.advance(1e-6)
    top, vcp, vctrl = loop.nodes
    total = 36e-12 + 1.5e-12 + 0.665e-12
    assert (36e-12 * top + 1.5e-12 * vcp + 0.665e-12 * vctrl) / total == pytest.approx(1e-6 * 1e-6 / total, rel=1e-3, abs=0)
    assert vcp - top == pytest.approx(1e-6 * 4.81e3 * 36e-12 / total, rel=0.01, abs=0)


def test_leakage_is_held_off_by_the_preset():
    loop = Loop(Parameters(table=flat(6.4e9), leakage=1e-6))
    loop.apply(RUNNING)
    loop.advance(1e-6)
    assert loop.vctrl == pytest.approx(LEVEL, abs=1e-3)


def test_leakage_in_lock_is_a_static_phase_error():
    loop = Loop(Parameters(table=straight(6.4e9, 500e6), leakage=6e-6))
    loop.apply(RUNNING)
    loop.advance(300e-9)
    loop.apply(TRACKING)
    loop.advance(loop.time + 6e-6)
    assert loop.errors[-1][1] == pytest.approx(-6e-6 / 200e-6 * 5e-9, rel=0.02, abs=0)


def test_preset_charges_the_filter_to_its_level():
    loop = Loop(Parameters(table=flat(6.4e9), vdd=1.14))
    loop.apply(RUNNING)
    loop.advance(200e-9)
    assert loop.vctrl == pytest.approx(0.42 * 1.14, abs=5e-3)
    assert loop.vcp == pytest.approx(0.42 * 1.14, abs=5e-3)


# BAND TABLE
def test_table_interpolates_and_holds_beyond_its_ends():
    table = BandTable(POINTS, [[6.0e9 + 1e8 * band + 4e8 * (point - 0.3) for point in POINTS] for band in range(16)])
    assert table.frequency(2, 0.5) == pytest.approx(6.28e9, rel=1e-6, abs=0)
    assert table.lookup(2, 0.5)[1] == pytest.approx(4e8, rel=1e-6, abs=0)
    assert table.frequency(2, 0.1) == pytest.approx(6.2e9, rel=1e-6, abs=0)
    assert table.frequency(2, 1.1) == pytest.approx(6.44e9, rel=1e-6, abs=0)
    assert table.vctrl_for(2, 6.28e9) == pytest.approx(0.5, rel=1e-6, abs=0)
    assert table.vctrl_for(2, 7e9) is None
    assert table.linear(1e9, 0.6).lookup(5, 0.4) == (pytest.approx(table.frequency(5, 0.6) - 2e8, rel=1e-6, abs=0), pytest.approx(1e9, rel=1e-6, abs=0))


def test_committed_table_reads():
    table = BandTable.read(ROOT / "tests" / "cases" / "band_table_typical.csv")
    assert table.frequency(6, 0.6) == pytest.approx(6.42002e9, rel=1e-6, abs=0)
    assert table.frequency(0, 0.3) < table.frequency(15, 0.9)


GOOD = "band,0.3,0.6\n" + "".join(f"{band},{6 + 0.05 * band:.2f},{6.2 + 0.05 * band:.2f}\n" for band in range(16))


@pytest.mark.parametrize("text", [
    GOOD.replace("band,", "bnad,"),
    "\n".join(GOOD.splitlines()[:10]),
    GOOD.replace("6.20", "six"),
    GOOD.replace("\n3,", "\n4,", 1),
    GOOD.replace("band,0.3,0.6", "band,0.6,0.3"),
    "",
])
def test_garbled_tables_are_refused(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        BandTable.read(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(OSError):
        BandTable.read(tmp_path / "none.csv")


def test_band_table_script(tmp_path):
    source, output = tmp_path / "tuning.csv", tmp_path / "table.csv"
    source.write_text(GOOD)
    subprocess.run([sys.executable, str(ROOT / "model" / "band_table.py"), str(source), str(output),
                    "--source", "a test run"], check=True)
    lines = output.read_text().splitlines()
    assert lines[0] == "# Made by model/band_table.py from a test run"
    assert BandTable.read(output).frequency(15, 0.6) == pytest.approx(6.95e9, rel=1e-6, abs=0)
    source.write_text(GOOD.replace("6.20", "six"))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "band_table.py"), str(source), str(output),
                           "--source", "a test run"], capture_output=True, text=True)
    assert done.returncode != 0


# LOCK TIME
def test_settled_time():
    errors = [(1.0, 300e-12), (2.0, -60e-12), (3.0, 40e-12), (4.0, -51e-12), (5.0, 10e-12), (6.0, -49e-12)]
    assert settled_time(errors) == 5.0
    assert settled_time(list(reversed(errors))) is None
    assert settled_time([(1.0, 10e-12), (2.0, -20e-12)]) == 1.0
    assert settled_time([]) is None


def test_a_reference_edge_due_where_a_feedback_edge_ends_the_run_is_taken(monkeypatch):
    # A locked loop can find its feedback edge exactly at the end of a step. The reference edge due at that
    # same time must still be taken, or the next run starts a whole period late.
    loop = Loop(Parameters(table=flat(6.4e9), start_delay=0.0))
    loop.apply(RUNNING)
    until = loop.reference_edges(3)[-1]
    loop.advance(until - 0.5e-9)  # within one integration step of until
    monkeypatch.setattr(loop, "_crossing", lambda needed, duration, *args: duration)
    monkeypatch.setattr(loop, "next_edge", loop.cycles)  # the feedback edge is due in this step
    events = loop.advance(until)
    assert events.feedback == [pytest.approx(until, abs=1e-18)]
    assert events.reference and events.reference[-1] == pytest.approx(until, abs=1e-18)
    assert loop.next_reference == pytest.approx(until + loop.period, rel=1e-12, abs=0)
