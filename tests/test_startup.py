from pathlib import Path

import numpy as np
import pytest

from sirocco.startup import measure, measure_file, period_average, settle_time
from sirocco.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
STEP = 10e-12


def power_up(ramp, settle_at, end, span_mv=320.0, cm_mv=700.0, supply=1.2, step=STEP):
    """Supply ramp from zero, ladder at 0 V until a step to the given span and common mode."""
    time = np.arange(0, end, step)
    vdd = np.clip(time / ramp, 0, 1) * supply
    span = np.where(time >= settle_at, span_mv / 1000, 0.0)
    common = np.where(time >= settle_at, cm_mv / 1000, 0.0)
    return time, vdd, common + span / 2, common - span / 2


def write_run(path, time, vdd, top, bot):
    rows = "\n".join(f"{t:.6e} {s:.6e} {a:.6e} {b:.6e}" for t, s, a, b in zip(time, vdd, top, bot))
    path.write_text("time supply top bot\n" + rows + "\n")


def test_known_step():
    # 90% of a 100 ns ramp is at 90 ns; the period average of a step to 320 mV
    # passes 315.2 mV at 0.985 of a period after the step
    time, vdd, top, bot = power_up(100e-9, 400e-9, 600e-9)
    assert settle_time(time, vdd, top, bot) == pytest.approx(310.985e-9, abs=0.06e-9)


def test_common_mode_settling_later_sets_the_time():
    time, vdd, top, bot = power_up(100e-9, 400e-9, 900e-9)
    late = time < 700e-9
    top = np.where(late, top + 0.015, top)
    bot = np.where(late, bot + 0.015, bot)
    # the average falls from 715 mV to 710 mV a third of a period after 700 ns
    assert settle_time(time, vdd, top, bot) == pytest.approx(610.333e-9, abs=0.06e-9)


def test_excursion_after_settling_counts():
    time, vdd, top, bot = power_up(100e-9, 200e-9, 900e-9)
    dip = (time >= 500e-9) & (time < 503e-9)
    top = np.where(dip, top - 0.02, top)
    # the span average is back above 315.2 mV once less than 0.24 of the period holds the dip
    assert settle_time(time, vdd, top, bot) == pytest.approx(413.76e-9, abs=0.06e-9)


def test_ripple_at_the_clock_rate_is_averaged_out():
    time, vdd, top, bot = power_up(100e-9, 200e-9, 400e-9)
    ripple = np.where(np.mod(time, 1e-9) < 0.5e-9, 0.03, -0.03)
    assert settle_time(time, vdd, top + ripple, bot) < 115e-9


def test_slower_ripple_is_not_averaged_out():
    time, vdd, top, bot = power_up(100e-9, 200e-9, 400e-9)
    ripple = np.where(np.mod(time, 4e-9) < 2e-9, 0.03, -0.03)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, vdd, top + ripple, bot)


def test_period_average_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    grid = np.array([2e-9, 5e-9])
    assert np.allclose(period_average(time, time * 1e9, grid), [1.5, 4.5])


def test_run_that_never_settles_fails():
    time, vdd, top, bot = power_up(100e-9, 400e-9, 600e-9, span_mv=300.0)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, vdd, top, bot)


def test_common_mode_outside_fails():
    time, vdd, top, bot = power_up(100e-9, 400e-9, 600e-9, cm_mv=712.0)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, vdd, top, bot)


def test_settled_before_the_supply_counts_as_zero():
    time, vdd, top, bot = power_up(100e-9, 20e-9, 300e-9)
    assert settle_time(time, vdd, top, bot) == 0.0


@pytest.mark.parametrize("short_step, long_step", [(300e-9, 10.5e-6), (1500e-9, 9.2e-6)])
def test_worse_ramp_is_reported(tmp_path, short_step, long_step):
    write_run(tmp_path / "startup_short.txt", *power_up(100e-9, short_step, 1.8e-6))
    write_run(tmp_path / "startup_long.txt", *power_up(10e-6, long_step, 11e-6, step=100e-12))
    figures = measure(tmp_path)
    short = 1e9 * (short_step - 90e-9) + 0.985
    long = 1e9 * (long_step - 9e-6) + 0.985
    assert figures["settle_short_ramp_ns"] == pytest.approx(short, abs=0.06)
    assert figures["settle_long_ramp_ns"] == pytest.approx(long, abs=0.15)
    assert figures["settle_ns"] == pytest.approx(max(short, long), abs=0.15)


@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_no_bot.txt", "startup_time_reversed.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        measure_file(CASES / name)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "startup_short.txt", *power_up(100e-9, 300e-9, 1.8e-6))
    with pytest.raises(MeasurementError, match="no such file"):
        measure(tmp_path)
