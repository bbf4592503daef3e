#!/usr/bin/env python3
"""Prescaler range bench, drawn block alone"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import ROOT, Context  # noqa: E402
import prescaler  # noqa: E402
from prescaler import BenchError  # noqa: E402

# Smallest tank swing found at any corner or crossing (ss, 1.14 V, -40 C), from the make crossings run
# on the extracted prescaler of commit 3c8273d (290.7 mV in that of commit c099905)
DRIVE = 282.9e-3

DIVIDER_NETLIST = ROOT / "build" / "netlist" / "cml_divider.spice"
BIAS_NETLIST = ROOT / "build" / "netlist" / "bias.spice"
WORKERS = 2

# Kit devices that the load and bias may hold, with their terminal counts
KIT_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
               "rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2}

# Second divider ports on the bench's nets
LOAD_PORTS = {"vdd": "vdd_load", "vss": "0", "ibias": "ib_div", "clkp": "pre_p", "clkn": "pre_n",
              "outp": "div_p", "outn": "div_n"}

# Bias cell ports, the outputs that the bench does not use sunk by diodes
BIAS_PORTS = {"vdd": "vdd_load", "vss": "0", "enable": "vdd_load", "ibias_vco": "spare_vco",
              "ibias_prescaler": "ib_pre", "ibias_divider": "ib_div", "ibias_converter": "spare_converter",
              "ibias_pump": "spare_pump", "ibias_buffer": "spare_buffer"}
SPARE_SINK = "sg13_lv_nmos w=2u l=0.5u ng=2 m=1"

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$", re.IGNORECASE)


def bias_lines(path=BIAS_NETLIST):
    """The bias cell's devices, flattened at its sizes, feeding the prescaler and the load.

    An ideal current would not follow the bias cell's output device, which
    leaves saturation at slow with the prescaler's mirror input near 1 V.
    """
    spares = sorted(net for net in BIAS_PORTS.values() if net.startswith("spare_"))
    return [*flat_cell(path, "bias", BIAS_PORTS, "bias_"),
            *[f"XMsink_{net} {net} {net} 0 0 {SPARE_SINK}" for net in spares]]


def device_line(words, where, ports, prefix):
    """One device line of a cell with its nets renamed, or BenchError where it can't be read."""
    name = words[0]
    kind = name[0].lower()
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if words[:len(positional)] != positional:
        raise BenchError(f"{where}: parameters before the nets")
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        if not key or not NUMBER.match(value):
            raise BenchError(f"{where}: can't read '{parameter}'")

    if kind == "x":
        model = positional[-1].lower()
        nodes = positional[1:-1]
        if KIT_DEVICES.get(model) != len(nodes):
            raise BenchError(f"{where}: '{positional[-1]}' with {len(nodes)} nets is no kit device")
        tail = [positional[-1]]
    elif kind == "c":
        if len(positional) != 4 or not NUMBER.match(positional[3]):
            raise BenchError(f"{where}: can't read the capacitor")
        nodes = positional[1:3]
        tail = [positional[3]]
    else:
        raise BenchError(f"{where}: '{name}' is neither a kit device nor a capacitor")

    nets = [ports.get(node, "0" if node == "0" else f"{prefix}{node}") for node in nodes]
    return " ".join([f"{name[0]}{prefix}{name[1:]}", *nets, *tail, *parameters])


def load_lines(path=DIVIDER_NETLIST):
    """The second divider's devices, flattened at its cell's sizes, with the prescaler outputs on its clocks."""
    return flat_cell(path, "cml_divider", LOAD_PORTS, "load_")


