"""Draw the datasheet's plots from a signoff run's bench folders.

python3 doc/datasheet_plots.py [build/signoff/quantizer/spec]
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sirocco import stability
from sirocco.waves import read_wrdata

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LSB_MV = 40.0


def printed(log):
    """Figures printed as 'name = value' in a run's log."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(log).read_text(), re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def transfer(spec, out):
    figure, (curve, errors) = plt.subplots(1, 2, figsize=(9, 3.4))
    ideal = (np.arange(1, 16) - 8) * LSB_MV
    for corner in CORNERS:
        figures = printed(spec / "ramp" / corner / "post.log")
        levels = np.array([figures[f"threshold{k}_mv"] for k in range(1, 16)])
        steps = np.concatenate([[-340], np.repeat(levels, 2), [340]])
        codes = np.concatenate([[0], np.repeat(np.arange(16), 2)[1:-1], [15]])
        curve.plot(steps, codes, color=COLOURS[corner], label=corner)
        errors.plot(np.arange(1, 16), (levels - ideal) / LSB_MV, "o-", color=COLOURS[corner], label=corner)
    curve.set_xlabel("differential input (mV)")
    curve.set_ylabel("code")
    curve.legend(loc="upper left")
    errors.axhspan(-0.3, 0.3, color="0.9")
    errors.set_xlabel("comparator")
    errors.set_ylabel("threshold error (LSB)")
    figure.suptitle("Ramp, schematic with extracted refnet", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def edge(spec, out, comparator=1):
    folder = spec / "model" / "tt"
    table = np.loadtxt(folder / "held.txt", skiprows=1)
    names = (folder / "held.txt").read_text().splitlines()[0].split()
    held = dict(zip(names, table.T))
    table = np.loadtxt(folder / "clocked.txt", skiprows=1)
    names = (folder / "clocked.txt").read_text().splitlines()[0].split()
    clocked = dict(zip(names, table.T))
    table = np.loadtxt(folder / "model_kick.txt", skiprows=1)
    names = (folder / "model_kick.txt").read_text().splitlines()[0].split()
    model = dict(zip(names, table.T))

    refp, refn = f"v(xdut.rp{comparator})", f"v(xdut.rn{comparator})"
    base = np.mean(held[refp][-200:] - held[refn][-200:])
    # the last two clock periods of each record, one decision of each sign
    period = 2e-9
    window = clocked["time"] >= clocked["time"][-1] - period
    extracted_time = clocked["time"][window] - (clocked["time"][-1] - period)
    extracted = 1e3 * (clocked[refp][window] - clocked[refn][window] - base)
    model_time = model["time"] - model["time"][0]

    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    axis.plot(1e9 * extracted_time, extracted, label="whole converter, extracted refnet")
    axis.plot(1e9 * model_time, 1e3 * model[f"model{comparator}"], "--", label="model")
    clock = axis.twinx()
    clock.plot(1e9 * extracted_time, clocked["v(clkd)"][window], color="0.7", linewidth=0.8)
    clock.set_ylabel("clkd (V)", color="0.5")
    axis.set_xlabel("time in the stimulus period (ns)")
    axis.set_ylabel(f"refp - refn move, comparator {comparator} (mV)")
    axis.legend(loc="lower right", fontsize=8)
    figure.suptitle("Reference inputs around the evaluating edges, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def loop(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True)
    for corner in CORNERS:
        waves = read_wrdata(spec / "stability" / corner / "loopgain.txt")
        frequency = waves["frequency"]
        for mode, style in (("dm", "-"), ("cm", "--")):
            gain = stability.combine(waves[f"tv_{mode}_re"] + 1j * waves[f"tv_{mode}_im"],
                                     waves[f"ti_{mode}_re"] + 1j * waves[f"ti_{mode}_im"])
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner],
                               label=f"{corner} {'differential' if mode == 'dm' else 'common mode'}")
            phase.semilogx(frequency, stability.phase_deg(frequency, gain), style, color=COLOURS[corner])
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle("Reference buffer loops with the ladder load, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(spec="build/signoff/quantizer/spec"):
    spec = Path(spec)
    transfer(spec, "doc/datasheet_transfer.png")
    edge(spec, "doc/datasheet_edge.png")
    loop(spec, "doc/datasheet_loop.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
