import numpy as np

from sirocco.waves import MeasurementError


def window_mean(time, signal, start, stop):
    """Time average of a signal over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"averaging window {start:.4g} s to {stop:.4g} s lies outside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def power(time, source_charge, supply, start, stop):
    """Mean power delivered by a supply source, from the running integral of its current.

    The charge is integrated by the simulator on its own time points, so narrow
    current spikes count in full. ngspice gives a source's current flowing into
    its positive terminal, so a source that delivers power shows falling charge.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"power window {start:.4g} s to {stop:.4g} s lies outside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    charge = np.interp([start, stop], time, source_charge)
    delivered = -supply * (charge[1] - charge[0]) / (stop - start)
    if delivered <= 0:
        raise MeasurementError(f"the supply absorbs {-delivered:.4g} W; check the source's polarity")
    return delivered


def span_and_common_mode(time, top, bottom, start, stop):
    span = window_mean(time, top - bottom, start, stop)
    common = window_mean(time, 0.5 * (top + bottom), start, stop)
    return span, common
