import numpy as np
import pytest

from model.characterise import (ModelError, comparator_devices, converter_peak, model_kick, offset_sigma,
                                pin_parameters, read_table, tap_capacitance)

R1, C1, R2, C2 = 30.0, 600e-15, 310.0, 220e-15


def write_pin_runs(folder, r1=R1, c1=C1, r2=R2, c2=C2):
    """Small-signal runs of an ideal tap network: each tap with two identical pins."""
    frequency = np.logspace(7, 10, 31)
    s = 2j * np.pi * frequency
    other = r2 + 1 / (s * c2)
    tap_node = 1 / (1 / r1 + s * c1 + 1 / other)
    pin = 1 / (s * c2 + 1 / (r2 + tap_node))
    tap = pin / (r2 + tap_node) * tap_node
    for name in [f"rp{k}" for k in range(1, 16)] + [f"rn{k}" for k in range(1, 16)]:
        rows = ["frequency pin_re pin_im tap_re tap_im"]
        rows += [f"{f:.6e} {p.real:.9e} {p.imag:.9e} {t.real:.9e} {t.imag:.9e}" for f, p, t in zip(frequency, pin, tap)]
        (folder / f"ac_{name}.txt").write_text("\n".join(rows) + "\n")


def test_pin_parameters_recover_a_known_network(tmp_path):
    write_pin_runs(tmp_path)
    pins = pin_parameters(tmp_path)
    assert pins["rp1"]["tap"] == 1 and pins["rn1"]["tap"] == 15
    assert pins["rp5"]["r1"] == pytest.approx(R1, rel=0.01)
    assert pins["rp5"]["r2"] == pytest.approx(R2, rel=0.01)
    assert pins["rn9"]["c2"] == pytest.approx(C2, rel=0.05)


def test_pin_parameters_tell_r1_from_r2(tmp_path):
    write_pin_runs(tmp_path, r1=R2, r2=R1)
    pins = pin_parameters(tmp_path)
    assert pins["rp2"]["r1"] == pytest.approx(R2, rel=0.01)
    assert pins["rp2"]["r2"] == pytest.approx(R1, rel=0.02)


REFNET = """* cells
.subckt refnet vdd vss top bot t8 rp1 rn15
{plates}
Cw1 t1 vss 12f
Cw2 rp1 t1 5e-15
Cw3 t2 t3 1e-15
.ends
"""


def test_tap_capacitance_adds_the_mim_and_the_wires(tmp_path):
    plates = "\n".join(f"X{j} t{j} vss cap_cmim l=9.9u w=9.9u" for j in range(1, 16))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(REFNET.format(plates=plates).replace("12f", "12e-15"))
    capacitance = tap_capacitance(netlist)
    mim = (1.5 * 9.9 * 9.9 + 0.04 * 4 * 9.9) * 1e-15
    assert capacitance[1] == pytest.approx(mim + 17e-15)
    assert capacitance[3] == pytest.approx(mim + 1e-15)
    assert capacitance[8] == pytest.approx(mim)


def test_tap_without_its_mim_fails(tmp_path):
    plates = "\n".join(f"X{j} t{j} vss cap_cmim l=9.9u w=9.9u" for j in range(1, 15))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(REFNET.format(plates=plates).replace("12f", "12e-15"))
    with pytest.raises(ModelError):
        tap_capacitance(netlist)
    netlist.write_text(REFNET.format(plates=plates + "\nX15 t15 vss cap_cmim l=9.9u w=9.9u"))
    with pytest.raises(ModelError):
        tap_capacitance(netlist)


def test_missing_or_garbled_pin_run_fails(tmp_path):
    write_pin_runs(tmp_path)
    (tmp_path / "ac_rn4.txt").unlink()
    with pytest.raises(ModelError):
        pin_parameters(tmp_path)
    write_pin_runs(tmp_path)
    (tmp_path / "ac_rp7.txt").write_text("frequency pin_re pin_im tap_re tap_im\n1e7 nonsense 0 0 0\n1e8 0 0 0 0\n")
    with pytest.raises(ModelError):
        pin_parameters(tmp_path)


def test_rising_edges_at_the_crossing():
    from sirocco.thermometer import crossings
    time = np.linspace(0, 1.9e-9, 1901)
    clock = np.where((time % 1e-9) < 0.5e-9, 1.2, 0.0)
    edges = crossings(time, clock, 0.6, rising=True)
    assert np.allclose(edges, [1e-9], atol=2e-12)


def records(bumps):
    time = np.linspace(0, 16e-9, 1601)
    held = {"time": time}
    clocked = {"time": time}
    for k in range(1, 16):
        base = (k - 8) * 0.04
        held[f"v(xdut.rp{k})"] = np.full_like(time, 0.70 + base / 2)
        held[f"v(xdut.rn{k})"] = np.full_like(time, 0.70 - base / 2)
        bump = bumps.get(k, 0.0) * np.exp(-((time - 12e-9) / 50e-12) ** 2)
        clocked[f"v(xdut.rp{k})"] = held[f"v(xdut.rp{k})"] + bump
        clocked[f"v(xdut.rn{k})"] = held[f"v(xdut.rn{k})"].copy()
    return held, clocked


