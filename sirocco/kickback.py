import sys

import numpy as np

from sirocco import clock, supply, thermometer
from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, supply_volts, vector

# Edges while the references settle from the operating point are not read.
WARMUP_EDGES = 10
# Comparators integrate for about this long after the evaluating edge.
INTEGRATION = 150e-12
# The residual is read where the clock starts to rise, before the edge's own
# kick reaches the references through the dummies and the input devices.
EDGE_START = 0.1


def at_edges(time, signal, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no evaluating edge to read at")
    if edges.min() < time[0] or edges.max() > time[-1]:
        raise MeasurementError("an evaluating edge lies outside the record")
    return np.interp(edges, time, signal)


def residual(clocked, held, edges):
    """Largest difference between the clocked and the held record at the edges.

    Each record is (time, signal); the held one is the same circuit with its
    clock stopped, so the difference is what kickback leaves at each edge.
    """
    left = at_edges(*clocked, edges)
    right = at_edges(*held, edges)
    return float(np.max(np.abs(left - right)))


def window_difference(clocked, held, edges, width):
    """Largest difference of the two records averaged over each edge's next width seconds."""
    if width <= 0:
        raise MeasurementError("the averaging window must be longer than zero")
    worst = 0.0
    for edge in edges:
        grid = np.linspace(edge, edge + width, 31)
        left = np.mean(at_edges(*clocked, grid))
        right = np.mean(at_edges(*held, grid))
        worst = max(worst, abs(left - right))
    return worst


def worst(values):
    """Index and value of the largest magnitude in a per-comparator list."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no comparator figures to choose from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def measure(clocked, held, volts):
    time = clocked["time"]
    clkd = vector(clocked, "clkd")
    starts = thermometer.crossings(time, clkd, EDGE_START * volts, rising=True)[WARMUP_EDGES:]
    edges = thermometer.crossings(time, clkd, volts / 2, rising=True)[WARMUP_EDGES:]
    if edges.size < 4 or starts.size != edges.size:
        raise MeasurementError(f"only {edges.size} evaluating edges after the warm-up")

    figures = {}
    residuals, edge_cm, window_cm = [], [], []
    for k in range(1, thermometer.COMPARATORS + 1):
        refp, refn, sigp, sign = f"rp{k}", f"rn{k}", f"sp{k}", f"sn{k}"
        differential = [(w["time"], vector(w, refp) - vector(w, refn)) for w in (clocked, held)]
        # reference pair against the signal pair, both read at the comparator's pins
        common = [(w["time"], 0.5 * (vector(w, refp) + vector(w, refn)) - 0.5 * (vector(w, sigp) + vector(w, sign)))
                  for w in (clocked, held)]
        residuals.append(residual(*differential, starts))
        edge_cm.append(residual(*common, starts))
        window_cm.append(window_difference(*common, edges, INTEGRATION))
        figures[f"residual{k}_mv"] = 1e3 * residuals[-1]
        figures[f"cm_diff{k}_mv"] = 1e3 * edge_cm[-1]

    index, value = worst(residuals)
    figures["residual_mv"] = 1e3 * value
    figures["residual_worst_comparator"] = index + 1
    figures["cm_diff_mv"] = 1e3 * worst(edge_cm)[1]
    figures["cm_diff_integration_mv"] = 1e3 * worst(window_cm)[1]
    span, common = supply.span_and_common_mode(
        time, vector(clocked, "top"), vector(clocked, "bot"), edges[0], edges[-1])
    figures["ref_span_mv"] = 1e3 * span
    figures["ref_cm_mv"] = 1e3 * common
    figures.update(clock_figures(time, clock_d=clkd, clock_c=vector(clocked, "clkc"), volts=volts))
    return figures


def clock_figures(time, clock_d, clock_c, volts):
    """Edge times of both clock branches and the compensation clock's lag behind clkd."""
    d_rise, d_fall = clock.transition_times(time, clock_d, volts, skip=WARMUP_EDGES)
    c_rise, c_fall = clock.transition_times(time, clock_c, volts, skip=WARMUP_EDGES)
    return {
        "clkd_rise_ps": 1e12 * d_rise,
        "clkd_fall_ps": 1e12 * d_fall,
        "clkc_rise_ps": 1e12 * c_rise,
        "clkc_fall_ps": 1e12 * c_fall,
        "clkc_lag_rise_ps": 1e12 * clock.delays(time, clock_d, clock_c, volts, rising=True, skip=WARMUP_EDGES),
        "clkc_lag_fall_ps": 1e12 * clock.delays(time, clock_d, clock_c, volts, rising=False, skip=WARMUP_EDGES),
    }


def main():
    try:
        folder = run_dir()
        figures = measure(read_wrdata(folder / "clocked.txt"), read_wrdata(folder / "held.txt"),
                          supply_volts())
    except MeasurementError as error:
        print(f"kickback measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
