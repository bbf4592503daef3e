#!/usr/bin/env python3
"""Datasheet from its template and a sign-off run"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import (TableError, bench_cells, bench_lines, corner_cell, flat_benches,  # noqa: E402
                           printed_figures, read_values, row_label, source_of, spec_rows,
                           stretch_verdict)

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "doc" / "datasheet_template.rst"
OUT = ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "slow", "fast")
TOP = ROOT / "design" / "clockgen.spice"

# Device footprints for the estimate, in um: contacted diffusion beside each finger, MIM and
# resistor head enclosures. Spacing, guard rings and wiring scale the sum by the ratio that the
# drawn prescaler has to its own schematic's footprint.
MOS_DIFFUSION = 0.6
MOS_EDGE = 0.5
MIM_ENCLOSURE = 1.2
RESISTOR_HEADS = 1.0
RESISTOR_EDGE = 0.8

# Coil geometry taken for its area: octagonal, two turns of 10 um at 2 um spacing on the top
# metal, with 25 um of clearance around it. Its inductance follows the modified Wheeler formula.
COIL_HENRY = 2e-9
COIL_TURNS = 2
COIL_WIDTH = 10.0
COIL_SPACE = 2.0
COIL_CLEARANCE = 25.0
WHEELER_K1, WHEELER_K2 = 2.25, 3.55
MU0 = 4e-7 * math.pi

POWER_GROUPS = ("oscillator", "buffer", "prescaler", "divider", "converter", "tspc", "detector", "pump",
                "forcing", "bias")


class DatasheetError(Exception):
    pass


# Figures of the run

def spec_status(report_path):
    """Status of each spec row and its pending reason from a report."""
    report = json.loads(Path(report_path).read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise DatasheetError(f"{report_path}: no spec check")
    return report, {item["name"]: item for item in spec["items"]}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def status_text(item, row=None, figures=None):
    if row is not None and row.get("stretch"):
        return stretch_verdict(row, figures or {})
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return "open (see below)"
    return item["status"]


# Area

def spice_number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def device_area(line):
    """Footprint of one device line of a cell netlist in um2, or None for a non-device line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    settings = dict(word.split("=", 1) for word in words if "=" in word)
    model = next((word for word in words[1:] if "=" not in word and (word.startswith("sg13_")
                  or word in ("cap_cmim", "rppd", "rhigh", "rsil"))), None)
    if model is None:
        return None
    number = lambda key: spice_number(settings[key]) * 1e6
    count = spice_number(settings.get("m", "1"))
    if model.startswith("sg13_"):
        fingers = spice_number(settings.get("ng", "1"))
        width, length = number("w"), number("l")
        area = (width / fingers + 2 * MOS_EDGE) * (fingers * (length + MOS_DIFFUSION) + MOS_DIFFUSION)
    elif model == "cap_cmim":
        area = (number("w") + MIM_ENCLOSURE) * (number("l") + MIM_ENCLOSURE)
    else:
        area = (number("w") + RESISTOR_EDGE) * (number("l") + RESISTOR_HEADS)
    return area * count


def cell_footprint(netlist):
    """Summed device footprint of one cell netlist in um2."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        area = device_area(line)
        if area is not None:
            total += area
    if total <= 0:
        raise DatasheetError(f"{netlist}: no devices found")
    return total


def instance_counts(top=TOP):
    """Number of instances of each cell in the top level."""
    text = re.sub(r"\n\+", " ", top.read_text())
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def coil_outer_diameter(henry=COIL_HENRY, turns=COIL_TURNS, width=COIL_WIDTH, space=COIL_SPACE):
    """Outer diameter in um of the octagonal coil that gives the inductance."""
    def inductance(outer):
        inner = outer - 2 * (turns * width + (turns - 1) * space)
        average = (outer + inner) / 2 * 1e-6
        fill = (outer - inner) / (outer + inner)
        return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)
    low, high = 2 * (turns * width + turns * space) + 1, 2000.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if inductance(middle) < henry else (low, middle)
    return (low + high) / 2


def prescaler_area(gds, cell="prescaler"):
    """Bounding-box area of the drawn prescaler in um2, read by KLayout."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.read(sys.argv[1])\n"
              "box = layout.cell(sys.argv[2]).dbbox()\n"
              "print(f'area_um2 = {box.width() * box.height():.3f}')\n")
    result = subprocess.run([python, "-c", script, str(gds), cell], capture_output=True, text=True)
    match = re.search(r"area_um2 = (\S+)", result.stdout)
    if result.returncode or not match:
        raise DatasheetError(f"KLayout gave no area for {gds}: {result.stderr.strip()[-300:]}")
    return float(match.group(1))


