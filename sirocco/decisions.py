import numpy as np

from sirocco import thermometer
from sirocco.waves import vector


def read(waves, supply, skip):
    """Inputs at the evaluating edges and the thermometer words captured after them."""
    time = waves["time"]
    edges, captures = thermometer.decision_instants(time, vector(waves, "clkd"), supply, skip=skip)
    levels = np.column_stack([
        thermometer.sample(time, vector(waves, f"q{k}"), captures)
        for k in range(1, thermometer.COMPARATORS + 1)])
    inputs = thermometer.sample(time, vector(waves, "vin"), edges)
    return (edges, inputs, thermometer.words(levels, supply),
            thermometer.undecided(levels, supply))
