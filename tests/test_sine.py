import numpy as np
import pytest

from sirocco import sine
from sirocco.waves import MeasurementError
from synthetic import SUPPLY, converter, ideal_thresholds


def coherent_sine(amplitude=0.31, samples=72):
    index = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * 31 / 64 * index + 0.1)


def with_current(waves, amps):
    waves["qvdd"] = -amps * waves["time"]
    return waves


def test_full_scale_sine_shows_every_code():
    figures = sine.measure(with_current(converter(coherent_sine(), ideal_thresholds()), 10e-3), SUPPLY)
    assert figures["codes"] == 16
    assert figures["bubbles"] == 0
    assert figures["power_ip_mw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(13.0, rel=1e-3)


def test_half_scale_sine_misses_the_outer_codes():
    figures = sine.measure(with_current(converter(coherent_sine(0.155), ideal_thresholds()), 10e-3), SUPPLY)
    assert figures["codes"] == 8


def test_short_record_fails():
    waves = with_current(converter(coherent_sine(samples=40), ideal_thresholds()), 10e-3)
    with pytest.raises(MeasurementError, match="decisions"):
        sine.measure(waves, SUPPLY)


def test_missing_supply_current_fails():
    with pytest.raises(MeasurementError, match="qvdd"):
        sine.measure(converter(coherent_sine(), ideal_thresholds()), SUPPLY)
