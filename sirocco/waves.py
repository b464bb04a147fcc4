import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench result that cannot be read or measured."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency"):
        raise MeasurementError(f"{path}: no header line naming the vectors")
    # a complex vector is written as two columns under one name
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: vector names repeat ({', '.join(repeated)}); "
                               "write real and imaginary parts as separate vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def vector(waves, name):
    if name not in waves:
        raise MeasurementError(f"no vector {name!r} (have {', '.join(sorted(waves))})")
    return waves[name]


def emit(name, value):
    """Print a figure as signoff reads it."""
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def supply_volts():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        supply = float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is {value!r}, not a number") from None
    if not 0.5 < supply < 2.0:
        raise MeasurementError(f"SIGNOFF_VDD of {supply} V is not a core supply")
    return supply
