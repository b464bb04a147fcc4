from pathlib import Path

import pytest

from sirocco.flow import (antenna_count, drc_count, read_figures, therm_activity, therm_arrival, total_power_w,
                          worst_slack)
from sirocco.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
SETUP_WORST = CASES / "flow_timing_setup_worst.txt"
HOLD_WORST = CASES / "flow_timing_hold_worst.txt"
SETUP_LOWER = CASES / "flow_timing_setup_lower.txt"


# SINE ACTIVITY
def test_slow_sine_crosses_mid_scale_twice_a_record():
    activity = therm_activity(amplitude_v=0.30, cycles=1, samples=64, phase_deg=10)
    transitions, duty = activity[7]
    assert transitions == pytest.approx(2 / 64)
    assert duty == pytest.approx(32 / 64)


def test_nyquist_sine_switches_every_bit_inside_its_swing_every_period():
    activity = therm_activity(amplitude_v=0.30, cycles=32, samples=64, phase_deg=90)
    assert all(transitions == pytest.approx(1.0) for transitions, _ in activity)
    assert all(duty == pytest.approx(0.5) for _, duty in activity)


def test_bench_sine_is_busiest_at_mid_scale_and_symmetric():
    activity = [transitions for transitions, _ in therm_activity()]
    assert activity[7] == pytest.approx(62 / 64)
    assert max(activity) == activity[7]
    assert activity[0] < 0.5 * activity[7]
    assert activity[2] == pytest.approx(activity[12], abs=1 / 32)


def test_bits_below_the_sine_are_high():
    activity = therm_activity(amplitude_v=0.10, cycles=31, samples=64, phase_deg=5.6)
    assert activity[0] == (0.0, 1.0)
    assert activity[14] == (0.0, 0.0)


def test_sine_without_amplitude_fails():
    with pytest.raises(MeasurementError):
        therm_activity(amplitude_v=0.0)


# SLACK
def test_known_slack():
    figures = read_figures(SETUP_WORST, ["setup_slack_ns", "hold_slack_ns"])
    assert figures == {"setup_slack_ns": -0.1234, "hold_slack_ns": 0.0567}


@pytest.mark.parametrize("order", [(SETUP_WORST, HOLD_WORST), (HOLD_WORST, SETUP_WORST)])
def test_worst_slack_over_corners_in_both_orders(order):
    assert worst_slack(list(order)) == pytest.approx(-0.1234)


@pytest.mark.parametrize("order", [(HOLD_WORST, SETUP_LOWER), (SETUP_LOWER, HOLD_WORST)])
def test_worst_slack_picks_hold_when_it_is_lower(order):
    assert worst_slack(list(order)) == pytest.approx(0.042)


@pytest.mark.parametrize("case", ["flow_timing_no_hold.txt", "flow_timing_garbled.txt", "flow_timing_infinite.txt",
                                  "flow_timing_missing.txt"])
def test_bad_timing_log_fails(case):
    with pytest.raises(MeasurementError):
        worst_slack([SETUP_WORST, CASES / case])


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        worst_slack([])


def test_unrouted_nets_are_read():
    assert read_figures(HOLD_WORST, ["unrouted_nets"])["unrouted_nets"] == 2


# LATEST THERMOMETER ARRIVAL
def test_known_therm_arrival_and_its_lead_on_the_next_edge():
    latest, lead = therm_arrival(CASES / "flow_timing_therm.txt")
    assert latest == pytest.approx(0.688)
    assert lead == pytest.approx(312.0)


@pytest.mark.parametrize("case", ["flow_timing_setup_worst.txt", "flow_timing_therm_garbled.txt",
                                  "flow_timing_therm_no_period.txt", "flow_timing_missing.txt"])
def test_bad_therm_arrival_fails(case):
    with pytest.raises(MeasurementError):
        therm_arrival(CASES / case)


# ROUTING
def test_known_drc_and_antenna_counts():
    assert drc_count(CASES / "flow_drc.rpt", CASES / "flow_route.log") == 2
    assert antenna_count(CASES / "flow_route.log") == 1


def test_empty_drc_report_agrees_with_a_clean_router():
    assert drc_count(CASES / "flow_drc_clean.rpt", CASES / "flow_route_no_antenna.log") == 0


@pytest.mark.parametrize("report", ["flow_drc_garbled.rpt", "flow_drc_short.rpt", "flow_drc_missing.rpt"])
def test_bad_drc_report_fails(report):
    with pytest.raises(MeasurementError):
        drc_count(CASES / report, CASES / "flow_route.log")


@pytest.mark.parametrize("log", ["flow_route_no_antenna.log", "flow_route_missing.log"])
def test_missing_antenna_check_fails(log):
    with pytest.raises(MeasurementError):
        antenna_count(CASES / log)


# POWER
def test_known_total_power():
    assert total_power_w(CASES / "flow_power.txt") == pytest.approx(2.50005e-3)


@pytest.mark.parametrize("case", ["flow_power_garbled.txt", "flow_power_no_total.txt", "flow_power_missing.txt"])
def test_bad_power_report_fails(case):
    with pytest.raises(MeasurementError):
        total_power_w(CASES / case)
