#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools.ngspice import SimulationError, kit_root  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SEED = 1

# Crossings of transistors, passives, supply and temperature
CROSSINGS = {
    "ss_cold": {"process": "ss", "passives": "wcs", "diode": "ss", "vdd": 1.14, "temp": -40,
                "about": "slow transistors and passives, 1.14 V, -40 C"},
    "ff_hot": {"process": "ff", "passives": "bcs", "diode": "ff", "vdd": 1.14, "temp": 125,
               "about": "fast transistors and passives, 1.14 V, 125 C"},
    "tt_wcs": {"process": "tt", "passives": "wcs", "diode": "tt", "vdd": 1.2, "temp": 27,
               "about": "typical transistors, slow passives, 1.2 V, 27 C"},
    "tt_bcs": {"process": "tt", "passives": "bcs", "diode": "tt", "vdd": 1.2, "temp": 27,
               "about": "typical transistors, fast passives, 1.2 V, 27 C"},
}

# The shortest bench of each block, longest first so that the slow ones start early
BENCHES = ("prescaler", "sensitivity", "osc", "pump", "cml_divider", "cml_to_cmos", "outbuf", "tspc_divider",
           "loopfilter", "bias", "bias_delivery", "vforce")

# Benches run only when named, because each takes about 20 CPU minutes
NAMED_ONLY = ("loop",)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                    re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# Configuration
def load_config(path):
    """Rows and bench commands of a sign-off configuration and every file that it includes."""
    path = Path(path)
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    rows, benches = [], {}
    pending, seen = [(path, config)], {path.resolve()}
    while pending:
        source, table = pending.pop(0)
        for row in table.get("spec", []):
            rows.append(dict(row, source=source.name))
        for bench in table.get("bench", []):
            benches[bench["name"]] = bench

        # Follow the includes, which sign-off takes as one name or a list
        includes = table.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            included = ROOT / name
            if not included.is_file():
                raise CrossingError(f"{source} includes {included}, which is missing")
            if included.resolve() not in seen:
                seen.add(included.resolve())
                with included.open("rb") as handle:
                    pending.append((included, tomllib.load(handle)))
    return config, rows, benches


def bench_rows(rows, bench):
    return [row for row in rows if row["figure"].split(".", 1)[0] == bench]


# Header and cell file
def header_text(name, crossing, models, includes, options=None):
    """Corner lines as sign-off writes them, for one crossing."""
    process, passives = crossing["process"], crossing["passives"]
    lines = [f"* {name}: {crossing['about']}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             f".lib {models}/cornerHBT.lib hbt_{passives}",
             f".lib {models}/cornerDIO.lib dio_{crossing['diode']}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={SEED}"]
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {crossing['temp']:g}", f".param vdd={crossing['vdd']:g}"]
    lines += [f'.include "{Path(include).resolve()}"' for include in includes]
    return "\n".join(lines) + "\n"


def subcircuits(text, source):
    """The .subckt blocks of a netlist, in order, as (name, ports, text).

    Comments and a closing .end outside the blocks are dropped. Any other
    line there fails, because a setting such as .option scale would silently
    change what the cells mean.
    """
    blocks, current, lines = [], None, []
    physical = text.splitlines()
    logical = []
    for line in physical:
        if line.startswith("+") and logical:
            logical[-1] = (logical[-1][0] + " " + line[1:], logical[-1][1] + [line])
        else:
            logical.append((line, [line]))

    for line, raw in logical:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if current is None:
            if keyword == ".subckt":
                if len(words) < 2:
                    raise CrossingError(f"{source}: .subckt without a name")
                current = (words[1], [word for word in words[2:] if "=" not in word and word.lower() != "params:"])
                lines = list(raw)
            elif not words or keyword.startswith("*") or keyword == ".end":
                continue
            else:
                raise CrossingError(f"{source}: line outside a subcircuit: {line.strip()}")
        else:
            if keyword == ".subckt":
                raise CrossingError(f"{source}: nested .subckt in {current[0]}")
            lines += raw
            if keyword == ".ends":
                blocks.append((current[0], current[1], "\n".join(lines) + "\n"))
                current = None
    if current is not None:
        raise CrossingError(f"{source}: .subckt {current[0]} has no .ends")
    return blocks


