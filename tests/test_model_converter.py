import numpy as np
import pytest

from model.converter import (LSB, codes, coherent_sine, correct, draw_offsets, ideal_thresholds, sndr_db,
                             thermometer, thresholds)


def test_ideal_quantizer_gives_the_textbook_sndr():
    samples = coherent_sine(4096, 2047, 8 * LSB * 0.999)
    words = thermometer(samples, ideal_thresholds())
    # 6.02 N + 1.76 dB for four bits
    assert sndr_db(codes(words), 2047) == pytest.approx(25.84, abs=0.3)


def test_thresholds_sit_at_k_minus_8_lsb():
    levels = ideal_thresholds()
    assert levels[0] == pytest.approx(-0.28)
    assert levels[7] == pytest.approx(0.0)
    assert levels[14] == pytest.approx(0.28)


def test_a_threshold_error_shows_in_the_codes():
    errors = np.zeros(15)
    errors[7] = +0.030  # comparator 8 late by 0.75 LSB
    words = thermometer(np.array([0.01, 0.025, 0.035]), thresholds(errors, np.zeros(15)))
    assert list(codes(words)) == [7, 7, 8]


def test_single_bubbles_are_removed_both_ways():
    word = np.array([[1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0],
                     [1, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]])
    assert list(codes(word)) == [6, 2]
    assert list(correct(word)[0]) == [1, 1, 1, 1, 1, 1] + [0] * 9


def test_offsets_are_fixed_by_the_seed_and_scale_with_sigma():
    first = draw_offsets(0.004, seed=5)
    assert np.allclose(first, draw_offsets(0.004, seed=5))
    assert np.allclose(draw_offsets(0.008, seed=5), 2 * first)
    with pytest.raises(ValueError):
        draw_offsets(-0.001, seed=5)


def test_large_offsets_lower_the_sndr():
    samples = coherent_sine(4096, 2047, 8 * LSB * 0.999)
    clean = sndr_db(codes(thermometer(samples, ideal_thresholds())), 2047)
    spread = sndr_db(codes(thermometer(samples, thresholds(np.zeros(15), draw_offsets(0.02, 1)))), 2047)
    assert spread < clean - 2


def test_bad_records_fail():
    with pytest.raises(ValueError):
        coherent_sine(4096, 2048, 0.3)
    with pytest.raises(ValueError):
        sndr_db(np.full(64, 7), 5)
