#!/usr/bin/env python3
"""Prescaler sensitivity under mismatch"""

import argparse
import re
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import cpu, edges, ngspice  # noqa: E402
from benchtools.ngspice import SimulationError  # noqa: E402
import crossings  # noqa: E402
import prescaler  # noqa: E402
from prescaler import BenchError  # noqa: E402
from prescaler_alone import DRIVE  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 10
CORNERS = ("tt", "slow", "fast")

# Model files whose sections have a mismatch twin. The kit gives the diodes none, so cornerDIO.lib
# keeps its plain section, as it does under sign-off.
MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
MODEL_LINE = re.compile(r"^\.lib\s+(\S*/(corner\w+\.lib))\s+(\w+)\s*$", re.IGNORECASE)

# Operating-point figures that show each sample's own draw
OPERATING_POINT = {"op_idut": "-i(Vdut)", "op_iload": "-i(Vload)", "op_vbias": "v(ib_pre)",
                   "op_voffset": "v(pre_p)-v(pre_n)"}

SAMPLE_LINE = re.compile(r"^sample (\d+), seed (\d+): (?:(\d+(?:\.\d+)?) mV|no divide at start amplitude "
                         r"\(\d+(?:\.\d+)? mV\))$")


# Seeds and headers
def seeds(count):
    """Seeds of the samples: sample k draws with seed k, as sign-off numbers its samples."""
    if count < 1:
        raise BenchError(f"{count} samples asked for, at least one is needed")
    return list(range(1, count + 1))


def condition_header(name):
    """Nominal header of a corner or a crossing, as the hand-run benches and make crossings write them."""
    if name in CORNERS:
        return ngspice.corner_header(name)
    if name in crossings.CROSSINGS:
        models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
        return crossings.header_text(name, crossings.CROSSINGS[name], models, [])
    raise BenchError(f"no corner or crossing named {name}")


def header_setting(text, pattern):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise BenchError(f"the header sets no {pattern}")
    return float(match.group(1))


