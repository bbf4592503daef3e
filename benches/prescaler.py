#!/usr/bin/env python3
"""Prescaler range bench"""

import argparse
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
import osc  # noqa: E402

SETTLE_CYCLES = 16
COUNT_CYCLES = 64
SPARE_CYCLES = 4
# Fifty steps a cycle, as in the other frequency benches. At slow and 6.8 GHz the counts on either
# side of the sensitivity (203.6 and 218.9 mV) are those of a run with 60.
STEPS_PER_CYCLE = 50
NEEDED = ("prescaler", "cml_divider", "cml_to_cmos", "tspc_divider", "bias", "vco", "outbuf")
SOURCE_RESISTANCE = 200.0

# Divide range beyond the row, walked outward from its ends at the tank's swing (make prescaler-range)
RANGE_LOW_SEARCH = (4.5e9, 2.5e9)
RANGE_HIGH_SEARCH = (7.5e9, 9.0e9, 12.0e9)
RANGE_REFINEMENTS = 2

# Sensitivity bisection from the tank's swing down towards zero, to a sixteenth of the swing
# (29 to 31 mV), well inside the 3 dB between the row's limit and the smallest tank swing
SENSITIVITY_STEPS = 4

# Drive from the lowest band, whose tank has the most capacitance and so the least swing;
# make prescaler-range checks that against every band at each corner
DRIVE_BANDS = (0,)


class BenchError(RuntimeError):
    pass


def require(netlist, names):
    """Stop when a cell that the bench needs is missing from the netlist."""
    text = Path(netlist).read_text()
    missing = [name for name in names
               if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise BenchError(f"the netlist lacks the cells {', '.join(missing)}")


def bias_lines(ports):
    """The bias cell feeding the named ibias nets.

    ports maps a bias cell output (ibias_prescaler, ...) to the bench net it feeds.
    Outputs that the bench does not use are sunk by diode-connected devices so the
    cell sees its usual load.
    """
    outputs = ["ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_pump",
               "ibias_buffer"]
    nets = [ports.get(output, f"spare_{output}") for output in outputs]
    lines = [f"Xbias vdd 0 vdd {' '.join(nets)} bias"]
    for output, net in zip(outputs, nets):
        if output not in ports:
            lines.append(f"XMspare_{output} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1")
    return lines


def divider_chain(netlist, dut):
    """The prescaler, cml_divider, cml_to_cmos and one tspc_divider, with the cell under test alone on vdd_dut."""
    require(netlist, ("prescaler", "cml_divider", "cml_to_cmos", "tspc_divider", "bias"))
    supply = {"prescaler": "vdd_load", "cml_divider": "vdd_load"}
    supply[dut] = "vdd_dut"
    lines = [f"Xprescaler {supply['prescaler']} 0 ib_pre clkp clkn pre_p pre_n prescaler",
             f"Xdivider {supply['cml_divider']} 0 ib_div pre_p pre_n div_p div_n cml_divider",
             "Xconverter vdd_load 0 ib_conv div_p div_n conv_out cml_to_cmos",
             "Xtspc vdd_load 0 conv_out tspc_out tspc_divider"]
    return lines + bias_lines({"ibias_prescaler": "ib_pre", "ibias_divider": "ib_div",
                               "ibias_converter": "ib_conv"})


def start_state():
    """Initial conditions that tip each divider out of its balanced operating point.

    The bench is exactly symmetric, so without them a latch pair can sit at its
    metastable point for the whole run.
    """
    return [f".ic v({positive})={{vdd-0.05}} v({negative})={{vdd-0.3}}"
            for positive, negative in (("pre_p", "pre_n"), ("div_p", "div_n"))]


def transient_deck(title, header, netlist, chain, source, frequency, amplitude, common, resistance):
    period = 1.0 / frequency
    stop = (SETTLE_CYCLES + COUNT_CYCLES + SPARE_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    # Size a 2 um rppd from its typical 260.5 Ohm/sq and 17.5 Ohm at each contact head
    resistor_length = (resistance - 35.0) * 2.006 / 260.5 * 1e-6
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the block under test alone on vdd_dut",
        "Vdd vdd 0 {vdd}",
        "Vdut vdd_dut 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        "",
        "* differential sine through the source resistance",
        f"Vsrc_p src_p 0 sin({common} {amplitude} {frequency:.6e} 0 0 0)",
        f"Vsrc_n src_n 0 sin({common} {amplitude} {frequency:.6e} 0 0 180)",
        f"XRsrc_p src_p clkp 0 rppd w=2e-6 l={resistor_length:.3e} m=1 b=0",
        f"XRsrc_n src_n clkn 0 rppd w=2e-6 l={resistor_length:.3e} m=1 b=0",
        "",
        *chain,
        "",
        "* start the latches off balance to shorten the run; the start from balance is the start-up bench's",
        *start_state(),
        "",
        ".control",
        "set wr_singlescale",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {source} v(clkp) v(clkn) v(pre_p) v(pre_n) v(div_p) v(div_n) i(Vdut) i(Vload)",
        ".endc",
        ".end",
        "",
    ])


