from pathlib import Path

import numpy as np
import pytest

from sirocco import refnet_gate
from sirocco.refnet_gate import (CLOCKS, SIDES, TAPS, WINDOW, measure, slow_root, summary, tap_filter,
                                 tone, tone_filter)
from sirocco.waves import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
NODES = ("tap", "output", "sibling", "left", "right")
TAP = {"r2": 500.0, "c1": 200e-15, "c2": 150e-15, "sibling_c2": 120e-15, "segment": 25.0, "outer": 175.0,
       "outer_c": 300e-15}


def solve(hertz, injected="output", r2=500.0, c1=200e-15, c2=150e-15, sibling_c2=120e-15, segment=25.0,
          outer=175.0, outer_c=300e-15):
    """Phasors of one tap for 1 A into its gate's comparator side (or the second gate's).

    The ladder beyond the two neighbouring taps is a resistor and a capacitor to ground on
    each side, so R1 is (segment + outer) / 2.
    """
    tap, output, sibling, left, right = range(5)
    s = 2j * np.pi * hertz
    y = np.zeros((5, 5), complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(tap, None, s * c1)
    branch(tap, output, 1 / r2)
    branch(tap, sibling, 1 / r2)
    branch(tap, left, 1 / segment)
    branch(tap, right, 1 / segment)
    branch(output, None, s * c2)
    branch(sibling, None, s * sibling_c2)
    for node in (left, right):
        branch(node, None, 1 / outer + s * outer_c)
    current = np.zeros(5, complex)
    current[NODES.index(injected)] = 1
    return dict(zip(NODES, np.linalg.solve(y, current)))


def lumped_tap(frequency=None, **values):
    if frequency is None:
        frequency = np.logspace(5, 10, 101)
    waves = {"frequency": np.asarray(frequency, float)}
    columns = [solve(hertz, **values) for hertz in frequency]
    for name in NODES + ("current",):
        series = np.array([1 + 0j if name == "current" else column[name] for column in columns])
        waves[f"{name}_re"] = series.real
        waves[f"{name}_im"] = series.imag
    return waves


def tone_waves(tones=None, amplitude=20e-6, step=20e-12, stop=46e-9, **values):
    """Transient of taps 1, 4, 8 and 15, each gate driven by its own tone, like gate_high.txt."""
    tones = tones or {}
    time = np.arange(0, stop + step / 2, step)
    waves = {"time": time}
    for position, tap in enumerate(TAPS):
        names = {"tap": f"t{tap}", "left": f"t{tap - 1}", "right": f"t{tap + 1}",
                 "output": f"rp{tap}", "sibling": f"rn{16 - tap}"}
        for name in names.values():
            waves[name] = np.full_like(time, 0.54 + 0.02 * tap)
        for side, injected in (("p", "output"), ("n", "sibling")):
            hertz = tones.get((tap, side), 100e6 + 25e6 * (2 * position + SIDES.index(side)))
            carrier = amplitude * np.exp(2j * np.pi * hertz * time)
            waves[f"i{side}{tap}"] = carrier.real
            for node, volts in solve(hertz, injected, **values).items():
                waves[names[node]] = waves[names[node]] + (volts * carrier).real
    return waves


def write_wrdata(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# KNOWN NETWORK

def test_recovers_lumped_tap():
    values = tap_filter(lumped_tap())
    assert values["r1"] == pytest.approx(100.0, rel=1e-3)
    assert values["r2"] == pytest.approx(500.0, rel=1e-3)
    assert values["c1"] == pytest.approx(200e-15, rel=1e-3)
    assert values["c2"] == pytest.approx(150e-15, rel=1e-3)


def test_neighbours_and_second_gate_stay_out_of_c1():
    values = tap_filter(lumped_tap(sibling_c2=400e-15, outer_c=2e-12))
    assert values["c1"] == pytest.approx(200e-15, rel=1e-3)
    assert values["c2"] == pytest.approx(150e-15, rel=1e-3)


def test_slow_root_by_hand():
    # b = 20 + 15 + 75 = 110 ps, a = 1500 ps^2, (110 + sqrt(6100)) / 2
    assert slow_root(100.0, 200e-15, 500.0, 150e-15) == pytest.approx(94.051e-12, rel=1e-4)


def test_slow_root_without_source_resistance_is_r2_c2():
    assert slow_root(1e-3, 200e-15, 1000.0, 100e-15) == pytest.approx(100e-12, rel=1e-4)


def test_slow_root_of_measured_tap():
    values = tap_filter(lumped_tap())
    root = slow_root(values["r1"], values["c1"], values["r2"], values["c2"])
    assert root == pytest.approx(94.051e-12, rel=1e-3)


# TONES

def test_tone_finds_phasor_and_frequency():
    time = np.arange(0, 46e-9, 20e-12)
    waves = {"time": time, "current": 0.3 + 2e-5 * np.cos(2 * np.pi * 175e6 * time - 0.4)}
    value, hertz = tone(waves, "current")
    assert hertz == pytest.approx(175e6)
    assert abs(value) == pytest.approx(2e-5, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.4, abs=1e-6)


def test_tone_recovers_lumped_tap_on_both_sides():
    dc = {"r1": 100.0, "r2": 500.0, "segment": 25.0}
    waves = tone_waves(**TAP)
    for tap in TAPS:
        refp = tone_filter(waves, tap, "p", dc)
        refn = tone_filter(waves, tap, "n", dc)
        assert refp["c1"] == pytest.approx(200e-15, rel=1e-3)
        assert refp["c2"] == pytest.approx(150e-15, rel=1e-3)
        assert refn["c1"] == pytest.approx(200e-15, rel=1e-3)
        assert refn["c2"] == pytest.approx(120e-15, rel=1e-3)


def test_tone_off_the_grid_fails():
    waves = tone_waves(tones={(8, "p"): 210e6}, **TAP)
    with pytest.raises(MeasurementError, match="whole number of periods"):
        tone_filter(waves, 8, "p", {"r1": 100.0, "r2": 500.0, "segment": 25.0})


def test_short_transient_fails():
    waves = tone_waves(stop=30e-9, **TAP)
    with pytest.raises(MeasurementError, match="does not cover"):
        tone_filter(waves, 1, "p", {"r1": 100.0, "r2": 500.0, "segment": 25.0})


def test_uneven_transient_fails():
    waves = tone_waves(**TAP)
    waves["time"] = waves["time"] * (1 + 0.1 * (waves["time"] / WINDOW[1]) ** 2)
    with pytest.raises(MeasurementError, match="evenly"):
        tone_filter(waves, 1, "p", {"r1": 100.0, "r2": 500.0, "segment": 25.0})


# WORST CASES

@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_either_order(order):
    slow = {"r1": 100.0, "r2": 300.0, "root": 200e-12}
    fast = {"r1": 100.0, "r2": 500.0, "root": 100e-12}
    cases = [(("low", 1, "p"), slow), (("low", 8, "p"), fast)][::order]
    worst = summary(dict(cases))
    assert worst["root_max_ps_low"] == pytest.approx(200.0)
    assert worst["ratio_min"] == pytest.approx(3.0)


def test_summary_keeps_clocks_apart():
    worst = summary({("low", 1, "p"): {"r1": 100.0, "r2": 500.0, "root": 100e-12},
                     ("high", 1, "p"): {"r1": 100.0, "r2": 500.0, "root": 180e-12}})
    assert worst["root_max_ps_low"] == pytest.approx(100.0)
    assert worst["root_max_ps_high"] == pytest.approx(180.0)


def test_empty_summary_fails():
    with pytest.raises(MeasurementError):
        summary({})


# BAD INPUT

def test_swapped_tap_and_output_fail():
    waves = lumped_tap()
    for part in ("re", "im"):
        waves[f"tap_{part}"], waves[f"output_{part}"] = waves[f"output_{part}"], waves[f"tap_{part}"]
    with pytest.raises(MeasurementError, match="not a passive tap"):
        tap_filter(waves)


def test_reversed_current_fails():
    waves = lumped_tap()
    waves["current_re"] = -waves["current_re"]
    with pytest.raises(MeasurementError, match="not a passive tap"):
        tap_filter(waves)


def test_reversed_tone_fails():
    waves = tone_waves(**TAP)
    waves["ip4"] = -waves["ip4"]
    with pytest.raises(MeasurementError, match="not a passive tap"):
        tone_filter(waves, 4, "p", {"r1": 100.0, "r2": 500.0, "segment": 25.0})


def test_no_quasi_static_point_fails():
    with pytest.raises(MeasurementError, match="quasi-static"):
        tap_filter(lumped_tap(frequency=np.logspace(7, 10, 61)))


def test_no_point_near_fit_frequency_fails():
    with pytest.raises(MeasurementError, match="no frequency point"):
        tap_filter(lumped_tap(frequency=np.array([1e5, 1e6, 1e7, 1e10])))


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        tap_filter(read_wrdata(CASES / "refnet_gate_garbled.txt"))


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match="sibling_re"):
        tap_filter(read_wrdata(CASES / "refnet_gate_no_sibling.txt"))


# RUN FOLDER

def fill(folder, sibling_c2=150e-15):
    values = dict(TAP, sibling_c2=sibling_c2)
    for tap in TAPS:
        for side in SIDES:
            write_wrdata(folder / f"gate_low_{side}{tap}.txt", lumped_tap(**values))
    write_wrdata(folder / "gate_high.txt", tone_waves(**values))


def test_measures_every_case(tmp_path):
    fill(tmp_path)
    results = measure(tmp_path)
    assert len(results) == len(CLOCKS) * len(TAPS) * len(SIDES)
    assert results["low", 8, "n"]["root"] == pytest.approx(94.051e-12, rel=1e-3)
    assert results["high", 15, "n"]["root"] == pytest.approx(94.051e-12, rel=1e-3)


def test_missing_case_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "gate_low_n8.txt").unlink()
    with pytest.raises(MeasurementError, match="gate_low_n8.txt"):
        measure(tmp_path)


def test_missing_tone_file_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "gate_high.txt").unlink()
    with pytest.raises(MeasurementError, match="gate_high.txt"):
        measure(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    fill(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    refnet_gate.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["root_max_ps_low"]) == pytest.approx(94.05, rel=1e-3)
    assert float(figures["root_max_ps_high"]) == pytest.approx(94.05, rel=1e-3)
    assert float(figures["ratio_t8p"]) == pytest.approx(5.0, rel=1e-3)
    assert float(figures["c2_ff_t1n_high"]) == pytest.approx(150.0, rel=1e-3)


def test_main_fails_on_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        refnet_gate.main()
    assert "no such file" in str(exit.value.code)
