import numpy as np
import pytest

from model.filter import Tap, denominator, kick_to_tap, ladder_to_comparator, pin_response, slow_time_constant


def test_single_pole_without_comparator_capacitance():
    # C2 negligible: D(s) = 1 + s R1 C1, one pole at R1 C1 = 15 ps
    tap = Tap(r1=100.0, c1=150e-15, r2=500.0, c2=1e-24)
    assert slow_time_constant(tap) == pytest.approx(15e-12, rel=1e-6)
    corner = ladder_to_comparator(tap, 1j / 15e-12)
    assert abs(corner) == pytest.approx(1 / np.sqrt(2), rel=1e-6)


def test_two_pole_known_roots():
    # R1 = R2 = 1 kohm, C1 = C2 = 1 pF: roots at (-3 +- sqrt 5) / 2 per ns
    tap = Tap(r1=1e3, c1=1e-12, r2=1e3, c2=1e-12)
    assert np.allclose(denominator(tap), [1e-18, 3e-9, 1.0])
    assert slow_time_constant(tap) == pytest.approx(2e-9 / (3 - np.sqrt(5)), rel=1e-9)


def test_kick_path_divides_by_r1_over_r1_plus_r2():
    tap = Tap(r1=100.0, c1=150e-15, r2=400.0, c2=200e-15)
    assert kick_to_tap(tap, 0) == pytest.approx(0.2)
    pole = (tap.r1 + tap.r2) / (tap.r1 * tap.r2 * tap.c1)
    assert abs(kick_to_tap(tap, 1j * pole)) == pytest.approx(0.2 / np.sqrt(2))


def test_swapped_capacitances_move_the_answer():
    tap = Tap(r1=100.0, c1=150e-15, r2=400.0, c2=200e-15)
    swapped = Tap(r1=100.0, c1=200e-15, r2=400.0, c2=150e-15)
    assert slow_time_constant(swapped) != pytest.approx(slow_time_constant(tap), rel=0.02)
    charge = np.zeros((200, 2))
    charge[0, 0] = 20e-15 / 1e-12
    first = pin_response(100.0, 150e-15, 400.0, 200e-15, 200e-15, charge, 1e-12)
    second = pin_response(100.0, 200e-15, 400.0, 150e-15, 150e-15, charge, 1e-12)
    assert np.max(np.abs(first[:, 1])) != pytest.approx(np.max(np.abs(second[:, 1])), rel=0.05)


def test_charge_on_a_pin_jumps_by_q_over_c2_and_leaves_through_r1():
    step = 0.1e-12
    currents = np.zeros((40000, 2))
    currents[0, 0] = 10e-15 / step
    volts = pin_response(50.0, 150e-15, 300.0, 200e-15, 180e-15, currents, step)
    # nearly all of a 0.1 ps pulse stays on C2 at first
    assert volts[1, 1] == pytest.approx(10e-15 / 200e-15, rel=0.01)
    # the charge leaves through R1, so the tap's integral is Q R1
    assert np.sum(volts[:, 0]) * step == pytest.approx(10e-15 * 50.0, rel=0.01)
    assert abs(volts[-1]).max() < 1e-6
    # the other pin is only moved through the tap, so it stays far smaller
    assert np.max(np.abs(volts[:, 2])) < 0.2 * np.max(np.abs(volts[:, 1]))


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        Tap(r1=100.0, c1=-1e-15, r2=400.0, c2=200e-15)
    with pytest.raises(ValueError):
        Tap(r1=float("nan"), c1=1e-15, r2=400.0, c2=200e-15)
    with pytest.raises(ValueError):
        pin_response(50.0, 150e-15, 300.0, 200e-15, 180e-15, np.zeros((10, 3)), 1e-12)