def test_converter_peak_picks_the_largest_move_in_both_orders():
    assert converter_peak(*records({3: 0.020, 11: -0.050}))[0] == pytest.approx(0.050, rel=0.01)
    assert converter_peak(*records({3: -0.050, 11: 0.020}))[0] == pytest.approx(0.050, rel=0.01)


def test_converter_peak_ignores_the_settling_time():
    held, clocked = records({5: 0.010})
    clocked["v(xdut.rp5)"][:100] += 0.3
    assert converter_peak(held, clocked)[0] == pytest.approx(0.010, rel=0.01)


def kick_run(charge_rp=0.0, charge_rn=0.0):
    time = np.arange(0, 8e-9, 1e-12)
    run = {"time": time, "clkd": np.where(((time - 0.2e-9) % 1e-9) < 0.5e-9, 1.2, 0.0) * (time > 0.2e-9)}
    pulse = np.exp(-(((time - 7.25e-9) % 1e-9) / 2e-12))
    pulse /= np.trapezoid(pulse[(time >= 6e-9) & (time < 7e-9)], time[(time >= 6e-9) & (time < 7e-9)])
    for k in range(1, 16):
        run[f"i(vmp{k})"] = charge_rp * pulse if k == 1 else 0 * time
        run[f"i(vmn{k})"] = charge_rn * pulse if k == 1 else 0 * time
    return run


def pins():
    values = {}
    for k in range(1, 16):
        values[f"rp{k}"] = dict(tap=k, r1=R1, c1=C1, r2=R2, c2=C2)
        values[f"rn{k}"] = dict(tap=16 - k, r1=R1, c1=C1, r2=R2, c2=C2)
    return values


def test_model_kick_peak_is_the_charge_over_c2_and_follows_the_sign():
    # 10 fC drawn from rp1 in a pulse far shorter than R2 C2: rp1 dips by about Q / C2,
    # so the difference falls
    differential, _ = model_kick(pins(), kick_run(charge_rp=10e-15), 1.2)
    assert np.min(differential[0]) == pytest.approx(-10e-15 / C2, rel=0.25)
    assert np.max(np.abs(differential[1:14])) == 0
    # rn15 shares tap 1 with rp1, so comparator 15 moves only through the tap
    assert 0 < np.max(np.abs(differential[14])) < 0.1 * np.max(np.abs(differential[0]))
    # drawn from rn1 the difference rises instead
    differential, _ = model_kick(pins(), kick_run(charge_rn=10e-15), 1.2)
    assert np.max(differential[0]) == pytest.approx(10e-15 / C2, rel=0.25)


def test_model_kick_needs_an_edge():
    run = kick_run(charge_rp=10e-15)
    run["clkd"] = np.zeros_like(run["time"])
    with pytest.raises(ModelError):
        model_kick(pins(), run, 1.2)


def test_offset_from_areas(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* cells
.subckt comparator vdd vss clk clkc vinp vinn vrefp vrefn q
XMINP da vinp tail vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
XMREFN da vrefn tail vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
XMREFP db vrefp tail vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
XMINN db vinn tail vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
XMNA outa outb da vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1
XMNB outb outa db vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1
.ends
""")
    total, inputs, latch = offset_sigma(comparator_devices(netlist))
    # 3.9 mV um over sqrt(12 um2), four devices; 3.9 mV um over sqrt(2 um2), two devices
    assert inputs == pytest.approx(2 * 3.9e-3 / np.sqrt(12), rel=1e-6)
    assert latch == pytest.approx(np.sqrt(2) * 3.9e-3 / np.sqrt(2), rel=1e-6)
    assert total == pytest.approx(np.hypot(inputs, latch))
    netlist.write_text(netlist.read_text().replace("XMNB", "XMZZ"))
    with pytest.raises(ModelError):
        comparator_devices(netlist)


def test_read_table_rejects_short_and_ragged_files(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time a\n0 1\n")
    with pytest.raises(ModelError):
        read_table(path)
    path.write_text("time a\n0 1\n1 2 3\n2 3\n")
    with pytest.raises(ModelError):
        read_table(path)


def test_waveforms_written_for_plots_read_back(tmp_path):
    from model.characterise import write_waveforms
    differential, _ = model_kick(pins(), kick_run(charge_rp=10e-15), 1.2)
    write_waveforms(tmp_path / "model_kick.txt", kick_run(charge_rp=10e-15), differential)
    table = read_table(tmp_path / "model_kick.txt")
    assert table["time"][0] == pytest.approx(6e-9)
    assert np.min(table["model1"]) == pytest.approx(np.min(differential[0]), rel=1e-5)
    assert np.max(np.abs(table["model8"])) == 0
