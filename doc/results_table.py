"""Print the datasheet's table of results: the worst value of each row at each corner of a signoff run."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot"]


def rows_of(config):
    """Every [[spec]] row of a configuration and its includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(ROOT / include)
    return rows + data.get("spec", [])


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def worst(row, values):
    """The value nearest a bound of the row (the smallest margin)."""
    def margin(value):
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)
    return min(values, key=margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "bedeit.toml")
    arguments = parser.parse_args(argv)

    found = defaultdict(list)
    units = {}
    with arguments.values.open(newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            found[(record["row"], corner)].append(float(record["value"]))
            units[record["row"]] = record["unit"]
    if not found:
        print(f"{arguments.values} holds no value", file=sys.stderr)
        return 1

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows_of(arguments.config):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            values = found.get((name, corner))
            cells.append(f"{worst(row, values):.4g}" if values else "")
        if not any(cells):
            print(f"row {name} has no value in {arguments.values}", file=sys.stderr)
            return 1
        marker = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{marker} | {limit(row)} | {units.get(name, '')} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
