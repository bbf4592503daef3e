#!/usr/bin/env python3
"""Zero-state start-up bench"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
import osc  # noqa: E402

RAMP = 100e-9
STOP = 1.0e-6
# Twenty steps a cycle of band 8 at its fastest corner (6.35 GHz at fast)
TMAX = 7.8e-12
BAND = 8
BIAS_OUTPUTS = ("vco", "prescaler", "divider", "converter", "pump", "buffer")
WINDOW = 2e-9
FINAL_WINDOWS = 25
STEADY = 0.01
BIAS_BAND = 0.05
AMPLITUDE_SHARE = 0.9
DIVIDE_RATIO = 64
MINIMUM_PERIODS = 8
CYCLE_TOLERANCE = 0.5
SAVED = ("vdd", "tankp", "tankn", "vctrl", "div2p", "div2n", "div4p", "div4n", "div4", "div8", "div16", "fb",
         "fcount")


def log(message):
    print(message, file=sys.stderr, flush=True)


def deck(includes, vdd):
    """Bias, oscillator, loads and divider chain from zero with the supply ramping."""
    side = osc.cmim_side(osc.CONVERTER_LOAD_FF)
    bands = " ".join("vdd" if (BAND >> bit) & 1 else "0" for bit in range(4))
    outputs = " ".join(f"bias_{name}" for name in BIAS_OUTPUTS)
    sensed = [f"i(vsense_{name})" for name in BIAS_OUTPUTS]
    lines = [
        "* zero-state start-up",
        includes,
        ".option method=trap",
        "",
        "* Supply ramp, enables tied to it",
        f"vsupply vdd 0 pwl(0 0 {RAMP:.4e} {vdd})",
        f"xbias vdd 0 vdd {outputs} bias",
    ]
    lines += [f"vsense_{name} bias_{name} ibias_{name} 0" for name in BIAS_OUTPUTS]
    lines += [
        "",
        "* Pump input diode in place of the pump, which is idle while the detector is off",
        "xpump_input ibias_pump ibias_pump 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1",
        "",
        "* Control node forced to the mid level through the filter",
        "xforce vdd 0 0 vdd 0 pump vforce",
        "xfilter 0 pump vctrl loopfilter",
        "",
        "* Tank, buffer and converter clock input",
        "xcoil tankp tankn vdd 0 coil",
        f"xvco vdd 0 ibias_vco vdd vctrl {bands} tankp tankn vco",
        "xbuffer vdd 0 ibias_buffer vdd tankp tankn clkoutp clkoutn outbuf",
        f"xconverter_p clkoutp 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1",
        f"xconverter_n clkoutn 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1",
        "xconverter_r clkoutp clkoutn 0 rppd w=1e-6 l=7.5e-6 m=1 b=0",
        "",
        "* Divider chain to fcount",
        "xprescaler vdd 0 ibias_prescaler tankp tankn div2p div2n prescaler",
        "xdivider vdd 0 ibias_divider div2p div2n div4p div4n cml_divider",
        "xcmos vdd 0 ibias_converter div4p div4n div4 cml_to_cmos",
        "xtspc8 vdd 0 div4 div8 tspc_divider",
        "xtspc16 vdd 0 div8 div16 tspc_divider",
        "xtspc32 vdd 0 div16 fb tspc_divider",
        "xtspc64 vdd 0 fb fcount tspc_divider",
        "",
        "* Start every node at 0 V with no kick or imbalance",
        ".control",
        "save " + " ".join(f"v({node})" for node in SAVED) + " " + " ".join(sensed),
        f"tran {TMAX:.4e} {STOP:.4e} 0 {TMAX:.4e} uic",
        "set wr_singlescale",
        "wrdata startup.txt " + " ".join(f"v({node})" for node in SAVED) + " " + " ".join(sensed),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def checked(time, *values):
    """Arrays of one run as floats, refusing a garbled run."""
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(value.shape != time.shape for value in values):
        raise edges.MeasurementError("time and values must be equal 1-D arrays of two or more samples")
    if not all(np.all(np.isfinite(array)) for array in [time, *values]):
        raise edges.MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise edges.MeasurementError("time is not strictly increasing")
    return time, values


def window_means(time, value, width):
    """Time average of value over consecutive windows, keyed by the end of each window."""
    time, (value,) = checked(time, value)
    if not width > 0:
        raise edges.MeasurementError("window width must be positive")
    count = int(np.floor((time[-1] - time[0]) / width + 1e-9))
    if count < 1:
        raise edges.MeasurementError("waveform shorter than one window")
    ends = time[0] + width * np.arange(1, count + 1)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return ends, np.diff(np.interp(np.concatenate([[time[0]], ends]), time, area)) / width


def window_swings(time, positive, negative, width):
    """Half the peak-to-peak differential voltage in consecutive windows, keyed by window end."""
    time, (positive, negative) = checked(time, positive, negative)
    if not width > 0:
        raise edges.MeasurementError("window width must be positive")
    count = int(np.floor((time[-1] - time[0]) / width + 1e-9))
    if count < 1:
        raise edges.MeasurementError("waveform shorter than one window")
    differential = positive - negative
    index = np.minimum(((time - time[0]) / width).astype(int), count - 1)
    high = np.full(count, -np.inf)
    low = np.full(count, np.inf)
    np.maximum.at(high, index, differential)
    np.minimum.at(low, index, differential)
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise edges.MeasurementError("a window holds no sample")
    return time[0] + width * np.arange(1, count + 1), (high - low) / 2


def final_value(values, count, steady=STEADY):
    """Mean of the last count windows, refused while it still moves against the count before."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise edges.MeasurementError("window values must be a finite 1-D array")
    if count < 1 or values.size < 2 * count:
        raise edges.MeasurementError(f"{values.size} windows, {2 * count} needed for a final value")
    last = float(np.mean(values[-count:]))
    before = float(np.mean(values[-2 * count:-count]))
    if last == 0:
        raise edges.MeasurementError("final value is zero")
    if abs(last - before) > steady * abs(last):
        raise edges.MeasurementError(
            f"still moving at the end of the run ({before:.4g} then {last:.4g})")
    return last