def cell_text(netlists, prescaler, ports, cells):
    """Every leaf cell, with the prescaler and its own subcircuits taken from the extracted netlist."""
    prescaler = Path(prescaler)
    if not prescaler.is_file():
        raise CrossingError(f"no extracted prescaler at {prescaler}")
    extracted = subcircuits(prescaler.read_text(), prescaler)
    tops = [block for block in extracted if block[0].lower() == "prescaler"]
    if len(tops) != 1:
        raise CrossingError(f"{prescaler} holds {len(tops)} prescaler subcircuits, expected one")
    if [port.lower() for port in tops[0][1]] != list(ports):
        raise CrossingError(f"{prescaler}: prescaler ports {' '.join(tops[0][1])}, expected {' '.join(ports)}")

    chosen = {}
    for path in sorted(Path(path) for path in netlists):
        for name, _, text in subcircuits(path.read_text(), path):
            if name.lower() == "prescaler":
                continue
            if name.lower() in chosen:
                raise CrossingError(f"{path}: cell {name} is defined twice")
            chosen[name.lower()] = (path.name, text)
    for name, _, text in extracted:
        if name.lower() in chosen:
            raise CrossingError(f"{prescaler}: cell {name} is defined twice")
        chosen[name.lower()] = (prescaler.name, text)

    missing = [cell for cell in cells if cell.lower() not in chosen]
    if missing:
        raise CrossingError(f"the netlists lack the cells {', '.join(missing)}")
    parts = [f"* Leaf cells, the prescaler from {prescaler.resolve()}\n"]
    parts += [f"* {name} from {source}\n{text}\n" for name, (source, text) in chosen.items()]
    return "".join(parts)