# Tables

def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + (str(row[0]) or " "))
        lines += [f"     - {cell if str(cell) else ' '}" for cell in row[1:]]
    return "\n".join(lines)


def rows_table(rows, values, status, cells, drawn_values, flat=()):
    body = []
    for row in rows:
        name = row["name"]
        drawn = name in drawn_values
        figures = drawn_values.get(name) or values.get(name, {})
        source = source_of(row["figure"], cells, drawn)
        body.append([row_label(row), limit_text(row), row.get("unit", ""),
                     *[corner_cell(row, figures, corner, flat) for corner in CORNERS],
                     source, status_text(status.get(name), row, figures)])
    return table(["Row", "Limit", "Unit", "tt", "slow", "fast", "From", "Status"], body)


CODE_TABLES = (("state", "STATE.state"), ("fail", "FAIL.reason"), ("loss", "FAIL.loss"))


def register_table(description):
    data = tomllib.loads(Path(description).read_text())
    body = []
    for register in data["register"]:
        for field in register["field"]:
            high, low = field["bits"]
            bits = f"{high}" if high == low else f"{high}:{low}"
            body.append([f"0x{register['address']:02X}", register["name"], bits, field["name"],
                         field["access"], f"{field.get('reset', 0)}", field["summary"]])
    text = table(["Address", "Register", "Bits", "Field", "Access", "Reset", "Function"], body)

    # Add the code tables that the fields refer to
    for key, field in CODE_TABLES:
        if key not in data:
            raise DatasheetError(f"{description} has no [{key}] table")
        codes = sorted(data[key].items(), key=lambda item: item[1])
        text += f"\n\nCodes of {field} (``[{key}]``):\n\n" + table(["Code", "Name"],
                                                                     [[f"{value}", name] for name, value in codes])
    return text


def power_table(lines):
    missing = [group for group in POWER_GROUPS if f"power_{group}_mw" not in lines]
    if missing or "power_mw" not in lines:
        raise DatasheetError("the loop bench log lacks the power of " + ", ".join(missing or ["the whole loop"]))
    shown = lambda value: f"{value + 0.0:.3f}" if abs(value) >= 5e-4 else "0.000"
    body = [[group, shown(lines[f"power_{group}_mw"])] for group in POWER_GROUPS]
    if "power_unmetered_mw" not in lines:
        raise DatasheetError("the loop bench log lacks the power outside the meters")
    body.append(["outside the meters", shown(lines["power_unmetered_mw"])])
    body.append(["total", f"{lines['power_mw']:.3f}"])
    return table(["Block", "Power (mW)"], body)


def area_table(prescaler_um2, logic_um2):
    counts = instance_counts()
    netlist = lambda cell: ROOT / "build" / "netlist" / f"{cell}.spice"
    factor = prescaler_um2 / cell_footprint(netlist("prescaler"))
    body = []
    total = 0.0
    for cell in sorted(counts):
        if cell == "prescaler":
            area, how = prescaler_um2, "drawn"
        else:
            area, how = cell_footprint(netlist(cell)) * factor * counts[cell], "estimate"
        total += area
        body.append([cell, f"{counts[cell]}", f"{area:,.0f}", how])
    outer = coil_outer_diameter()
    coil = (outer + 2 * COIL_CLEARANCE) ** 2
    body.append(["coil", "1", f"{coil:,.0f}", f"estimate, {outer:.0f} um octagon"])
    if logic_um2 is not None:
        body.append(["logic", "1", f"{logic_um2:,.0f}", "routed core"])
        total += logic_um2
    total += coil
    body.append(["total", "", f"{total:,.0f}", ""])
    return table(["Block", "Instances", "Area (um2)", "How"], body), factor


