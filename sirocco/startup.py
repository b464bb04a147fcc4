"""Settling time of the ladder after power-up, from the start-up bench."""
import numpy as np

from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, vector

CLOCK_PERIOD = 1e-9
SPAN_WINDOW_MV = (315.2, 324.8)  # ref_span row
CM_WINDOW_MV = (690.0, 710.0)  # ref_cm row
RAMPS = {"short": "startup_short.txt", "long": "startup_long.txt"}


def crossing_time(time, signal, level):
    """First time the signal reaches the level, interpolated."""
    above = np.nonzero(signal >= level)[0]
    if above.size == 0:
        raise MeasurementError(f"signal never reaches {level:.4g}")
    index = above[0]
    if index == 0:
        return time[0]
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def period_average(time, signal, grid, period=CLOCK_PERIOD):
    """Average over the period that ends at each grid time, from the piecewise-linear waveform."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    return (np.interp(grid, time, area) - np.interp(grid - period, time, area)) / period


def settle_time(time, supply, top, bot, period=CLOCK_PERIOD):
    """Time from the supply reaching 90% until span and common mode stay inside their windows."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not rising")
    if time[-1] - time[0] < 2 * period:
        raise MeasurementError(f"run of {1e9 * (time[-1] - time[0]):.3g} ns is shorter than two clock periods")
    start = crossing_time(time, supply, 0.9 * supply[-1])

    grid = np.arange(time[0] + period, time[-1], period / 20)
    grid = np.append(grid, time[-1])
    span = 1000 * period_average(time, top - bot, grid, period)
    common = 1000 * period_average(time, (top + bot) / 2, grid, period)
    inside = ((span >= SPAN_WINDOW_MV[0]) & (span <= SPAN_WINDOW_MV[1])
              & (common >= CM_WINDOW_MV[0]) & (common <= CM_WINDOW_MV[1]))
    if not inside[-1]:
        raise MeasurementError(
            f"never settles: at {1e9 * time[-1]:.1f} ns the span is {span[-1]:.1f} mV and the common mode {common[-1]:.1f} mV")
    outside = np.nonzero(~inside)[0]
    settled = grid[outside[-1] + 1] if outside.size else grid[0]
    return max(0.0, settled - start)


def measure_file(path):
    waves = read_wrdata(path)
    return settle_time(vector(waves, "time"), vector(waves, "supply"), vector(waves, "top"), vector(waves, "bot"))


def measure(folder):
    figures = {ramp: 1e9 * measure_file(folder / name) for ramp, name in RAMPS.items()}
    return {
        "settle_ns": max(figures.values()),
        "settle_short_ramp_ns": figures["short"],
        "settle_long_ramp_ns": figures["long"],
    }


def main():
    for name, value in measure(run_dir()).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"startup: {error}")
