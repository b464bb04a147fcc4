import sys

from sirocco import decisions, thermometer
from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, supply_volts

# The ramp starts after four clock periods at its first level.
WARMUP_EDGES = 4


def measure(waves, supply):
    edges, inputs, words, unsure = decisions.read(waves, supply, WARMUP_EDGES)
    found = thermometer.thresholds(inputs, words)
    errors = thermometer.threshold_errors(found)
    shift, gain = thermometer.shift_and_gain(errors)
    outer = abs(thermometer.ideal_threshold(1))
    figures = {
        "decisions": len(edges),
        "codes": thermometer.distinct_codes(words),
        "bubbles": thermometer.bubbles(words, unsure),
        "threshold_error_lsb": float(max(abs(errors))) / thermometer.LSB,
        "common_shift_mv": 1e3 * shift,
        "gain_error_pct": 1e2 * gain,
        # the gain's share of the error at comparators 1 and 15
        "gain_error_mv": 1e3 * gain * outer,
    }
    for k, (level, error) in enumerate(zip(found, errors), start=1):
        figures[f"threshold{k}_mv"] = 1e3 * level
        figures[f"error{k}_mv"] = 1e3 * error
    return figures


def main():
    try:
        figures = measure(read_wrdata(run_dir() / "ramp.txt"), supply_volts())
    except MeasurementError as error:
        print(f"ramp measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
