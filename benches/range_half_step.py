#!/usr/bin/env python3
"""Range rows at half the step"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import judge, limit_text, load_config, parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "clockgen.limits.toml"
ROWS = ("range_low", "range_high", "band_overlap")
CORNERS = ("tt", "slow", "fast")
HALF = 0.5


class CheckError(RuntimeError):
    pass


def row_limits(path=LIMITS):
    """The range rows of the locked limits, each with the osc figure that it reads."""
    rows = {row["name"]: row for row in load_config(path)[1]}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise CheckError(f"{path.name} holds no row {', '.join(missing)}")
    for name in ROWS:
        bench, _, figure = rows[name]["figure"].partition(".")
        if bench != "osc" or not figure:
            raise CheckError(f"row {name} reads {rows[name]['figure']}, not an osc figure")
    return {name: rows[name] for name in ROWS}


def figure_of(row):
    return row["figure"].partition(".")[2]


def zero_step(full, half, scale=HALF):
    """Value at zero step from reads at a step and at scale times it, for an error in the step's square."""
    if not 0 < scale < 1:
        raise CheckError(f"step scale {scale} lies outside 0 to 1")
    return half + (half - full) * scale ** 2 / (1 - scale ** 2)


def read_figures(text, rows):
    """The rows' figures and the CPU time from one osc run's output, refusing a missing one."""
    figures = parse_figures(text)
    values = {}
    for name, row in rows.items():
        found = figures.get(figure_of(row), [])
        if len(found) != 1:
            raise CheckError(f"the osc run printed {len(found)} values of {figure_of(row)}")
        values[name] = found[0]
    cpu = figures.get("cpu_s", [])
    if len(cpu) != 1:
        raise CheckError("the osc run printed no cpu_s")
    return values, cpu[0]


def run_osc(corner, scale, folder, rows):
    """One osc run at one corner and step scale, one deck at a time."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "osc.py"), "--corner", corner, "--folder", str(folder),
               "--step-scale", f"{scale:g}", "--jobs", "1"]
    with open(folder / "osc.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
    (folder / "osc.out").write_text(result.stdout)
    if result.returncode != 0:
        raise CheckError(f"osc at {corner} with step scale {scale:g} exited with {result.returncode}, "
                         f"see {folder / 'osc.log'}")
    return read_figures(result.stdout, rows)


def report_lines(corner, rows, full, half):
    """One line a row: both reads, their difference, the zero-step estimate and the half-step verdict."""
    lines, missed = [], []
    for name, row in rows.items():
        difference = half[name] - full[name]
        verdict = judge(row, [half[name]])
        if verdict != "pass":
            missed.append(f"{name} at {corner}")
        unit = row.get("unit", "")
        if unit == "GHz":
            extra = (f"difference {difference * 1000:+.1f} MHz, "
                     f"zero step {zero_step(full[name], half[name]):.4f} GHz")
        else:
            extra = f"difference {difference:+.3f} {unit}"
        lines.append(f"{corner:5s} {name:13s} {full[name]:.4f} then {half[name]:.4f} {unit}, {extra}, "
                     f"half step {verdict} ({limit_text(row)})")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Range rows of the osc bench at its step and at half of it")
    parser.add_argument("--folder", default=str(ROOT / "build" / "checks" / "half_step"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    rows = row_limits()
    report, missed, cpu = [], [], 0.0
    for corner in args.corners:
        reads = {}
        for label, scale in (("full", 1.0), ("half", HALF)):
            print(f"range_half_step: osc at {corner}, step scale {scale:g}", flush=True)
            reads[label], seconds = run_osc(corner, scale, folder / corner / label, rows)
            cpu += seconds
            print(f"range_half_step: {corner} step scale {scale:g} took {seconds:.0f} s of CPU", flush=True)
        lines, corner_missed = report_lines(corner, rows, reads["full"], reads["half"])
        for line in lines:
            print(line, flush=True)
        report += lines
        missed += corner_missed

    # Summary after every corner, so a miss at one does not hide the others
    print("range_half_step: at the bench's step, then at half of it")
    for line in report:
        print(line)
    print(f"range_half_step: {cpu:.0f} s of CPU over the osc runs")
    if missed:
        print(f"range_half_step: missed at half the step: {', '.join(missed)}")
        return 1
    print("range_half_step: every row met at half the step")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, OSError, KeyError, ValueError) as error:
        print(f"range_half_step: {error}", file=sys.stderr)
        sys.exit(1)
