import tomllib
from pathlib import Path

import numpy as np
import pytest

from sirocco import kickback
from sirocco.waves import MeasurementError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "quantizer.limits.toml"
EDGES = np.array([1.25e-9, 2.25e-9, 3.25e-9])
TIME = np.arange(0, 4e-9, 1e-12)
QUIET = (TIME, np.full_like(TIME, 0.040))


def residual_limit_mv():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "kickback_residual")


def held_step(height):
    """A differential step that rises before each edge and is still there at it."""
    return TIME, 0.040 + np.where(TIME > 0.5e-9, height, 0.0)


def decayed_pulse(height, tau=20e-12):
    """A pulse after each edge that decays long before the next one."""
    since = np.mod(TIME - 0.30e-9, 1e-9)
    return TIME, 0.040 + height * np.exp(-since / tau)


def test_held_one_millivolt_step_reads_one_millivolt():
    assert 1e3 * kickback.residual(held_step(1e-3), QUIET, EDGES) == pytest.approx(1.0, rel=0.1)


def test_decayed_five_millivolt_pulse_reads_under_a_tenth():
    assert 1e3 * kickback.residual(decayed_pulse(5e-3), QUIET, EDGES) < 0.1


def test_held_five_millivolt_step_fails_the_row():
    assert 1e3 * kickback.residual(held_step(5e-3), QUIET, EDGES) > residual_limit_mv()


def test_negative_step_reads_its_size():
    assert 1e3 * kickback.residual(held_step(-2e-3), QUIET, EDGES) == pytest.approx(2.0, rel=0.05)


def test_worst_edge_in_either_order():
    for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
        signal = 0.040 + np.where(TIME < 1.75e-9, first, second)
        assert 1e3 * kickback.residual((TIME, signal), QUIET, EDGES) == pytest.approx(3.0, rel=0.01)


def test_worst_comparator_in_either_order():
    assert kickback.worst([0.5, -3.0, 2.0]) == (1, -3.0)
    assert kickback.worst([2.0, -3.0, 0.5]) == (1, -3.0)
    assert kickback.worst([3.0, 1.0]) == (0, 3.0)
    assert kickback.worst([1.0, 3.0]) == (1, 3.0)


def test_window_average_sees_what_the_edge_misses():
    # a 4 mV dip over the 150 ps after each edge, gone at the edges themselves
    since = np.mod(TIME - 0.25e-9, 1e-9)
    dip = np.where((since > 1e-12) & (since < 150e-12), -4e-3, 0.0)
    signal = (TIME, 0.040 + dip)
    assert 1e3 * kickback.residual(signal, QUIET, EDGES) < 0.1
    assert 1e3 * kickback.window_difference(signal, QUIET, EDGES, 150e-12) == pytest.approx(4.0, rel=0.1)


def test_edge_outside_record_fails():
    with pytest.raises(MeasurementError):
        kickback.residual(QUIET, QUIET, [5e-9])
    with pytest.raises(MeasurementError):
        kickback.residual(QUIET, QUIET, [])


def whole_records(kick_comparator, kick):
    """Clocked and held records of the converter's nets with one comparator kicked."""
    time = np.concatenate((TIME, TIME[-1] + 1e-12 + np.arange(0, 12e-9, 1e-12)))
    clock = np.where(np.mod(time - 0.25e-9, 1e-9) < 0.5e-9, 1.2, 0.0)
    held = {"time": time, "top": np.full_like(time, 0.86), "bot": np.full_like(time, 0.54),
            "vinp": np.full_like(time, 0.72), "vinn": np.full_like(time, 0.68)}
    for k in range(1, 16):
        held[f"rp{k}"] = np.full_like(time, 0.54 + 0.02 * k)
        held[f"rn{k}"] = np.full_like(time, 0.54 + 0.02 * (16 - k))
        held[f"sp{k}"] = np.full_like(time, 0.71)
        held[f"sn{k}"] = np.full_like(time, 0.69)
    clocked = {name: values.copy() for name, values in held.items()}
    clocked["clkd"] = clock
    # compensation clock 100 ps behind clkd on its rising edge and 40 ps on its falling edge
    phase = np.mod(time - 0.35e-9, 1e-9)
    clocked["clkc"] = np.where(phase < 0.44e-9, 1.2, 0.0)
    clocked[f"rp{kick_comparator}"] += kick
    clocked[f"rn{kick_comparator}"] += kick / 2
    return clocked, held


