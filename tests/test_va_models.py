import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.waves import crossings, read_raw

MODELS = Path(__file__).resolve().parent.parent / "models"
TARGET = 6.4e9


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The models compiled afresh; a missing openvaf fails here rather than skipping."""
    folder = tmp_path_factory.mktemp("osdi")
    for name in ("vco", "divider"):
        subprocess.run(["openvaf", "--target_cpu", "generic", str(MODELS / f"{name}.va"), "-o", str(folder / f"{name}.osdi")],
                       check=True, capture_output=True)
    return folder


def simulate(folder, name, body, stop, vectors):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f".model oscillator vco_model ftarget={TARGET:g} f0=6.1e9 ko=500e6 amplitude=0.8 common=0.7 cvar=0.3p",
        body,
        ".control",
        f"pre_osdi {folder / 'vco.osdi'} {folder / 'divider.osdi'}",
        "set filetype=binary",
        f"tran 0.5p {stop:g} 0 2p",
        f"write {name}.raw {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_raw(folder / f"{name}.raw", vectors)


@pytest.mark.parametrize("vctrl", [0.3, 0.7])
def test_oscillator_runs_at_f0_plus_ko_times_vctrl(compiled, vctrl):
    time, traces = simulate(compiled, f"oscillator{int(vctrl * 10)}", "\n".join([
        f"vtune vctrl 0 {vctrl}",
        "noscillator vctrl outp outn phase 0 oscillator",
        ".ic v(phase)=0",
    ]), 4e-9, ["v(outp)", "v(outn)", "v(phase)"])
    edges = crossings(time, traces["v(outp)"] - traces["v(outn)"], 0.0, "rise")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    expected = 6.1e9 + 500e6 * vctrl
    assert frequency == pytest.approx(expected, rel=1e-3, abs=0)
    slope = np.polyfit(time[time > 1e-9], traces["v(phase)"][time > 1e-9], 1)[0]
    assert slope == pytest.approx(2 * math.pi * (expected - TARGET), rel=1e-3, abs=0)
    assert np.max(traces["v(outp)"]) == pytest.approx(0.7 + 0.4, abs=2e-3)


def test_divider_divides_by_32_and_delays_by_theta_d(compiled):
    theta_d = 0.3
    time, traces = simulate(compiled, "divider", "\n".join([
        ".model divider divider_model ftarget=6.4e9 ratio=32 delay=0.3 sharpness=30",
        "vsupply vdd 0 1.2",
        "vtune vctrl 0 0.6",  # exactly on target, so the phase node holds
        "noscillator vctrl outp outn phase 0 oscillator",
        "ndivider phase divided vdd 0 divider",
        ".ic v(phase)=0",
    ]), 16e-9, ["v(divided)", "v(phase)"])
    edges = crossings(time, traces["v(divided)"], 0.6, "rise")
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 5e-9), rel=1e-3, abs=0)
    assert edges[0] == pytest.approx(theta_d / (2 * math.pi * 200e6), abs=0.5e-12)
    assert np.min(traces["v(divided)"]) == pytest.approx(0, abs=1e-3)
    assert np.max(traces["v(divided)"]) == pytest.approx(1.2, abs=1e-3)


def test_divider_follows_the_phase_node(compiled):
    time, traces = simulate(compiled, "divider_offset", "\n".join([
        ".model divider divider_model ftarget=6.4e9 ratio=32 delay=0 sharpness=30",
        "vsupply vdd 0 1.2",
        "vtune vctrl 0 0.7",  # 50 MHz above target
        "noscillator vctrl outp outn phase 0 oscillator",
        "ndivider phase divided vdd 0 divider",
        ".ic v(phase)=0",
    ]), 40e-9, ["v(divided)"])
    edges = crossings(time, traces["v(divided)"], 0.6, "rise")
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(6.45e9 / 32, rel=1e-3, abs=0)


def test_oscillator_loads_vctrl_with_the_varactor(compiled):
    time, traces = simulate(compiled, "load", "\n".join([
        "vstep drive 0 pwl(0 0 10p 1)",
        "rdrive drive vctrl 10k",
        "noscillator vctrl outp outn phase 0 oscillator",
        ".ic v(phase)=0",
    ]), 10e-9, ["v(vctrl)"])
    rise = crossings(time, traces["v(vctrl)"], 1 - math.exp(-1), "rise")
    assert rise[0] - 5e-12 == pytest.approx(10e3 * 0.3e-12, rel=0.02, abs=0)
