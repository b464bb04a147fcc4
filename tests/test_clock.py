import numpy as np
import pytest

from sirocco import clock
from sirocco.waves import MeasurementError

SUPPLY = 1.2
TIME = np.arange(0, 5e-9, 0.5e-12)


def trapezoid(rise, fall, delay=0.2e-9, high=0.5e-9, period=1e-9):
    """A clock whose 0 to 100% ramps last rise and fall seconds."""
    phase = np.mod(TIME - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise - high) / fall, 0, 1)
    return SUPPLY * (up - down)


def test_ramps_read_as_eight_tenths_of_their_length():
    rise, fall = clock.transition_times(TIME, trapezoid(30e-12, 60e-12), SUPPLY)
    assert rise == pytest.approx(24e-12, rel=0.02)
    assert fall == pytest.approx(48e-12, rel=0.02)


def test_rise_and_fall_are_not_swapped():
    rise, fall = clock.transition_times(TIME, trapezoid(60e-12, 30e-12), SUPPLY)
    assert rise == pytest.approx(48e-12, rel=0.02)
    assert fall == pytest.approx(24e-12, rel=0.02)


def test_flat_signal_fails():
    with pytest.raises(MeasurementError):
        clock.transition_times(TIME, np.full_like(TIME, 0.6), SUPPLY)


def test_clock_that_never_reaches_ninety_percent_fails():
    with pytest.raises(MeasurementError):
        clock.transition_times(TIME, 0.8 * trapezoid(30e-12, 30e-12), SUPPLY)


def test_delay_of_a_shifted_copy():
    reference = trapezoid(30e-12, 30e-12)
    late = trapezoid(30e-12, 30e-12, delay=0.3e-9)
    assert clock.delays(TIME, reference, late, SUPPLY, rising=True) == pytest.approx(100e-12, rel=0.01)
    assert clock.delays(TIME, reference, late, SUPPLY, rising=False) == pytest.approx(100e-12, rel=0.01)


def test_delay_follows_each_edge_separately():
    reference = trapezoid(30e-12, 30e-12)
    late = trapezoid(30e-12, 30e-12, delay=0.3e-9, high=0.44e-9)
    assert clock.delays(TIME, reference, late, SUPPLY, rising=True) == pytest.approx(100e-12, rel=0.01)
    assert clock.delays(TIME, reference, late, SUPPLY, rising=False) == pytest.approx(40e-12, rel=0.02)


def test_delay_without_a_delayed_edge_fails():
    with pytest.raises(MeasurementError):
        clock.delays(TIME, trapezoid(30e-12, 30e-12), np.zeros_like(TIME), SUPPLY, rising=True)
