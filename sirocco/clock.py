import numpy as np

from sirocco.thermometer import crossings
from sirocco.waves import MeasurementError


def mean_span(starts, ends, missing):
    """Mean time from each start to the first end after it; missing is the error if none has one."""
    spans = [later[0] - start for start in starts if (later := ends[ends > start]).size]
    if not spans:
        raise MeasurementError(missing)
    return float(np.mean(spans))


def transition_times(time, signal, supply, skip=0):
    """Mean 10 to 90% rise time and 90 to 10% fall time of a clock, in seconds.

    Each rise is timed from its 10% crossing to the next 90% crossing, and
    each fall from its 90% crossing to the next 10% crossing. The first skip
    edges of each kind are left out.
    """
    low, high = 0.1 * supply, 0.9 * supply
    rise_starts = crossings(time, signal, low, rising=True)[skip:]
    rise_ends = crossings(time, signal, high, rising=True)
    fall_starts = crossings(time, signal, high, rising=False)[skip:]
    fall_ends = crossings(time, signal, low, rising=False)

    def incomplete(kind):
        return f"no complete {kind} edge between 10% and 90% of {supply} V"

    return (mean_span(rise_starts, rise_ends, incomplete("rising")),
            mean_span(fall_starts, fall_ends, incomplete("falling")))


def delays(time, reference, delayed, supply, rising, skip=0):
    """Mean delay from each half-supply crossing of reference to the next one of delayed."""
    level = supply / 2
    starts = crossings(time, reference, level, rising=rising)[skip:]
    ends = crossings(time, delayed, level, rising=rising)
    return mean_span(starts, ends, "no edge of the delayed clock follows one of the reference")
