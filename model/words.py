import argparse
import sys
from pathlib import Path

import numpy as np

from model import converter
from model.params import ParameterError, read_params

PARAMS = Path(__file__).with_name("params_tt.toml")


def words(params, count, cycles, seed):
    """Thermometer words and codes of the model's converter for a near-Nyquist sine."""
    samples = converter.coherent_sine(count, cycles, 0.999 * converter.FULL_SCALE)
    levels = converter.thresholds(params["residual_v"], converter.draw_offsets(params["offset_sigma_v"], seed))
    therm = converter.thermometer(samples, levels, params["noise_sigma_v"], seed)
    return therm, converter.codes(therm)


def main(argv=None):
    parser = argparse.ArgumentParser(description="thermometer words of the model's converter")
    parser.add_argument("--count", type=int, default=1024)
    parser.add_argument("--cycles", type=int, default=511)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    therm, codes = words(read_params(args.params), args.count, args.cycles, args.seed)
    weights = 1 << np.arange(converter.COMPARATORS)
    lines = [f"{int(word @ weights):04x} {code:x}" for word, code in zip(therm, codes)]
    Path(args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
