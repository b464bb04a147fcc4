"""Phase margin and DC gain of the reference buffer's loops from the stability bench."""
import numpy as np

from sirocco.waves import MeasurementError, emit, read_wrdata, run_dir, vector

# A loop whose phase at the lowest frequency is further than this from zero is not
# yet flat there, so its DC gain would be misread.
DC_PHASE_LIMIT_DEG = 5.0


def combine(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("voltage and current ratios cancel, no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def _check(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain differ in length or hold fewer than two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies are not positive and rising")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain is not finite")
    if np.any(loop == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    return frequency, loop


def phase_deg(frequency, loop):
    """Unwrapped phase, starting within half a turn of zero."""
    frequency, loop = _check(frequency, loop)
    return np.degrees(np.unwrap(np.angle(loop)))


def crossings(frequency, loop):
    """Frequency and phase margin at every unity-gain crossing, lowest frequency first."""
    frequency, loop = _check(frequency, loop)
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = phase_deg(frequency, loop)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain phase is {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, positive feedback")
    if magnitude_db[0] <= 0:
        raise MeasurementError(f"loop gain is {magnitude_db[0]:.1f} dB at {frequency[0]:.3g} Hz, never above unity")
    found = []
    for index in np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        at = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((10 ** log_f, 180 + at))
    if not found or magnitude_db[-1] >= 0:
        raise MeasurementError(f"loop gain is {magnitude_db[-1]:.1f} dB at {frequency[-1]:.3g} Hz, never falls below unity")
    return found


def phase_margin(frequency, loop):
    """Worst phase margin over all unity crossings, and the first crossing's frequency."""
    found = crossings(frequency, loop)
    return min(margin for _, margin in found), found[0][0]


def dc_gain_db(frequency, loop):
    frequency, loop = _check(frequency, loop)
    phase = phase_deg(frequency, loop)
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise MeasurementError(f"phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, the sweep does not start at DC")
    return 20 * np.log10(abs(loop[0]))


def _complex(waves, name):
    return vector(waves, f"{name}_re") + 1j * vector(waves, f"{name}_im")


def measure(path):
    waves = read_wrdata(path)
    frequency = vector(waves, "frequency")
    differential = combine(_complex(waves, "tv_dm"), _complex(waves, "ti_dm"))
    common = combine(_complex(waves, "tv_cm"), _complex(waves, "ti_cm"))
    pm_diff, ugf_diff = phase_margin(frequency, differential)
    pm_cm, ugf_cm = phase_margin(frequency, common)
    return {
        "pm_diff_deg": pm_diff,
        "pm_cm_deg": pm_cm,
        "ugf_diff_mhz": ugf_diff / 1e6,
        "ugf_cm_mhz": ugf_cm / 1e6,
        "loop_gain_db": dc_gain_db(frequency, differential),
        "cm_loop_gain_db": dc_gain_db(frequency, common),
        "first_stage_gain_db": dc_gain_db(frequency, _complex(waves, "a1")),
    }


def main():
    for name, value in measure(run_dir() / "loopgain.txt").items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"stability: {error}")
