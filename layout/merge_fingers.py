#!/usr/bin/env python3
"""Merge parallel fingers of an extracted netlist"""

# Magic writes every finger as a transistor of its own, ten times the
# schematic's count for the prescaler, which slows every bench that loads the
# tank with it. Fingers with the same model, length, finger width and nets are
# written back as one device of ng fingers, with widths and junction areas and
# perimeters summed. Capacitors, resistors and every other line pass unchanged.
# Magic reads the ports back from the GDS in its own order, so the .subckt line
# is written in the schematic's order, which the benches instantiate by. Nets
# that only capacitors reach (dummy poly, resistor bodies) get 1e15 Ohm to
# vss, because ngspice finds no operating point with them floating.
# Capacitors under 0.01 fF are dropped: they are a third of Magic's lines,
# most on resistor bodies and dummy poly, and dropping them cut a prescaler
# chain transient by a quarter of its CPU with outputs within 0.1 mV.

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(RuntimeError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Return the lines with parallel fingers merged, and the device counts before and after."""
    groups = {}
    order = []
    kept = []
    fingers = 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest))
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise NetlistError(f"{name} has no {key}")
        if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
            raise NetlistError(f"{name} is already a multi-finger device")
        swapped = drain > source
        if swapped:
            drain, source = source, drain
        key = (model, drain, gate, source, bulk, parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "extra": {k: v for k, v in parameters.items()
                                     if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        drain_side, source_side = ("as", "ps"), ("ad", "pd")
        if not swapped:
            drain_side, source_side = source_side, drain_side
        group["ad"] += value(parameters[drain_side[0]])
        group["pd"] += value(parameters[drain_side[1]])
        group["as"] += value(parameters[source_side[0]])
        group["ps"] += value(parameters[source_side[1]])
        fingers += 1

    # Write the merged devices before the first line that is not a device
    devices = []
    for key in order:
        model, drain, gate, source, bulk, length, width = key
        group = groups[key]
        total = value(width) * group["count"]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={total * 1e6:.4g}u l={length} ng={group['count']} "
                       f"ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p "
                       f"pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u {extra}".rstrip())
    start = next((index for index, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise NetlistError("no .subckt line")
    return kept[:start + 1] + devices + kept[start + 1:], fingers, len(devices)


def reorder_ports(lines, schematic):
    """Put the ports of the .subckt line in the order of the schematic's .subckt line."""
    wanted = None
    for line in schematic:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            wanted = fields[1:]
            break
    if wanted is None:
        raise NetlistError("the schematic netlist has no .subckt line")
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if fields[1] != wanted[0]:
                raise NetlistError(f"subcircuit {fields[1]} against {wanted[0]} in the schematic")
            if sorted(fields[2:]) != sorted(wanted[1:]):
                raise NetlistError(f"ports {' '.join(fields[2:])} against {' '.join(wanted[1:])} in the schematic")
            lines[index] = " ".join([".subckt"] + wanted)
            return lines
    raise NetlistError("no .subckt line")


def follow_schematic(lines, schematic):
    """Order and orient the merged devices as the schematic's.

    Drain and source of a merged device come out in name order, which can
    start ngspice's operating point search from the reverse orientation; the
    schematic's own order and orientation keep the two netlists alike.
    """
    reference = []
    for line in schematic:
        match = MOS.match(line)
        if match:
            _, drain, gate, source, bulk, model, _ = match.groups()
            reference.append((model.lower(), drain, gate, source, bulk))
    devices, others = {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        devices[(model.lower(), gate, bulk, frozenset((drain, source)))] = (name, drain, source, rest)
    ordered = []
    for model, drain, gate, source, bulk in reference:
        key = (model, gate, bulk, frozenset((drain, source)))
        if key not in devices:
            raise NetlistError(f"no extracted device for the schematic's {model} {drain} {gate} {source}")
        name, first, _, rest = devices.pop(key)
        if first != drain:
            rest = re.sub(r"\b(ad|as|pd|ps)=", lambda m: {"ad": "as=", "as": "ad=", "pd": "ps=", "ps": "pd="}[m.group(1)], rest)
        ordered.append(f"{name} {drain} {gate} {source} {bulk} {model} {rest}")
    if devices:
        raise NetlistError(f"{len(devices)} extracted devices have no match in the schematic")
    start = next(index for index, line in enumerate(others) if line.lower().startswith(".subckt"))
    return others[:start + 1] + ordered + others[start + 1:]


SMALLEST = 0.01e-15


def drop_small(lines, smallest=SMALLEST):
    """Drop capacitors under smallest, and return the lines, the count and the most that one net lost."""
    kept, dropped, lost = [], 0, {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1].upper() == "C" and len(fields) >= 4:
            capacitance = value(fields[3])
            if capacitance < smallest:
                dropped += 1
                for net in fields[1:3]:
                    lost[net] = lost.get(net, 0.0) + capacitance
                continue
        kept.append(line)
    return kept, dropped, max(lost.values(), default=0.0)


def tie_floating(lines, ground="vss"):
    """Add a 1e15 Ohm resistor to ground on every net that only capacitors reach."""
    ports, reached, capacitive = [], set(), []
    end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head == ".ends":
            end = index
        elif head.startswith("c"):
            capacitive.extend(fields[1:3])
        elif head.startswith(("x", "r", "m")):
            # every field before the model name is a node
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            reached.update(nodes)
    if end is None:
        raise NetlistError("no .ends line")
    if ground not in ports:
        raise NetlistError(f"no {ground} port to tie floating nets to")
    floating = sorted({net for net in capacitive if net not in reached and net not in ports})
    ties = [f"Rfloat{number} {net} {ground} 1e15" for number, net in enumerate(floating)]
    return lines[:end] + ties + lines[end:], len(floating)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, required=True, help="netlist whose port order the output takes")
    args = parser.parse_args()

    try:
        lines = args.netlist.read_text().splitlines()
        merged, fingers, devices = merge(lines)
        schematic = args.schematic.read_text().splitlines()
        merged = reorder_ports(merged, schematic)
        merged = follow_schematic(merged, schematic)
        merged, dropped, lost = drop_small(merged)
        merged, floating = tie_floating(merged)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: no transistors in {args.netlist}", file=sys.stderr)
        return 1

    header = [f"* Written by layout/merge_fingers.py from {args.netlist.name}: "
              f"{fingers} fingers merged into {devices} devices, {dropped} capacitors under "
              f"{SMALLEST * 1e15:g} fF dropped, {floating} floating nets tied"]
    args.output.write_text("\n".join(header + merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {dropped} capacitors under "
          f"{SMALLEST * 1e15:g} fF dropped (at most {lost * 1e15:.3f} fF from one net), {floating} floating nets "
          f"tied, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
