#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import sys

CORNERS = ("tt", "slow", "fast")


def read_values(path):
    """Worst value of each row at each corner, mismatch samples folded into their corner."""
    rows = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise SystemExit(f"{path}: columns missing: {', '.join(sorted(missing))}")
        for record in reader:
            corner = record["where"].split(" sample")[0].split("_sample")[0]
            value = float(record["value"])
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"]})
            entry.setdefault(corner, []).append(value)
    return rows


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:g}"
    return f"{min(values):g} to {max(values):g}"


def main():
    parser = argparse.ArgumentParser(description="Markdown table of a sign-off run's figures")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the command that made the values, for the table's note")
    options = parser.parse_args()
    rows = read_values(options.values)
    if not rows:
        raise SystemExit(f"{options.values}: no figures")

    print(f"Made by `doc/plots/results_table.py` from `{options.run}`. A range is the least and greatest "
          "of the mismatch samples, and a blank cell is a corner that the row does not cover.")
    print()
    print("| Row | tt | slow | fast | Unit | Netlist |")
    print("|---|---|---|---|---|---|")
    for name, entry in rows.items():
        print(f"| {name} | " + " | ".join(cell(entry.get(corner, [])) for corner in CORNERS)
              + f" | {entry['unit']} | {entry['netlist']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