def flat_cell(path, cell, ports, prefix):
    """The devices of one cell netlist with its ports on the bench's nets and its inner nets prefixed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path}; make netlist writes it")

    devices = None
    ended = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name} line {number}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()

        # Take the cell's ports from its header
        if devices is None:
            if keyword != ".subckt" or len(words) < 2 or words[1].lower() != cell:
                raise BenchError(f"{where}: expected the {cell} subcircuit, found '{line}'")
            if sorted(words[2:]) != sorted(ports):
                raise BenchError(f"{where}: {cell} ports {' '.join(words[2:])}, expected {' '.join(ports)}")
            devices = []
            continue
        if ended:
            raise BenchError(f"{where}: '{line}' after the end of the cell")
        if keyword.startswith(".ends"):
            ended = True
            continue
        if line.startswith("+") or keyword.startswith("."):
            raise BenchError(f"{where}: can't read '{line}'")
        devices.append(device_line(words, where, ports, prefix))

    if devices is None or not ended:
        raise BenchError(f"{path}: no complete {cell} subcircuit")
    if not devices:
        raise BenchError(f"{path}: {cell} holds no device")
    return [f"* devices of {path.name}", *devices]


def circuit(divider=DIVIDER_NETLIST, bias=BIAS_NETLIST):
    """The prescaler, the bias cell and the second divider as its load, as deck lines."""
    return ["Xprescaler vdd_dut 0 ib_pre clkp clkn pre_p pre_n prescaler",
            "",
            *bias_lines(bias),
            "",
            *load_lines(divider)]


def prescaler_cell(text, path):
    """Write the prescaler subcircuit alone from a netlist text to path, so no other cell can enter the deck."""
    match = re.search(r"^\s*\.subckt\s+prescaler\s.*?^\s*\.ends\b[^\n]*\n?", text, re.I | re.M | re.S)
    if not match:
        raise BenchError("the netlist holds no prescaler subcircuit")
    block = match.group(0)
    if len(re.findall(r"^\s*\.subckt\s", block, re.I | re.M)) != 1:
        raise BenchError("the prescaler subcircuit holds another subcircuit")
    Path(path).write_text(block)
    return Path(path)


def run_points(chain, header, netlist, folder, frequencies, common):
    """One transient per input frequency, two at a time, each in a folder of its own."""
    def point(frequency):
        name = f"f{frequency / 1e9:.2f}".replace(".", "p")
        files = (header, netlist, folder / name)
        row = prescaler.measure_point(chain, files, "prescaler", "prescaler", frequency, DRIVE, common,
                                      prescaler.SOURCE_RESISTANCE, name)
        print(f"prescaler: {frequency / 1e9:.2f} GHz in, {row['cycles']} output cycles in "
              f"{prescaler.COUNT_CYCLES} input cycles, {row['dut_ma']:.3f} mA, {row['swing'] * 1e3:.0f} mV swing",
              file=sys.stderr, flush=True)
        return row

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(point, frequency) for frequency in frequencies]
    rows, errors = [], []
    for frequency, job in zip(frequencies, jobs):
        try:
            rows.append(job.result())
        except (ngspice.SimulationError, edges.MeasurementError, BenchError, OSError, ValueError) as error:
            errors.append(f"{frequency / 1e9:.2f} GHz: {error}")
    if errors:
        raise BenchError(f"{len(errors)} of {len(frequencies)} points failed: " + "; ".join(errors))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Prescaler divide range, the drawn block alone")
    parser.add_argument("--start", type=float, default=5.5e9)
    parser.add_argument("--stop", type=float, default=6.8e9)
    parser.add_argument("--step", type=float, default=0.1e9)

    try:
        context = Context("prescaler", parser=parser)
    except ngspice.SimulationError as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1
    args = context.args
    count = int(round((args.stop - args.start) / args.step)) + 1
    frequencies = args.start + args.step * np.arange(count)

    # Build the circuit and run every point
    try:
        chain = circuit()
        netlist = prescaler_cell(context.netlist, context.folder / "prescaler_cell.spice")
        print(f"prescaler: corner {context.corner or 'from sign-off'}, {DRIVE * 1e3:.1f} mV a side, "
              f"bias from {BIAS_NETLIST.name}, load from {DIVIDER_NETLIST.name}",
              file=sys.stderr, flush=True)
        rows = run_points(chain, context.header_path.resolve(), netlist.resolve(), context.folder,
                          frequencies, context.vdd)
    except (ngspice.SimulationError, BenchError, OSError) as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1

    # Print the figures
    miscounts, passing = prescaler.summary(rows)
    print(f"miscounts = {miscounts}")
    print(f"drive_mv = {DRIVE * 1e3:.1f}")
    if passing:
        print(f"fmin_ghz = {passing[0]['frequency'] / 1e9:.2f}")
        print(f"fmax_ghz = {passing[-1]['frequency'] / 1e9:.2f}")
    else:
        print("prescaler: no point divides by two, so fmin_ghz and fmax_ghz are not printed", file=sys.stderr)
    print(f"supply_ma = {np.mean([row['dut_ma'] for row in rows]):.3f}")
    print(f"swing_mv = {1e3 * min(row['swing'] for row in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
