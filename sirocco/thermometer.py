import numpy as np

from sirocco.waves import MeasurementError

COMPARATORS = 15
LSB = 0.040
# The encoder's word register takes the thermometer on the rising edge of clkd
# that starts the next evaluation, behind its input buffers and majority vote.
# At the slow corner the routed encoder needs the thermometer settled this long
# before that edge (therm_lead_ps of the flow bench), so the benches read there.
CAPTURE_SETUP = 302e-12


def ideal_threshold(comparator):
    return (comparator - 8) * LSB


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(at, time, signal)


def decision_instants(time, clock, supply, skip=0):
    """Evaluating edges and the capture instants that follow them.

    Each evaluation starts at a rising clock edge and is read CAPTURE_SETUP
    before the next rising edge, which starts the following evaluation.
    """
    rises = crossings(time, clock, supply / 2, rising=True)[skip:]
    if rises.size < 2:
        raise MeasurementError("no evaluating clock edge followed by another")
    edges = rises[:-1]
    captures = rises[1:] - CAPTURE_SETUP
    if np.any(captures <= edges):
        raise MeasurementError("the clock period is shorter than the capture setup")
    return edges, captures


def words(levels, supply):
    """Thermometer words from sampled comparator outputs, one row per decision."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != COMPARATORS:
        raise MeasurementError(f"expected {COMPARATORS} comparator outputs per decision")
    return levels > supply / 2


def undecided(levels, supply):
    """Decisions in which some output lies between 20% and 80% of the supply."""
    levels = np.asarray(levels, dtype=float)
    return np.any(np.abs(levels - supply / 2) < 0.3 * supply, axis=1)


def bubbles(thermometer, unsure=None):
    """Words that are not ones from comparator 1 upward followed by zeros.

    A word with an output caught between the rails counts too, because the
    register would capture either level.
    """
    thermometer = np.asarray(thermometer, dtype=bool)
    ones = thermometer.sum(axis=1)
    ideal = np.arange(COMPARATORS)[None, :] < ones[:, None]
    wrong = np.any(thermometer != ideal, axis=1)
    if unsure is not None:
        wrong |= np.asarray(unsure, dtype=bool)
    return int(np.count_nonzero(wrong))


def codes(thermometer):
    """Output codes 0 to 15, each the count of ones in its word."""
    return np.asarray(thermometer, dtype=bool).sum(axis=1)


def distinct_codes(thermometer):
    return int(np.unique(codes(thermometer)).size)


def thresholds(inputs, thermometer):
    """Input at which each comparator changes, from a set of decisions.

    The threshold is placed between the two neighbouring inputs that split the
    decisions with the fewest disagreements (a 1 below it or a 0 above it), so
    a stray decision moves it by one input step at most. A comparator that
    never changes is placed half a step beyond the end of the inputs, which
    bounds its error from below.
    """
    inputs = np.asarray(inputs, dtype=float)
    thermometer = np.asarray(thermometer, dtype=bool)
    if inputs.shape[0] != thermometer.shape[0]:
        raise MeasurementError("inputs and decisions differ in number")
    order = np.argsort(inputs, kind="stable")
    level = inputs[order]
    steps = np.diff(level)
    if not np.any(steps > 0):
        raise MeasurementError("the input never changes")
    half_step = 0.5 * np.min(steps[steps > 0])
    # candidate thresholds: below every input, between distinct inputs, above every input
    splits = np.concatenate(([-1], np.nonzero(steps > 0)[0], [len(level) - 1]))
    places = np.concatenate(([level[0] - half_step],
                             0.5 * (level[splits[1:-1]] + level[splits[1:-1] + 1]),
                             [level[-1] + half_step]))
    result = []
    for column in range(COMPARATORS):
        said = thermometer[order, column]
        ones = np.concatenate(([0], np.cumsum(said)))
        zeros = np.concatenate(([0], np.cumsum(~said)))
        disagreements = ones[splits + 1] + (zeros[-1] - zeros[splits + 1])
        best = int(np.argmin(disagreements))
        if disagreements[best] > 0.1 * len(level):
            raise MeasurementError(
                f"comparator {column + 1} does not follow the input: "
                f"{disagreements[best]} of {len(level)} decisions disagree with any threshold")
        result.append(places[best])
    return np.array(result)


def threshold_errors(measured):
    ideal = np.array([ideal_threshold(k) for k in range(1, COMPARATORS + 1)])
    return np.asarray(measured) - ideal


def shift_and_gain(errors):
    """Common shift and gain error of the fifteen thresholds.

    The errors are fitted as shift + gain x ideal threshold by least squares.
    A positive gain puts the outer thresholds too far out.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (COMPARATORS,) or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"expected {COMPARATORS} finite threshold errors")
    ideal = np.array([ideal_threshold(k) for k in range(1, COMPARATORS + 1)])
    gain, shift = np.polyfit(ideal, errors, 1)
    return float(shift), float(gain)
