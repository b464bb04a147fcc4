import numpy as np
import pytest

from sirocco import supply
from sirocco.waves import MeasurementError

TIME = np.arange(0, 10e-9, 1e-12)


def test_mean_of_square_wave_over_whole_periods():
    wave = np.where(np.mod(TIME, 1e-9) < 0.25e-9, 4.0, 0.0)
    assert supply.window_mean(TIME, wave, 2e-9, 6e-9) == pytest.approx(1.0, rel=3e-3)


def test_power_from_a_delivering_source():
    # 10 mA drawn from 1.2 V, shown by ngspice as current into the + terminal
    charge = -10e-3 * TIME
    assert supply.power(TIME, charge, 1.2, 1e-9, 9e-9) == pytest.approx(12e-3, rel=1e-6)


def test_power_counts_a_spike_between_samples():
    # 1 pC drawn in each period, whatever the sampling of the current
    charge = -1e-12 * np.floor(TIME / 1e-9)
    assert supply.power(TIME, charge, 1.2, 1.5e-9, 6.5e-9) == pytest.approx(1.2e-3, rel=1e-3)


def test_power_with_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="polarity"):
        supply.power(TIME, 10e-3 * TIME, 1.2, 1e-9, 9e-9)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError):
        supply.window_mean(TIME, TIME, 5e-9, 20e-9)


def test_span_and_common_mode_are_not_swapped():
    top = np.full_like(TIME, 0.86)
    bottom = np.full_like(TIME, 0.54)
    span, common = supply.span_and_common_mode(TIME, top, bottom, 1e-9, 9e-9)
    assert span == pytest.approx(0.32)
    assert common == pytest.approx(0.70)
    span, common = supply.span_and_common_mode(TIME, bottom, top, 1e-9, 9e-9)
    assert span == pytest.approx(-0.32)
