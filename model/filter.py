from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Tap:
    """One tap's CRC filter: source R1 with tap C1, gate R2 into comparator-side C2."""

    r1: float
    c1: float
    r2: float
    c2: float

    def __post_init__(self):
        for name in ("r1", "c1", "r2", "c2"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"tap {name} must be a positive number, not {value!r}")


def denominator(tap):
    """D(s) = s^2 R1 R2 C1 C2 + s (R1 C1 + R1 C2 + R2 C2) + 1, highest power first."""
    return np.array([tap.r1 * tap.r2 * tap.c1 * tap.c2,
                     tap.r1 * tap.c1 + tap.r1 * tap.c2 + tap.r2 * tap.c2,
                     1.0])


def ladder_to_comparator(tap, s):
    """v2 / v1 = 1 / D(s)."""
    return 1.0 / np.polyval(denominator(tap), s)


def kick_to_tap(tap, s):
    """v1 / v2 = R1 / (R1 + R2 + s R1 R2 C1), the path of kickback back to the ladder."""
    return tap.r1 / (tap.r1 + tap.r2 + s * tap.r1 * tap.r2 * tap.c1)


def slow_time_constant(tap):
    """Time constant of the slower root of D(s), the one that sets re-settling."""
    roots = np.roots(denominator(tap))
    return float(1.0 / np.min(np.abs(roots.real)))


def pin_response(r1, c1, r2, c2a, c2b, currents, step):
    """Voltages of a tap and its two comparator pins driven by pin currents.

    The tap has R1 to its Thevenin source and C1 to ground; each pin has its own
    gate R2 to the tap and C2 to ground. currents is (samples, 2), in amperes into
    pins a and b, held over each step. Returns (samples + 1, 3): tap, pin a, pin b,
    as deviations from the quiet levels.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != 2:
        raise ValueError("currents must have one column for each of the two pins")
    Tap(r1, c1, r2, c2a)
    Tap(r1, c1, r2, c2b)

    # C dv/dt = -G v + i
    conductance = np.array([[1 / r1 + 2 / r2, -1 / r2, -1 / r2],
                            [-1 / r2, 1 / r2, 0.0],
                            [-1 / r2, 0.0, 1 / r2]])
    capacitance = np.array([c1, c2a, c2b])

    # Exact for currents held over each step. With C^-1/2 G C^-1/2 symmetric, the
    # matrix exponential comes from one eigendecomposition.
    scale = 1 / np.sqrt(capacitance)
    rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
    decay = np.exp(-rates * step)
    transition = scale[:, None] * (modes * decay) @ modes.T / scale[None, :]
    drive = (np.eye(3) - transition) @ np.linalg.inv(conductance)

    injected = np.zeros((len(currents), 3))
    injected[:, 1:] = currents
    volts = np.zeros((len(currents) + 1, 3))
    for n, current in enumerate(injected):
        volts[n + 1] = transition @ volts[n] + drive @ current
    return volts
