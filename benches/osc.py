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
         options=ngspice.TANK_OPTIONS, setups=None):
    """One deck that runs a transient for each (band, vctrl, file) case.

    The cases share the middle one's gate start, which serves cases that
    differ in band and control voltage only, since neither moves the gate's
    operating point. setups gives each case control lines of its own (alter
    lines); each case then prints its own operating point and starts its gate
    below it by the step that the first case's short run reads.
    """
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

    if setups is None:
        middle = cases[len(cases) // 2]
        lines += tail.start_control(tail.GATE_NODE, step, case_lines(*middle[:2]))
    elif len(setups) != len(cases):
        raise ValueError(f"{len(setups)} setups for {len(cases)} cases")
    for index, (band, vctrl, name) in enumerate(cases):
        setup = case_lines(band, vctrl)
        if setups is not None:
            setup += list(setups[index])
            if index == 0:
                lines += tail.start_control(tail.GATE_NODE, step, setup)
            else:
                lines += tail.start_again(tail.GATE_NODE, setup)
        lines += setup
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


# Kicked runs with a small DC current step into one node each, against a baseline. Each path into
# the tank is sensed at the nodes that its pushing is read on, the buffer's at its tail gate and at
# the common mode of its input gates, so it takes a step at each.
PUSH_STEPS = {"gate": ("gate", "ibias_vco", 1e-6), "prescaler": ("prescaler", "ibias_prescaler", 3e-6),
              "buffer": ("buffer", "ibias_buffer", 3e-6), "buffer_input": ("buffer", "xbuffer.cm", 5e-6)}
PUSH_NODES = {"gate": (tail.GATE_NODE,), "prescaler": ("ibias_prescaler",), "buffer": ("xbuffer.ngate", "xbuffer.cm")}

# Loads' input gates, whose moves the runs report beside the sensed nodes'
PUSH_WATCH = ("xprescaler.gate_p", "xbuffer.gp")

# Start the read once the loads' input bias has settled from the kick. In a hand run at tt,
# band 10, 0.5394 V, on the working tree after commit fc01ec7, the prescaler's and buffer's pin
# steps moved the tank by 2.621 and 1.246 MHz from 1.5 to 3 ns, 2.713 and 1.329 MHz from 3 to
# 6 ns, and 2.722 and 1.327 MHz from 4.5 to 6 ns.
PUSH_SETTLE = 3e-9
PUSH_MEASURE = 3e-9

# A step must move the tank by more than three standard errors of the difference of two reads
PUSH_SIGMAS = 3
PUSH_CONDITION = 100.0


def sensed_nodes():
    return [node for nodes in PUSH_NODES.values() for node in nodes] + list(PUSH_WATCH)


def push_deck(includes, cells, vdd, band, vctrl, names, stop):
    """The oscillator bench's deck with a DC source into each stepped node, one case by alter for each name.

    names maps each case's file to the step it takes, or to None for the
    baseline. A step into the tail's bias moves the gate's operating point, so
    each case prints its own and starts its gate from it. Each case also
    writes the sensed nodes' waveforms beside its own.
    """
    setups = [[f"alter istep_{step} dc={size if step == stepped else 0:.4e}"
               for step, (_, _, size) in PUSH_STEPS.items()] for stepped in names.values()]
    lines = deck(includes, cells, [(band, vctrl, name) for name in names], vdd, True, 1.0, stop,
                 setups=setups).splitlines()
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata ")]
    if len(writes) != len(names) or ".control" not in lines:
        raise ngspice.SimulationError("the oscillator deck does not write one transient for each case")
    sensed = " ".join(f"v({node})" for node in sensed_nodes())
    added = {lines.index(".control"): [f"istep_{step} 0 {node} dc 0" for step, (_, node, _) in PUSH_STEPS.items()]
             + [f".save {sensed}"]}
    for name, write in zip(names, writes):
        added[write + 1] = [f"wrdata {Path(name).stem}_nodes.txt {sensed}"]
    text = []
    for index, line in enumerate(lines):
        text += added.get(index, [])
        text.append(line)
    return "\n".join(text) + "\n"


def fitted_frequency(path, settle):
    """Tank frequency from a line through the rising crossings after settle, and its standard error."""
    wave = ngspice.read_wrdata(path, ["outp", "outn", "itank", "gate"])
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0]) & (wave["time"] >= settle)
    rising = edges.differential_crossings(wave["time"][keep], wave["outp"][keep], wave["outn"][keep], "rise")
    if rising.size < MIN_CYCLES + 1:
        raise edges.MeasurementError(f"{path}: {rising.size - 1} cycles read, {MIN_CYCLES} needed")
    numbers = np.arange(rising.size)
    coefficients, residuals, *_ = np.polyfit(numbers, rising, 1, full=True)
    period = coefficients[0]
    spread = np.sqrt(float(residuals[0]) / (rising.size - 2)) if residuals.size else 0.0
    error = spread / np.sqrt(np.sum((numbers - numbers.mean()) ** 2))
    return 1 / period, error / period ** 2


