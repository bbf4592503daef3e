#!/usr/bin/env python3
"""Prescaler sensitivity window over corners and crossings"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import cpu, edges, ngspice  # noqa: E402
from benchtools.ngspice import SimulationError  # noqa: E402
import crossings  # noqa: E402
import prescaler  # noqa: E402
from prescaler import BenchError  # noqa: E402
from prescaler_mismatch import CORNERS, cell_netlist, condition_header, header_setting  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Five points over the row, each bisected from 480 mV a side to 7.5 mV
FREQUENCIES = (5.5, 5.825, 6.15, 6.475, 6.8)
START = 0.48
STEPS = 6



# Devices of the operating point, found by their drain, gate and source nets
DEVICES = {"tail": ("master_tail", "ibias", "vss"), "mirror": ("replica_tail", "ibias", "vss"),
           "cascode": ("ibias", "level", "replica_tail")}
NODES = ("ibias", "level", "load_gate", "master_tail", "replica_tail", "master_q")


def device_names(netlist):
    """Instance names in the prescaler's subcircuit of each device of DEVICES, or BenchError."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt prescaler .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("the netlist holds no prescaler cell")
    names = {}
    for key, nets in DEVICES.items():
        found = [words[0] for words in (line.split() for line in body.group(0).splitlines())
                 if len(words) > 4 and tuple(words[1:4]) == nets]
        if len(found) != 1:
            raise BenchError(f"{len(found)} devices of the prescaler have the nets {' '.join(nets)}")
        names[key] = found[0].lower()
    return names


def operating_point(header, netlist, vdd, folder):
    """Bias figures of the prescaler with its clocks balanced at the bench's common mode."""
    chain = prescaler.divider_chain(netlist, "prescaler")
    names = device_names(netlist)
    current = {key: f"@n.xprescaler.{name}.nsg13_lv_nmos[ids]" for key, name in names.items()}
    lines = [f"* prescaler operating point", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             "Vdut vdd_dut 0 {vdd}", "Vload vdd_load 0 {vdd}", "Vclkp clkp 0 {vdd}", "Vclkn clkn 0 {vdd}",
             *chain, ".control", "op"]
    for key, vector in current.items():
        lines += [f"let {key}_a = {vector}", f'echo "{key}_a = $&{key}_a"']
    for node in NODES:
        where = "ib_pre" if node == "ibias" else f"xprescaler.{node}"
        lines += [f"let {node}_v = v({where})", f'echo "{node}_v = $&{node}_v"']
    lines += ['let supply_a = -i(Vdut)', 'echo "supply_a = $&supply_a"', ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder, name="op")
    figures = crossings.parse_figures(log)
    values = {}
    for name in [f"{key}_a" for key in DEVICES] + [f"{node}_v" for node in NODES] + ["supply_a"]:
        found = figures.get(name, [])
        if len(found) != 1:
            raise BenchError(f"{folder}: can't read {name} from the operating point")
        values[name] = found[0]
    return values


def operating_line(name, values):
    return (f"{name}: ibias {values['mirror_a'] * 1e6:.2f} uA at {values['ibias_v']:.3f} V, tail "
            f"{values['tail_a'] * 1e3:.3f} mA ({values['tail_a'] / values['mirror_a']:.2f}x), tail drain "
            f"{values['master_tail_v']:.3f} V against M_mirror's {values['replica_tail_v']:.3f} V, level "
            f"{values['level_v']:.3f} V, load_gate {values['load_gate_v']:.3f} V, latch common mode "
            f"{values['master_q_v']:.3f} V, {values['supply_a'] * 1e3:.3f} mA")


def least(sensitivities):
    """Frequency of the least sensitivity, or None when no point divides from the start."""
    found = [(value, frequency) for frequency, value in sensitivities.items() if value is not None]
    return min(found)[1] if found else None


def condition_line(name, sensitivities):
    points = " ".join(f"{frequency:.3f}:{'>%.0f' % (START * 1e3) if value is None else '%.1f' % (value * 1e3)}"
                      for frequency, value in sorted(sensitivities.items()))
    where = least(sensitivities)
    return f"{name}: {points} mV, least at {'none' if where is None else '%.3f GHz' % where}"


def run_condition(name, netlist, folder, jobs, bias_only=False):
    """Sensitivity in V at each frequency of one condition, None where the start drive fails."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    text = condition_header(name) + f".include {ROOT / 'design' / 'coil.lib'}\n"
    header.write_text(text)
    vdd = header_setting(text, r"^\.param vdd=(\S+)$")
    print(operating_line(name, operating_point(header.resolve(), netlist.resolve(), vdd, folder)), flush=True)
    if bias_only:
        return {}
    probe = prescaler.Probe((header.resolve(), netlist.resolve()), vdd, folder, workers=jobs)

    def search(frequency):
        point = [frequency * 1e9]
        return frequency, prescaler.smallest_drive(probe, point, point, START, STEPS)

    with ThreadPoolExecutor(max_workers=len(FREQUENCIES)) as pool:
        return dict(pool.map(search, FREQUENCIES))


def main():
    parser = argparse.ArgumentParser(description="Prescaler sensitivity window over corners and crossings")
    names = CORNERS + tuple(crossings.CROSSINGS)
    parser.add_argument("--condition", action="append", choices=names, help="corner or crossing (default all)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--bias-only", action="store_true", help="the operating points alone")
    parser.add_argument("--folder", default=str(ROOT / "build" / "checks" / "prescaler_window"))
    args = parser.parse_args()
    cpu.report_at_exit()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run each condition in turn
    results = {}
    try:
        netlist, source = cell_netlist(folder)
        print(f"prescaler_window: prescaler from {source}", file=sys.stderr, flush=True)
        for name in args.condition or names:
            results[name] = run_condition(name, netlist, folder / name, args.jobs, args.bias_only)
            if not args.bias_only:
                print(condition_line(name, results[name]), flush=True)
    except (SimulationError, edges.MeasurementError, BenchError, OSError) as error:
        print(f"prescaler_window: {error}", file=sys.stderr)
        return 1

    if args.bias_only:
        return 0

    # Judge the target: the least sensitivity at an inner point, so the window's centre lies inside the row
    places = {name: least(values) for name, values in results.items()}
    misses = [name for name, where in places.items() if where not in FREQUENCIES[1:-1]]
    found = [where for where in places.values() if where is not None]
    worst = max(float("inf") if value is None else value for values in results.values() for value in values.values())
    print(f"least_spread_ghz = {max(found) - min(found) if found else float('nan'):.3f}")
    print(f"worst_mv = {worst * 1e3:.1f}")
    print(f"target_misses = {len(misses)}")
    for name in misses:
        print(f"prescaler_window: {name} has its least sensitivity at an end of the row or nowhere, so the "
              "window's centre may lie outside it", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
