from pathlib import Path

import numpy as np
import pytest

from sirocco.stability import combine, crossings, dc_gain_db, measure, phase_margin
from sirocco.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 10, 181)
COLUMNS = ["tv_dm", "ti_dm", "tv_cm", "ti_cm", "a1"]


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def two_pole_answer(gain, first_hz, second_hz):
    """Unity frequency and phase margin of the two-pole loop, solved exactly."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first_hz) + np.arctan(unity / second_hz))
    return unity, margin


def injection_ratios(loop, source_ohm=50.0, load_ohm=20e3):
    """Voltage and current injection ratios of a loop with these impedances at the break."""
    amplifier = loop * (load_ohm + source_ohm) / load_ohm
    voltage = amplifier + source_ohm / load_ohm
    current = (amplifier + 1) * load_ohm / source_ohm
    return voltage, current


def write_loopgain(path, loops):
    columns = [FREQUENCY]
    names = ["frequency"]
    for name in COLUMNS:
        columns += [loops[name].real, loops[name].imag]
        names += [f"{name}_re", f"{name}_im"]
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_combination_recovers_the_loop():
    loop = two_pole(1000, 1e4, 5e7)
    voltage, current = injection_ratios(loop)
    assert np.allclose(combine(voltage, current), loop, rtol=1e-9)


def test_two_pole_margin_and_unity_frequency():
    loop = two_pole(1000, 1e4, 5e7)
    unity, margin = two_pole_answer(1000, 1e4, 5e7)
    measured_margin, measured_unity = phase_margin(FREQUENCY, loop)
    assert measured_margin == pytest.approx(margin, abs=0.3)
    assert measured_unity == pytest.approx(unity, rel=0.01)
    assert dc_gain_db(FREQUENCY, loop) == pytest.approx(60.0, abs=0.01)


def test_second_pole_lower_gives_less_margin():
    _, wide = phase_margin(FREQUENCY, two_pole(1000, 1e4, 5e7))
    narrow_margin, _ = phase_margin(FREQUENCY, two_pole(1000, 1e4, 1e7))
    _, expected = two_pole_answer(1000, 1e4, 1e7)
    assert narrow_margin == pytest.approx(expected, abs=0.3)
    assert narrow_margin < 60


def test_bench_file_gives_both_loops(tmp_path):
    differential = two_pole(1000, 1e4, 5e7)
    common = two_pole(3000, 1e3, 2e7)
    tv_dm, ti_dm = injection_ratios(differential)
    tv_cm, ti_cm = injection_ratios(common)
    path = tmp_path / "loopgain.txt"
    write_loopgain(path, {"tv_dm": tv_dm, "ti_dm": ti_dm, "tv_cm": tv_cm, "ti_cm": ti_cm,
                          "a1": two_pole(200, 1e4, 1e9)})
    figures = measure(path)
    _, margin_dm = two_pole_answer(1000, 1e4, 5e7)
    unity_cm, margin_cm = two_pole_answer(3000, 1e3, 2e7)
    assert figures["pm_diff_deg"] == pytest.approx(margin_dm, abs=0.3)
    assert figures["pm_cm_deg"] == pytest.approx(margin_cm, abs=0.3)
    assert figures["ugf_cm_mhz"] == pytest.approx(unity_cm / 1e6, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["cm_loop_gain_db"] == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert figures["first_stage_gain_db"] == pytest.approx(20 * np.log10(200), abs=0.01)


def test_loop_that_never_falls_below_unity_fails():
    loop = two_pole(1e6, 1e5, 1e12)
    with pytest.raises(MeasurementError, match="never falls below unity"):
        phase_margin(FREQUENCY, loop)


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasurementError, match="never above unity"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e4, 5e7))


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(1000, 1e4, 5e7))


def test_sweep_that_misses_dc_fails():
    with pytest.raises(MeasurementError, match="does not start at DC"):
        dc_gain_db(FREQUENCY, two_pole(1000, 1, 5e7))


@pytest.mark.parametrize("margins", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_of_several_crossings(margins):
    # magnitude crosses unity three times, with the phase held across each crossing
    frequency = np.array([1e3, 1e5, 1e6, 3e6, 1e7, 1e8, 1e9, 1e10])
    magnitude = np.array([100.0, 2.0, 0.5, 0.5, 2.0, 2.0, 0.5, 0.1])
    first, last = margins
    phase = np.radians([0.0, first - 180, first - 180, 55 - 180, 55 - 180, last - 180, last - 180, last - 180])
    found = crossings(frequency, magnitude * np.exp(1j * phase))
    assert len(found) == 3
    worst, unity = phase_margin(frequency, magnitude * np.exp(1j * phase))
    assert worst == pytest.approx(40.0, abs=1e-6)
    assert unity == pytest.approx(found[0][0])


@pytest.mark.parametrize("name", ["stability_garbled.txt", "stability_missing_column.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        measure(CASES / name)


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        measure(CASES / "stability_absent.txt")
