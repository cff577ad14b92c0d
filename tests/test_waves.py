import numpy as np
import pytest

from model.waves import WaveformError, crossings, read_raw


def sine(freq, stop, points=20001, phase=0.0):
    time = np.linspace(0, stop, points)
    return time, 0.6 + 0.5 * np.sin(2 * np.pi * freq * time + phase)


# CROSSINGS

def test_rising_crossings_of_a_sine():
    time, values = sine(1e9, 5e-9)
    edges = crossings(time, values, 0.6, "rise")
    assert np.allclose(np.diff(edges), 1e-9, rtol=1e-6)
    assert edges[0] == pytest.approx(1e-9, abs=1e-15)


def test_falling_edges_are_half_a_period_from_rising():
    time, values = sine(1e9, 5e-9)
    rise, fall = crossings(time, values, 0.6, "rise"), crossings(time, values, 0.6, "fall")
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert rise[0] - fall[0] == pytest.approx(0.5e-9, abs=1e-15)


def test_crossing_interpolates_between_samples():
    edges = crossings([0.0, 1.0, 2.0], [0.0, 0.25, 1.0], 0.5)
    assert edges == pytest.approx([4.0 / 3.0], rel=1e-6, abs=0)


def test_both_edges_and_an_unknown_edge():
    time, values = sine(1e9, 3e-9)
    assert len(crossings(time, values, 0.6, "both")) == 5
    with pytest.raises(ValueError):
        crossings(time, values, 0.6, "up")


def test_time_running_backwards_fails():
    with pytest.raises(WaveformError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# RAW FILES

def test_raw_file_round_trip(tmp_path, raw_writer):
    time, values = sine(6.4e9, 2e-9, 4001)
    path = raw_writer(tmp_path / "good.raw", time, {"v(outp)": values, "v(outn)": 1.2 - values})
    read_time, traces = read_raw(path, ["v(outp)", "V(OUTN)"])
    assert np.allclose(read_time, time)
    assert np.allclose(traces["V(OUTN)"], 1.2 - values)


def test_truncated_raw_file_fails(tmp_path, raw_writer):
    time, values = sine(6.4e9, 2e-9, 4001)
    path = raw_writer(tmp_path / "cut.raw", time, {"v(a)": values})
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(WaveformError):
        read_raw(path, ["v(a)"])


def test_garbled_raw_file_fails(tmp_path, raw_writer):
    time, values = sine(6.4e9, 2e-9, 4001)
    path = raw_writer(tmp_path / "bad.raw", time, {"v(a)": values})
    path.write_bytes(b"not a raw file\n" + path.read_bytes()[200:])
    with pytest.raises(WaveformError):
        read_raw(path, ["v(a)"])


def test_missing_trace_and_missing_file_fail(tmp_path, raw_writer):
    time, values = sine(6.4e9, 2e-9, 401)
    path = raw_writer(tmp_path / "one.raw", time, {"v(a)": values})
    with pytest.raises(WaveformError):
        read_raw(path, ["v(b)"])
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "none.raw", ["v(a)"])


def test_non_finite_sample_fails(tmp_path, raw_writer):
    time, values = sine(6.4e9, 2e-9, 401)
    values[100] = np.nan
    path = raw_writer(tmp_path / "nan.raw", time, {"v(a)": values})
    with pytest.raises(WaveformError):
        read_raw(path, ["v(a)"])
