"""Kickback residual on refnet against a MIM-decoupled ladder of equal area, one bench."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sirocco import kickback
from sirocco.waves import MeasurementError, emit, read_wrdata

MIM_LADDER = Path("cells/refnet_mim.spice")


def with_mim_ladder(quantizer):
    """The quantizer netlist with refnet's instance swapped for the MIM-decoupled ladder."""
    swapped, count = re.subn(r"^([x+][^\n]*\S) refnet$", r"\1 refnet_mim", quantizer, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasurementError(f"expected one refnet instance in the quantizer netlist, found {count}")
    return swapped


def ratio(refnet_mv, mim_mv):
    if not refnet_mv >= 0 or not mim_mv > 0:
        raise MeasurementError(f"residuals must be positive, not {refnet_mv} and {mim_mv}")
    return refnet_mv / mim_mv


def deck(root, header, netlist, quantizer, extra=""):
    text = (root / "benches/kickback.sp").read_text().replace("$ROOT", str(root))
    title, _, body = text.partition("\n")
    body = body.replace(f".include {root}/build/netlists/quantizer.spice", f".include {quantizer}")
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def simulate(folder, text, volts):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasurementError(f"ngspice failed in {folder}, see run.log")
    return kickback.measure(read_wrdata(folder / "clocked.txt"), read_wrdata(folder / "held.txt"), volts)


def main():
    try:
        header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        if not (header and netlist and folder):
            raise MeasurementError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        volts = float(os.environ.get("SIGNOFF_VDD", "nan"))
        root = Path.cwd()
        folder = Path(folder)
        quantizer = root / "build/netlists/quantizer.spice"
        if not quantizer.is_file():
            raise MeasurementError(f"{quantizer}: no such file")
        mim_quantizer = folder / "quantizer_mim.spice"
        mim_quantizer.write_text(with_mim_ladder(quantizer.read_text()))
        decks = {
            "refnet": deck(root, header, netlist, quantizer),
            "mim": deck(root, header, netlist, mim_quantizer, f".include {root / MIM_LADDER}\n"),
        }
        with ThreadPoolExecutor(2) as pool:
            jobs = {name: pool.submit(simulate, folder / name, text, volts) for name, text in decks.items()}
            figures = {name: job.result() for name, job in jobs.items()}
    except MeasurementError as error:
        print(f"kick_compare failed: {error}", file=sys.stderr)
        return 1
    emit("residual_refnet_mv", figures["refnet"]["residual_mv"])
    emit("residual_mim_mv", figures["mim"]["residual_mv"])
    emit("ratio", ratio(abs(figures["refnet"]["residual_mv"]), abs(figures["mim"]["residual_mv"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
