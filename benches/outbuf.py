#!/usr/bin/env python3
"""Output buffer bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

GHZ = 6.25
STOP_NS = 5.0
WINDOW_NS = 2.0

BIAS_LOAD = "XMload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"

# Converter clock input model
CONVERTER = """XCload_p outp 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCload_n outn 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XRload outp outn 0 rppd w=1e-6 l=7.6e-6 m=1 b=0
"""


def bias_lines(has_bias, ibias_ua=None):
    """Reference current through an ammeter, from the bias cell unless a stress current is given."""
    if ibias_ua:
        lines = f"Ibuffer vdd ib_buffer {ibias_ua}u\n"
    elif has_bias:
        lines = "Xbias vdd 0 vdd ib_vco ib_prescaler ib_divider ib_converter ib_pump ib_buffer bias\n"
        for name in ("ib_vco", "ib_prescaler", "ib_divider", "ib_converter", "ib_pump"):
            lines += BIAS_LOAD.format(name=name)
    else:
        raise ngspice.SimulationError("the netlist lacks the bias cell")
    return lines + "Vmeas_bias ib_buffer ibias 0\n"


def transient_deck(includes, has_bias, amplitude, enable, ibias_ua=None):
    """Tank-like drive: sine at vdd common mode through 250 Ohm a side."""
    return "\n".join([
        f"Output buffer bench, {amplitude} V a side", includes, ".options method=trap",
        "Vdd vdd 0 {vdd}", "Vmeas vdd vdd_dut 0", f"Venable enable 0 {enable}",
        bias_lines(has_bias, ibias_ua),
        f"Vtankp tankp 0 sin({{vdd}} {amplitude} {GHZ}g)",
        f"Vtankn tankn 0 sin({{vdd}} {-amplitude} {GHZ}g)",
        "XRsource_p tankp inp 0 rppd w=1e-6 l=0.7e-6 m=1 b=0",
        "XRsource_n tankn inn 0 rppd w=1e-6 l=0.7e-6 m=1 b=0",
        "Xdut vdd_dut 0 ibias enable inp inn outp outn outbuf",
        CONVERTER,
        ".control", f"tran 1p {STOP_NS}n", "set wr_singlescale",
        "wrdata outbuf.dat v(outp) v(outn) i(vmeas) i(vmeas_bias) v(inp) v(inn)",
        ".endc", ".end", ""])


def input_deck(includes, has_bias, ibias_ua=None):
    """Small-signal admittance of each input at the tank frequency, buffer on."""
    return "\n".join([
        "Output buffer input admittance", includes,
        "Vdd vdd 0 {vdd}", "Vmeas vdd vdd_dut 0", "Venable enable 0 {vdd}",
        bias_lines(has_bias, ibias_ua),
        "Vinp inp 0 dc {vdd} ac 0.5", "Vinn inn 0 dc {vdd} ac 0.5 180",
        "Xdut vdd_dut 0 ibias enable inp inn outp outn outbuf",
        CONVERTER,
        ".control", f"ac lin 1 {GHZ}g {GHZ}g",
        "let admittance = -i(vinp) / v(inp)",
        "let capacitance_ff = real(1e15 * imag(admittance) / (2 * pi * frequency))",
        "let resistance_kohm = real(1e-3 / real(admittance))",
        "print capacitance_ff resistance_kohm",
        ".endc", ".end", ""])


def pick(log, key):
    lines = [line for line in log.splitlines() if line.split()[:2] == [key, "="]]
    if len(lines) != 1:
        raise edges.MeasurementError(f"no single {key} in the log")
    words = lines[0].split()
    try:
        value = float(words[2])
    except (IndexError, ValueError):
        raise edges.MeasurementError(f"garbled {key} in the log: {lines[0]!r}") from None
    if len(words) != 3 or not np.isfinite(value):
        raise edges.MeasurementError(f"garbled {key} in the log: {lines[0]!r}")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--amplitude", type=float, default=0.3, help="tank swing a side, V")
    parser.add_argument("--ibias", type=float, help="reference current in uA in place of the bias cell")
    context = Context("outbuf", parser=parser)
    folder, includes, arguments = context.folder, context.includes(), context.args
    needed = ["outbuf"] + ([] if arguments.ibias else ["bias"])
    missing = [name for name in needed if not context.has_cell(name)]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks the cells {', '.join(missing)}")
    has_bias = not arguments.ibias
    print(f"outbuf: bias from {'the bias cell' if has_bias else 'a current source'}", flush=True)

    print(f"outbuf: {GHZ} GHz, {arguments.amplitude} V a side", flush=True)
    ngspice.run(transient_deck(includes, has_bias, arguments.amplitude, "{vdd}", arguments.ibias), folder, "on")
    data = ngspice.read_wrdata(folder / "outbuf.dat", ["outp", "outn", "supply", "bias", "inp", "inn"])
    window = data["time"] > (STOP_NS - WINDOW_NS) * 1e-9
    difference = data["outp"] - data["outn"]
    rises = edges.differential_crossings(data["time"][window], data["outp"][window],
                                         data["outn"][window])
    frequency = edges.frequency(rises)
    if abs(frequency / (GHZ * 1e9) - 1) > 0.02:
        raise edges.MeasurementError(f"output runs at {frequency / 1e9:.3f} GHz")
    swing_mv = 1e3 * np.ptp(difference[window]) / 2
    current_ma = 1e3 * (np.mean(data["supply"][window]) + np.mean(data["bias"][window]))
    common_mode = np.mean(0.5 * (data["outp"] + data["outn"])[window])

    print("outbuf: input admittance and disabled current", flush=True)
    log = ngspice.run(input_deck(includes, has_bias, arguments.ibias), folder, "input")
    capacitance = pick(log, "capacitance_ff")
    resistance = pick(log, "resistance_kohm")

    ngspice.run(transient_deck(includes, has_bias, arguments.amplitude, 0, arguments.ibias), folder, "off")
    off = ngspice.read_wrdata(folder / "outbuf.dat", ["outp", "outn", "supply", "bias", "inp", "inn"])
    off_window = off["time"] > (STOP_NS - WINDOW_NS) * 1e-9
    off_swing_mv = 1e3 * np.ptp((off["outp"] - off["outn"])[off_window]) / 2
    off_ua = 1e6 * np.mean(off["supply"][off_window])

    print(f"outbuf: output common mode {common_mode:.3f} V", flush=True)
    print(f"swing_mv = {swing_mv:.1f}")
    print(f"current_ma = {current_ma:.3f}")
    print(f"input_cap_ff = {capacitance:.2f}")
    print(f"input_res_kohm = {resistance:.2f}")
    print(f"off_swing_mv = {off_swing_mv:.2f}")
    print(f"off_current_ua = {off_ua:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasurementError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
