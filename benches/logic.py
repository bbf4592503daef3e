#!/usr/bin/env python3
"""Logic bench around the loop model"""

import argparse
import os
import random
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# Append benches/ behind the root, where its model.py would hide the model package
sys.path.append(str(ROOT / "benches"))

from benchtools import cpu  # noqa: E402
from model import params as model_params  # noqa: E402
from model import registers  # noqa: E402
from model.oscillator import Oscillator, references_beyond  # noqa: E402
from tb import firmware, verdicts  # noqa: E402
from tb.lock import run_spec  # noqa: E402
from tb.results import RecordError, parse_figures  # noqa: E402
from tb.simulate import SimulationError, simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "nominal.json"
LOW_GAIN = CASES / "low_gain.json"
HIGH_GAIN = CASES / "high_gain.json"
CURVED = CASES / "curved.json"

FREF_HZ = 192.1875e6
FREF_LOW_HZ = 187.5e6
FREF_HIGH_HZ = 196.875e6
N_DIV = 32
PROCESSES = 3

BAND_STEP_POINTS = 20
BAND_STEP_HOLD_S = 1e-6
BAND_STEP_JOBS = 2
RANDOM_RUNS = 4
SWEEP_DELAYS = 10
SHIFT = 0.005

# Band 6 of the nominal set leaves the pump's reach for a shift beyond about 2.2% down
PINNING_SHIFT = 0.03
STOP_S = 2e-6
STARTUP_SHARE = 0.95

# The test sets reach from about 177 to 213 MHz of reference, so 180 and 205 MHz would lock.
# References this far beyond the lowest and the highest band are taken instead.
OUT_OF_RANGE = 0.03

# A div64 stage that stops toggling leaves every position invalid only where lclk samples the
# fine code in a span that the coarse compare checks, which on the nominal set lies at 3 to 4
# (and 11 to 12) sixteenths of sampling delay. Elsewhere the frozen coarse count reads as a
# slip or as no count.
SIXTEENTH_S = 2.0 / FREF_HZ / 16
TIMEOUT_DELAY_S = 3.5 * SIXTEENTH_S

PENDING = ROOT / "signoff" / "pending"
LISTED_PREFIX = "logic_case_"


def log(message):
    print(message, file=sys.stderr, flush=True)


def oscillator(path):
    return Oscillator.from_params(model_params.load(path))


def band_step_references(path):
    """References spread evenly over one band step, centred on the nominal reference."""
    osc = oscillator(path)
    params = model_params.load(path)
    mid = params.force_v["mid"]
    target = N_DIV * FREF_HZ
    band = min(range(15), key=lambda b: abs(osc.frequency(b, mid) - target))
    step = (osc.frequency(band + 1, mid) - osc.frequency(band, mid)) / N_DIV
    return [FREF_HZ + step * (i / (BAND_STEP_POINTS - 1) - 0.5) for i in range(BAND_STEP_POINTS)]


def out_of_range_references(path):
    """References a few percent beyond the reach of the lowest and the highest band."""
    return references_beyond(model_params.load(path), N_DIV, OUT_OF_RANGE)


def startup_just_under(fref_hz):
    """Oscillator start-up a little shorter than the logic's wait after enable_vco."""
    sequencer = registers.SEQUENCER
    cycles = sequencer["startup_cycles"] - sequencer["bias_cycles"]
    return STARTUP_SHARE * cycles * 2.0 / fref_hz


def table_gain(path, band):
    params = model_params.load(path)
    return oscillator(path).mean_gain(band, params.force_v["low"], params.force_v["high"])


# Cases: each gives its jobs (lists of runs for one simulation) and a verdict on its records

def case_lock_from_reset():
    runs = [run_spec("nominal", "lock", NOMINAL, FREF_HZ)]
    return [runs], lambda records: [(r["name"], *verdicts.held_lock(r)) for r in records]


