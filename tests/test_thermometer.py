import numpy as np
import pytest

from sirocco import ramp, thermometer
from sirocco.waves import MeasurementError
from synthetic import SUPPLY, converter, ideal_thresholds
from synthetic import ramp as ramp_levels


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(thermometer.crossings(time, signal, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(thermometer.crossings(time, signal, 0.25, rising=False), [1.75])


def test_capture_sits_setup_before_next_rising_edge():
    time = np.arange(0, 3.5e-9, 1e-12)
    clock = np.where(np.mod(time - 0.25e-9, 1e-9) < 0.3e-9, SUPPLY, 0.0)
    edges, captures = thermometer.decision_instants(time, clock, SUPPLY)
    # rises at 0.25, 1.25, 2.25 and 3.25 ns; the last one only closes the third evaluation
    assert np.allclose(edges, [0.25e-9, 1.25e-9, 2.25e-9], atol=1e-12)
    assert np.allclose(captures, [0.948e-9, 1.948e-9, 2.948e-9], atol=1e-12)


def test_capture_needs_a_following_edge():
    time = np.arange(0, 1e-9, 1e-12)
    clock = np.where((time > 0.25e-9) & (time < 0.75e-9), SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="followed by another"):
        thermometer.decision_instants(time, clock, SUPPLY)


def test_monotone_words_have_no_bubbles():
    words = np.array([[k < ones for k in range(15)] for ones in range(16)])
    assert thermometer.bubbles(words) == 0
    assert thermometer.distinct_codes(words) == 16


def test_bubble_and_undecided_words_count():
    words = np.array([[k < 3 for k in range(15)] for _ in range(4)])
    words[1, 5] = True
    words[2, 0] = False
    unsure = np.array([False, False, False, True])
    assert thermometer.bubbles(words) == 2
    assert thermometer.bubbles(words, unsure) == 3


def test_undecided_level():
    levels = np.full((5, 15), 0.0)
    levels[1, 7] = 0.55
    levels[2, 7] = 0.25   # 21% of the supply
    levels[3, 7] = 0.23   # 19%
    levels[4, 7] = 0.97   # 81%
    assert list(thermometer.undecided(levels, SUPPLY)) == [False, True, True, False, False]


def test_wrong_width_fails():
    with pytest.raises(MeasurementError):
        thermometer.words(np.zeros((3, 14)), SUPPLY)


def test_threshold_from_decisions():
    inputs = np.arange(0.0, 0.1, 0.004)
    words = np.zeros((inputs.size, 15), dtype=bool)
    for k in range(15):
        words[:, k] = inputs > 0.0505 + 0.001 * k
    found = thermometer.thresholds(inputs, words)
    assert found[0] == pytest.approx(0.0505, abs=0.002)
    assert found[14] == pytest.approx(0.0645, abs=0.002)
    # in reverse order of input the same thresholds come out
    assert np.allclose(thermometer.thresholds(inputs[::-1], words[::-1]), found)


def test_comparator_that_never_changes_lies_beyond_the_range():
    inputs = np.arange(-0.3, 0.3001, 0.004)
    words = np.zeros((inputs.size, 15), dtype=bool)
    for k in range(15):
        words[:, k] = inputs > (k - 7) * 0.04
    words[:, 0] = True
    words[:, 14] = False
    found = thermometer.thresholds(inputs, words)
    assert found[0] == pytest.approx(-0.302, abs=1e-6)
    assert found[14] == pytest.approx(0.302, abs=1e-6)
    # bounded from below: comparator 1 is at least 22 mV off
    assert thermometer.threshold_errors(found)[0] == pytest.approx(-0.022, abs=1e-6)


def test_decisions_that_ignore_the_input_fail():
    inputs = np.linspace(-0.3, 0.3, 50)
    words = np.zeros((50, 15), dtype=bool)
    words[::2, 3] = True
    with pytest.raises(MeasurementError, match="comparator 4 does not follow"):
        thermometer.thresholds(inputs, words)


def test_ideal_ramp_meets_rows():
    figures = ramp.measure(converter(ramp_levels(), ideal_thresholds()), SUPPLY)
    assert figures["codes"] == 16
    assert figures["bubbles"] == 0
    assert figures["threshold_error_lsb"] <= 0.05 + 1e-9
    assert figures["threshold1_mv"] == pytest.approx(-280, abs=2.1)
    assert figures["threshold15_mv"] == pytest.approx(280, abs=2.1)


@pytest.mark.parametrize("comparator, shift", [(1, 0.008), (15, -0.008), (3, -0.004), (12, 0.012)])
def test_threshold_error_follows_the_worst_comparator(comparator, shift):
    levels = ideal_thresholds()
    levels[comparator - 1] += shift
    figures = ramp.measure(converter(ramp_levels(), levels), SUPPLY)
    assert figures["threshold_error_lsb"] == pytest.approx(abs(shift) / 0.040, abs=0.055)
    assert figures[f"error{comparator}_mv"] == pytest.approx(1e3 * shift, abs=2.1)


def test_two_shifted_comparators_in_either_order():
    for first, second in ((0.012, 0.004), (0.004, 0.012)):
        levels = ideal_thresholds()
        levels[1] += first
        levels[13] += second
        figures = ramp.measure(converter(ramp_levels(), levels), SUPPLY)
        assert figures["threshold_error_lsb"] == pytest.approx(0.3, abs=0.055)


def test_ladder_span_twice_too_large_is_seen():
    levels = [2 * level for level in ideal_thresholds()]
    figures = ramp.measure(converter(ramp_levels(-0.6, 0.6), levels), SUPPLY)
    assert figures["threshold_error_lsb"] == pytest.approx(7.0, abs=0.06)


def test_inverted_input_is_caught():
    waves = converter(ramp_levels(), ideal_thresholds(), invert_input=True)
    with pytest.raises(MeasurementError, match="does not follow the input"):
        ramp.measure(waves, SUPPLY)


def test_decision_in_the_reset_phase_is_read_as_its_own_word():
    # decided 600 ps after the rise, inside the reset phase and before the capture at 698 ps
    waves = converter(ramp_levels(), ideal_thresholds(), decision_delay=600e-12)
    figures = ramp.measure(waves, SUPPLY)
    assert figures["threshold_error_lsb"] <= 0.05 + 1e-9


def test_late_decision_is_read_as_the_old_word():
    # decided 750 ps after the rise, after the capture instant 302 ps before the next rise
    waves = converter(ramp_levels(), ideal_thresholds(), decision_delay=750e-12)
    figures = ramp.measure(waves, SUPPLY)
    assert figures["threshold_error_lsb"] == pytest.approx(0.1, abs=0.055)
    assert figures["error8_mv"] > 1.0


@pytest.mark.parametrize("shift, gain", [(0.004, 0.03), (-0.004, -0.03), (0.010, 0.0), (0.0, 0.05)])
def test_common_shift_and_gain_error(shift, gain):
    levels = [shift + (1 + gain) * level for level in ideal_thresholds()]
    figures = ramp.measure(converter(ramp_levels(-0.4, 0.4), levels), SUPPLY)
    assert figures["common_shift_mv"] == pytest.approx(1e3 * shift, abs=1.2)
    assert figures["gain_error_pct"] == pytest.approx(1e2 * gain, abs=0.4)
    assert figures["gain_error_mv"] == pytest.approx(280 * gain, abs=1.2)


def test_shift_and_gain_of_exact_errors():
    ideal = np.array(ideal_thresholds())
    shift, gain = thermometer.shift_and_gain(0.002 - 0.01 * ideal)
    assert shift == pytest.approx(0.002, abs=1e-12)
    assert gain == pytest.approx(-0.01, abs=1e-12)


@pytest.mark.parametrize("errors", [np.zeros(14), np.full(15, np.nan), np.zeros((15, 2))])
def test_shift_and_gain_refuse_garbled_errors(errors):
    with pytest.raises(MeasurementError):
        thermometer.shift_and_gain(errors)


def test_bubble_in_ramp_is_counted():
    waves = converter(ramp_levels(), ideal_thresholds())
    time = waves["time"]
    waves["q9"] = waves["q9"].copy()
    # comparator 9 says 1 for one period while comparator 8 says 0
    start = np.searchsorted(time, 20e-9)
    waves["q9"][start:start + 200] = SUPPLY
    figures = ramp.measure(waves, SUPPLY)
    assert figures["bubbles"] == 1


def test_missing_output_fails():
    waves = converter(ramp_levels(), ideal_thresholds())
    del waves["q7"]
    with pytest.raises(MeasurementError, match="q7"):
        ramp.measure(waves, SUPPLY)
