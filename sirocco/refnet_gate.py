import sys

import numpy as np

from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, vector

TAPS = (1, 4, 8, 15)
SIDES = ("p", "n")
CLOCKS = ("low", "high")
FIT_HZ = 100e6  # capacitances, well below the slow root
WINDOW = (6e-9, 46e-9)  # tones, after the latches and the tone starts have settled


def phasor(waves, name):
    return vector(waves, f"{name}_re") + 1j * vector(waves, f"{name}_im")


def point(frequency, hertz):
    index = int(np.argmin(np.abs(np.log(frequency / hertz))))
    if abs(frequency[index] / hertz - 1) > 0.1:
        raise MeasurementError(f"no frequency point near {hertz:.3g} Hz")
    return index


def resistances(tap, left, right, output, current):
    """R1, R2 and the segment resistance from quasi-static phasors."""
    r1 = (tap / current).real
    r2 = ((output - tap) / current).real
    segment = ((2 * tap - left - right) / current).real
    if min(r1, r2, segment) <= 0:
        raise MeasurementError(f"not a passive tap: R1 {r1:.4g}, R2 {r2:.4g}, segment {segment:.4g} ohm")
    return {"r1": r1, "r2": r2, "segment": segment}


def capacitances(tap, left, right, output, sibling, current, omega, dc):
    """C2 is what the comparator node holds beside the gate's conduction, and C1 is what the
    tap holds beside its two segment currents and the conduction of both of its gates."""
    gate = (output - tap) / dc["r2"]
    c2 = ((current - gate) / output).imag / omega
    ladder = (2 * tap - left - right) / dc["segment"]
    second_gate = (tap - sibling) / dc["r2"]
    c1 = ((gate - ladder - second_gate) / tap).imag / omega
    if c1 <= 0 or c2 <= 0:
        raise MeasurementError(f"not a passive tap: C1 {c1:.4g}, C2 {c2:.4g} F")
    return {"c1": c1, "c2": c2}


def tap_filter(waves, fit_hz=FIT_HZ):
    """Filter elements of one gate from an .ac test current at its comparator side."""
    frequency = vector(waves, "frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not positive and rising")
    if frequency[0] > fit_hz / 100:
        raise MeasurementError(f"first point {frequency[0]:.3g} Hz is not quasi-static")
    nodes = [phasor(waves, name) for name in ("tap", "left", "right", "output", "sibling", "current")]
    tap, left, right, output, sibling, current = nodes
    if np.any(current == 0):
        raise MeasurementError("no test current")

    values = resistances(tap[0], left[0], right[0], output[0], current[0])
    k = point(frequency, fit_hz)
    values.update(capacitances(*(node[k] for node in nodes), 2 * np.pi * frequency[k], values))
    return values


def tone(waves, name, window=WINDOW):
    """Phasor and frequency of the strongest tone of a transient vector over the window."""
    time = vector(waves, "time")
    inside = (time >= window[0] - 1e-15) & (time < window[1] - 1e-15)
    count = int(inside.sum())
    steps = np.diff(time[inside])
    if count < 64 or time[0] > window[0] or time[-1] < window[1] - 2 * steps.mean():
        raise MeasurementError(f"the transient does not cover {window[0]:.3g} to {window[1]:.3g} s")
    if np.ptp(steps) > 1e-3 * steps.mean():
        raise MeasurementError("the transient is not sampled evenly")
    signal = vector(waves, name)[inside]
    signal = signal - signal.mean()
    spectrum = np.fft.rfft(signal) * 2 / count
    peak = int(np.argmax(np.abs(spectrum[1:]))) + 1
    power = np.sum(signal**2) / count
    if power == 0 or abs(spectrum[peak]) ** 2 / 2 < 0.98 * power:
        raise MeasurementError(f"{name} is not one tone on a whole number of periods")
    hertz = peak / (count * steps.mean())
    start = time[inside][0]
    return spectrum[peak] * np.exp(-2j * np.pi * hertz * start), hertz


def tone_phasor(waves, name, hertz, window=WINDOW):
    time = vector(waves, "time")
    inside = (time >= window[0] - 1e-15) & (time < window[1] - 1e-15)
    signal = vector(waves, name)[inside]
    return 2 * np.mean(signal * np.exp(-2j * np.pi * hertz * time[inside]))


def tone_filter(waves, tap, side, dc, window=WINDOW):
    """Capacitances of one gate from its own tone in a transient, with the clock-low resistances."""
    output, sibling = (f"rp{tap}", f"rn{16 - tap}") if side == "p" else (f"rn{16 - tap}", f"rp{tap}")
    current, hertz = tone(waves, f"i{side}{tap}", window)
    names = (f"t{tap}", f"t{tap - 1}", f"t{tap + 1}", output, sibling)
    nodes = [tone_phasor(waves, name, hertz, window) for name in names] + [current]
    values = {"r1": dc["r1"], "r2": dc["r2"], "segment": dc["segment"]}
    values.update(capacitances(*nodes, 2 * np.pi * hertz, dc))
    return values


def slow_root(r1, c1, r2, c2):
    """Time constant of the slow root of D(s) = s^2 R1 R2 C1 C2 + s (R1 C1 + R1 C2 + R2 C2) + 1."""
    a = r1 * r2 * c1 * c2
    b = r1 * c1 + r1 * c2 + r2 * c2
    discriminant = b * b - 4 * a
    if min(r1, c1, r2, c2) <= 0 or discriminant < 0:
        raise MeasurementError("D(s) of a passive tap has two real roots")
    return (b + np.sqrt(discriminant)) / 2


def measure(folder):
    results = {}
    for tap in TAPS:
        for side in SIDES:
            path = folder / f"gate_low_{side}{tap}.txt"
            try:
                results["low", tap, side] = tap_filter(read_wrdata(path))
            except MeasurementError as error:
                raise MeasurementError(f"{path.name}: {error}") from None

    path = folder / "gate_high.txt"
    try:
        waves = read_wrdata(path)
        for tap in TAPS:
            for side in SIDES:
                results["high", tap, side] = tone_filter(waves, tap, side, results["low", tap, side])
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from None

    for values in results.values():
        values["root"] = slow_root(values["r1"], values["c1"], values["r2"], values["c2"])
    return results


def summary(results):
    if not results:
        raise MeasurementError("no tap measured")
    worst = {}
    for clock in CLOCKS:
        roots = [values["root"] for (name, _, _), values in results.items() if name == clock]
        if roots:
            worst[f"root_max_ps_{clock}"] = max(roots) * 1e12
    worst["ratio_min"] = min(values["r2"] / values["r1"] for values in results.values())
    return worst


def main():
    try:
        results = measure(run_dir())

        # PER TAP
        for (clock, tap, side), values in results.items():
            case = f"t{tap}{side}"
            if clock == CLOCKS[0]:
                emit(f"r1_ohm_{case}", values["r1"])
                emit(f"r2_ohm_{case}", values["r2"])
                emit(f"ratio_{case}", values["r2"] / values["r1"])
            emit(f"c1_ff_{case}_{clock}", values["c1"] * 1e15)
            emit(f"c2_ff_{case}_{clock}", values["c2"] * 1e15)
            emit(f"root_ps_{case}_{clock}", values["root"] * 1e12)

        # WORST CASES
        for name, value in summary(results).items():
            emit(name, value)
    except MeasurementError as error:
        sys.exit(f"refnet_gate: {error}")


if __name__ == "__main__":
    main()
