"""Print the README's results table from a signoff run's spec/values.csv and limits."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]

# where each bench's figure comes from
SOURCES = {
    "model": "model, from block runs with extracted refnet",
    "logic": "RTL in Icarus",
    "flow": "routed encoder, OpenROAD",
    "kick_compare": "schematic, extracted refnet against a schematic MIM ladder",
    "offset": "schematic, one comparator, 30 fixed-seed mismatch samples",
    "trip": "schematic, one comparator",
}
ROW_SOURCES = {"power": "schematic, extracted refnet, plus the routed encoder at typical"}
TRANSISTORS = "schematic, extracted refnet"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def main(values_path, configuration="signoff/quantizer.toml"):
    config = tomllib.loads(Path(configuration).read_text())
    rows = list(config.get("spec", []))
    rows += tomllib.loads(Path(config["include"]).read_text())["spec"]
    benches = {row["name"]: row for row in rows}

    figures = {}
    for record in csv.DictReader(Path(values_path).open()):
        corner = record["where"].split(",")[0].strip()
        figures[(record["row"], corner)] = record["value"]

    print("| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for name, row in benches.items():
        cells = []
        for corner in CORNERS:
            value = figures.get((name, corner))
            cells.append(f"{float(value):.4g}" if value not in (None, "") else "")
        if not any(cells):
            continue
        bench = row["figure"].split(".")[0]
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} "
              f"| {bench} | {ROW_SOURCES.get(name, SOURCES.get(bench, TRANSISTORS))} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
