import sys

from sirocco import decisions, supply, thermometer
from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, supply_volts, vector

WARMUP_EDGES = 8
SAMPLES = 64
PERIOD = 1e-9
# The encoder is not on transistors yet, so its planned share of the total
# power is added to the measured figure until the routed encoder's own
# figure replaces it.
ENCODER_BUDGET_W = 1.0e-3


def measure(waves, volts):
    edges, inputs, words, unsure = decisions.read(waves, volts, WARMUP_EDGES)
    if len(edges) < SAMPLES:
        raise MeasurementError(f"{len(edges)} decisions, the record needs {SAMPLES}")
    edges, words, unsure = edges[:SAMPLES], words[:SAMPLES], unsure[:SAMPLES]
    start = edges[0]
    ip_power = supply.power(waves["time"], vector(waves, "qvdd"), volts, start, start + SAMPLES * PERIOD)
    return {
        "codes": thermometer.distinct_codes(words),
        "bubbles": thermometer.bubbles(words, unsure),
        "power_ip_mw": 1e3 * ip_power,
        "encoder_budget_mw": 1e3 * ENCODER_BUDGET_W,
        "power_mw": 1e3 * (ip_power + ENCODER_BUDGET_W),
    }


def main():
    try:
        figures = measure(read_wrdata(run_dir() / "sine.txt"), supply_volts())
    except MeasurementError as error:
        print(f"sine measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
