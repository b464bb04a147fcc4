import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import converter, decks
from model.filter import pin_response
from model.params import write_params
from sirocco.thermometer import crossings

# Kit mismatch of the threshold voltage, per device (sg13_lv_nmos)
AVT_NMOS = 3.9e-3 * 1e-6
# The input pair integrates for about this long before the latch takes over, so
# its noise is averaged over a bandwidth of 1 / (2 T).
INTEGRATION = 60e-12
PERIOD = 1e-9
STIMULUS = 2 * PERIOD
SINE_COUNT = 4096
SINE_CYCLES = 2047
SEED = 1


class ModelError(Exception):
    """A characterisation run that failed or cannot be read."""


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ModelError(f"{path}: too short")
    names = lines[0].split()
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match the header")
    return {name: values[:, index] for index, name in enumerate(names)}


def simulate(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise ModelError(f"{name}: ngspice failed, see {name}.log")


def comparator_devices(netlist):
    """Width, length and fingers of the comparator's named devices, from the netlist."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt comparator .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ModelError(f"{netlist}: no comparator subcircuit")
    devices = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            devices[fields[0].upper()] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")),
                                          int(values.get("ng", "1")))
        except (KeyError, ValueError):
            raise ModelError(f"{netlist}: cannot read the size of {fields[0]}") from None
    for name in ("XMINP", "XMINN", "XMREFP", "XMREFN", "XMNA", "XMNB"):
        if name not in devices:
            raise ModelError(f"{netlist}: comparator has no {name}")
    return devices


def offset_sigma(devices):
    """Input-referred offset from the kit's coefficient and the device areas.

    At comparator 8 every input device carries the same current, so the four input
    thresholds add as 2 sigma. The latch NMOS pair is referred at an integration gain
    of one, since the gain itself is a transient figure that this model does not hold.
    """
    def sigma(name):
        w, l, _ = devices[name]
        return AVT_NMOS / np.sqrt(w * 1e-6 * l * 1e-6)

    inputs = np.sqrt(sum(sigma(name) ** 2 for name in ("XMINP", "XMINN", "XMREFP", "XMREFN")))
    latch = np.sqrt(sigma("XMNA") ** 2 + sigma("XMNB") ** 2)
    return float(np.hypot(inputs, latch)), float(inputs), float(latch)


def pin_parameters(folder):
    """R1, R2 and C2 of each pin, from the small-signal pin runs."""
    pins = {}
    for pin in [f"rp{k}" for k in range(1, 16)] + [f"rn{k}" for k in range(1, 16)]:
        table = read_table(Path(folder) / f"ac_{pin}.txt")
        frequency = table["frequency"]
        pin_volts = table["pin_re"] + 1j * table["pin_im"]
        tap_volts = table["tap_re"] + 1j * table["tap_im"]
        low = 0
        mid = int(np.argmin(np.abs(frequency - 1e9)))
        r1 = float(tap_volts[low].real)
        r2 = float(pin_volts[low].real - r1)
        if r1 <= 0 or r2 <= 0:
            raise ModelError(f"{pin}: resistances out of range (R1 {r1}, R2 {r2})")
        # the gate is resistive, so what does not cross it charges C2
        gate = (pin_volts[mid] - tap_volts[mid]) / r2
        c2 = float(((1 - gate) / pin_volts[mid]).imag / (2 * np.pi * frequency[mid]))
        if not np.isfinite(c2) or c2 <= 0:
            raise ModelError(f"{pin}: C2 out of range ({c2})")
        k = int(pin[2:])
        pins[pin] = dict(tap=k if pin.startswith("rp") else 16 - k, r1=r1, r2=r2, c2=c2)
    return pins


def tap_capacitance(netlist):
    """C1 of each tap from the refnet netlist: its MIM and every capacitor on the tap's net.

    The MIM follows the kit's 1.5 fF/um2 and 40 aF/um of perimeter. Coupling capacitors are
    counted as if to ground.
    """
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt refnet .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ModelError(f"{netlist}: no refnet subcircuit")
    total = {tap: 0.0 for tap in range(1, 16)}
    plates = {tap: 0 for tap in range(1, 16)}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+", ".")):
            continue
        if "cap_cmim" in fields:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
            except (KeyError, ValueError):
                raise ModelError(f"{netlist}: cannot read the size of {fields[0]}") from None
            value = (1.5 * width * length + 0.04 * 2 * (width + length)) * 1e-15
            nodes = fields[1:3]
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            try:
                value = float(fields[3])
            except ValueError:
                raise ModelError(f"{netlist}: cannot read capacitor {fields[0]}") from None
            nodes = fields[1:3]
        else:
            continue
        for node in nodes:
            match = re.fullmatch(r"t(\d+)", node)
            if match and int(match.group(1)) in total:
                total[int(match.group(1))] += value
                plates[int(match.group(1))] += "cap_cmim" in fields
    missing = [tap for tap, count in plates.items() if count != 1]
    if missing:
        raise ModelError(f"{netlist}: taps {missing} do not carry exactly one MIM")
    return total


def model_kick(pins, kick, volts, step=1e-12, repeats=5):
    """Differential deviation at each comparator's pins from the held-pin kick currents.

    One stimulus period (two clock periods, one decision of each sign) is taken from the
    end of the kick run and repeated until the network is periodic.
    """
    time = kick["time"]
    start = time[-1] - STIMULUS
    grid = np.arange(start, time[-1], step)
    clock = np.interp(grid, time, kick["clkd"])
    edges = crossings(grid, clock, 0.1 * volts, rising=True) - start
    if edges.size == 0:
        raise ModelError("no evaluating edge in the kick run's last stimulus period")
    deviation = {}
    for tap in range(1, 16):
        first, second = f"rp{tap}", f"rn{16 - tap}"
        # the ammeters read current drawn by each comparator, so the pin receives its negative
        currents = np.column_stack([-np.interp(grid, time, kick[f"i(vm{pin[1]}{pin[2:]})"]) for pin in (first, second)])
        p, o = pins[first], pins[second]
        volts_out = pin_response(p["r1"], p["c1"], p["r2"], p["c2"], o["c2"], np.tile(currents, (repeats, 1)), step)
        last = volts_out[-len(grid):]
        deviation[first], deviation[second] = last[:, 1], last[:, 2]
    differential = np.array([deviation[f"rp{k}"] - deviation[f"rn{k}"] for k in range(1, 16)])
    # the residual of each comparator is the signed value of largest size at its edges
    at_edges = differential[:, np.minimum(np.round(edges / step).astype(int), len(grid) - 1)]
    residual = at_edges[np.arange(15), np.argmax(np.abs(at_edges), axis=1)]
    return differential, residual


def converter_peak(held, clocked, settle=8 * PERIOD):
    """Largest differential move at any comparator's pins, clocked against held, after settling."""
    time = clocked["time"]
    window = time >= settle
    if window.sum() < 10:
        raise ModelError("converter record too short after settling")
    peaks = []
    for k in range(1, 16):
        base = np.mean(held[f"v(xdut.rp{k})"][-200:] - held[f"v(xdut.rn{k})"][-200:])
        moved = clocked[f"v(xdut.rp{k})"][window] - clocked[f"v(xdut.rn{k})"][window] - base
        peaks.append(np.max(np.abs(moved)))
    return float(max(peaks)), peaks


def write_waveforms(path, kick, differential, step=1e-12):
    """The model's differential reference moves over its last stimulus period, for plots."""
    time = kick["time"][-1] - STIMULUS + step * np.arange(differential.shape[1])
    names = "time clkd " + " ".join(f"model{k}" for k in range(1, 16))
    columns = np.vstack([time, np.interp(time, kick["time"], kick["clkd"]), differential])
    np.savetxt(path, columns.T, header=names, comments="", fmt="%.6e")


def noise_sigma(table):
    density = np.interp(1e9, table["frequency"], table["inoise_spectrum"])
    return float(density * np.sqrt(1 / (2 * INTEGRATION)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks and run the behavioural model")
    parser.add_argument("--write", help="also write the parameters to this file")
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    volts = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (header and netlist and folder) or not np.isfinite(volts):
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    root = Path.cwd()
    quantizer = root / "build/netlists/quantizer.spice"
    fixture = root / "benches/fixture.inc"
    for path in (header, netlist, quantizer, fixture):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    devices = comparator_devices(netlist)

    runs = {
        "filter": decks.filter_ac(header, netlist, folder),
        "kick": decks.kick_currents(header, netlist, folder),
        "converter": decks.converter_kick(header, netlist, quantizer, fixture, folder),
        "noise": decks.input_noise(header, netlist, devices, folder),
    }
    with ThreadPoolExecutor(2) as pool:
        for job in [pool.submit(simulate, deck, folder, name) for name, deck in runs.items()]:
            job.result()

    pins = pin_parameters(folder)
    capacitance = tap_capacitance(netlist)
    for values in pins.values():
        values["c1"] = capacitance[values["tap"]]
    kick = read_table(Path(folder) / "kick.txt")
    differential, residual = model_kick(pins, kick, volts)
    write_waveforms(Path(folder) / "model_kick.txt", kick, differential)
    model_peak = float(np.max(np.abs(differential)))
    measured_peak, _ = converter_peak(read_table(Path(folder) / "held.txt"), read_table(Path(folder) / "clocked.txt"))
    agreement = 100 * abs(model_peak - measured_peak) / measured_peak

    sigma, inputs, latch = offset_sigma(devices)
    noise = noise_sigma(read_table(Path(folder) / "noise.txt"))
    samples = converter.coherent_sine(SINE_COUNT, SINE_CYCLES, 0.999 * converter.FULL_SCALE)
    levels = converter.thresholds(residual, converter.draw_offsets(sigma, SEED))
    words = converter.thermometer(samples, levels, noise, SEED)
    sndr = converter.sndr_db(converter.codes(words), SINE_CYCLES)

    figures = {
        "kick_agreement_pct": agreement,
        "model_peak_mv": 1e3 * model_peak,
        "converter_peak_mv": 1e3 * measured_peak,
        "model_residual_mv": 1e3 * float(np.max(np.abs(residual))),
        "offset_sigma_mv": 1e3 * sigma,
        "offset_inputs_mv": 1e3 * inputs,
        "offset_latch_mv": 1e3 * latch,
        "noise_estimate_mv": 1e3 * noise,
        "sndr_db": sndr,
    }
    params = dict(corner=corner, offset_sigma_v=sigma, noise_sigma_v=noise,
                  residual_v=[float(value) for value in residual], pins=pins)
    write_params(Path(folder) / "params.toml", params, "python3 -m model.characterise")
    if args.write:
        write_params(args.write, params, "python3 -m model.characterise --write")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