# Figures and judging
def parse_figures(text):
    """Every "name = number" line, as name to list of values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def row_notes(row):
    """What sign-off does with the row that a single nominal run at a crossing does not."""
    notes = []
    if "corners" in row:
        notes.append(f"signed off at {', '.join(row['corners'])} only, judged here anyway")
    if "samples" in row:
        notes.append(f"signed off on {row['samples']} mismatch samples, judged here on the nominal run")
    if "statistic" in row:
        notes.append(f"sign-off takes the {row['statistic']} of the samples, here the value itself")
    if "at" in row:
        notes.append("sign-off sweeps the 'at' combinations, here the crossing alone")
    if row.get("stretch"):
        notes.append("stretch row, gates nothing")
    return notes


def judge(row, values, ran=True):
    """Result of one row on the values that a bench printed: pass, miss, not run or no figure."""
    if not ran:
        return "not run"
    if not values:
        return "no figure"
    for value in values:
        if not math.isfinite(value):
            return "miss"
        if "min" in row and value < row["min"]:
            return "miss"
        if "max" in row and value > row["max"]:
            return "miss"
        # Sign-off does not take a lone max that is met only by being negative
        if "max" in row and "min" not in row and value < 0 <= row["max"]:
            return "miss"
    return "pass"


def gates(row, result):
    return result != "pass" and not row.get("stretch")


# Running
@dataclass
class Run:
    crossing: str
    bench: str
    folder: Path
    code: int = None
    cpu: float = 0.0
    figures: dict = field(default_factory=dict)
    error: str = ""


def bench_environment(name, crossing, folder, header, cells):
    return dict(os.environ,
                SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER=name, SIGNOFF_PROCESS=crossing["process"], SIGNOFF_VDD=f"{crossing['vdd']:g}",
                SIGNOFF_TEMP=f"{crossing['temp']:g}", SIGNOFF_SEED=str(SEED))


def run_bench(run, command, environment, lock):
    """Run one bench command and keep its exit code, figures and CPU time (user and system, children in)."""
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    with lock:
        print(f"crossings: {run.crossing} {run.bench} started ({command})", file=sys.stderr, flush=True)
    try:
        with open(run.folder / "stdout.txt", "w") as stdout, open(run.folder / "stderr.txt", "w") as stderr:
            process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                                       env=environment, stdout=stdout, stderr=stderr)
            # Reap the bench with wait4 to read the CPU time of its own process tree alone
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        run.code, run.error = -1, str(error)
        return run
    run.code = process.returncode
    run.cpu = usage.ru_utime + usage.ru_stime
    run.figures = parse_figures((run.folder / "stdout.txt").read_text())
    if run.code:
        tail = (run.folder / "stderr.txt").read_text().strip().splitlines()[-1:]
        run.error = tail[0] if tail else f"exit {run.code}"
    (run.folder / "run.json").write_text(json.dumps({"command": command, "exit": run.code, "cpu_s": run.cpu,
                                                     "error": run.error}, indent=1) + "\n")
    with lock:
        print(f"crossings: {run.crossing} {run.bench} ended, exit {run.code}, {run.cpu:.0f} s CPU, "
              f"{sum(len(values) for values in run.figures.values())} figures", file=sys.stderr, flush=True)
    return run


def command_of(commands, bench, fref=None):
    """A bench's command from the configuration, with the loop's reference added when one is given."""
    command = commands[bench]["command"]
    if fref is not None and bench == "loop":
        command += f" --fref {fref:.6e}"
    return command


def reload(run):
    """Exit code, CPU time and figures of an earlier run of the bench, to judge it again."""
    record, stdout = run.folder / "run.json", run.folder / "stdout.txt"
    if not (record.is_file() and stdout.is_file()):
        raise CrossingError(f"no earlier run in {run.folder}")
    stored = json.loads(record.read_text())
    run.code, run.cpu, run.error = stored["exit"], stored["cpu_s"], stored["error"]
    run.figures = parse_figures(stdout.read_text())
    return run


def prepare(name, crossing, folder, config, netlists, prescaler, ports):
    """Write the header and cell file of one crossing and return their paths."""
    folder.mkdir(parents=True, exist_ok=True)
    spice = config.get("spice", {})
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(header_text(name, crossing, models, [ROOT / path for path in spice.get("include", [])],
                                  spice.get("options")))
    cells = folder / "cells.spice"
    cells.write_text(cell_text(netlists, prescaler, ports, config["library"]["cells"]))
    return header, cells


# Tables
def result_rows(runs, rows):
    """One line per printed figure and per row, judged rows first."""
    lines = []
    for run in runs:
        judged = set()
        for row in bench_rows(rows, run.bench):
            key = row["figure"].split(".", 1)[1]
            values = run.figures.get(key, [])
            result = judge(row, values, ran=run.code == 0)
            judged.add(key)
            lines.append({"crossing": run.crossing, "bench": run.bench, "row": row["name"],
                          "figure": row["figure"], "value": ", ".join(f"{value:g}" for value in values),
                          "limit": limit_text(row), "unit": row.get("unit", ""), "result": result,
                          "gates": gates(row, result), "note": "; ".join(row_notes(row)),
                          "exit": run.code, "cpu_s": f"{run.cpu:.0f}"})
        for key, values in run.figures.items():
            if key not in judged:
                lines.append({"crossing": run.crossing, "bench": run.bench, "row": "",
                              "figure": f"{run.bench}.{key}", "value": ", ".join(f"{value:g}" for value in values),
                              "limit": "", "unit": "", "result": "", "gates": False, "note": "",
                              "exit": run.code, "cpu_s": f"{run.cpu:.0f}"})
    return lines


def markdown(runs, lines, crossings, prescaler=""):
    judged = [line for line in lines if line["row"]]
    parts = ["# Block benches at the crossings", ""]
    if prescaler:
        parts += [f"Prescaler netlist: {prescaler}", ""]
    parts += ["| Crossing | Transistors, passives, supply, temperature |", "|---|---|"]
    parts += [f"| {name} | {CROSSINGS[name]['about']} |" for name in crossings]

    parts += ["", "## Rows", "", "| Crossing | Row | Figure | Value | Limit | Unit | Result | Note |",
              "|---|---|---|---|---|---|---|---|"]
    parts += [f"| {line['crossing']} | {line['row']} | {line['figure']} | {line['value']} | {line['limit']} | "
              f"{line['unit']} | {line['result']} | {line['note']} |" for line in judged]

    parts += ["", "## Benches", "", "| Crossing | Bench | Exit | CPU (s) | Figures | Error |",
              "|---|---|---|---|---|---|"]
    parts += [f"| {run.crossing} | {run.bench} | {run.code} | {run.cpu:.0f} | "
              f"{sum(len(values) for values in run.figures.values())} | {run.error} |" for run in runs]
    parts.append(f"\nTotal CPU {sum(run.cpu for run in runs):.0f} s over {len(runs)} bench runs.")

    # Every figure, one column per crossing
    names = []
    for line in lines:
        if line["figure"] not in names:
            names.append(line["figure"])
    values = {(line["figure"], line["crossing"]): line["value"] for line in lines}
    parts += ["", "## Figures", "", "| Figure | " + " | ".join(crossings) + " |",
              "|---|" + "---|" * len(crossings)]
    parts += [f"| {name} | " + " | ".join(values.get((name, crossing), "") for crossing in crossings) + " |"
              for name in names]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "clockgen.toml"))
    parser.add_argument("--prescaler", default=str(ROOT / "build" / "extracted" / "prescaler_merged.spice"),
                        help="netlist of the extracted prescaler (make extract)")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                        help="crossing to run, repeatable (every crossing when omitted)")
    parser.add_argument("--bench", action="append", choices=BENCHES + NAMED_ONLY,
                        help="bench to run, repeatable (every bench but the loop when omitted)")
    parser.add_argument("--fref", type=float,
                        help="reference of the loop bench in Hz (the bench's own default when omitted)")
    parser.add_argument("--jobs", type=int, default=2,
                        help="benches at once; osc and prescaler run two ngspice processes each")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"),
                        help="folder of the leaf cell netlists")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--judge-only", action="store_true",
                        help="judge the runs already in the folder against the rows as they stand now")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or list(BENCHES)
    folder = Path(args.folder).resolve()

    # Check the configuration, the netlists and the prescaler before running anything
    runs = [Run(name, bench, folder / name / bench) for bench in benches for name in crossings]
    try:
        config, rows, commands = load_config(args.config)
        if args.judge_only:
            for run in runs:
                reload(run)
        else:
            missing = [bench for bench in benches if bench not in commands or "command" not in commands[bench]]
            if missing:
                raise CrossingError(f"{args.config} has no command for the benches {', '.join(missing)}")
            netlists = sorted(Path(args.netlists).glob("*.spice"))
            if not netlists:
                raise CrossingError(f"no cell netlists in {args.netlists}; run make netlist")
            files = {name: prepare(name, CROSSINGS[name], folder / name, config, netlists, args.prescaler,
                                   ("vdd", "vss", "ibias", "clkp", "clkn", "outp", "outn"))
                     for name in crossings}
    except (CrossingError, SimulationError, OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # Run every bench at every crossing
    if not args.judge_only:
        print(f"crossings: {len(crossings)} crossings, {len(benches)} benches, {args.jobs} at once, prescaler "
              f"from {Path(args.prescaler).resolve()}", file=sys.stderr, flush=True)
        lock = threading.Lock()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run_bench, run, command_of(commands, run.bench, args.fref),
                                bench_environment(run.crossing, CROSSINGS[run.crossing], run.folder,
                                                  *files[run.crossing]), lock)
                    for run in runs]
            for job in jobs:
                job.result()
    runs.sort(key=lambda run: (crossings.index(run.crossing), (BENCHES + NAMED_ONLY).index(run.bench)))

    # Judge, print and write the tables
    prescaler = str(Path(args.prescaler).resolve())
    if args.judge_only:
        first = (folder / crossings[0] / "cells.spice").read_text().splitlines()[:1]
        prescaler = first[0].split(" from ", 1)[-1] if first else "unknown"
    lines = result_rows(runs, rows)
    table = markdown(runs, lines, crossings, prescaler)
    print(table)
    (folder / "results.md").write_text(table)
    with (folder / "results.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(lines[0]) if lines else ["crossing"])
        writer.writeheader()
        writer.writerows(lines)

    failed = [run for run in runs if run.code != 0]
    misses = [line for line in lines if line["gates"]]
    for run in failed:
        print(f"crossings: {run.crossing} {run.bench} failed (exit {run.code}): {run.error}", file=sys.stderr)
    for line in misses:
        print(f"crossings: {line['crossing']} {line['row']} {line['result']}: {line['figure']} = "
              f"{line['value'] or 'none'} against {line['limit']}", file=sys.stderr)
    print(f"crossings: {len(failed)} benches failed, {len(misses)} rows missed, "
          f"{sum(run.cpu for run in runs):.0f} s CPU; tables in {folder}", file=sys.stderr)
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