def case_band_step():
    runs = []
    for label, path in (("low_gain", LOW_GAIN), ("high_gain", HIGH_GAIN)):
        for fref in band_step_references(path):
            runs.append(run_spec(f"{label}_{fref / 1e6:.4f}", "lock", path, fref,
                                 hold_s=BAND_STEP_HOLD_S))
    size = -(-len(runs) // (2 * BAND_STEP_JOBS))
    jobs = [runs[i:i + size] for i in range(0, len(runs), size)]
    return jobs, lambda records: [(r["name"], *verdicts.lock_in_window(r)) for r in records]


def case_random_sampling():
    draw = random.Random(3)
    runs = []
    for i in range(RANDOM_RUNS):
        fref = draw.uniform(FREF_LOW_HZ, FREF_HIGH_HZ)
        delay = draw.uniform(0.0, 1.0 / fref)
        runs.append(run_spec(f"curved_{i}", "lock", CURVED, fref,
                             options={"sampling_delay_s": delay, "ripple_seed": 100 + i}))
    force = model_params.load(CURVED).force_v

    def judge(records):
        items = []
        for record in records:
            if "registers" not in record:
                items.append((record["name"], False, "no registers read"))
                continue
            gain = table_gain(CURVED, record["registers"]["BAND"])
            items.append((record["name"], *verdicts.gain_agrees(record, gain, force)))
        return items
    return [runs], judge


def case_sampling_sweep():
    runs = [run_spec("nominal_sweep", "sweep", NOMINAL, FREF_HZ, delays=SWEEP_DELAYS)]
    return [runs], lambda records: [(r["name"], *verdicts.no_false_loss(r)) for r in records]


def case_band_shift():
    runs = [run_spec(f"shift_{sign}", "shift", NOMINAL, FREF_HZ, factor=1 + factor * SHIFT)
            for sign, factor in (("up", 1), ("down", -1))]
    return [runs], lambda records: [(r["name"], *verdicts.lost_and_relocked(r, "shift"))
                                    for r in records]


def case_band_shift_pinned():
    runs = [run_spec("shift_pinned", "shift", NOMINAL, FREF_HZ, factor=1 - PINNING_SHIFT)]
    return [runs], lambda records: [(r["name"], *verdicts.lost_and_relocked(r, "shift"))
                                    for r in records]


def case_dead_oscillator():
    runs = [run_spec("dead_oscillator", "lock", NOMINAL, FREF_HZ,
                     options={"dead_oscillator": True})]
    return [runs], lambda records: [
        (r["name"], *verdicts.failed_search(r, ("search_failed", "no_count"))) for r in records]


def case_stopped_reference():
    runs = [run_spec("stopped_reference", "stop", NOMINAL, FREF_HZ, stop_for_s=STOP_S)]
    return [runs], lambda records: [(r["name"], *verdicts.cleared_while_stopped(r))
                                    for r in records]


def case_slow_start():
    runs = [run_spec("slow_start", "lock", NOMINAL, FREF_HIGH_HZ,
                     options={"startup_s": startup_just_under(FREF_HIGH_HZ)})]
    return [runs], lambda records: [(r["name"], *verdicts.held_lock(r)) for r in records]


def case_out_of_range():
    runs = [run_spec(f"out_of_range_{fref / 1e6:.1f}", "lock", NOMINAL, fref)
            for fref in out_of_range_references(NOMINAL)]
    return [runs], lambda records: [(r["name"], *verdicts.failed_search(r)) for r in records]


def loss_case(loss, *named_events):
    runs = [run_spec(name, "loss", NOMINAL, FREF_HZ, auto_relock=False, **event)
            for name, event in named_events]
    return [runs], lambda records: [(r["name"], *verdicts.lost_with_reason(r, loss)) for r in records]


def case_loss_slip():
    return loss_case("SLIP", ("loss_slip", {"event": "shift", "factor": 1 - PINNING_SHIFT}))


def case_loss_no_reference():
    # The second stop ends a window on the first edge whose count spans the stop,
    # and the stall must still win
    return loss_case("NO_REFERENCE",
                     ("loss_no_reference", {"event": "stop", "stop_for_s": STOP_S}),
                     ("loss_no_reference_window_end", {"event": "stop", "stop_for_s": STOP_S,
                                                       "before_window_end": True}))


def case_loss_no_count():
    return loss_case("NO_COUNT", ("loss_no_count", {"event": "oscillator"}))


def case_loss_timeout():
    return loss_case("TIMEOUT", ("loss_timeout", {"event": "divider", "stage": "div64", "level": 0,
                                                  "options": {"sampling_delay_s": TIMEOUT_DELAY_S}}))


def case_relock_flags():
    locked = ("locked", "lost_lock", "search_done", "trim_done")
    failed = ("lost_lock", "search_failed", "no_count")
    expected = {
        "relock_after_slip": ("locked", "SLIP", "NONE", locked),
        "relock_dead_oscillator": ("failed", "NO_COUNT", "NO_COUNT", failed),
    }
    runs = [run_spec("relock_after_slip", "loss", NOMINAL, FREF_HZ, event="shift",
                     factor=1 - PINNING_SHIFT),
            run_spec("relock_dead_oscillator", "loss", NOMINAL, FREF_HZ, event="oscillator")]
    return [[run] for run in runs], lambda records: [
        (r["name"], *verdicts.relock_flags(r, *expected[r["name"]])) for r in records]


def refused_writes():
    """Writes the logic must refuse: past the map, reserved or read-only bits, a read-only register."""
    last = max(registers.ADDRESSES.values())
    writes = [(last + 1, 0x00), (0xFF, 0x00)]
    for name, mask in registers.WRITE_MASK.items():
        spare = next(bit for bit in range(8) if not mask >> bit & 1)
        writes.append((registers.ADDRESSES[name], 1 << spare))
    read_only = next(name for name in registers.ADDRESSES if name not in registers.WRITE_MASK)
    writes.append((registers.ADDRESSES[read_only], 0x01))
    return writes


def case_bringup():
    runs = [run_spec("bringup_nominal", "bringup", NOMINAL, FREF_HZ)]
    return [runs], lambda records: [(r["name"], *verdicts.brought_up(r)) for r in records]


def case_bringup_out_of_range():
    runs = [run_spec(f"bringup_out_of_range_{fref / 1e6:.1f}", "bringup", NOMINAL, fref)
            for fref in out_of_range_references(NOMINAL)]
    return [runs], lambda records: [(r["name"], *verdicts.bringup_failed(r, "search_failed"))
                                    for r in records]


def case_refused_writes():
    runs = [run_spec("refused_writes", "refused", NOMINAL, FREF_HZ, writes=refused_writes())]
    return [runs], lambda records: [(r["name"], *verdicts.refused_unchanged(r)) for r in records]


CASE_LIST = {
    "lock_from_reset": case_lock_from_reset,
    "band_step": case_band_step,
    "random_sampling": case_random_sampling,
    "sampling_sweep": case_sampling_sweep,
    "band_shift": case_band_shift,
    "band_shift_pinned": case_band_shift_pinned,
    "dead_oscillator": case_dead_oscillator,
    "stopped_reference": case_stopped_reference,
    "slow_start": case_slow_start,
    "out_of_range": case_out_of_range,
    "bringup": case_bringup,
    "bringup_out_of_range": case_bringup_out_of_range,
    "refused_writes": case_refused_writes,
    "loss_slip": case_loss_slip,
    "loss_no_reference": case_loss_no_reference,
    "loss_no_count": case_loss_no_count,
    "loss_timeout": case_loss_timeout,
    "relock_flags": case_relock_flags,
}
FIRMWARE_CASES = ("bringup", "bringup_out_of_range", "refused_writes")


def listed_misses(path=PENDING):
    """Cases that the pending list holds as known misses (rows logic_case_NAME), each with its reason."""
    if not path.is_file():
        raise RecordError(f"no pending list {path}")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        parts = line.split(None, 1)
        if not parts or not parts[0].startswith(LISTED_PREFIX):
            continue
        name = parts[0][len(LISTED_PREFIX):]
        reason = parts[1].strip() if len(parts) > 1 else ""
        if not name or not reason:
            raise RecordError(f"{path.name} line {number}: row {parts[0]} needs a case name and a reason")
        if name in listed:
            raise RecordError(f"{path.name} line {number}: {parts[0]} is listed twice")
        listed[name] = reason
    return listed


def tally(verdicts_by_case, listed, known):
    """Failures, listed misses and log lines from the verdict of each case run.

    A listed case that fails is a listed miss. A listed case that passes, or a
    listed name that is no case, is a failure, so that the list stays true.
    """
    failures = 0
    misses = []
    notes = []
    for name, passed in verdicts_by_case.items():
        if name not in listed:
            failures += not passed
        elif passed:
            failures += 1
            notes.append(f"{name}: passes, so its row {LISTED_PREFIX}{name} in signoff/pending must go")
        else:
            misses.append(name)
            notes.append(f"{name}: listed miss ({listed[name]})")
    for name in sorted(listed):
        if name not in known:
            failures += 1
            notes.append(f"{LISTED_PREFIX}{name}: no case of that name, "
                         "so the row in signoff/pending must go")
        elif name not in verdicts_by_case:
            notes.append(f"{name}: listed miss, not run")
    return failures, misses, notes


def run_job(job):
    name, runs, folder = job
    start = cpu.seconds()
    try:
        records = simulate(runs, folder)
    except SimulationError as error:
        return name, None, str(error), cpu.seconds() - start
    return name, records, None, cpu.seconds() - start


def reset_test(folder):
    """Run the Icarus reset test and read its reset_unknowns line."""
    command = [sys.executable, str(ROOT / "tb" / "reset" / "run.py"), "--work", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"reset test exited with {result.returncode}")
    return int(parse_figures(result.stdout, ["reset_unknowns"])["reset_unknowns"])


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--corner", default="tt", help="accepted and ignored: the logic has no corner")
    parser.add_argument("--folder", help="work folder (default build/runs/logic)")
    parser.add_argument("--case", action="append", choices=sorted(CASE_LIST),
                        help="run only these cases (all by default)")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit non-zero on any failure outside the listed misses, for use as a test")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    broken = []

    # Read the listed misses first, since no figure can be given without them
    try:
        listed = listed_misses()
    except (RecordError, OSError) as error:
        log(f"listed misses: {error}")
        return 1
    log(f"listed misses in signoff/pending: {', '.join(sorted(listed)) or 'none'}")

    # Build the C bring-up once, ahead of the simulations that load it
    selected = args.case or list(CASE_LIST)
    if any(name in FIRMWARE_CASES for name in selected):
        try:
            firmware.load()
        except (firmware.FirmwareError, OSError) as error:
            log(f"bring-up library: {error}")
            broken += [name for name in selected if name in FIRMWARE_CASES]

    # Set up every case's jobs
    judges = {}
    jobs = []
    for name in args.case or CASE_LIST:
        case_jobs, judges[name] = CASE_LIST[name]()
        for index, runs in enumerate(case_jobs):
            jobs.append((name, runs, folder / f"{name}_{index}"))
    log(f"{len(judges)} cases in {len(jobs)} simulations, {PROCESSES} at a time, in {folder}")

    # Run the simulations
    records = {name: [] for name in judges}
    case_cpu = {name: 0.0 for name in judges}
    with ProcessPoolExecutor(max_workers=PROCESSES) as pool:
        for name, job_records, error, seconds in pool.map(run_job, jobs):
            case_cpu[name] += seconds
            if error:
                log(f"{name}: could not run: {error}")
                broken.append(name)
                continue
            records[name] += job_records
            log(f"{name}: {len(job_records)} runs done in {seconds:.1f} s of CPU")

    # Judge every case
    passed_by_case = {}
    for name, judge in judges.items():
        crashed = [r for r in records[name] if "error" in r]
        refused = [r for r in records[name] if "logic_error" in r]
        for record in crashed:
            log(f"{name}: run {record['name']} stopped: {record['error']}")
            broken.append(name)
        try:
            items = judge([r for r in records[name] if "error" not in r and "logic_error" not in r])
        except (RecordError, KeyError) as error:
            log(f"{name}: unreadable record: {error}")
            broken.append(name)
            items = []
        items += [(r["name"], False, r["logic_error"]) for r in refused]
        passed = bool(items) and not crashed and name not in broken and all(ok for _, ok, _ in items)
        passed_by_case[name] = passed
        log(f"{name}: {'pass' if passed else 'FAIL'} ({case_cpu[name]:.1f} s of CPU)")
        for label, ok, note in items:
            record = next(r for r in records[name] if r["name"] == label)
            log(f"  {'pass' if ok else 'FAIL'}  {label}: {note}; {verdicts.describe(record)}")

    # Set the listed misses apart
    failures, misses, notes = tally(passed_by_case, listed, CASE_LIST)
    for note in notes:
        log(note)

    # Run the reset test
    try:
        unknowns = reset_test(folder / "reset")
    except (SimulationError, RecordError) as error:
        log(f"reset test: {error}")
        broken.append("reset")
        unknowns = None

    log(f"CPU time {cpu.seconds():.1f} s")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(misses)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu.seconds():.0f}")
    if broken:
        log(f"could not run: {', '.join(sorted(set(broken)))}")
        return 1
    if args.require_pass and failures:
        print(f"logic bench: {failures} cases failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