def entry_time(ends, inside):
    """End of the first window of the last run of windows that meet a condition."""
    ends = np.asarray(ends, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if ends.ndim != 1 or ends.shape != inside.shape or ends.size == 0:
        raise edges.MeasurementError("window ends and flags must be equal non-empty arrays")
    if not inside[-1]:
        raise edges.MeasurementError("the condition does not hold at the end of the run")
    outside = np.nonzero(~inside)[0]
    return float(ends[0 if outside.size == 0 else outside[-1] + 1])


def settle_time(ends, values, final, band=BIAS_BAND):
    """Time from which every window value stays within band of final."""
    values = np.asarray(values, dtype=float)
    if not (np.isfinite(final) and final != 0):
        raise edges.MeasurementError("final value must be finite and non-zero")
    return entry_time(ends, np.abs(values - final) <= band * abs(final))


def rise_time(ends, values, final, share=AMPLITUDE_SHARE):
    """Time from which every window value stays at or above share of final."""
    values = np.asarray(values, dtype=float)
    if not (np.isfinite(final) and final > 0):
        raise edges.MeasurementError("final amplitude must be finite and positive")
    return entry_time(ends, values >= share * final)


def divider_start(tank_edges, divider_edges, cycles, minimum, tolerance=CYCLE_TOLERANCE):
    """First divider edge after which every period spans cycles tank cycles.

    Both trains hold edges of one direction. A period is counted in tank
    cycles interpolated between tank edges, so a delay that differs between
    edges by a fraction of a cycle does not read as a miscount.
    """
    tank_edges = np.asarray(tank_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    for name, train in (("tank", tank_edges), ("divider", divider_edges)):
        if train.ndim != 1 or not np.all(np.isfinite(train)) or np.any(np.diff(train) <= 0):
            raise edges.MeasurementError(f"{name} edges must be a finite increasing 1-D array")
    if cycles < 1 or minimum < 1 or not 0 < tolerance < 0.5 * cycles:
        raise edges.MeasurementError("cycle count, period count and tolerance must be positive")
    if tank_edges.size < 2:
        raise edges.MeasurementError("fewer than two tank edges")
    if divider_edges.size < minimum + 1:
        raise edges.MeasurementError(f"{divider_edges.size} divider edges, {minimum + 1} needed")

    # Count each period in tank cycles
    phase = np.interp(divider_edges, tank_edges, np.arange(tank_edges.size))
    covered = (divider_edges >= tank_edges[0]) & (divider_edges <= tank_edges[-1])
    spans = np.diff(phase)
    good = (np.abs(spans - cycles) <= tolerance) & covered[:-1] & covered[1:]

    # Find the last run of correct periods
    if not good[-1]:
        raise edges.MeasurementError(f"the last divider period spans {spans[-1]:.2f} tank cycles, not {cycles}")
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first < minimum:
        raise edges.MeasurementError(
            f"the divider divides correctly for {good.size - first} periods, {minimum} needed")
    return float(divider_edges[first])


def latest(times):
    """Name and time of the latest of named times."""
    if not times:
        raise edges.MeasurementError("no times to compare")
    for name, value in times.items():
        if not np.isfinite(value):
            raise edges.MeasurementError(f"{name} time is not finite")
    name = max(times, key=lambda key: times[key])
    return name, float(times[name])


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    context = Context("startup", parser=argparse.ArgumentParser(description="zero-state start-up bench"))
    folder = context.folder
    log(f"startup bench at {context.corner or 'sign-off corner'}, {context.vdd} V, in {folder}")
    for cell in ("bias", "vforce", "loopfilter", "vco", "outbuf", "prescaler", "cml_divider",
                 "cml_to_cmos", "tspc_divider"):
        if not context.has_cell(cell):
            raise ngspice.SimulationError(f"the netlist holds no {cell} cell")
    sources = context.header + context.netlist
    if "subckt coil" not in sources.lower() and "coil.lib" not in sources:
        raise ngspice.SimulationError("neither the header nor the netlist brings in the coil model")

    # Run from zero
    start = cpu_seconds()
    (folder / "startup.txt").unlink(missing_ok=True)
    log(f"running {STOP * 1e9:.0f} ns with a {TMAX * 1e12:.1f} ps maximum step")
    ngspice.run(deck(context.includes(), context.vdd), folder, name="startup")
    cpu = cpu_seconds() - start
    columns = list(SAVED) + [f"i_{name}" for name in BIAS_OUTPUTS]
    wave = ngspice.read_wrdata(folder / "startup.txt", columns)
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    wave = {key: value[keep] for key, value in wave.items()}
    time = wave["time"]
    if time[-1] < STOP * 0.999:
        raise ngspice.SimulationError(f"the run ended at {time[-1] * 1e9:.1f} ns")
    log(f"{time.size} time points, {cpu:.0f} s of CPU")

    # Check the zero state
    first = max(abs(wave[node][0]) for node in SAVED)
    if first > 1e-6:
        raise edges.MeasurementError(f"the run does not start from zero ({first:.3g} V)")

    # Time the bias currents
    settled = {}
    for name in BIAS_OUTPUTS:
        ends, means = window_means(time, wave[f"i_{name}"], WINDOW)
        try:
            final = final_value(means, FINAL_WINDOWS)
            settled[name] = settle_time(ends, means, final)
        except edges.MeasurementError as error:
            raise edges.MeasurementError(f"no bias start seen on ibias_{name}: {error}") from error
        log(f"ibias_{name}: {final * 1e6:.2f} uA from {settled[name] * 1e9:.0f} ns")
    slowest, bias_start = latest(settled)
    log(f"ibias_{slowest} settles last")

    # Time the tank amplitude
    ends, swings = window_swings(time, wave["tankp"], wave["tankn"], WINDOW)
    try:
        amplitude = final_value(swings, FINAL_WINDOWS)
        osc_start = rise_time(ends, swings, amplitude)
    except edges.MeasurementError as error:
        raise edges.MeasurementError(f"no oscillator start seen: {error}") from error
    tank_edges = edges.differential_crossings(time, wave["tankp"], wave["tankn"], "rise")
    tank_hz = edges.frequency(tank_edges[tank_edges >= time[-1] - FINAL_WINDOWS * WINDOW])
    log(f"tank: {amplitude * 1e3:.0f} mV differential peak at {tank_hz / 1e9:.4f} GHz "
        f"({1 / (tank_hz * TMAX):.1f} steps a cycle at most) from {osc_start * 1e9:.0f} ns")
    tail = time >= time[-1] - FINAL_WINDOWS * WINDOW
    log(f"vctrl over the last {FINAL_WINDOWS * WINDOW * 1e9:.0f} ns: {np.mean(wave['vctrl'][tail]):.4f} V mean, "
        f"{np.ptp(wave['vctrl'][tail]) * 1e3:.0f} mV peak to peak")

    # Time the divider from its edges
    level = wave["fcount"] - wave["vdd"] / 2
    divider = {}
    for direction in ("rise", "fall"):
        train = edges.crossings(time, level, 0.0, direction)
        try:
            divider[direction] = divider_start(tank_edges, train, DIVIDE_RATIO, MINIMUM_PERIODS)
        except edges.MeasurementError as error:
            raise edges.MeasurementError(f"no divider start seen on {direction} edges of fcount: {error}") from error
        log(f"fcount: {train.size} {direction} edges, divides by {DIVIDE_RATIO} from {divider[direction] * 1e9:.0f} ns")
    _, divider = latest(divider)

    # Report
    slowest, start_time = latest({"bias": bias_start, "oscillator": osc_start, "divider": divider})
    log(f"the {slowest} starts last")
    if start_time > time[-1] - 2 * FINAL_WINDOWS * WINDOW:
        raise edges.MeasurementError(f"the {slowest} starts at {start_time * 1e9:.0f} ns, "
                                     "too late in the run to confirm its final state")
    print(f"bias_start_ns = {bias_start * 1e9:.1f}")
    print(f"osc_start_ns = {osc_start * 1e9:.1f}")
    print(f"divider_start_ns = {divider * 1e9:.1f}")
    print(f"start_ns = {start_time * 1e9:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasurementError, OSError, ValueError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
