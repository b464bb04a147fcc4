import sys
from pathlib import Path

import numpy as np

from sirocco import decisions, supply, thermometer
from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, supply_volts, vector

WARMUP_EDGES = 8
SAMPLES = 64
PERIOD = 1e-9
CYCLES = 31
FREQUENCY = CYCLES / (SAMPLES * PERIOD)
# The encoder is not on transistors in this bench, so the routed encoder's power at
# typical, written by make encoder-power, is added to the measured figure.
ENCODER_POWER = Path("rtl/encoder_power.txt")


def encoder_power(path=ENCODER_POWER):
    """Routed encoder power in watts, from its one 'power_mw = X' line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, value = line.partition("=")
        if name.strip() != "power_mw":
            raise MeasurementError(f"{path}: unexpected line {line!r}")
        try:
            values.append(float(value))
        except ValueError:
            raise MeasurementError(f"{path}: unreadable power {value.strip()!r}") from None
    if len(values) != 1 or not 0 < values[0] < 1000:
        raise MeasurementError(f"{path}: needs exactly one power_mw line in mW")
    return 1e-3 * values[0]


def fitted_amplitude(time, signal, start, frequency=FREQUENCY, cycles=CYCLES):
    """Peak amplitude of the sine of a known frequency that best fits a whole number of cycles."""
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the fitting window lies outside the record")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(grid)))
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b))


def measure(waves, volts, encoder_w):
    edges, inputs, words, unsure = decisions.read(waves, volts, WARMUP_EDGES)
    if len(edges) < SAMPLES:
        raise MeasurementError(f"{len(edges)} decisions, the record needs {SAMPLES}")
    edges, words, unsure = edges[:SAMPLES], words[:SAMPLES], unsure[:SAMPLES]
    start = edges[0]
    ip_power = supply.power(waves["time"], vector(waves, "qvdd"), volts, start, start + SAMPLES * PERIOD)
    bus = fitted_amplitude(waves["time"], vector(waves, "bus"), start)
    pins = fitted_amplitude(waves["time"], vector(waves, "pins1"), start)
    return {
        "bus_amplitude_mv": 1e3 * bus,
        "pins1_amplitude_mv": 1e3 * pins,
        "pins1_over_bus": pins / bus,
        "codes": thermometer.distinct_codes(words),
        "bubbles": thermometer.bubbles(words, unsure),
        "power_ip_mw": 1e3 * ip_power,
        "encoder_mw": 1e3 * encoder_w,
        "power_mw": 1e3 * (ip_power + encoder_w),
    }


def main():
    try:
        figures = measure(read_wrdata(run_dir() / "sine.txt"), supply_volts(), encoder_power())
    except MeasurementError as error:
        print(f"sine measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
