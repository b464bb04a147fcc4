import numpy as np

STEP = 5e-12
PERIOD = 1e-9
SUPPLY = 1.2


def clock(time, high_fraction=0.5, delay=0.25e-9):
    phase = np.mod(time - delay, PERIOD)
    return np.where(phase < high_fraction * PERIOD, SUPPLY, 0.0)


def converter(inputs, thresholds, decision_delay=150e-12, high_fraction=0.5, invert_input=False):
    """Waves of an ideal converter: one input a period, decided after each rising edge."""
    count = len(inputs)
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    clk = clock(time, high_fraction)
    # the input steps at 0.85 of a period, well inside the reset phase
    level = np.clip(np.floor((time - 0.85e-9) / PERIOD) + 1, 0, count - 1).astype(int)
    vin = np.asarray(inputs)[level]
    waves = {"time": time, "clkd": clk, "vin": -vin if invert_input else vin}
    rises = np.arange(count) * PERIOD + 0.25e-9
    for k, threshold in enumerate(thresholds, start=1):
        q = np.zeros_like(time)
        for rise in rises:
            decided = SUPPLY if np.interp(rise, time, vin) > threshold else 0.0
            q[time >= rise + decision_delay] = decided
        waves[f"q{k}"] = q
    return waves


def ideal_thresholds():
    return [(k - 8) * 0.040 for k in range(1, 16)]


def ramp(start=-0.34, stop=0.34, step=0.004, warmup=4):
    levels = np.arange(start, stop + step / 2, step)
    return np.concatenate((np.full(warmup, levels[0]), levels))
