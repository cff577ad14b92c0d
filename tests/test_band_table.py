import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.acquisition import BandTable, TableError
from model.band_table import deciding_bands, fill_bands, lock_band, measured_table, search, window_counts, write

ROOT = Path(__file__).resolve().parent.parent
CORNER_POINTS = [0.30, 0.40, 0.50, 0.60, 0.70, 0.84]


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# CORNER TABLE
def test_unknown_bands_lie_at_a_constant_ratio_between_known_ones():
    freqs = fill_bands({2: 6.0e9, 6: 6.0e9 * 1.02 ** 4}, 0.011)
    assert freqs[4] == pytest.approx(6.0e9 * 1.02 ** 2, rel=1e-12, abs=0)
    assert freqs[0] == pytest.approx(6.0e9 / 1.02 ** 2, rel=1e-12, abs=0)
    assert freqs[15] == pytest.approx(6.0e9 * 1.02 ** 13, rel=1e-12, abs=0)


def test_a_single_known_band_is_stepped_by_the_guess():
    freqs = fill_bands({5: 6.3e9}, 0.01)
    assert freqs[5] == 6.3e9
    assert freqs[7] == pytest.approx(6.3e9 * 1.01 ** 2, rel=1e-12, abs=0)
    assert freqs[3] == pytest.approx(6.3e9 / 1.01 ** 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("known", [{}, {16: 6.3e9}, {-1: 6.3e9}, {5: 0.0}, {5: float("nan")}, {5.0: 6.3e9}])
def test_fill_refuses_missing_or_garbled_bands(known):
    with pytest.raises(TableError):
        fill_bands(known, 0.01)


def test_deciding_bands_are_the_last_slow_and_fast_trials():
    freqs = rising(6.0e9, 0.06e9)
    target = 0.5 * (freqs[5] + freqs[6])
    assert deciding_bands(freqs, target) == {5, 6}
    assert deciding_bands(freqs, target, visited=True) == {8, 4, 6, 5}


def test_deciding_bands_at_the_ends_of_the_bank():
    freqs = rising(6.0e9, 0.06e9)
    assert deciding_bands(freqs, 7.5e9) == {15}
    assert deciding_bands(freqs, 5.9e9) == {1, 8}
    assert deciding_bands(freqs, 5.9e9, visited=True) == {8, 4, 2, 1, 0}


def test_measured_table_keeps_curves_and_reads():
    points = CORNER_POINTS
    five = [6.0e9 + 0.5e9 * point for point in points]
    six = [1.01 * value for value in five]
    table = measured_table({5: (points, five), 6: (points, six)}, {8: 6.5e9, 1: 6.1e9}, 0.6)
    assert table.points == points
    for point, value in zip(points, five):
        assert table.frequency(5, point) == pytest.approx(value, rel=1e-12, abs=0)
        assert table.frequency(6, point) == pytest.approx(1.01 * value, rel=1e-12, abs=0)
    assert table.frequency(8, 0.6) == pytest.approx(6.5e9, rel=1e-12, abs=0)
    assert table.frequency(1, 0.6) == pytest.approx(6.1e9, rel=1e-12, abs=0)
    assert table.frequency(8, 0.3) / table.frequency(8, 0.6) == pytest.approx(five[0] / five[3], rel=1e-12, abs=0)
    assert table.frequency(1, 0.84) / table.frequency(1, 0.6) == pytest.approx(five[-1] / five[3], rel=1e-12, abs=0)
    assert table.frequency(7, 0.6) == pytest.approx((table.frequency(6, 0.6) * 6.5e9) ** 0.5, rel=1e-12, abs=0)


def test_measured_table_reads_at_a_centre_between_points():
    five = [6.0e9 + 0.5e9 * point for point in CORNER_POINTS]
    table = measured_table({5: (CORNER_POINTS, five)}, {9: 6.6e9}, 0.57)
    assert table.frequency(9, 0.57) == pytest.approx(6.6e9, rel=1e-12, abs=0)


@pytest.mark.parametrize("curves, presets", [
    ({}, {5: 6.3e9}),
    ({5: (CORNER_POINTS, [6.3e9] * 5)}, {}),
    ({5: (CORNER_POINTS, [6.3e9, 6.3e9, 0.0, 6.4e9, 6.4e9, 6.5e9])}, {}),
    ({5: (CORNER_POINTS, [6.3e9, float("nan"), 6.3e9, 6.4e9, 6.4e9, 6.5e9])}, {}),
    ({5: (CORNER_POINTS, [6.3e9] * 6)}, {7: -6.4e9}),
])
def test_measured_table_refuses_bad_curves(curves, presets):
    with pytest.raises(TableError):
        measured_table(curves, presets, 0.6)


def test_written_table_reads_back(tmp_path):
    table = measured_table({9: (CORNER_POINTS, [6.2e9, 6.3e9, 6.4e9, 6.45e9, 6.5e9, 6.52e9])}, {10: 6.5e9}, 0.6)
    path = tmp_path / "corner.csv"
    write(table, path, "a synthetic curve")
    assert path.read_text().startswith("# Made by model/band_table.py from a synthetic curve\n")
    again = BandTable.read(path)
    assert again.points == pytest.approx(CORNER_POINTS, rel=1e-6, abs=0)
    assert np.allclose(again.frequencies, table.frequencies, rtol=0, atol=5e3)


def test_bench_table_follows_the_measured_curves(tmp_path):
    bench = bench_module()
    session = SimpleNamespace(folder=tmp_path, corner="slow", fref=200e6, vdd=1.2)
    measured = [6.0e9 + 0.5e9 * point for point in CORNER_POINTS]
    lock = SimpleNamespace(curves={6: (CORNER_POINTS, measured)}, presets={6: 6.252e9, 7: 6.37e9})
    kept, path = bench.corner_table(session, lock)
    table = BandTable.read(path)
    assert np.allclose(table.frequencies, kept.frequencies, rtol=0, atol=5e3)
    assert "curves of bands 6, bands 7 read at the preset level" in path.read_text().splitlines()[0]
    assert table.frequency(6, 0.504) == pytest.approx(6.252e9, abs=5e3)
    assert table.frequency(7, 0.504) == pytest.approx(6.37e9, abs=5e3)


# BIAS START-UP
def test_start_time_of_an_exponential():
    tau, enable = 30e-9, 20e-9
    time = np.linspace(0, 600e-9, 6001)
    current = np.where(time > enable, 100e-6 * (1 - np.exp(-(time - enable) / tau)), 0.0)
    assert bench_module().start_time(time, current, enable) == pytest.approx(tau * np.log(10), rel=1e-3, abs=0)


def test_start_time_counts_from_enable():
    time = np.linspace(0, 600e-9, 6001)
    early = np.where(time > 50e-9, 1e-5, 0.0)
    assert bench_module().start_time(time, early, 20e-9) == pytest.approx(30e-9, abs=0.2e-9)


@pytest.mark.parametrize("current", [
    lambda time: np.zeros_like(time),
    lambda time: -1e-5 * np.ones_like(time),
    lambda time: 1e-5 * time / time[-1],
    lambda time: 1e-5 * np.ones_like(time),
])
def test_start_time_refuses_dead_unsettled_or_early_currents(current):
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(ValueError):
        bench_module().start_time(time, current(time), 20e-9)


# SLOWEST START
def start(lock_time, phase, **changes):
    run = {"locked_us": lock_time, "settled_us": lock_time and lock_time - 0.3, "lock_time_us": lock_time, "phase": phase,
           "band": 6, "vctrl": 0.56, "cal_fail": 0}
    return dict(run, **changes)


@pytest.mark.parametrize("runs", [[start(7.1, 0.0), start(7.6, 0.5), start(6.8, 0.75)],
                                  [start(6.8, 0.75), start(7.6, 0.5), start(7.1, 0.0)]])
def test_slowest_start_is_picked_in_either_order(runs):
    worst, fastest = bench_module().slowest_start(runs, 3)
    assert worst["phase"] == 0.5 and worst["lock_time_us"] == 7.6
    assert fastest == 6.8


@pytest.mark.parametrize("runs", [
    None, [], [start(7.1, 0.0), start(7.6, 0.5)],
    [start(7.1, 0.0), start(7.6, 0.5), start(6.8, 0.75, cal_fail=1)],
    [start(7.1, 0.0), start(None, 0.5), start(6.8, 0.75)],
    [start(7.1, 0.0), start(7.6, 0.5, settled_us=None), start(6.8, 0.75)],
    [start(7.1, 0.0), start(7.6, 0.5), {"phase": 0.75}],
])
def test_failed_or_missing_starts_fail_the_bench(runs):
    bench = bench_module()
    with pytest.raises(bench.LockError):
        bench.slowest_start(runs, 3)


# BAND SEARCH
def rising(first, step):
    return [first + step * band for band in range(16)]


def test_search_keeps_the_fast_neighbour_from_its_first_window():
    band, trials = search(rising(240, 2))
    assert trials == [8, 4, 6, 7]
    assert band == 8


def test_search_takes_the_neighbour_nearer_the_target():
    assert search(rising(230, 3)) == (9, [8, 12, 10, 9])
    counts = rising(230, 3)
    counts[9] = 259
    assert search(counts)[0] == 8


def test_a_tie_between_neighbours_takes_the_lower_band():
    assert search(rising(241, 2)) == (7, [8, 4, 6, 7])


def test_search_ends_at_band_15_when_every_trial_is_slow():
    assert search(rising(200, 3)) == (15, [8, 12, 14, 15])


@pytest.mark.parametrize("counts, band", [
    (rising(258, 2), 0),                    # c1 is 4 over, half the mean step is 1
    ([0, 257] + [257 + 3 * band for band in range(1, 15)], 1),  # c1 is 1 over, half the step is 1.5
    ([999, 258] + [258 + 4 * band for band in range(1, 15)], 1),  # exactly half a step: band 1
])
def test_band_0_is_estimated_from_bands_1_and_8(counts, band):
    found, trials = search(counts)
    assert trials == [8, 4, 2, 1]
    assert found == band


@pytest.mark.parametrize("eighth, band", [(285, 0), (286, 1)])
def test_band_0_rule_matches_the_logic_in_whole_numbers(eighth, band):
    counts = [0, 258] + [262] * 6 + [eighth] + [300] * 7
    assert search(counts) == (band, [8, 4, 2, 1])
    assert (14 * (counts[1] - 256) > counts[8] - counts[1]) == (band == 0)


def test_band_0_count_is_never_read():
    counts = rising(258, 2)
    counts[0] = 0
    assert search(counts)[0] == 0
    counts[0] = 10_000
    assert search(counts)[0] == 0


def test_lock_band_from_frequencies_and_the_sampling_phase():
    freqs = [6.0e9 * 1.01 ** band for band in range(16)]
    assert window_counts(freqs, 6.4e9)[6:8] == [255, 257]
    assert lock_band(freqs, 6.4e9) == 6
    assert window_counts(freqs, 6.4e9, phase=0.0)[6:8] == [254, 257]
    assert lock_band(freqs, 6.4e9, phase=0.0) == 7
    assert lock_band(freqs, 6.2e9) == 3


@pytest.mark.parametrize("counts", [rising(240, 2)[:15], [*rising(240, 2)[:15], 270.5],
                                    [*rising(240, 2)[:15], -1], [None] * 16])
def test_search_refuses_missing_or_garbled_counts(counts):
    with pytest.raises(TableError):
        search(counts)


@pytest.mark.parametrize("freqs, target, phase", [
    ([6.4e9] * 15 + [float("nan")], 6.4e9, 0.5),
    ([6.4e9] * 15 + [-6.4e9], 6.4e9, 0.5),
    ([6.4e9] * 16, 0.0, 0.5),
    ([6.4e9] * 16, 6.4e9, 1.0),
])
def test_window_counts_refuse_bad_inputs(freqs, target, phase):
    with pytest.raises(TableError):
        window_counts(freqs, target, phase)
