#!/usr/bin/env python3
"""CML to CMOS converter bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

OUTPUT_GHZ = (1.7, 1.35)
STOP_NS = 16.0
WINDOW_NS = 6.0

# Unused bias outputs each sink into a diode like a block input
BIAS_LOAD = "XMload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"

# CML stimulus: 0.3 V swing below vdd with 40 ps edges and the source resistance of a PMOS-loaded stage
CML_SOURCE = """V{tag}p {tag}p_src 0 pulse({{vdd-0.1}} {{vdd-0.4}} 0 40p 40p {width:.4e} {period:.4e})
V{tag}n {tag}n_src 0 pulse({{vdd-0.4}} {{vdd-0.1}} 0 40p 40p {width:.4e} {period:.4e})
XR{tag}p {tag}p_src {p} 0 rppd w=1e-6 l=1.2e-6 m=1 b=0
XR{tag}n {tag}n_src {n} 0 rppd w=1e-6 l=1.2e-6 m=1 b=0
"""


def bias_lines(has_bias, cml_divider, ibias_ua=None):
    """Reference currents through ammeters, from the bias cell unless a stress current is given."""
    if ibias_ua:
        lines = f"Iconverter vdd ib_converter {ibias_ua}u\nIdivider vdd ib_divider {ibias_ua}u\n"
    elif has_bias:
        lines = "Xbias vdd 0 vdd ib_vco ib_prescaler ib_divider ib_converter ib_pump ib_buffer bias\n"
        for name in ("ib_vco", "ib_prescaler", "ib_pump", "ib_buffer"):
            lines += BIAS_LOAD.format(name=name)
        if not cml_divider:
            lines += BIAS_LOAD.format(name="ib_divider")
    else:
        raise ngspice.SimulationError("the netlist lacks the bias cell")
    return lines + "Vmeas_bias ib_converter ibias 0\n"


def deck(includes, vdd, ghz, has_bias, cml_divider, ibias_ua=None):
    period = 1e-9 / ghz
    lines = [f"CML to CMOS converter bench at {ghz} GHz", includes, ".options method=trap",
             "Vdd vdd 0 {vdd}", "Vmeas vdd vdd_dut 0", bias_lines(has_bias, cml_divider, ibias_ua)]
    if cml_divider:
        clock = period / 2
        lines.append(CML_SOURCE.format(tag="clk", p="clkp", n="clkn", width=clock / 2 - 40e-12,
                                       period=clock))
        lines.append("Xdivider vdd 0 ib_divider clkp clkn inp inn cml_divider")

        # Unbalance the divider at the operating point to shorten the run; the
        # start from a balanced state is covered by the start-up bench
        lines.append(f".ic v(inp)={vdd - 0.1:.3f} v(inn)={vdd - 0.4:.3f}")
    else:
        lines.append(CML_SOURCE.format(tag="in", p="inp", n="inn", width=period / 2 - 40e-12,
                                       period=period))
    lines += ["Xdut vdd_dut 0 ibias inp inn out cml_to_cmos",
              "Xload vdd 0 out half tspc_divider",
              ".control", f"tran 2p {STOP_NS}n", "set wr_singlescale",
              "wrdata converter.dat v(inp) v(inn) v(out) i(vmeas) i(vmeas_bias)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def duty_cycle(time, value, level, start):
    """Mean high time over mean period of whole cycles after start, in percent."""
    rises = edges.crossings(time, value, level, "rise")
    falls = edges.crossings(time, value, level, "fall")
    rises = rises[rises > start]
    if rises.size < 3:
        raise edges.MeasurementError("fewer than three rising edges in the window")

    # Refuse uneven cycles, because a glitch adds a rise as well as a fall
    cycles = np.diff(rises)
    if np.any(np.abs(cycles / np.median(cycles) - 1) > 0.25):
        raise edges.MeasurementError("output cycles are uneven (a glitch or a missing edge)")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise edges.MeasurementError("output does not fall exactly once per cycle")
        high.append(fall[0] - first)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return 100.0 * float(np.mean(high)) / period, 1.0 / period


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", action="store_true",
                        help="drive from a CML source even when cml_divider exists")
    parser.add_argument("--ibias", type=float, help="reference current in uA in place of the bias cell")
    context = Context("cml_to_cmos", parser=parser)
    folder, includes, vdd, arguments = context.folder, context.includes(), context.vdd, context.args
    needed = ["cml_to_cmos", "tspc_divider"]
    needed += [] if arguments.ibias else ["bias"]
    needed += [] if arguments.source else ["cml_divider"]
    missing = [name for name in needed if not context.has_cell(name)]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks the cells {', '.join(missing)}")
    has_bias = not arguments.ibias
    cml_divider = not arguments.source
    print(f"cml_to_cmos: bias from {'the bias cell' if has_bias else 'a current source'}, "
          f"input from {'cml_divider' if cml_divider else 'a CML source'}", flush=True)

    figures = {}
    for ghz in OUTPUT_GHZ:
        name = f"f{ghz:g}".replace(".", "g")
        print(f"cml_to_cmos: output at {ghz} GHz", flush=True)
        run = folder / name
        ngspice.run(deck(includes, vdd, ghz, has_bias, cml_divider, arguments.ibias), run, "converter")
        data = ngspice.read_wrdata(run / "converter.dat", ["inp", "inn", "out", "supply", "bias"])
        start = (STOP_NS - WINDOW_NS) * 1e-9
        window = data["time"] > start
        duty, frequency = duty_cycle(data["time"], data["out"], 0.5 * vdd, start)
        if abs(frequency / (ghz * 1e9) - 1) > 0.02:
            raise edges.MeasurementError(f"output runs at {frequency / 1e9:.3f} GHz, not {ghz} GHz")
        input_peak = float(np.ptp(data["inp"][window] - data["inn"][window]) / 2)
        output = data["out"][window]
        swing = float(np.median(output[output > 0.5 * vdd]) - np.median(output[output < 0.5 * vdd]))
        current = 1e6 * (np.mean(data["supply"][window]) + np.mean(data["bias"][window]))
        print(f"cml_to_cmos: {ghz} GHz duty {duty:.2f} %, input {input_peak:.3f} V "
              f"differential peak", flush=True)
        figures[ghz] = (duty, swing, current, input_peak)

    duty, swing, current, input_peak = figures[1.7]
    print(f"duty_pct = {duty:.2f}")
    print(f"duty_low_pct = {figures[1.35][0]:.2f}")
    print(f"swing_v = {swing:.3f}")
    print(f"input_peak_mv = {1e3 * input_peak:.1f}")
    print(f"current_ua = {current:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasurementError) as error:
        print(f"cml_to_cmos: {error}", file=sys.stderr)
        sys.exit(1)