def pending_rows(path):
    """Rows of the pending list whose key holds no colon: parts and reviews not yet built or mended."""
    rows = []
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key and ":" not in key:
            rows.append((key, reason.strip()))
    return rows


def open_items(status, prescaler_status, pending):
    lines = []
    for source, items in (("clockgen", status), ("prescaler", prescaler_status)):
        for name, item in items.items():
            if item["status"] != "pass":
                reason = item.get("pending") or item.get("text", "")
                lines.append(f"- ``{name}`` ({source}): {reason}")
    if not lines:
        lines.append("Every row of both configurations was met in the run.")
    if pending:
        lines += ["", "Parts and review items that the project's pending list holds open:", ""]
        lines += [f"- ``{key}``: {reason}" for key, reason in pending]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst from its template and a sign-off run")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the figures, named in the datasheet")
    parser.add_argument("--gds", default="build/layout/prescaler.gds")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args()
    signoff = ROOT / options.signoff

    # Read the run
    print(f"datasheet: reading {signoff}", file=sys.stderr)
    values = read_values(signoff / "clockgen" / "spec" / "values.csv")
    report, status = spec_status(signoff / "clockgen" / "report.json")
    drawn = read_values(signoff / "prescaler" / "spec" / "values.csv")
    prescaler_report, prescaler_status = spec_status(signoff / "prescaler" / "report.json")
    loop_lines = bench_lines(signoff / "clockgen" / "spec" / "loop" / "tt" / "command.log")
    flow_log = signoff / "clockgen" / "spec" / "flow" / "tt" / "command.log"
    flow = bench_lines(flow_log) if flow_log.is_file() else {}
    logic_um2 = flow.get("core_area_um2")
    cell_um2 = flow.get("area_um2")
    cells = bench_cells("signoff/clockgen.toml")
    flat = flat_benches("signoff/clockgen.toml")

    # Build the tables
    limits = spec_rows([ROOT / "signoff" / "clockgen.limits.toml"])
    own = spec_rows([ROOT / "signoff" / "clockgen.toml"])
    values = printed_figures(signoff / "clockgen" / "spec", limits + own, values)
    drawn_names = set(drawn)
    area, factor = area_table(prescaler_area(ROOT / options.gds), logic_um2)
    tables = {
        "run": options.run,
        "verdicts": f"``signoff/clockgen.toml``: SIGNOFF {report['verdict']}, ``signoff/prescaler.toml``: "
                    f"SIGNOFF {prescaler_report['verdict']}",
        "spec_rows": rows_table([row for row in limits if not row.get("stretch")], values, status, cells,
                                {name: drawn[name] for name in drawn_names}, flat),
        "stretch_rows": rows_table([row for row in limits if row.get("stretch")], values, status, cells, {}, flat),
        "own_rows": rows_table(own, values, status, cells, {}, flat),
        "registers": register_table(ROOT / "rtl" / "registers.toml"),
        "power": power_table(loop_lines),
        "area": area,
        "layout_factor": f"{factor:.2f}",
        "open": open_items(status, prescaler_status, pending_rows(ROOT / "signoff" / "pending")),
        "logic_area": ("not routed in this run" if logic_um2 is None or cell_um2 is None
                       else f"{logic_um2:,.0f} um2 of core, {cell_um2:,.0f} um2 of it in cells"),
    }

    # Fill the template
    text = TEMPLATE.read_text()
    for key, value in tables.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise DatasheetError("the template names unknown tables: " + ", ".join(left))
    header = (".. Generated by doc/plots/datasheet.py from doc/datasheet_template.rst and the run named below.\n"
              ".. Edit the template or the script, never this file.\n\n")
    Path(options.out).write_text(header + text)
    print(f"datasheet: wrote {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, TableError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
