import argparse
import math
import re
from pathlib import Path

from sirocco.waves import MeasurementError, emit

# SINE OF THE SINE BENCH
SINE_CYCLES = 31  # coherent with the clock, 31 cycles in 64 samples
SINE_SAMPLES = 64
SINE_AMPLITUDE_V = 0.30  # differential, at the comparator inputs
SINE_PHASE_DEG = 5.6
LSB_V = 0.04
BITS = 15

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def therm_activity(amplitude_v=SINE_AMPLITUDE_V, cycles=SINE_CYCLES, samples=SINE_SAMPLES,
                   phase_deg=SINE_PHASE_DEG, lsb_v=LSB_V):
    """Transitions per clock period and share of time high of each thermometer bit, bit 0 first."""
    if samples < 2 or cycles <= 0 or amplitude_v <= 0:
        raise MeasurementError("the sine needs a positive amplitude, cycles and two samples or more")
    phase = math.radians(phase_deg)
    values = [amplitude_v * math.sin(2 * math.pi * cycles * n / samples + phase) for n in range(samples)]
    result = []
    for bit in range(BITS):
        threshold = (bit + 1 - 8) * lsb_v
        word = [value > threshold for value in values]
        # The record repeats, so the last sample is followed by the first.
        changes = sum(word[n] != word[(n + 1) % samples] for n in range(samples))
        result.append((changes / samples, sum(word) / samples))
    return result


def activity_tcl(activities):
    lines = []
    for bit, (transitions, duty) in enumerate(activities):
        lines.append(f"set_power_activity -input_ports [get_ports {{therm[{bit}]}}] "
                     f"-activity {transitions:.6f} -duty {duty:.6f}")
    return "\n".join(lines) + "\n"


def read_figures(path, names):
    """Figures printed as 'name = value' by one session, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasurementError(f"{path}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def worst_slack(corner_logs):
    """Worst setup and hold slack over the corners' timing sessions."""
    if not corner_logs:
        raise MeasurementError("no corner was timed")
    worst = None
    for path in corner_logs:
        figures = read_figures(path, ["setup_slack_ns", "hold_slack_ns"])
        slack = min(figures.values())
        worst = slack if worst is None else min(worst, slack)
    return worst


def therm_arrival(path):
    """Latest thermometer arrival that meets setup, in ns after the rising edge, and its lead on the next one in ps."""
    figures = read_figures(path, ["therm_required_ns", "clock_period_ns"])
    required, period = figures["therm_required_ns"], figures["clock_period_ns"]
    if period <= 0:
        raise MeasurementError(f"{path}: clock period {period} ns")
    return required, 1e3 * (period - required)


def _last_count(text, pattern, what, path):
    counts = re.findall(pattern, text)
    if not counts:
        raise MeasurementError(f"{path}: no {what}")
    return int(counts[-1])


def drc_count(report, route_log):
    """Violations left by the detailed router: entries of its report, which is empty when clean.

    The router's last count in its log must agree, so that a truncated report is not read as clean."""
    report = Path(report)
    route_log = Path(route_log)
    for path in (report, route_log):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    count = 0
    for line in report.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise MeasurementError(f"{report}: unexpected line '{line.strip()}'")
    logged = _last_count(route_log.read_text(errors="replace"), r"DRT-0199\]\s+Number of violations = (\d+)\.",
                         "router violation count", route_log)
    if logged != count:
        raise MeasurementError(f"{report} lists {count} violations, the router's log {logged}")
    return count


def antenna_count(route_log):
    """Nets that break the antenna rule at the router's last check_antennas."""
    route_log = Path(route_log)
    if not route_log.is_file():
        raise MeasurementError(f"{route_log} is missing")
    return _last_count(route_log.read_text(errors="replace"), r"ANT-0002\] Found (\d+) net violations\.",
                       "antenna check", route_log)


def total_power_w(path):
    """Total of report_power, in watts."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                        path.read_text(errors="replace"), re.MULTILINE)
    if len(totals) != 1:
        raise MeasurementError(f"{path}: {len(totals)} total power lines, expected one")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=0.01, abs_tol=1e-12):
        raise MeasurementError(f"{path}: total power {total} is not the sum of its parts")
    return total


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("activity")
    figures = commands.add_parser("figures")
    figures.add_argument("--timing", nargs="+", required=True)
    figures.add_argument("--therm-timing", required=True)
    figures.add_argument("--drc", required=True)
    figures.add_argument("--route-log", required=True)
    figures.add_argument("--power", required=True)
    args = parser.parse_args()

    if args.command == "activity":
        print(activity_tcl(therm_activity()), end="")
        return

    # Every report is read before the first figure is printed.
    unrouted = max(read_figures(path, ["unrouted_nets"])["unrouted_nets"] for path in args.timing)
    slack = worst_slack(args.timing)
    violations = drc_count(args.drc, args.route_log) + antenna_count(args.route_log) + int(unrouted)
    power = total_power_w(args.power)
    therm_latest, therm_lead = therm_arrival(args.therm_timing)
    emit("slack_ns", slack)
    emit("violations", violations)
    emit("power_mw", 1e3 * power)
    emit("therm_latest_ns", therm_latest)
    emit("therm_lead_ps", therm_lead)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"flow: {error}")
