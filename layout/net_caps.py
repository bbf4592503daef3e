#!/usr/bin/env python3
"""Wiring capacitance of the prescaler's differential nets"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1.0}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afp]?)(?:\s+\$ \*\*FLOATING)?\s*$")

# Latches and the differential pairs of each
LATCHES = {
    "master": ("master_q", "master_qb", "master_sample", "master_hold", "master_tail"),
    "slave": ("outp", "outn", "slave_sample", "slave_hold", "slave_tail"),
}
PAIRS = (("master_q", "master_qb"), ("outp", "outn"), ("gate_p", "gate_n"))


class CapacitanceError(RuntimeError):
    pass


def read_capacitors(text):
    """Capacitance between each pair of nets, in farads, from the extracted C lines."""
    between = defaultdict(float)
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise CapacitanceError(f"unparsed capacitor line: {line}")
        first, second, number, unit = match.groups()
        between[frozenset((first.lower(), second.lower()))] += float(number) * SCALE[unit]
    if not between:
        raise CapacitanceError("the netlist holds no capacitor lines")
    return between


def net_figures(between, net):
    """Total wiring capacitance of a net and its coupling to the other latch's nets."""
    latch = next((name for name, nets in LATCHES.items() if net in nets), None)
    others = [other for name, nets in LATCHES.items() if name != latch for other in nets]
    total = sum(value for nets, value in between.items() if net in nets and len(nets) == 2)
    total += between.get(frozenset((net,)), 0.0)
    coupling = sum(between.get(frozenset((net, other)), 0.0) for other in others)
    if total <= 0:
        raise CapacitanceError(f"no capacitance found on {net}")
    return total, coupling


def report(between):
    rows = []
    for first, second in PAIRS:
        figures = [net_figures(between, net) for net in (first, second)]
        rows.append((first, second, figures))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance of the prescaler's differential nets")
    parser.add_argument("netlist", help="Magic's extracted netlist, before the fingers are merged")
    args = parser.parse_args()
    try:
        rows = report(read_capacitors(Path(args.netlist).read_text()))
    except (CapacitanceError, OSError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'net':14s} {'total fF':>9s} {'other latch fF':>15s}")
    for first, second, figures in rows:
        for net, (total, coupling) in zip((first, second), figures):
            print(f"{net:14s} {total * 1e15:9.2f} {coupling * 1e15:15.2f}")
        (total_a, coupling_a), (total_b, coupling_b) = figures
        print(f"{'':14s} {100 * (total_a - total_b) / max(total_a, total_b):+8.1f}% "
              f"{100 * (coupling_a - coupling_b) / max(coupling_a, coupling_b, 1e-21):+14.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