def count_cycles(time, positive, negative, period, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Rising differential crossings in a window of whole input cycles.

    The window opens half an input period before the first output edge after
    settling, so a correct output of any ratio never has an edge near either
    end of it.
    """
    rising = edges.differential_crossings(time, positive, negative, "rise")
    start = settle * period
    after = rising[rising >= start]
    if after.size and after[0] - period / 2 + count * period <= time[-1]:
        start = after[0] - period / 2
    stop = start + count * period
    if time[-1] < stop:
        raise edges.MeasurementError("waveform ends before the count window")
    return int(np.count_nonzero((rising >= start) & (rising < stop)))


def window(time, start, stop):
    mask = (time >= start) & (time < stop)
    if np.count_nonzero(mask) < 10:
        raise edges.MeasurementError("too few samples in the measurement window")
    return mask


def mean_current(time, current, mask):
    """Time-averaged supply current in mA, positive into the cell."""
    return float(-np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]) * 1e3)


def measure_point(chain, files, bench, dut, frequency, amplitude, common, resistance, name):
    """Run one transient of the chain and return its row of measured figures.

    The row counts the output cycles of the cell under test over the count
    window and marks a miscount where the count is not the exact share of
    the input cycles.
    """
    header, netlist, folder = files
    columns = ["clkp", "clkn", "pre_p", "pre_n", "div_p", "div_n", "i_dut", "i_load"]
    output, ratio = (("pre_p", "pre_n"), 2) if dut == "prescaler" else (("div_p", "div_n"), 4)
    wave = f"{name}.txt"
    deck = transient_deck(f"* {bench} at {frequency / 1e9:.3f} GHz, {amplitude * 1e3:.1f} mV", header, netlist,
                          chain, wave, frequency, amplitude, common, resistance)
    ngspice.run(deck, folder, name=name)
    data = ngspice.read_wrdata(Path(folder) / wave, columns)
    period = 1.0 / frequency
    time = data["time"]
    mask = window(time, SETTLE_CYCLES * period, (SETTLE_CYCLES + COUNT_CYCLES) * period)
    cycles = count_cycles(time, data[output[0]], data[output[1]], period)
    return {
        "frequency": frequency,
        "cycles": cycles,
        "miscount": cycles != COUNT_CYCLES // ratio,
        "dut_ma": mean_current(time, data["i_dut"], mask),
        "swing": float(np.ptp(data[output[0]][mask])),
        "common": float(np.mean(0.5 * (data[output[0]][mask] + data[output[1]][mask]))),
        "input_swing": float(np.ptp(data["clkp"][mask])),
    }


def sweep(context, bench, dut, frequencies, amplitude, common, resistance):
    """Run one transient per input frequency and return rows of measured figures."""
    files = (context.header_path.resolve(), context.netlist_path.resolve(), context.folder)
    chain = divider_chain(files[1], dut)
    print(f"{bench}: corner {context.corner or 'from sign-off'}, {amplitude * 1e3:.0f} mV a side", file=sys.stderr)
    rows = []
    for frequency in frequencies:
        name = f"f{frequency / 1e9:.2f}".replace(".", "p")
        rows.append(measure_point(chain, files, bench, dut, frequency, amplitude, common, resistance, name))
        print(f"{bench}: {frequency / 1e9:.2f} GHz in, {rows[-1]['cycles']} output cycles of {dut} in "
              f"{COUNT_CYCLES} input cycles, {rows[-1]['dut_ma']:.3f} mA", file=sys.stderr)
    return rows, files


def summary(rows):
    """Miscount total and the edges of the passing run of frequencies.

    fmin and fmax are the lowest and highest swept frequencies of the longest
    unbroken run of passing points, so they only bound the range to one step.
    """
    miscounts = sum(1 for row in rows if row["miscount"])
    best = []
    current = []
    for row in rows:
        if row["miscount"]:
            current = []
            continue
        current.append(row)
        if len(current) > len(best):
            best = list(current)
    return miscounts, best


def range_edge(divides, edge, search, refinements):
    """Farthest frequency from edge that still divides, and whether the search ran out of points.

    divides(frequency) runs one point. The walk goes out through search in
    order and stops at the first failure, then halves the gap between the
    last pass and that failure refinements times. The result is always a
    frequency that divided (edge itself when the first step fails); the
    points between the tested ones are not run.
    """
    passing = edge
    for frequency in search:
        if not divides(frequency):
            failing = frequency
            break
        passing = frequency
    else:
        return passing, True

    for _ in range(refinements):
        middle = 0.5 * (passing + failing)
        if divides(middle):
            passing = middle
        else:
            failing = middle
    return passing, False


def smallest_drive(divides, band, probes, drive, steps, chunk=2):
    """Smallest drive found to divide at every band point, or None when the full drive does not.

    divides(frequencies, amplitude) returns one pass flag per frequency. The
    bisection runs a fixed number of steps between zero and drive on the
    probes alone, trying the probe that failed last first. Its lowest passing
    amplitude is then confirmed over the whole band, and each failed confirm
    steps back up to the next amplitude that passed the probes, ending at
    drive itself.
    """
    low, high = 0.0, drive
    candidates = [drive]
    order = list(probes)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        failed = next((frequency for frequency in order if not divides([frequency], middle)[0]), None)
        if failed is None:
            high = middle
            candidates.append(middle)
        else:
            low = middle
            order.remove(failed)
            order.insert(0, failed)

    for amplitude in reversed(candidates):
        if divides_everywhere(divides, band, amplitude, order, chunk):
            return amplitude
    return None


def divides_everywhere(divides, band, amplitude, first=(), chunk=2):
    """Whether every band point divides at amplitude, stopping at the first chunk that misses.

    The points in first run first, then the rest from the band's ends inward,
    where a divider fails first.
    """
    band = list(band)
    centre = 0.5 * (band[0] + band[-1])
    rest = sorted((frequency for frequency in band if frequency not in first),
                  key=lambda frequency: -abs(frequency - centre))
    order = [frequency for frequency in first if frequency in band] + rest
    for start in range(0, len(order), chunk):
        if not all(divides(order[start:start + chunk], amplitude)):
            return False
    return True


class Probe:
    """Divide-by-two checks of single points, each run once and kept.

    Every point runs in a folder of its own, so that each keeps its deck,
    log and waveform apart.
    """

    def __init__(self, files, common, folder, workers=2):
        self.header, self.netlist = files[0], files[1]
        self.chain = divider_chain(self.netlist, "prescaler")
        self.common = common
        self.folder = Path(folder)
        self.workers = workers
        self.slots = threading.BoundedSemaphore(workers)
        self.results = {}

    @staticmethod
    def key(frequency, amplitude):
        return round(frequency / 1e6), round(amplitude * 1e7)

    def record(self, rows, amplitude):
        for row in rows:
            self.results[self.key(row["frequency"], amplitude)] = not row["miscount"]

    def run(self, frequency, amplitude):
        name = f"f{frequency / 1e9:.3f}_{amplitude * 1e3:.1f}mv".replace(".", "p")
        files = (self.header, self.netlist, self.folder / name)
        with self.slots:
            row = measure_point(self.chain, files, "prescaler", "prescaler", frequency, amplitude, self.common,
                                SOURCE_RESISTANCE, name)
        print(f"prescaler: {frequency / 1e9:.3f} GHz in at {amplitude * 1e3:.1f} mV, {row['cycles']} output "
              f"cycles in {COUNT_CYCLES} input cycles", file=sys.stderr)
        self.record([row], amplitude)

    def __call__(self, frequencies, amplitude):
        missing = [frequency for frequency in frequencies if self.key(frequency, amplitude) not in self.results]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            for job in [pool.submit(self.run, frequency, amplitude) for frequency in missing]:
                job.result()
        return [self.results[self.key(frequency, amplitude)] for frequency in frequencies]


def input_capacitance(bench, header, netlist, folder, frequency):
    """Capacitance per side that the prescaler inputs present to the tank, from a small-signal run."""
    deck = "\n".join([
        f"* {bench} input capacitance",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vin_p clkp vdd dc 0 ac 1",
        "Vin_n clkn vdd dc 0 ac -1",
        "Xprescaler vdd 0 ib_pre clkp clkn pre_p pre_n prescaler",
        "Xdivider vdd 0 ib_div pre_p pre_n div_p div_n cml_divider",
        *bias_lines({"ibias_prescaler": "ib_pre", "ibias_divider": "ib_div"}),
        ".control",
        f"ac lin 1 {frequency:.4e} {frequency:.4e}",
        "let cin = -imag(i(Vin_p)) / (2 * pi * frequency)",
        "let gin = -real(i(Vin_p))",
        "echo \"cin_value = $&cin\"",
        "echo \"gin_value = $&gin\"",
        ".endc",
        ".end",
        "",
    ])
    log = ngspice.run(deck, folder, name="input")
    values = {}
    for key in ("cin_value", "gin_value"):
        match = re.search(rf"^{key} = (\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"input capacitance run printed no {key}")
        values[key] = float(match.group(1))
    return values["cin_value"], values["gin_value"]


def tank_drive(context, bands=DRIVE_BANDS, name="tank"):
    """Smallest single-ended tank swing of the given bands at both ends of the control window.

    The tank runs with the loads of the oscillator bench, so the prescaler is
    driven at the swing that it gets in the loop at this corner.
    """
    require(context.netlist_path, NEEDED)
    folder = context.folder / name
    includes, cells, vdd = osc.prepare(context.header, context.netlist, folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(osc.sweep, includes, cells, vdd, [(band, vctrl) for band in bands],
                            folder, f"window_{vctrl * 1000:.0f}") for vctrl in osc.WINDOW]
        runs = [run for job in jobs for run in job.result()]
    return smallest_swing(runs, 2 * len(bands))


def smallest_swing(runs, expected):
    """Least single-ended swing of a set of tank runs, each a dict holding "swing" in V."""
    swings = np.array([run["swing"] for run in runs], dtype=float)
    if swings.size != expected:
        raise BenchError(f"{swings.size} tank runs, expected {expected}")
    if not np.all(np.isfinite(swings)) or np.any(swings <= 0):
        raise BenchError(f"tank swing out of range: {swings.min()} V")
    return float(swings.min())


def main():
    parser = argparse.ArgumentParser(description="Prescaler divide range at the tank's swing")
    parser.add_argument("--start", type=float, default=5.5e9)
    parser.add_argument("--stop", type=float, default=6.8e9)
    parser.add_argument("--step", type=float, default=0.1e9)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--row-only", action="store_true", help="measure the divide range alone, with no sensitivity")
    mode.add_argument("--sensitivity-only", action="store_true",
                      help="search the sensitivity over the row alone, with no sweep at the tank's swing")
    parser.add_argument("--walk", action="store_true", help="walk the divide range beyond the row (exploratory)")
    parser.add_argument("--drive-check", action="store_true",
                        help="also take the tank swing over every band and compare it with the lowest band's")

    try:
        context = Context("prescaler", parser=parser)
    except ngspice.SimulationError as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1
    args, vdd = context.args, context.vdd
    count = int(round((args.stop - args.start) / args.step)) + 1
    frequencies = args.start + args.step * np.arange(count)

    try:
        print(f"prescaler: tank swing of band {', '.join(map(str, DRIVE_BANDS))} at both ends of the control "
              "window", file=sys.stderr)
        drive = tank_drive(context)
        print(f"prescaler: smallest tank swing {drive * 1e3:.0f} mV a side", file=sys.stderr)
        every_band = None
        if args.drive_check:
            every_band = tank_drive(context, range(osc.BAND_COUNT), "tank_every_band")
            print(f"prescaler: smallest tank swing over every band {every_band * 1e3:.1f} mV a side, against "
                  f"{drive * 1e3:.1f} mV from band {', '.join(map(str, DRIVE_BANDS))}", file=sys.stderr)
        # Sweep the row at the tank's swing, unless only the sensitivity is asked for
        rows, miscounts = [], 0
        files = (context.header_path.resolve(), context.netlist_path.resolve(), context.folder)
        if not args.sensitivity_only:
            rows, files = sweep(context, "prescaler", "prescaler", frequencies, drive, vdd, SOURCE_RESISTANCE)
            cin, _ = input_capacitance("prescaler", *files, 6.15e9)
            miscounts, passing = summary(rows)
        margins = None
        if not args.row_only:
            margins = search_margins(files, vdd, context.folder / "search", rows, frequencies, drive, miscounts,
                                     args.walk)
    except (ngspice.SimulationError, edges.MeasurementError, BenchError, OSError) as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1

    print(f"drive_mv = {drive * 1e3:.1f}")
    if rows:
        print(f"miscounts = {miscounts}")
        if passing:
            print(f"fmin_ghz = {passing[0]['frequency'] / 1e9:.2f}")
            print(f"fmax_ghz = {passing[-1]['frequency'] / 1e9:.2f}")
        print(f"supply_ma = {np.mean([row['dut_ma'] for row in rows]):.3f}")
        print(f"swing_mv = {1e3 * min(row['swing'] for row in rows):.0f}")
        print(f"common_v = {np.mean([row['common'] for row in rows]):.3f}")
        print(f"input_swing_mv = {1e3 * min(row['input_swing'] for row in rows):.0f}")
        print(f"cin_ff = {cin * 1e15:.2f}")
    if every_band is not None:
        print(f"drive_every_band_mv = {every_band * 1e3:.1f}")
    if margins:
        low, high, sensitivity = margins
        if low is not None:
            print(f"range_low_ghz = {low / 1e9:.3f}")
            print(f"range_high_ghz = {high / 1e9:.3f}")
        if sensitivity is not None:
            print(f"sensitivity_mv = {sensitivity * 1e3:.1f}")
    if every_band is not None and every_band < drive - 0.5e-3:
        print(f"prescaler: band {', '.join(map(str, DRIVE_BANDS))} does not hold the least tank swing",
              file=sys.stderr)
        return 1
    return 0


def search_margins(files, common, folder, rows, frequencies, drive, miscounts, walk=False):
    """Sensitivity over the row, and with walk the range edges beyond it, or None when the row itself misses.

    The range edges are (None, None) without walk. The range walk and the
    sensitivity bisection run side by side, and the probe holds every run to
    two ngspice processes.
    """
    if miscounts:
        print("prescaler: the row misses at the tank's swing, so neither the range beyond it nor the "
              "sensitivity is searched", file=sys.stderr)
        return None

    probe = Probe(files, common, folder)
    probe.record(rows, drive)
    low_search = [frequency for frequency in RANGE_LOW_SEARCH if frequency < frequencies[0]]
    high_search = [frequency for frequency in RANGE_HIGH_SEARCH if frequency > frequencies[-1]]
    # Bisect on the row's ends, because a divider's sensitivity rises away from its own frequency on
    # either side, so an end fails first; the confirm still runs every point
    probes = (frequencies[0], frequencies[-1])

    def edge(end, search):
        return range_edge(lambda frequency: probe([frequency], drive)[0], end, search, RANGE_REFINEMENTS)

    # Walk both ends, when asked, and bisect the drive at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        walks = pool.submit(lambda: (edge(frequencies[0], low_search), edge(frequencies[-1], high_search))
                            if walk else ((None, False), (None, False)))
        bisection = pool.submit(smallest_drive, probe, frequencies, probes, drive, SENSITIVITY_STEPS)
        (low, low_bound), (high, high_bound) = walks.result()
        sensitivity = bisection.result()

    # Report the ends that the walk reached without a failure
    for reached, frequency, side in ((low_bound, low, "down"), (high_bound, high, "up")):
        if reached:
            print(f"prescaler: divides {side} to {frequency / 1e9:.3f} GHz, the last point of the search, "
                  "so that figure is the search bound and not an edge", file=sys.stderr)
    if sensitivity is None:
        print("prescaler: no drive up to the tank's swing divides over the whole row", file=sys.stderr)
    else:
        print(f"prescaler: divides over the whole row from {sensitivity * 1e3:.1f} mV a side", file=sys.stderr)
    return low, high, sensitivity


if __name__ == "__main__":
    sys.exit(main())