def set_condition(text, vdd=None, temp=None):
    """The header with its supply and temperature replaced where given, and the two values."""
    if vdd is not None:
        text = re.sub(r"^\.param vdd=\S+$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if temp is not None:
        text = re.sub(r"^\.temp \S+$", f".temp {temp:g}", text, flags=re.MULTILINE)
    return text, header_setting(text, r"^\.param vdd=(\S+)$"), header_setting(text, r"^\.temp (\S+)$")


def mismatch_header(text, seed):
    """The header with every model section that has a mismatch twin switched to it, and the seed set.

    The mismatch sections draw each device's offsets by agauss wherever its
    mm_ok is 1, which is the kit's default, and .option seed fixes the draw.
    """
    lines, switched = [], 0
    for line in text.splitlines():
        if re.match(r"^\.options?\s", line, re.IGNORECASE):
            line = re.sub(r"\s+seed=\S+", "", line, flags=re.IGNORECASE)
            if len(line.split()) == 1:
                continue
        match = MODEL_LINE.match(line)
        if match and match.group(2) in MISMATCH_FILES:
            section = match.group(3)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = f".lib {match.group(1)} {section}"
            switched += 1
        lines.append(line)
    if switched != len(MISMATCH_FILES):
        raise BenchError(f"{switched} model sections switched to mismatch, expected {len(MISMATCH_FILES)}")

    # Set the seed after the last model line, where sign-off puts it
    last = max(index for index, line in enumerate(lines) if line.startswith((".lib", ".include")))
    lines.insert(last + 1, f".option seed={seed}")
    return "\n".join(lines) + "\n"


def check_sections(text):
    """Stop when a model section that the header calls is missing from its kit file."""
    for line in text.splitlines():
        match = MODEL_LINE.match(line)
        if not match:
            continue
        path, section = Path(match.group(1)), match.group(3)
        if not path.is_file():
            raise BenchError(f"no model file {path}")
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{path.name} has no section {section}")


# Netlist
def cell_netlist(folder, schematic=False):
    """Write every cell netlist into one file, the prescaler from its extraction once it is built."""
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not netlists:
        raise SimulationError("no cell netlists in build/netlist; run make netlist")
    extracted = ROOT / "build" / "extracted" / "prescaler_merged.spice"
    if extracted.exists() and not schematic:
        netlists = [extracted if path.name == "prescaler.spice" else path for path in netlists]
        source = extracted
    else:
        source = ROOT / "build" / "netlist" / "prescaler.spice"
        if not source.is_file():
            raise SimulationError(f"no prescaler netlist at {source}; run make netlist")

    # Copy the cells once, so that a netlist rebuilt during the run cannot change later samples
    path = Path(folder) / "cells.spice"
    path.write_text("".join(netlist.read_text() for netlist in netlists))
    return path, source


# Operating point
def operating_point_deck(header, netlist, chain, common, frequency):
    """The transient deck of a sample at zero drive, with an operating point in place of its control block.

    Its element lines are exactly those of the sample's transients, so the
    same seed draws the same devices in both.
    """
    deck = prescaler.transient_deck("* prescaler operating point under mismatch", header, netlist, chain,
                                    "unused.txt", frequency, 0.0, common, prescaler.SOURCE_RESISTANCE)
    if deck.count(".control\n") != 1 or deck.count(".endc\n") != 1:
        raise BenchError("the transient deck holds no single control block to replace")
    before, rest = deck.split(".control\n")
    after = rest.split(".endc\n")[1]
    control = [".control", "op"]
    for name, expression in OPERATING_POINT.items():
        control += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return before + "\n".join(control + [".endc"]) + "\n" + after


def read_operating_point(log, where):
    """Figures of an operating-point run, or BenchError when any is missing or unreadable."""
    figures = crossings.parse_figures(log)
    values = {}
    for name in OPERATING_POINT:
        found = figures.get(name, [])
        if len(found) != 1 or not np.isfinite(found[0]):
            raise BenchError(f"{where}: can't read {name} from the operating point")
        values[name] = found[0]
    return values


def operating_point(header, netlist, chain, common, frequency, folder):
    deck = operating_point_deck(header, netlist, chain, common, frequency)
    log = ngspice.run(deck, folder, name="op")
    return read_operating_point(log, folder)


def check_mismatch(nominal, drawn):
    """Stop unless every sample's operating point differs from the nominal one, and two samples differ.

    drawn maps each seed to its operating-point figures, as printed to six
    digits, so a draw too small to show in them counts as none.
    """
    def differs(first, second):
        return any(first[name] != second[name] for name in OPERATING_POINT)

    same = [str(seed) for seed, values in drawn.items() if not differs(values, nominal)]
    if same:
        raise BenchError(f"seed{'s' * (len(same) > 1)} {', '.join(same)} gave the nominal operating point, "
                         "so mismatch is not active")
    runs = list(drawn.values())
    if len(runs) > 1 and not any(differs(runs[0], other) for other in runs[1:]):
        raise BenchError("every seed gave the same operating point, so the seed does not reach the draw")


# Results
def sample_line(sample, seed, sensitivity, start):
    if sensitivity is None:
        return f"sample {sample}, seed {seed}: no divide at start amplitude ({start * 1e3:.1f} mV)"
    return f"sample {sample}, seed {seed}: {sensitivity * 1e3:.1f} mV"


def parse_sample_line(line):
    """(sample, seed, sensitivity in V or None) from a sample's line, or BenchError."""
    match = SAMPLE_LINE.match(line.strip())
    if not match:
        raise BenchError(f"can't read the sample line '{line.strip()}'")
    sensitivity = float(match.group(3)) * 1e-3 if match.group(3) else None
    return int(match.group(1)), int(match.group(2)), sensitivity


def summary(results):
    """Worst, mean and sample standard deviation of the sensitivities, in V, and the counts.

    results holds one (sample, seed, sensitivity) per sample, with None where
    the start amplitude did not divide. Such a sample makes the worst
    infinite, because its sensitivity lies above the start amplitude, and
    the mean and deviation cover the samples that divided.
    """
    if not results:
        raise BenchError("no sample results")
    divided = np.array([value for _, _, value in results if value is not None], dtype=float)
    undivided = len(results) - divided.size
    return {
        "samples": len(results),
        "divided": int(divided.size),
        "worst": float("inf") if undivided or not divided.size else float(divided.max()),
        "mean": float(divided.mean()) if divided.size else float("nan"),
        "std": float(divided.std(ddof=1)) if divided.size > 1 else float("nan"),
    }


def summary_lines(figures):
    return [f"samples = {figures['samples']}",
            f"divided = {figures['divided']}",
            f"worst_mv = {figures['worst'] * 1e3:.1f}",
            f"mean_mv = {figures['mean'] * 1e3:.1f}",
            f"std_mv = {figures['std'] * 1e3:.1f}"]


# Samples
class Sample:
    """One mismatch draw with its own header, folder and probe.

    The two source resistors are kit rppd devices, so they draw mismatch as
    well, about 2 Ohm (one standard deviation) at tt. That moves the drive
    far less than the bisection's resolution.
    """

    def __init__(self, sample, seed, nominal, netlist, common, folder, lock):
        self.sample, self.seed, self.lock = sample, seed, lock
        self.folder = Path(folder) / f"sample_{sample}"
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(mismatch_header(nominal, seed))
        check_sections(self.header.read_text())
        self.netlist = Path(netlist).resolve()
        self.common = common
        self.probe = prescaler.Probe((self.header.resolve(), self.netlist), common, self.folder, workers=1)

    def log(self, message):
        with self.lock:
            print(f"prescaler_mismatch: sample {self.sample}, seed {self.seed}: {message}", file=sys.stderr,
                  flush=True)

    def operating_point(self, frequency):
        values = operating_point(self.header.resolve(), self.netlist, self.probe.chain, self.common, frequency,
                                 self.folder)
        self.log(f"operating point {values['op_idut'] * 1e3:.4f} mA into the prescaler, "
                 f"{values['op_voffset'] * 1e3:+.3f} mV output offset")
        return values

    def divides(self, frequencies, amplitude):
        fresh = [self.probe.key(frequency, amplitude) not in self.probe.results for frequency in frequencies]
        passes = self.probe(frequencies, amplitude)
        for frequency, passed, new in zip(frequencies, passes, fresh):
            if new:
                self.log(f"{frequency / 1e9:.3f} GHz at {amplitude * 1e3:.1f} mV "
                         f"{'divides' if passed else 'misses'}")
        return passes

    def sensitivity(self, frequencies, start, steps):
        """Smallest drive that divides at every frequency, or None when the start amplitude does not."""
        if not all(self.divides(frequencies, start)):
            found = None
        else:
            found = prescaler.smallest_drive(self.divides, frequencies, frequencies, start, steps)
        line = sample_line(self.sample, self.seed, found, start)
        (self.folder / "result.txt").write_text(line + "\n")
        self.log("no divide at start amplitude" if found is None else f"{found * 1e3:.1f} mV")
        return line


def read_results(folder, count):
    """Every sample's line from its folder, parsed, or BenchError when one is missing or unreadable."""
    results = []
    for sample, seed in enumerate(seeds(count), start=1):
        path = Path(folder) / f"sample_{sample}" / "result.txt"
        if not path.is_file():
            raise BenchError(f"no result for sample {sample} in {path.parent}")
        lines = path.read_text().splitlines()
        if len(lines) != 1:
            raise BenchError(f"{path}: {len(lines)} lines, expected one")
        found = parse_sample_line(lines[0])
        if found[:2] != (sample, seed):
            raise BenchError(f"{path}: sample {found[0]}, seed {found[1]}, expected sample {sample}, seed {seed}")
        results.append((found, lines[0]))
    return results


def run(args, folder):
    """Run the nominal operating point and every sample, each sample's result into its own folder."""
    nominal, vdd, temp = set_condition(condition_header(args.condition), args.vdd, args.temp)
    check_sections(nominal)
    netlist, source = cell_netlist(folder, args.schematic)
    relative = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    print(f"prescaler_mismatch: prescaler from {relative}", file=sys.stderr, flush=True)
    frequencies = [frequency * 1e9 for frequency in args.frequencies]
    start = args.start_mv * 1e-3
    listed = ", ".join(f"{frequency:g}" for frequency in args.frequencies)
    print(f"prescaler_mismatch: {args.condition} at {vdd:g} V and {temp:g} C, {args.samples} samples (seeds "
          f"1 to {args.samples}), {listed} GHz, {args.steps} steps from {start * 1e3:.1f} mV to a resolution of "
          f"{start / 2 ** args.steps * 1e3:.1f} mV, {args.jobs} at once", file=sys.stderr, flush=True)

    # Take the nominal operating point
    nominal_folder = folder / "nominal"
    if nominal_folder.exists():
        shutil.rmtree(nominal_folder)
    nominal_folder.mkdir(parents=True)
    nominal_header = nominal_folder / "header.spice"
    nominal_header.write_text(nominal)
    chain = prescaler.divider_chain(netlist.resolve(), "prescaler")
    reference = operating_point(nominal_header.resolve(), netlist.resolve(), chain, vdd, frequencies[0],
                                nominal_folder)
    print(f"prescaler_mismatch: nominal operating point {reference['op_idut'] * 1e3:.4f} mA into the prescaler",
          file=sys.stderr, flush=True)

    # Check that every draw moves the operating point before the long runs
    lock = threading.Lock()
    samples = [Sample(sample, seed, nominal, netlist, vdd, folder, lock)
               for sample, seed in enumerate(seeds(args.samples), start=1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        points = pool.map(lambda sample: sample.operating_point(frequencies[0]), samples)
        drawn = dict(zip((sample.seed for sample in samples), points))
    check_mismatch(reference, drawn)
    print(f"prescaler_mismatch: mismatch active, {len(drawn)} operating points apart from the nominal one",
          file=sys.stderr, flush=True)

    # Search each sample's sensitivity
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(sample.sensitivity, frequencies, start, args.steps) for sample in samples]
        for job in jobs:
            job.result()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prescaler sensitivity over mismatch samples at one condition")
    parser.add_argument("--condition", default="tt", choices=CORNERS + tuple(crossings.CROSSINGS),
                        help="corner or crossing")
    parser.add_argument("--vdd", type=float, help="supply in V (the condition's own when omitted)")
    parser.add_argument("--temp", type=float, help="temperature in C (the condition's own when omitted)")
    parser.add_argument("--frequencies", type=float, nargs="+", default=[6.8], help="input frequencies in GHz")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples (default {SAMPLES})")
    parser.add_argument("--start-mv", type=float, default=DRIVE * 1e3,
                        help=f"start amplitude a side in mV (default {DRIVE * 1e3:.1f})")
    parser.add_argument("--steps", type=int, default=prescaler.SENSITIVITY_STEPS,
                        help=f"bisection steps (default {prescaler.SENSITIVITY_STEPS})")
    parser.add_argument("--jobs", type=int, default=2, help="samples at once, one ngspice process each")
    parser.add_argument("--schematic", action="store_true", help="take the prescaler from its schematic")
    parser.add_argument("--folder", default=str(ROOT / "build" / "checks" / "prescaler_mismatch"))
    parser.add_argument("--summary-only", action="store_true",
                        help="summarise the sample results already in the folder")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.steps < 0 or args.start_mv <= 0:
        parser.error("--jobs must be at least 1, --steps at least 0 and --start-mv positive")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if argv is None:
        cpu.report_at_exit()

    try:
        if not args.summary_only:
            run(args, folder)
        results = read_results(folder, args.samples)
        figures = summary([found for found, _ in results])
    except (SimulationError, edges.MeasurementError, BenchError, OSError) as error:
        print(f"prescaler_mismatch: {error}", file=sys.stderr)
        return 1

    for _, line in results:
        print(line)
    for line in summary_lines(figures):
        print(line)
    print(f"prescaler_mismatch: {figures['divided']} of {figures['samples']} samples divide from the start "
          f"amplitude; results in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