def test_whole_bench_names_the_worst_comparator():
    clocked, held = whole_records(4, 2e-3)
    figures = kickback.measure(clocked, held, 1.2)
    assert figures["residual_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["residual_worst_comparator"] == 4
    assert figures["residual4_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["residual5_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cm_diff_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["ref_span_mv"] == pytest.approx(320.0, rel=1e-6)
    assert figures["ref_cm_mv"] == pytest.approx(700.0, rel=1e-6)
    assert figures["clkc_lag_rise_ps"] == pytest.approx(100.0, abs=1.0)
    assert figures["clkc_lag_fall_ps"] == pytest.approx(40.0, abs=1.0)


@pytest.mark.parametrize("record, name", [("clocked", "clkc"), ("held", "sn7"), ("clocked", "sp1")])
def test_whole_bench_with_a_missing_node_fails(record, name):
    clocked, held = whole_records(4, 2e-3)
    del {"clocked": clocked, "held": held}[record][name]
    with pytest.raises(MeasurementError, match=name):
        kickback.measure(clocked, held, 1.2)


def test_whole_bench_without_clock_fails():
    clocked, held = whole_records(4, 2e-3)
    clocked["clkd"] = np.zeros_like(clocked["clkd"])
    with pytest.raises(MeasurementError, match="evaluating edges"):
        kickback.measure(clocked, held, 1.2)


def test_residual_is_read_before_the_edge_own_kick():
    clocked, held = whole_records(4, 0.0)
    time = clocked["time"]
    # a 40 ps clock edge whose own coupling reaches rp4 once the clock passes 30%
    phase = np.mod(time - 0.25e-9, 1e-9)
    rising = np.clip(phase / 40e-12, 0, 1)
    falling = np.clip((phase - 0.5e-9) / 40e-12, 0, 1)
    clocked["clkd"] = 1.2 * (rising - falling)
    clocked["clkc"] = np.roll(clocked["clkd"], 100)
    coupling = np.clip((clocked["clkd"] / 1.2 - 0.3) / 0.7, 0, 1) * (phase < 0.5e-9)
    clocked["rp4"] = held["rp4"] + 20e-3 * coupling
    figures = kickback.measure(clocked, held, 1.2)
    assert figures["residual_mv"] < 0.1
    assert figures["cm_diff_integration_mv"] > 1.0
    assert figures["clkd_rise_ps"] == pytest.approx(32.0, rel=0.05)
    assert figures["clkc_lag_rise_ps"] == pytest.approx(100.0, abs=1.0)


def test_common_mode_is_read_at_the_signal_pins():
    clocked, held = whole_records(4, 0.0)
    # the bus moves but the pins behind the gates do not, so nothing is read
    clocked["vinp"] = clocked["vinp"] + 5e-3
    clocked["vinn"] = clocked["vinn"] + 5e-3
    assert kickback.measure(clocked, held, 1.2)["cm_diff_mv"] == pytest.approx(0.0, abs=1e-6)
    # comparator 9's signal pins rise 3 mV and 1 mV, so its pairs part by 2 mV in common mode
    clocked["sp9"] = clocked["sp9"] + 3e-3
    clocked["sn9"] = clocked["sn9"] + 1e-3
    figures = kickback.measure(clocked, held, 1.2)
    assert figures["cm_diff_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["cm_diff9_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["cm_diff_integration_mv"] == pytest.approx(2.0, rel=0.01)


def test_worst_common_mode_in_either_order():
    for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
        clocked, held = whole_records(4, 0.0)
        clocked["sp2"] = clocked["sp2"] + 2 * first
        clocked["sp12"] = clocked["sp12"] + 2 * second
        figures = kickback.measure(clocked, held, 1.2)
        assert figures["cm_diff_mv"] == pytest.approx(3.0, rel=0.01)
