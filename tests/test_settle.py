import numpy as np
import pytest

from model.acquisition import BandTable, Parameters
from model.band_table import lock_band
from model.oscillator_model import (acquisition_time, charge_scatter, landing_error, model_errors,
                                    reference_delay, settled_vctrl)
from model.waves import WaveformError

PERIOD = 5e-9
RELEASE = 1.5 * PERIOD
KO = 470e6


def stepped_table(bottom=6.0e9, step=0.008, ko=KO):
    """Sixteen straight bands a fixed ratio apart."""
    points = [0.0, 0.6, 1.2]
    rows = []
    for band in range(16):
        middle = bottom * (1 + step) ** band
        rows.append([middle + ko * (point - 0.6) for point in points])
    return BandTable(points, rows)


def line(landing, ko=KO, vdd=1.2, target=6.4e9):
    """A table whose every band is the straight line through target plus landing at vdd/2."""
    f0 = target + landing - ko * vdd / 2
    return BandTable([0.0, vdd], [[f0, f0 + ko * vdd]] * 16)


def model(landing, icp=200e-6):
    return Parameters(table=line(landing), icp=icp, rate_gain=1.0, cvar=0.305e-12)


# LANDING ERROR

def test_landing_error_is_the_band_at_the_preset_less_the_target():
    table = stepped_table()
    target = 6.4e9
    freqs = [table.frequency(band, 0.6) for band in range(16)]
    chosen = lock_band(freqs, target)
    band, error = landing_error(table, target, 0.6, [0.5], lock_band)
    assert band == chosen
    assert error == pytest.approx(freqs[chosen] - target)
    assert abs(error) < 0.5 * 0.008 * target


def test_landing_error_keeps_the_worst_of_the_phases():
    # Two bands straddle the target, 10 and 30 MHz away; phases that floor or ceil the count pick either.
    def pick(freqs, target, phase):
        return 4 if phase < 0.5 else 5
    points = [0.0, 1.2]
    rows = [[6.3e9, 6.3e9]] * 4 + [[6.39e9, 6.39e9], [6.43e9, 6.43e9]] + [[6.5e9, 6.5e9]] * 10
    band, error = landing_error(BandTable(points, rows), 6.4e9, 0.6, [0.0, 0.25, 0.75], pick)
    assert (band, error) == (5, pytest.approx(30e6))
    band, error = landing_error(BandTable(points, rows), 6.4e9, 0.6, [0.0, 0.25], pick)
    assert (band, error) == (4, pytest.approx(-10e6))


def test_landing_error_needs_phases():
    with pytest.raises(WaveformError):
        landing_error(stepped_table(), 6.4e9, 0.6, [], lock_band)


# SETTLED VCTRL

def test_a_band_landed_high_settles_below_the_preset():
    assert settled_vctrl(0.57, 30.59e6, 455.2e6) == pytest.approx(0.57 - 0.067201, abs=1e-6)
    assert settled_vctrl(0.6, -25e6, 500e6) == pytest.approx(0.65, abs=1e-12)
    assert settled_vctrl(0.6, 0.0, 500e6) == pytest.approx(0.6, abs=0)


@pytest.mark.parametrize("vpreset, landing, ko", [(0.6, 20e6, 0.0), (0.6, 20e6, -500e6), (0.6, np.nan, 500e6),
                                                   (None, 20e6, 500e6)])
def test_settled_vctrl_refuses_a_missing_or_falling_line(vpreset, landing, ko):
    with pytest.raises(WaveformError):
        settled_vctrl(vpreset, landing, ko)


# PUMP CHARGE SCATTER

def test_scatter_is_the_largest_departure_from_the_mean():
    assert charge_scatter([1e-15, 1.2e-15, 0.5e-15, 1.3e-15]) == pytest.approx(0.5e-15)
    assert charge_scatter(np.full(10, -2e-15)) == pytest.approx(0.0, abs=1e-30)


def test_scatter_refuses_too_few_or_garbled_cycles():
    with pytest.raises(WaveformError):
        charge_scatter([1e-15, 2e-15])
    with pytest.raises(WaveformError):
        charge_scatter([1e-15, np.nan, 2e-15])


# FILTER VALUES

# ACQUISITION MODEL

def test_reference_delay_only_for_a_lead():
    assert reference_delay(1e-9) == 0.0
    assert reference_delay(-1e-9) == pytest.approx(2e-9)


def test_aligned_start_is_acquired_at_the_first_edge():
    # No frequency error and no phase error: the first reference edge after the release is inside.
    assert acquisition_time(model(0.0), 0.0, RELEASE, RELEASE + 0.2e-6, 50e-12, 10) == pytest.approx(0.5 * PERIOD)


def test_lag_and_lead_take_about_as_long():
    lag = acquisition_time(model(0.0), 1e-9, RELEASE, RELEASE + 2e-6, 50e-12, 10)
    lead = acquisition_time(model(0.0), -1e-9, RELEASE, RELEASE + 2e-6, 50e-12, 10)
    assert 0.2e-6 < lag < 1e-6
    assert lead == pytest.approx(lag, abs=2 * PERIOD)


def test_larger_landing_error_takes_longer():
    times = [acquisition_time(model(landing), 0.0, RELEASE, RELEASE + 3e-6, 50e-12, 10)
             for landing in (-10e6, -30e6, -50e6)]
    assert times[0] < times[1] < times[2]


def test_without_pump_current_the_loop_never_acquires():
    assert acquisition_time(model(-30e6, icp=0.0), 0.0, RELEASE, RELEASE + 1e-6, 50e-12, 10) is None


def test_model_errors_sit_on_the_reference_edges():
    times, errors = model_errors(model(-20e6), 1e-9, RELEASE, RELEASE + 0.1e-6)
    assert times[0] == pytest.approx(2 * PERIOD)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, PERIOD))
    # The first error is the start's lag, grown by the slow oscillator over two periods.
    assert errors[0] == pytest.approx(1e-9 + 20e6 / 6.4e9 * 2 * PERIOD, rel=0.05)


def test_model_with_an_ideal_pump_ends_on_zero_error():
    _, errors = model_errors(model(-30e6), -1e-9, RELEASE, RELEASE + 4e-6)
    assert np.abs(errors[-10:]).max() < 0.01e-12
