#!/usr/bin/env python3
"""CPU time of each bench run in a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^cpu_s = (\d+(?:\.\d*)?)\s*$", re.M)


def cpu_of(log):
    """The last cpu_s a bench printed in its log; a log without one is an error."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise SystemExit(f"{log}: no cpu_s line")
    return float(found[-1])


def crossing_text(name):
    """Supply and temperature of a run held at a crossing, from its folder's name (temp_125.0_vdd_1.14)."""
    words = name.split("_")
    if len(words) % 2:
        raise SystemExit(f"crossing folder {name} is not pairs of key and value")
    units = {"temp": "C", "vdd": "V"}
    pairs = dict(zip(words[::2], words[1::2]))
    unknown = set(pairs) - set(units)
    if unknown:
        raise SystemExit(f"crossing folder {name} sets {', '.join(sorted(unknown))}")
    return ", ".join(f"{float(pairs[key]):g} {units[key]}" for key in ("vdd", "temp") if key in pairs)


def collect(spec):
    """CPU time of every run under one spec folder, as bench to {corner: [nominal, samples]}."""
    table = defaultdict(lambda: {corner: [None, []] for corner in CORNERS})
    for log in sorted(Path(spec).glob("*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        place, _, sample = where.partition("_sample_")
        corner, _, crossing = place.partition("_")
        if crossing:
            bench = f"{bench} ({crossing_text(crossing)})"
        if corner not in CORNERS:
            raise SystemExit(f"{log}: corner {corner} is none of {', '.join(CORNERS)}")
        if sample:
            table[bench][corner][1].append(cpu_of(log))
        else:
            table[bench][corner][0] = cpu_of(log)
    return table


def rows(label, table):
    """One table row for each bench, and one more for the mismatch samples where there are any."""
    lines = []
    for bench, corners in table.items():
        cells = [corners[corner][0] for corner in CORNERS]
        lines.append((f"{label}{bench}", cells))
        if any(corners[corner][1] for corner in CORNERS):
            lines.append((f"{label}{bench}, {max(len(corners[c][1]) for c in CORNERS)} mismatch samples "
                          "(sum)", [sum(corners[corner][1]) if corners[corner][1] else None
                                    for corner in CORNERS]))
    return lines


def main():
    parser = argparse.ArgumentParser(description="RST table of the CPU time of each bench run")
    parser.add_argument("signoff", help="the build/signoff folder of a sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the folder, for the table's note")
    options = parser.parse_args()
    root = Path(options.signoff)
    configs = sorted(path for path in root.iterdir() if (path / "spec").is_dir())
    if not configs:
        raise SystemExit(f"{root}: no configuration with a spec folder")

    lines = []
    for config in configs:
        lines += rows(f"{config.name}: ", collect(config / "spec"))
        for fault in sorted((config / "faults").glob("*/run/spec")):
            lines += rows(f"{config.name}: fault {fault.parent.parent.name}, ", collect(fault))

        # A fault that runs a command of its own prints one figure, at no corner
        for log in sorted((config / "faults").glob("*/command.log")):
            lines.append((f"{config.name}: fault {log.parent.name}, its command", [cpu_of(log), None, None]))
    total = sum(cell for _, cells in lines for cell in cells if cell is not None)

    print(f"Made by ``doc/plots/cpu_table.py`` from {options.run}. Each cell is the ``cpu_s`` that")
    print("the bench printed (user and system time of the bench and its simulations, in s).")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Bench")
    for corner in CORNERS:
        print(f"     - {corner}")
    for name, cells in lines:
        print(f"   * - {name}")
        for cell in cells:
            print("     -" if cell is None else f"     - {cell:,.0f}")
    print("   * - all bench runs above")
    print(f"     - {total:,.0f} in all")
    print("     -")
    print("     -")
    return 0


if __name__ == "__main__":
    sys.exit(main())
