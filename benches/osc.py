#!/usr/bin/env python3
"""Oscillator bench"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import bands, edges, ngspice, tail  # noqa: E402
from benchtools.context import Context  # noqa: E402

WINDOW = (0.30, 0.85)
BAND_COUNT = 16
# The kicked tank starts at full swing; each read ends on the tail gate, which must
# lie within tail.GATE_TOLERANCE of its DC operating point over the read
SETTLE = 2e-9
MEASURE = 3e-9
# Take 50 steps a cycle at 6.8 GHz, the top of the prescaler's range
TIME_STEP = 2.94e-12
MIN_CYCLES = 15
BIAS_CURRENT = 50e-6
LOW_BIAS_SCALE = 0.65
KICK = 0.05
CONVERTER_LOAD_FF = 100.0
NEEDED = ("vco", "prescaler", "cml_divider", "outbuf", "bias")


def log(message):
    print(message, file=sys.stderr, flush=True)


def cell_names(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.M | re.I)
    if not match:
        raise ngspice.SimulationError("the model header sets no vdd parameter")
    return float(match.group(1))


def cmim_side(capacitance_ff):
    """Side in um of a square cap_cmim (1.5 fF/um2 plus 0.04 fF/um of edge)."""
    area, edge = 1.5, 0.16
    return (-edge + np.sqrt(edge * edge + 4 * area * capacitance_ff)) / (2 * area)


def require(cells):
    """Stop when a cell that the tank needs beside it is missing from the netlist."""
    missing = [name for name in NEEDED if name not in cells]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks the cells {', '.join(missing)}")


def load_lines(cells, loaded):
    """Tank loads: the prescaler with the second divider, and the output buffer into the converter model."""
    if not loaded:
        return ["* bare tank"]
    require(cells)
    side = cmim_side(CONVERTER_LOAD_FF)
    return ["xprescaler vdd 0 ibias_prescaler outp outn prescaler_p prescaler_n prescaler",
            "xdivider vdd 0 ibias_divider prescaler_p prescaler_n divider_p divider_n cml_divider",
            "xbuffer vdd 0 ibias_buffer enable outp outn buffer_p buffer_n outbuf",
            f"xconverter_p buffer_p 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1",
            f"xconverter_n buffer_n 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1",
            "xconverter_r buffer_p buffer_n 0 rppd w=1e-6 l=7.5e-6 m=1 b=0"]


def bias_lines(cells, bias_scale):
    """Bias currents from the bias cell, with only the low-bias stress run on a scaled source."""
    require(cells)

    # Sink the bias cell's own vco output when the oscillator takes a scaled current
    vco_output = "ibias_vco" if bias_scale == 1.0 else "ibias_spare"
    lines = [f"xbias vdd 0 enable {vco_output} ibias_prescaler ibias_divider ibias_converter "
             "ibias_pump ibias_buffer bias",
             "xsink_converter ibias_converter ibias_converter 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
             "xsink_pump ibias_pump ibias_pump 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"]
    if bias_scale != 1.0:
        lines += ["xsink_spare ibias_spare ibias_spare 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
                  f"i_ibias_vco vdd ibias_vco {BIAS_CURRENT * bias_scale:.4g}"]
    return lines


def deck(includes, cells, cases, vdd, loaded=True, bias_scale=1.0, stop=SETTLE + MEASURE, step=TIME_STEP,
         options=ngspice.TANK_OPTIONS):
    """One deck that runs a transient for each (band, vctrl, file) case."""
    lines = ["* oscillator bench"]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["vsupply vdd 0 {vdd}",
              "vtank vdd_tank 0 {vdd}",
              "venable enable 0 {vdd}",
              f"vtune vtune 0 {cases[0][1]}",
              "xcoil outp outn vdd_tank 0 coil",
              "xvco vdd_tank 0 ibias_vco enable vtune band0 band1 band2 band3 outp outn vco"]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += bias_lines(cells, bias_scale)
    lines += load_lines(cells, loaded)

    # Kick the tank so every run starts the same way, its tail gate started below its operating point
    lines += tail.start_lines(tail.GATE_NODE)
    lines += [f".ic v(outp)={vdd + KICK:.4f} v(outn)={vdd - KICK:.4f}",
              f".options {options}",
              f".save v(outp) v(outn) i(vtank) v({tail.GATE_NODE})",
              ".control",
              "set wr_singlescale"]

    # Take the gate's start from the middle case
    def case_lines(band, vctrl):
        return [f"alter vband{bit} dc={vdd * ((band >> bit) & 1):.4f}" for bit in range(4)] + [
            f"alter vtune dc={vctrl:.5f}"]

    middle = cases[len(cases) // 2]
    lines += tail.start_control(tail.GATE_NODE, step, case_lines(*middle[:2]))
    for band, vctrl, name in cases:
        lines += case_lines(band, vctrl)
        lines += [f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
                  f"wrdata {name} v(outp) v(outn) i(vtank) v({tail.GATE_NODE})",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path, point, settle=SETTLE, min_cycles=MIN_CYCLES):
    """Frequency, single-ended peak swing, tank supply current and tail gate offset of one run.

    point is the gate's operating point from the deck's DC solution.
    """
    wave = ngspice.read_wrdata(path, ["outp", "outn", "itank", "gate"])
    time = wave["time"]
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, outp, outn, itank, gate = (wave[key][keep] for key in ("time", "outp", "outn", "itank", "gate"))
    if not all(np.all(np.isfinite(column)) for column in (time, outp, outn, itank, gate)):
        raise edges.MeasurementError(f"{path}: non-finite sample")

    # End the read on the tail gate against its DC operating point
    try:
        gate_offset = tail.gate_offset(time, gate, [(settle, time[-1])], point)
    except edges.MeasurementError as error:
        raise edges.MeasurementError(f"{path}: {error}") from error
    window = time >= settle
    if np.count_nonzero(window) < 100:
        raise edges.MeasurementError(f"{path}: too few samples after settling")
    time, outp, outn, itank = time[window], outp[window], outn[window], itank[window]

    # Refuse a tank that is dying out
    differential = outp - outn
    half = time < time[0] + (time[-1] - time[0]) / 2
    early, late = np.ptp(differential[half]), np.ptp(differential[~half])
    if late < 0.2 or late < 0.95 * early:
        raise edges.MeasurementError(
            f"{path}: no sustained oscillation (differential {early:.3f} V then {late:.3f} V peak to peak)")

    rising = edges.differential_crossings(time, outp, outn, "rise")
    if rising.size - 1 < min_cycles:
        raise edges.MeasurementError(f"{path}: {rising.size - 1} cycles measured, {min_cycles} needed")
    frequency = edges.frequency(rising)
    span = (time >= rising[0]) & (time <= rising[-1])
    swing = max(np.ptp(outp[span]), np.ptp(outn[span])) / 2
    current = -np.trapezoid(itank[span], time[span]) / (time[span][-1] - time[span][0])
    return {"frequency": frequency, "swing": swing, "current": current, "gate_offset": gate_offset,
            "gate_v": float(point)}


def sweep(includes, cells, vdd, cases, folder, name, loaded=True, bias_scale=1.0, measure_time=MEASURE,
          min_cycles=MIN_CYCLES):
    """Run a list of (band, vctrl) cases in one deck and measure each.

    A shorter measure_time and min_cycles serve a search that needs a few MHz only.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    named = [(band, vctrl, f"{name}_band{band:02d}_v{vctrl * 1000:.0f}.txt") for band, vctrl in cases]
    for _, _, file_name in named:
        (folder / file_name).unlink(missing_ok=True)
    log = ngspice.run(deck(includes, cells, named, vdd, loaded, bias_scale, SETTLE + measure_time), folder, name)
    point = tail.gate_point(log)
    return [measure(folder / file_name, point, SETTLE, min_cycles) for _, _, file_name in named]