def pushing(includes, cells, vdd, band, vctrl, folder, steps=None):
    """Tank frequency per volt on the tail gate and per ampere into the prescaler's and buffer's bias pins.

    One kicked run of the oscillator bench's deck with the real bias cell and
    loads gives the baseline, and one more each step, a DC current of a few
    uA into a bias pin or into the buffer's input common mode. Each read
    starts once the loads have settled and ends on the tail gate, as every
    oscillator read does. The volts that the steps move each path's sensed
    nodes give its pushing per volt on each (``hz_per_v``, by node). Each
    step's change of the tank and the volts it moves every saved node are
    given as well. steps names the steps to run, all of them by default; a
    path whose sensed nodes outnumber its steps then gets no pushing per volt.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = list(PUSH_STEPS) if steps is None else list(steps)
    unknown = set(steps) - set(PUSH_STEPS)
    if unknown:
        raise ValueError(f"no pushing step {', '.join(sorted(unknown))}")
    names = {"baseline.txt": None, **{f"{step}.txt": step for step in steps}}
    for name in names:
        for stale in (name, f"{Path(name).stem}_nodes.txt"):
            (folder / stale).unlink(missing_ok=True)
    log_text = ngspice.run(push_deck(includes, cells, vdd, band, vctrl, names, PUSH_SETTLE + PUSH_MEASURE),
                           folder, "push")
    points = tail.gate_points(log_text)
    if len(points) != len(names):
        raise ngspice.SimulationError(f"the pushing deck printed {len(points)} gate operating points for "
                                      f"{len(names)} cases")

    # Read each run's frequency and its sensed nodes at the DC solution, the gate at its printed operating
    # point because the run starts it below
    reads = {}
    for (name, stepped), point in zip(names.items(), points):
        checked = measure(folder / name, point, PUSH_SETTLE)
        frequency, error = fitted_frequency(folder / name, PUSH_SETTLE)
        nodes = ngspice.read_wrdata(folder / f"{Path(name).stem}_nodes.txt", sensed_nodes())
        dc = {node: float(nodes[node][0]) for node in sensed_nodes()}
        dc[tail.GATE_NODE] = point
        reads[stepped] = {"frequency": frequency, "error": error, "gate_offset": checked["gate_offset"], "nodes": dc}
    base = reads[None]

    # Take each step's change against the baseline
    figures = {"frequency_hz": base["frequency"],
               "gate_offset_v": max((read["gate_offset"] for read in reads.values()), key=abs),
               "hz_per_v": {}, "changes_hz": {}, "moved_v": {}}
    changes, moves = {}, {}
    for step in steps:
        path, node, size = PUSH_STEPS[step]
        read = reads[step]
        change = read["frequency"] - base["frequency"]
        resolution = PUSH_SIGMAS * np.hypot(read["error"], base["error"])
        if not np.isfinite(change) or abs(change) <= resolution:
            raise edges.MeasurementError(f"a {size * 1e6:.1f} uA step into {node} moved the tank by "
                                         f"{change / 1e3:+.1f} kHz, within the read's {resolution / 1e3:.1f} kHz")
        changes[step] = change
        moves[step] = [read["nodes"][sensed] - base["nodes"][sensed] for sensed in PUSH_NODES[path]]
        figures["changes_hz"][step] = change
        figures["moved_v"][step] = {sensed: read["nodes"][sensed] - base["nodes"][sensed] for sensed in sensed_nodes()}
        figures[f"{step}_resolution_hz"] = resolution
        if step == path:
            figures[f"{step}_hz_per_a"] = change / size
            figures[f"{step}_ohm"] = moves[step][0] / size

    # Solve each path's pushing per volt on its sensed nodes from its steps
    for path, nodes in PUSH_NODES.items():
        owned = [step for step in steps if PUSH_STEPS[step][0] == path]
        if len(owned) < len(nodes) and len(steps) < len(PUSH_STEPS):
            continue
        moved = np.array([moves[step] for step in owned])
        if moved.shape != (len(nodes), len(nodes)) or not np.all(np.isfinite(moved)):
            raise edges.MeasurementError(f"the {path} path has {len(owned)} steps for {len(nodes)} sensed nodes")
        if np.max(np.abs(moved)) < 1e-5 or np.linalg.cond(moved) > PUSH_CONDITION:
            raise edges.MeasurementError(f"the {path} path's steps moved {', '.join(nodes)} by "
                                         f"{np.array2string(moved * 1e3, precision=4)} mV, which cannot "
                                         "tell the nodes apart")
        slopes = np.linalg.solve(moved, np.array([changes[step] for step in owned]))
        figures["hz_per_v"].update({node: float(slope) for node, slope in zip(nodes, slopes)})
        figures[f"{path}_hz_per_v"] = float(slopes[0])
    for name in ("gate_hz_per_v", "prescaler_hz_per_a", "buffer_hz_per_a"):
        if not np.isfinite(figures.get(name, np.nan)):
            raise edges.MeasurementError(f"the pushing runs gave no {name}")
    return figures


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
    global TIME_STEP
    parser = argparse.ArgumentParser(description="Oscillator band table over the control window")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="scale of the transient step, 0.5 to read the tank at half the step")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="decks run at once")
    context = Context("osc", parser=parser)
    if not 0 < context.args.step_scale <= 1:
        raise ValueError(f"step scale {context.args.step_scale} lies outside 0 to 1")
    TIME_STEP *= context.args.step_scale
    folder, header_text, netlist_text = context.folder, context.header, context.netlist
    includes = [context.header_path.resolve(), context.netlist_path.resolve()]
    corner = context.corner or "?"
    cells = cell_names(netlist_text)
    require(cells)
    vdd = supply_voltage(header_text)
    log(f"osc: corner {corner}, vdd {vdd} V, step {TIME_STEP * 1e12:.3f} ps, "
        f"cells beside the vco: {', '.join(NEEDED[1:])}")

    # Sweep every band at both ends of the window, one deck per end
    jobs = {}
    with ThreadPoolExecutor(max_workers=context.args.jobs) as pool:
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
