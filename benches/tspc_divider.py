#!/usr/bin/env python3
"""TSPC divider bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

LOW_GHZ = (0.15, 0.425, 0.85)
HIGH_GHZ = (1.2, 1.7, 2.0)

# Clock frequencies past the row, for the highest that divides (make tspc-beyond)
BEYOND_GHZ = (2.5, 3.0, 3.5, 4.0, 5.0)
CURRENT_GHZ = 1.7
SETTLE_CYCLES = 6

# Power-up states of q, a and b forced before the first clock edge
START_STATES = [(q, a, b) for q in (0, 1) for a in (0, 1) for b in (0, 1)]

DRIVER = """
* Clock driver: source impedance and two inverters
.subckt clock_driver vdd vss src clk
XR1 src mid vss rppd w=0.5e-6 l=1e-6 m=1 b=0
XMN1 clkb mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 clkb mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 clk clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2 clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.ends clock_driver
"""


def count_errors(time, clock, output, level, start):
    """Output periods that do not span exactly two clock periods, after start.

    A missing output edge counts once for every clock pair it should have
    closed, so a stopped divider reports every cycle of the window.
    """
    clock_edges = edges.crossings(time, clock, level, "rise")
    output_edges = edges.crossings(time, output, level, "rise")
    clock_edges = clock_edges[clock_edges > start]
    output_edges = output_edges[output_edges > start]
    if clock_edges.size < 6:
        raise edges.MeasurementError("fewer than six clock edges in the window")
    errors = 0
    covered = 0
    for first, second in zip(output_edges[:-1], output_edges[1:]):
        inside = np.count_nonzero((clock_edges >= first) & (clock_edges < second))

        # Count a long period once for each output edge it lacks, so a gap is not counted twice below
        if inside != 2:
            errors += max(1, inside // 2 - 1)
        covered += max(1, inside // 2)
    expected = (clock_edges.size - 2) // 2
    errors += max(0, expected - covered)
    return errors


def chain(index, ghz, supply="vdd"):
    period = 1e-9 / ghz
    return (f"Vclk{index} src{index} 0 pulse(0 {{vdd}} 0 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})\n"
            f"Xdrv{index} vdd 0 src{index} clk{index} clock_driver\n"
            f"Xdut{index} {supply} 0 clk{index} out{index} tspc_divider\n"
            f"Xload{index} vdd 0 out{index} next{index} tspc_divider\n")


def run_set(folder, includes, name, frequencies, stop, step, initial=None):
    # Shunt every node with 1 TOhm, because eight chains at ss and -40 C find
    # no operating point without it (1 pA, far below the dynamic nodes' leakage)
    lines = [f"TSPC divider bench, {name}", includes, DRIVER, ".options method=trap rshunt=1e12",
             "Vdd vdd 0 {vdd}", "Vmeas vdd vdd_dut 0"]
    for index, ghz in enumerate(frequencies):
        measured = initial is None and ghz == CURRENT_GHZ
        lines.append(chain(index, ghz, "vdd_dut" if measured else "vdd"))
    if initial:
        for index, (q, a, b) in enumerate(initial):
            lines.append(f".ic v(xdut{index}.q)={q:.3f} v(xdut{index}.a)={a:.3f} "
                         f"v(xdut{index}.b)={b:.3f}")
    probes = " ".join(f"v(clk{i}) v(out{i})" for i in range(len(frequencies)))
    lines += [".control", f"tran {step} {stop}", "set wr_singlescale",
              f"wrdata {name}.dat {probes}", f"meas tran supply_ua avg i(vmeas) from=5n to={stop}"
              if initial is None and CURRENT_GHZ in frequencies else "", ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder, name)
    columns = [f"{kind}{i}" for i in range(len(frequencies)) for kind in ("clk", "out")]
    return log, ngspice.read_wrdata(folder / f"{name}.dat", columns)


def errors_per_chain(data, frequencies, level):
    result = []
    for index, ghz in enumerate(frequencies):
        start = SETTLE_CYCLES / (ghz * 1e9)
        result.append(count_errors(data["time"], data[f"clk{index}"], data[f"out{index}"],
                                   level, start))
    return result


def main():
    parser = argparse.ArgumentParser(description="TSPC divider bench")
    parser.add_argument("--beyond", action="store_true",
                        help="also clock a stage past the row, up to 5 GHz, and print the highest that divides")
    context = Context("tspc_divider", parser=parser)
    folder, includes, vdd = context.folder, context.includes(), context.vdd
    level = 0.5 * vdd

    print("tspc_divider: low frequencies", flush=True)
    _, low = run_set(folder, includes, "low", LOW_GHZ, "100n", "20p")
    low_errors = errors_per_chain(low, LOW_GHZ, level)

    # Hold 100 steps a cycle at 2 GHz, or 2 ps for the points up to 5 GHz
    print("tspc_divider: high frequencies", flush=True)
    frequencies = HIGH_GHZ + (BEYOND_GHZ if context.args.beyond else ())
    step = "2p" if context.args.beyond else "5p"
    log, high = run_set(folder, includes, "high", frequencies, "12n", step)
    high_errors = errors_per_chain(high, frequencies, level)
    current = [line for line in log.splitlines() if line.startswith("supply_ua")]
    if not current:
        raise edges.MeasurementError("no supply current in the log")
    supply_ua = 1e6 * float(current[0].split("=")[1].split()[0])

    print("tspc_divider: power-up states at 1.7 GHz", flush=True)
    _, start = run_set(folder, includes, "start", [CURRENT_GHZ] * len(START_STATES), "8n", "5p",
                       initial=[[vdd * bit for bit in state] for state in START_STATES])
    start_errors = errors_per_chain(start, [CURRENT_GHZ] * len(START_STATES), level)

    for ghz, errors in zip(LOW_GHZ + frequencies, low_errors + high_errors):
        print(f"tspc_divider: {ghz:5.3f} GHz, {errors} errors", flush=True)
    for state, errors in zip(START_STATES, start_errors):
        print(f"tspc_divider: start q a b = {state}, {errors} errors", flush=True)

    fmax = 0.0
    for ghz, errors in zip(LOW_GHZ + frequencies, low_errors + high_errors):
        if errors:
            break
        fmax = ghz
    miscounts = sum(low_errors) + sum(high_errors[:len(HIGH_GHZ)]) + sum(start_errors)
    print(f"miscounts = {miscounts}")
    if fmax == 0.0:
        raise edges.MeasurementError("the divider fails at the lowest frequency")
    if context.args.beyond:
        print(f"fmax_ghz = {fmax}")
    print(f"current_ua = {supply_ua:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasurementError) as error:
        print(f"tspc_divider: {error}", file=sys.stderr)
        sys.exit(1)
