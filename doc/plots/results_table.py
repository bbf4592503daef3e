#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")
CONFIG = "signoff/clockgen.toml"

# Loop bench figures read on the settling run, whose oscillator and dividers are behavioural, and on
# both runs. Every other loop figure comes from the whole loop on transistors.
SETTLING_RUN = ("loop.lock_drift_ps", "loop.offset_vs_pump_ps")
BOTH_RUNS = ("loop.model_error_pct",)


class TableError(Exception):
    pass


def read_values(path):
    """Worst value of each row at each corner, mismatch samples folded into their corner."""
    rows = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise SystemExit(f"{path}: columns missing: {', '.join(sorted(missing))}")
        for record in reader:
            # Take the corner's name alone, because a row held at a crossing adds its supply and temperature
            corner = record["where"].split(" sample")[0].split("_sample")[0].split()[0]
            value = float(record["value"])
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"]})
            entry.setdefault(corner, []).append(value)
    return rows


def bench_lines(log_path):
    """name = number lines of a bench's command log; a missing log is refused."""
    path = Path(log_path)
    if not path.is_file():
        raise TableError(f"no bench log {path}")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text(), re.M)}


def printed_figures(spec_folder, rows, values):
    """The run's values, with the rows that they leave out read from each corner's bench log.

    signoff writes no value for a row when one of its corners gave none, so
    such a row is read as its bench printed it at each corner that the row
    holds; a corner whose bench printed no figure stays out, and reads "not
    given" in the table, while a corner with no log at all is refused.
    """
    merged = dict(values)
    for row in rows:
        if row["name"] in merged:
            continue
        bench, figure = row["figure"].split(".", 1)
        found = {}
        for corner in row.get("corners", CORNERS):
            printed = bench_lines(Path(spec_folder) / bench / corner / "command.log")
            if figure in printed:
                found[corner] = [printed[figure]]
        if found:
            merged[row["name"]] = {"unit": row.get("unit", ""), "netlist": "schematic", **found}
    return merged


def config_files(config):
    """Every file that a configuration includes, then the configuration, as paths under the project."""
    data = tomllib.loads((ROOT / config).read_text())
    includes = data.get("include", [])
    return [*(ROOT / path for path in ([includes] if isinstance(includes, str) else includes)), ROOT / config]


def spec_rows(paths):
    """Every [[spec]] row of the given TOML files, in order, with the file it came from."""
    rows = []
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            rows.append({**row, "source_file": str(path)})
    return rows


def bench_cells(config):
    """Cells that each bench holds, from a configuration and its included files."""
    cells = {}
    for path in config_files(config):
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            held = bench.get("cell", [])
            cells[bench["name"]] = [held] if isinstance(held, str) else list(held)
    return cells


def flat_benches(config):
    """Benches that run once, at no corner, from a configuration and its included files."""
    return {bench["name"] for path in config_files(config) for bench in tomllib.loads(path.read_text()).get("bench", [])
            if "no_corners" in bench}


def source_of(figure, cells, drawn=False):
    """Where a figure comes from: the model, the RTL, the routed logic, or transistors and which run."""
    bench = figure.split(".")[0]
    if drawn:
        return "extracted layout"
    if bench not in cells and bench not in ("model", "logic", "flow"):
        raise TableError(f"no bench {bench} holds the figure {figure}")
    if figure.split(".")[1].startswith("startup_"):
        return "schematic, extracted prescaler (start-up runs)"
    if bench == "model":
        return "model, estimate" if "jitter" in figure else "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if figure in SETTLING_RUN:
        return "schematic, behavioural oscillator and dividers (settling run)"
    if figure in BOTH_RUNS:
        return "model against both loop runs"
    extracted = "prescaler" in cells.get(bench, [])
    text = "schematic, extracted prescaler" if extracted else "schematic"
    return f"{text} (transistor run)" if bench == "loop" else text


def row_label(row):
    """A row's name, with the supply and temperature that its at key sets in place of its corner's."""
    at = row.get("at", {})
    parts = []
    if "vdd" in at:
        parts.append(f"{at['vdd']:g} V")
    if "temp" in at:
        parts.append(f"{at['temp']:g} C")
    unknown = set(at) - {"vdd", "temp"}
    if unknown:
        raise TableError(f"the row {row['name']} sets {', '.join(sorted(unknown))}, which the table cannot name")
    return f"{row['name']} (at {', '.join(parts)})" if parts else row["name"]


def stretch_verdict(row, figures):
    """Met or missed for a stretch row, against its own limit at every corner that it holds."""
    values = [value for corner in CORNERS for value in figures.get(corner, [])]
    if not values:
        return "not measured, gates nothing"
    met = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
              for value in values)
    return ("met" if met else "missed") + ", gates nothing"


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:g}"
    return f"{min(values):g} to {max(values):g}"


def corner_cell(row, figures, corner, flat):
    """A row's cell at one corner: its figures, "not given" where the row holds the corner and the run gave
    none (a bench withholds a figure of a run that did not settle), and blank where the row does not hold
    it or its bench, one of flat, runs at no corner."""
    found = figures.get(corner, [])
    if not found and corner in row.get("corners", CORNERS) and row["figure"].split(".")[0] not in flat:
        return "not given"
    return cell(found)


def table_lines(rows, values, cells, flat):
    """Markdown lines of the table, one row of the configuration each, in the configuration's order."""
    lines = ["| Row | tt | slow | fast | Unit | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        figures = values.get(name)
        if figures is None:
            raise TableError(f"the run gave no figure for the row {name}")
        label = row_label(row)
        if row.get("stretch"):
            label = f"{label} (stretch: {stretch_verdict(row, figures)})"
        lines.append(f"| {label} | " + " | ".join(corner_cell(row, figures, corner, flat) for corner in CORNERS)
                     + f" | {figures['unit']} | {source_of(row['figure'], cells)} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Markdown table of a sign-off run's figures")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the command that made the values, for the table's note")
    parser.add_argument("--config", default=CONFIG, help="the configuration that the run signed off")
    options = parser.parse_args()
    values = read_values(options.values)
    if not values:
        raise SystemExit(f"{options.values}: no figures")
    rows = spec_rows(config_files(options.config))
    values = printed_figures(Path(options.values).parent, rows, values)
    lines = table_lines(rows, values, bench_cells(options.config), flat_benches(options.config))

    print(f"Made by `doc/plots/results_table.py` from `{options.run}`. A range is the least and greatest "
          "of the mismatch samples, a blank cell is a corner that the row does not cover, and \"not given\" is a "
          "corner where the bench withheld the figure. bandwidth is the closed-loop -3 dB frequency, and "
          "phase_margin is read at the open-loop unity-gain crossover.")
    print()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, ValueError) as error:
        sys.exit(f"results_table: {error}")