def prepare(header_text, netlist_text, folder):
    """Write the header and cells beside the decks and return what a sweep needs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    cells = cell_names(netlist_text)
    require(cells)
    return [folder / "header.spice", folder / "cells.spice"], cells, supply_voltage(header_text)


def oscillator_frequency(header_text, netlist_text, band, vctrl, folder, loaded=True):
    """Oscillation frequency in Hz at one band code and control voltage."""
    includes, cells, vdd = prepare(header_text, netlist_text, folder)
    return sweep(includes, cells, vdd, [(band, vctrl)], folder, "point", loaded)[0]["frequency"]


def tune(header_text, netlist_text, target_hz, folder):
    """Band, control voltage and local gain (Hz/V) that put the oscillator on target_hz."""
    includes, cells, vdd = prepare(header_text, netlist_text, folder)
    known = {}

    def frequency_at(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in known:
            known[key] = sweep(includes, cells, vdd, [(band, vctrl)], folder, "tune")[0]["frequency"]
            log(f"tune: band {band} at {vctrl:.4f} V gives {known[key] / 1e9:.5f} GHz")
        return known[key]

    # Find the band whose mid-window frequency is nearest
    middle = sum(WINDOW) / 2
    low, high = 0, BAND_COUNT - 1
    while low < high:
        probe = (low + high) // 2
        if frequency_at(probe, middle) < target_hz:
            low = probe + 1
        else:
            high = probe
    band = low
    if band > 0 and abs(frequency_at(band - 1, middle) - target_hz) < abs(frequency_at(band, middle) - target_hz):
        band -= 1

    # Fit a parabola through three points and solve for the target
    voltages = np.array([WINDOW[0], middle, WINDOW[1]])
    values = np.array([frequency_at(band, v) for v in voltages])
    if not values[0] <= target_hz <= values[2]:
        raise edges.MeasurementError(
            f"target {target_hz / 1e9:.4f} GHz lies outside band {band} "
            f"({values[0] / 1e9:.4f} to {values[2] / 1e9:.4f} GHz)")
    curve = np.polyfit(voltages, values, 2)
    roots = np.roots(curve - np.array([0, 0, target_hz]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and WINDOW[0] - 0.05 <= r.real <= WINDOW[1] + 0.05]
    if not roots:
        raise edges.MeasurementError("no control voltage reaches the target on the fitted curve")
    vctrl = min(roots, key=lambda r: abs(r - middle))
    slope = np.polyval(np.polyder(curve), vctrl)

    # Refine with the local slope until within 0.2 MHz
    for _ in range(4):
        error = frequency_at(band, vctrl) - target_hz
        if abs(error) < 0.2e6:
            break
        vctrl -= error / slope
    else:
        raise edges.MeasurementError(f"tuning missed {target_hz / 1e9:.4f} GHz by {error / 1e6:.2f} MHz")
    return band, float(vctrl), float(slope)


def main():
    parser = argparse.ArgumentParser(description="Oscillator band table over the control window")
    context = Context("osc", parser=parser)
    folder, header_text, netlist_text = context.folder, context.header, context.netlist
    includes = [context.header_path.resolve(), context.netlist_path.resolve()]
    corner = context.corner or "?"
    cells = cell_names(netlist_text)
    require(cells)
    vdd = supply_voltage(header_text)
    log(f"osc: corner {corner}, vdd {vdd} V, cells beside the vco: {', '.join(NEEDED[1:])}")

    # Sweep every band at both ends of the window, one deck per end
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for vctrl in WINDOW:
            cases = [(band, vctrl) for band in range(BAND_COUNT)]
            jobs[vctrl] = pool.submit(sweep, includes, cells, vdd, cases, folder, f"window_{vctrl * 1000:.0f}")
        low_bias = pool.submit(sweep, includes, cells, vdd, [(0, WINDOW[0])], folder, "low_bias",
                               True, LOW_BIAS_SCALE)
        results = {vctrl: job.result() for vctrl, job in jobs.items()}
        weak = low_bias.result()[0]
    log(f"osc: band 0 at {WINDOW[0]} V with the bias {100 * (1 - LOW_BIAS_SCALE):.0f}% low "
        f"sustains {weak['swing'] * 1000:.0f} mV")

    # Write the band table
    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "frequency_hz"])
        for band in range(BAND_COUNT):
            for vctrl in WINDOW:
                writer.writerow([band, vctrl, f"{results[vctrl][band]['frequency']:.6e}"])
    for band in range(BAND_COUNT):
        low, high = (results[v][band]["frequency"] for v in WINDOW)
        log(f"osc: band {band:2d}  {low / 1e9:.4f} to {high / 1e9:.4f} GHz")

    table = np.array([[results[v][band]["frequency"] for v in WINDOW] for band in range(BAND_COUNT)])
    low_hz, high_hz = bands.coverage(table)
    overlap = bands.overlaps(table)
    gains = [bands.gain(table[band, 0], table[band, 1], *WINDOW) for band in range(BAND_COUNT)]
    every = [run for vctrl in WINDOW for run in results[vctrl]]
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise edges.MeasurementError("frequency does not rise with the band code")

    print(f"low_ghz = {low_hz / 1e9:.4f}")
    print(f"high_ghz = {high_hz / 1e9:.4f}")
    print(f"overlap_min = {overlap.min():.3f}")
    print(f"kvco_min_mhz_v = {min(gains) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(gains) / 1e6:.1f}")
    print(f"swing_se_mv = {min(run['swing'] for run in every) * 1000:.0f}")
    print(f"swing_se_max_mv = {max(run['swing'] for run in every) * 1000:.0f}")
    print(f"swing_low_bias_mv = {weak['swing'] * 1000:.0f}")
    print(f"ivdd_ma = {max(run['current'] for run in every) * 1000:.3f}")
    print(f"gate_offset_mv = {max((run['gate_offset'] for run in every), key=abs) * 1000:+.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasurementError, OSError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
