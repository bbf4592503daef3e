#!/usr/bin/env python3
"""Random jitter estimate"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import osc  # noqa: E402
from benchtools import edges, ngspice, tail  # noqa: E402
from benchtools.context import Context  # noqa: E402
from benchtools.edges import MeasurementError  # noqa: E402

# Put the project's root first, because benches/model.py would hide the model package
sys.path.insert(0, str(BENCHES.parent))
from model import noise  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.params import LoopParams, ParameterError, load  # noqa: E402
from model.pump import Pump  # noqa: E402
from tb.lock import run_lock  # noqa: E402
from tb.simulate import SimulationError as LogicError  # noqa: E402

CARRIER = 6.25e9
N_DIV = 32
FREF = CARRIER / N_DIV
BAND = (10e3, 100e6)
OFFSETS = np.logspace(4, 8, 41)
LABEL = "random jitter estimate from the ISF and .noise, reference noiseless"
SEED = 1

# Start the kicks 6 ns in, where the period drifts by about 2 fs a cycle. Read against a run
# without kicks at tt, a first kick at 4 ns was 24 fs out and the later ones within 10 fs.
STEPS_PER_CYCLE = 200
SETTLE = 6e-9
KICKS_PER_NODE = 12
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12
WINDOW = 4

# Space the kicks 13.618 cycles apart, so that the phases they land on stay spread over the
# cycle when the tank runs a little off the model's frequency. A 10 fC kick at tt left 99% of
# its final shift 10 cycles later, and twice the charge gave the same shift per charge within 0.5%.
SPACING = 13 + (np.sqrt(5) - 1) / 2
HARMONICS = 3
FIT_TOLERANCE = 0.10
LARGEST_GAP = 0.25
PERIOD_TOLERANCE = 0.005
STEP_MARGIN = 1.5

# Check linearity on two pairs of kicks a quarter cycle apart, each a kick and one of twice the
# charge 16 cycles later, where the prescaler and the second divider are back in the same state.
# Each shift reads within about 10 fs of a run without kicks at tt, 2% of the ISF's peak and up
# to 4% of a single kick's shift, so the pair is held to 10%.
CHECK_CYCLES = 16
CHECK_OFFSET = 16.25
LINEARITY_TOLERANCE = 0.10

# Push the tail current by 2% after the kicks, for the tank's pushing against the ISF's
PUSH_CURRENT = 48e-6
PUSH_EDGE = 50e-12
PUSH_SETTLE = 12
PUSH_WINDOW = 12
PUSH_TREND = 6

# Bias points over one quiet cycle
BIAS_POINTS = 16
SIGN_TOLERANCE = 0.02

# Instances of the held-node deck. Below the carrier the coil's and the bank resistors' noise is
# made up by the held nodes, so those generators are read at the carrier alone.
TANK_CELL = "xvco"
COIL_CELL = "xcoil"
BIAS_CELL = "xbias"

# Paths from the shared bias cell into the tank. Each is sensed at the nodes that its pushing is read
# on: the tail gate, and the prescaler's and buffer's bias nodes, with each load's instance and pin.
PATHS = ("gate", "prescaler", "buffer")
LOADS = {"prescaler": ("xprescaler", "prescaler", "ibias"), "buffer": ("xbuffer", "outbuf", "ibias")}

# The prescaler's own bias sets two more nodes beside its pin: level, which biases the clock gates
# through the gate resistors, and the PMOS loads' gate. The oscillator bench's pushing runs step
# neither, so this bench's own kicked run takes a DC step into each, about 11 and 10 mV at tt.
INNER_STEPS = {"prescaler_level": ("prescaler", "xprescaler.level", 1e-6),
               "prescaler_loads": ("prescaler", "xprescaler.load_gate", 5e-6)}
STEPS = {**osc.PUSH_STEPS, **INNER_STEPS}
SENSED = {path: (*osc.PUSH_NODES[path], *(node for owner, node, _ in INNER_STEPS.values() if owner == path))
          for path in PATHS}

# Input gates of each load, beyond its bias path. The load's other devices are bounded on them as
# if their voltage came from the sensed node named, at that node's pushing per volt over the gates'
# own move per volt of it, each gate taking half, and left out.
BOUNDS = {"prescaler": (("inputs", ("xprescaler.gate_p", "xprescaler.gate_n"), "xprescaler.level"),),
          "buffer": (("inputs", ("xbuffer.gp", "xbuffer.gn"), "xbuffer.cm"),)}
SUPPLIES = {"vdd", "vss", "0"}

# Figures that the benches print, the first the row's
PRINTED = ("jitter_ps", "jitter_osc_ps", "jitter_tail_ps", "jitter_prescaler_bias_ps", "jitter_buffer_bias_ps",
           "jitter_bias_paths_ps", "jitter_pump_ps", "jitter_filter_ps")

# Sources in the deck for the pump and filter runs
BIAS_SINKS = ("ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_buffer")


def log(message):
    print(message, file=sys.stderr, flush=True)


def check_cells(ctx, names):
    missing = [name for name in names if not ctx.has_cell(name)]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks the cells {', '.join(missing)}")


# Kicked tank

def kick_schedule(period_guess):
    """Times, nodes and charges of the kicks, and the time of the push and of the end.

    The ISF kicks alternate between the nodes. The linearity pairs follow on
    outp, and the tail push after them.
    """
    kicks = []
    time = SETTLE
    for index in range(2 * KICKS_PER_NODE):
        kicks.append((time, "outp" if index % 2 == 0 else "outn", KICK_CHARGE))
        time += SPACING * period_guess
    for _ in range(2):
        kicks.append((time, "outp", KICK_CHARGE))
        kicks.append((time + CHECK_CYCLES * period_guess, "outp", 2 * KICK_CHARGE))
        time += (CHECK_CYCLES + CHECK_OFFSET) * period_guess
    push = time - (CHECK_OFFSET - SPACING) * period_guess
    return kicks, push, push + (PUSH_SETTLE + PUSH_WINDOW + 1) * period_guess


def kick_source(name, node, kicks):
    """A current source that puts a triangle of charge into node at each of its kicks."""
    points = [(0.0, 0.0)]
    for time, target, charge in kicks:
        if target == node:
            peak = 2 * charge / KICK_WIDTH
            points += [(time - KICK_WIDTH / 2, 0.0), (time, peak), (time + KICK_WIDTH / 2, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"{name} 0 {node} pwl({text})"


def tank_lines(ctx, cells, band, vctrl, filtered):
    """The vco cell on its coil at the lock point, with its bias and its loads as in the osc bench.

    Filtered, vctrl is set on the pump node of a loop filter and sits behind
    R3 and C3 as in the loop, where its ripple at twice the tank frequency
    moves the tank. The .noise runs hold vctrl with a source instead, because
    the filter's resistors are a source of their own, shaped by the loop.
    """
    vdd = ctx.vdd
    tune = ([f"vtune tune_pump 0 {vctrl:.5f}", "xtune_filter 0 tune_pump vtune loopfilter"] if filtered
            else [f"vtune vtune 0 {vctrl:.5f}"])
    lines = [ctx.includes().rstrip(),
             f"vsupply vdd 0 {vdd}",
             f"vtank vdd_tank 0 {vdd}",
             f"venable enable 0 {vdd}",
             *tune,
             "xcoil outp outn vdd_tank 0 coil",
             "xvco vdd_tank 0 ibias_vco enable vtune band0 band1 band2 band3 outp outn vco"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    lines += osc.bias_lines(cells, 1.0)
    lines += osc.load_lines(cells, True)
    return lines


def isf_deck(ctx, cells, band, vctrl, kicks, push, stop, step):
    vdd = ctx.vdd
    lines = ["* oscillator kicked over its cycle, then its tail pushed",
             *tank_lines(ctx, cells, band, vctrl, filtered=True),
             kick_source("ikick_p", "outp", kicks),
             kick_source("ikick_n", "outn", kicks),
             f"ipush xvco.tail 0 pwl(0 0 {push:.6e} 0 {push + PUSH_EDGE:.6e} {PUSH_CURRENT:.4e})",
             *tail.start_lines(tail.GATE_NODE),
             f".ic v(outp)={vdd + osc.KICK:.4f} v(outn)={vdd - osc.KICK:.4f}",
             f".options {ngspice.TANK_OPTIONS}",
             ".control",
             *tail.start_control(tail.GATE_NODE, step),
             "save v(outp) v(outn)",
             f"stop after {int(STEP_MARGIN * stop / step)}",
             f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
             "set wr_singlescale",
             "wrdata isf.txt v(outp) v(outn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def window_line(crossings, before, count):
    """Line through the last count crossings before a time: its centre index, its time there, and the period."""
    index = np.searchsorted(crossings, before) - 1
    if index - count + 1 < 0:
        raise MeasurementError(f"fewer than {count} crossings before {before * 1e9:.3f} ns")
    numbers = np.arange(index - count + 1, index + 1)
    period, intercept = np.polyfit(numbers, crossings[numbers], 1)
    centre = float(np.mean(numbers))
    return centre, intercept + period * centre, period


def kick_shifts(crossings, kicks, end):
    """Delay that each kick leaves on the rising crossings, and the phase it landed on.

    Each kick is read against the line through the crossings just before it,
    carried forward to the crossings just before the next kick (or before
    end) at the mean of the two windows' periods. Both lines are read at their
    centres, where a steady drift of the period biases neither. A second run
    without kicks would cancel the drift as well, for twice the CPU time.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("crossings must be a rising 1-D array")
    ends = [time - KICK_WIDTH / 2 for time, _, _ in kicks[1:]] + [end]
    results = []
    for (time, node, charge), following in zip(kicks, ends):
        centre, fitted, period = window_line(crossings, time - KICK_WIDTH / 2, WINDOW)
        after, after_fitted, after_period = window_line(crossings, following, WINDOW)
        if abs(after_period - period) > PERIOD_TOLERANCE * period:
            raise MeasurementError(f"the period moved from {period * 1e12:.3f} to {after_period * 1e12:.3f} ps "
                                   f"across the kick at {time * 1e9:.3f} ns")
        if after - centre < 2 * WINDOW:
            raise MeasurementError(f"the kick at {time * 1e9:.3f} ns leaves too few cycles to recover")
        expected = fitted + (period + after_period) / 2 * (after - centre)
        phase = (centre + (time - fitted) / period) % 1.0
        results.append({"time": time, "node": node, "charge": charge, "phase": phase,
                        "delay": after_fitted - expected, "period": period, "at": fitted})
    return results


def linearity(shifts, coefficients):
    """Shift per charge of the doubled kick over that of its single kick, at the pair with the larger shift.

    The pair lands a few hundredths of a cycle apart when the tank runs off
    the model's frequency, so the single kick is moved to the doubled kick's
    phase along the fitted ISF.
    """
    pairs = [(single, double) for single, double in zip(shifts[:-1], shifts[1:])
             if double["charge"] == 2 * single["charge"] and double["node"] == single["node"]]
    if not pairs:
        raise MeasurementError("no pair of a kick and a doubled kick to check linearity on")
    single, double = max(pairs, key=lambda pair: abs(pair[0]["delay"]))
    apart = (double["phase"] - single["phase"] + 0.5) % 1.0 - 0.5
    if abs(apart) > 0.1:
        raise MeasurementError(f"the doubled kick landed at phase {double['phase']:.3f}, "
                               f"its single kick at {single['phase']:.3f}")
    moved = isf_at(coefficients, [double["phase"]])[0] - isf_at(coefficients, [single["phase"]])[0]
    return (double["delay"] / double["charge"]) / (single["delay"] / single["charge"] + moved)


def pushing(crossings, shifts, push):
    """Tank frequency change per ampere of tail current, from the step at push.

    The frequency the tank would have run at without the push is carried
    forward from the windows before the last kicks, since the tank still
    drifts by about 10 kHz a nanosecond there.
    """
    crossings = np.asarray(crossings, dtype=float)
    trend = shifts[-PUSH_TREND:]
    times = np.array([item["at"] for item in trend])
    periods = np.array([item["period"] for item in trend])
    slope, intercept = np.polyfit(times, periods, 1)
    start = np.searchsorted(crossings, push + PUSH_EDGE) + PUSH_SETTLE
    numbers = np.arange(start, start + PUSH_WINDOW)
    if numbers[-1] >= crossings.size:
        raise MeasurementError(f"{crossings.size - start} crossings after the push, {PUSH_WINDOW} needed")
    period, _ = np.polyfit(numbers, crossings[numbers], 1)
    centre = np.mean(crossings[numbers])
    return (1 / period - 1 / (intercept + slope * centre)) / PUSH_CURRENT


def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier coefficients (mean, then cos and sin of each harmonic) of h over the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise MeasurementError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasurementError("kick phases or delays hold a non-finite value")
    ordered = np.sort(phases % 1.0)
    gap = np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]])))
    if gap > LARGEST_GAP:
        raise MeasurementError(f"the kicks leave {gap:.2f} of the cycle unsampled")
    coefficients, *_ = np.linalg.lstsq(isf_basis(phases, harmonics), values, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    angle = 2 * np.pi * np.asarray(phases, dtype=float)[:, None] * np.arange(1, harmonics + 1)
    return np.hstack([np.ones((angle.shape[0], 1)), np.cos(angle), np.sin(angle)])


def isf_at(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return isf_basis(phases, harmonics) @ coefficients


def measure_isf(ctx, cells, band, vctrl, frequency_guess, folder):
    """ISF of each tank node from one kicked transient, the tank voltages over one quiet cycle, and the pushing."""
    period_guess = 1 / frequency_guess
    step = period_guess / STEPS_PER_CYCLE
    kicks, push, stop = kick_schedule(period_guess)
    (folder / "isf.txt").unlink(missing_ok=True)
    ngspice.run(isf_deck(ctx, cells, band, vctrl, kicks, push, stop, step), folder, "isf")
    wave = ngspice.read_wrdata(folder / "isf.txt", ["outp", "outn"])
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    time, outp, outn = wave["time"][keep], wave["outp"][keep], wave["outn"][keep]
    if time[-1] < stop - step:
        raise ngspice.SimulationError(f"the kicked run ended at {time[-1] * 1e9:.3f} of {stop * 1e9:.3f} ns")
    rising = edges.differential_crossings(time, outp, outn, "rise")
    shifts = kick_shifts(rising, kicks, push)

    # Fit each node's ISF on its own, since the drawn prescaler need not load both alike
    isf = {}
    for node in ("outp", "outn"):
        chosen = [item for item in shifts if item["node"] == node and item["charge"] == KICK_CHARGE]
        phases = np.array([item["phase"] for item in chosen])
        values = np.array([item["delay"] / item["charge"] for item in chosen])
        coefficients = fit_isf(phases, values)
        residual = np.sqrt(np.mean((values - isf_at(coefficients, phases)) ** 2))
        peak = np.max(np.abs(isf_at(coefficients, np.linspace(0, 1, 64, endpoint=False))))
        if residual > FIT_TOLERANCE * peak:
            raise MeasurementError(f"{HARMONICS} harmonics leave {residual / peak:.1%} of the {node} ISF's peak")
        isf[node] = {"coefficients": coefficients, "phases": phases, "values": values,
                     "residual": float(residual), "peak": float(peak)}
    ratio = linearity(shifts, isf["outp"]["coefficients"])
    if abs(ratio - 1) > LINEARITY_TOLERANCE:
        raise MeasurementError(f"twice the charge gives {ratio:.3f} times the shift per charge")

    # Take the bias points from the last full cycle before the middle kick, which has recovered
    middle = kicks[KICKS_PER_NODE][0] - KICK_WIDTH / 2
    index = np.searchsorted(rising, middle) - 1
    start, end = rising[index - 1], rising[index]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + phases * (end - start)
    points = {"phase": phases, "outp": np.interp(times, time, outp), "outn": np.interp(times, time, outn),
              "isf_p": isf_at(isf["outp"]["coefficients"], phases),
              "isf_n": isf_at(isf["outn"]["coefficients"], phases)}
    frequency = 1 / np.mean([item["period"] for item in shifts])
    swing = float(np.ptp(outp[(time >= start) & (time <= end)])) / 2
    return {"isf": isf, "points": points, "frequency": frequency, "swing": swing, "linearity": ratio,
            "pushing": pushing(rising, shifts, push), "shifts": shifts}


# Device noise of the oscillator at its bias points

def read_raw(path):
    """Vector names and rows of an ASCII rawfile as ngspice writes it."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"missing noise file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
        first = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[first:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path.name} is not an ASCII rawfile ngspice wrote: {error}") from None
    if len(values) != count * points:
        raise MeasurementError(f"{path.name} holds {len(values)} values, {count * points} expected")
    rows = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path.name} holds a non-finite value")
    return names, rows


def generator_owners(names):
    """Generator columns of a noise rawfile and the device that owns each.

    ngspice lists a device's total beside its generators, so only the
    generators (vectors no other name extends) count, each under the longest
    total that its name extends.
    """
    contributions = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    stems = {name[:position] for name in contributions for position, letter in enumerate(name) if letter == "_"}
    totals = contributions & stems
    owners = {}
    for index, name in enumerate(names):
        if name in contributions and name not in totals:
            prefixes = [name[:position] for position, letter in enumerate(name) if letter == "_"]
            owners[index] = max((prefix for prefix in prefixes if prefix in totals), key=len, default=name)
    return owners


def is_flicker(name):
    return "flicker" in name or "1/f" in name or "1overf" in name


def noise_parts(names, rows):
    """Frequencies, total density and each device's flicker density (V^2/Hz) from a noise rawfile.

    Generators named flicker or 1/f are the flicker part. The generators must
    add up to the total, or the file is refused.
    """
    columns = {name: index for index, name in enumerate(names)}
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise MeasurementError("the noise file lacks frequency or onoise_spectrum")
    owners = generator_owners(names)
    total = rows[:, columns["onoise_spectrum"]] ** 2
    summed = np.sum(rows[:, list(owners)] ** 2, axis=1)
    if np.any(np.abs(summed - total) > 1e-3 * total):
        raise MeasurementError("the noise generators do not add up to the total density")

    flicker = {}
    for index, device in owners.items():
        if is_flicker(names[index]):
            flicker[device] = flicker.get(device, 0.0) + rows[:, index] ** 2
    return rows[:, columns["frequency"]], total, flicker, {names[i]: rows[:, i] ** 2 for i in owners}


def device_noise(names, rows):
    """Frequencies, and each device's density over all its generators and over its flicker generators alone."""
    frequency, _, flicker, _ = noise_parts(names, rows)
    every = {}
    for index, device in generator_owners(names).items():
        every[device] = every.get(device, 0.0) + rows[:, index] ** 2
    return frequency, every, flicker


def subcircuit_devices(netlist, name):
    """Nets and model of each element of one subcircuit, by instance name."""
    devices = {}
    for words in ngspice.subcircuit(netlist, name):
        plain = [word for word in words[1:] if "=" not in word]
        nets = plain[:-1] if words[0][0].lower() == "x" else plain[:2]
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0].lower()] = {"nets": [net.lower() for net in nets], "model": plain[-1].lower(),
                                     "ratio": aspect(sizes)}
    return devices


def aspect(sizes):
    """W over L of a device from its parameters, or None."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    try:
        width, length = (float(sizes[key][:-1]) * scale[sizes[key][-1]] if sizes[key][-1] in scale
                         else float(sizes[key]) for key in ("w", "l"))
    except (KeyError, ValueError):
        return None
    return width / length if length > 0 else None


def tank_groups(netlist):
    """Devices of the oscillator cell in its tail path and in its band bank, by instance name.

    The tail path runs from the tail device's gate back to the cell's bias
    input, through every device that shares one of its nets, short of the
    supplies. The bank resistors are the rppd devices on a net that a
    cap_cmim couples to a tank node.
    """
    devices = subcircuit_devices(netlist, "vco")
    tail, source = tail_device(devices)
    stop = {"vdd", "vss", tail, "outp", "outn", "vctrl"}
    path, nets = {source}, {devices[source]["nets"][1]}
    while True:
        reached = {name for name, item in devices.items() if name not in path and set(item["nets"]) & nets}
        if not reached:
            break
        path |= reached
        nets |= {net for name in reached for net in devices[name]["nets"]} - stop
    coupled = {net for item in devices.values() if item["model"] == "cap_cmim"
               and set(item["nets"]) & {"outp", "outn"} for net in item["nets"]} - stop
    bank = {name for name, item in devices.items() if item["model"] == "rppd" and set(item["nets"]) & coupled}
    if not bank:
        raise ngspice.SimulationError("the vco cell has no bank resistor on a coupled net")
    return path, bank


def tail_device(devices):
    """The net under the oscillator's cross-coupled pair and the one device that sinks it."""
    pair = [item for item in devices.values() if item["nets"][:1] and item["nets"][0] in ("outp", "outn")
            and item["model"].startswith("sg13_lv_nmos")]
    if len(pair) != 2 or pair[0]["nets"][2] != pair[1]["nets"][2]:
        raise ngspice.SimulationError("the vco cell has no cross-coupled pair on one tail")
    tail = pair[0]["nets"][2]
    sources = [name for name, item in devices.items() if item["model"].startswith("sg13_lv_nmos")
               and item["nets"][0] == tail]
    if len(sources) != 1:
        raise ngspice.SimulationError(f"the vco cell has {len(sources)} tail devices on {tail}")
    return tail, sources[0]


def conducting_ends(item):
    """The two nets between which a device carries DC current: a MOS's drain and source, a resistor's ends."""
    nets, model = item["nets"], item["model"]
    if ("nmos" in model or "pmos" in model) and len(nets) >= 3:
        return nets[0], nets[2]
    if model in ("rppd", "rhigh", "rsil") and len(nets) >= 2:
        return nets[0], nets[1]
    return None


def dc_paths(ends, start):
    """Devices and nets on a DC path from the start nets to a supply, through the conducting ends given.

    A branch to a net that nothing else conducts from (a gate's bias
    resistor) is no part of it.
    """
    nets, grown = set(start), True
    while grown:
        reached = {net for pair in ends.values() if set(pair) & nets for net in pair} - SUPPLIES
        grown = not reached <= nets
        nets |= reached

    # Drop the dead ends, one layer at a time
    while True:
        kept = {name for name, pair in ends.items() if set(pair) <= nets | SUPPLIES}
        dead = {net for net in nets - set(start) if sum(net in ends[name] for name in kept) < 2}
        if not dead:
            return kept, nets
        nets -= dead


def bias_path(netlist, cell, pin, sensed):
    """Devices of a load that set its bias pin and sensed nodes, by instance name.

    These are the devices on a DC path from the pin or a sensed node to a
    supply, through drains, sources and resistors, and in turn those on such
    a path from each net that gates one of them: the load's mirror input, the
    devices between the pin and its sensed nodes, and the chain that biases
    them. A gating net is followed only while nothing off the path hangs on
    it but capacitors, because a chain that also biases other gates, through
    a resistor or directly, reaches the tank without passing a sensed node.
    A device must conduct from each sensed node.
    """
    devices = subcircuit_devices(netlist, cell)
    ends = {name: conducting_ends(item) for name, item in devices.items()}
    ends = {name: pair for name, pair in ends.items() if pair and pair[0] != pair[1]}
    found, nets, start = set(), set(), {pin, *sensed}
    while start:
        kept, reached = dc_paths(ends, start)
        found |= kept
        nets |= reached
        start = {devices[name]["nets"][1] for name in kept
                 if "mos" in devices[name]["model"]} - nets - SUPPLIES

        # Drop the gating nets that bias something beyond the path, until the rest stand. An extracted
        # cell hangs parasitic C elements on every net, and those are capacitors too.
        while start:
            chain, _ = dc_paths(ends, start)
            hanging = {net for net in start for name, item in devices.items()
                       if net in item["nets"] and name not in found | chain
                       and not (name.startswith("c") or item["model"].startswith("cap"))}
            if not hanging:
                break
            start -= hanging
    missing = [node for node in sensed if not any(node in ends[name] for name in found)]
    if missing:
        raise ngspice.SimulationError(f"no device of the {cell} cell conducts from {', '.join(missing)}")
    return found


def carried_devices(netlist):
    """Devices whose noise the bias paths carry, by deck instance (None for every device of one).

    These are the bias cell's, the oscillator's tail path short of its tail
    device, and each load's bias path.
    """
    devices = subcircuit_devices(netlist, "vco")
    path, _ = tank_groups(netlist)
    carried = {BIAS_CELL: None, TANK_CELL: path - {tail_device(devices)[1]}}
    for load, (instance, cell, pin) in LOADS.items():
        inside = [node[len(instance) + 1:] for node in SENSED[load] if node.startswith(f"{instance}.")]
        carried[instance] = bias_path(netlist, cell, pin, inside)
    return carried


def is_carried(device, carried):
    return any(in_cell(device, instance, names) for instance, names in carried.items())


def in_cell(device, cell, names=None):
    """Whether a noise device name lies in the deck's instance cell, or in one of its named instances."""
    if names is None:
        return f".{cell}." in device
    return any(f".{cell}.{name}." in device for name in names)


def oscillator_noise_deck(ctx, cells, band, vctrl, points):
    """Device noise into the held tank nodes at each bias point.

    The noise is read weighted by the ISF of each node at that point, which
    keeps the correlation of the two nodes' currents, and into each node
    alone, at the carrier and at every offset of the grid. The loads' coupled
    inputs sit at their own bias here, not where the swing takes them.

    The harmonics of the ISF pick up the noise that lies near the carrier and
    its multiples, which the carrier reading stands for. At the offset itself
    the coil shorts the held nodes to its centre tap and the bank's
    capacitors hide its resistors, so the held nodes make up a large noise
    current from their few ohms. Below the carrier only the ISF's mean picks
    up the noise, read at each offset from every other generator.
    """
    carrier = f"lin 1 {CARRIER:g} {CARRIER:g}"
    lines = ["* device noise into the held tank",
             *tank_lines(ctx, cells, band, vctrl, filtered=False),
             f"vhold_p outp 0 dc {ctx.vdd} ac 1",
             f"vhold_n outn 0 dc {ctx.vdd}",
             "hweight_p weighted middle vhold_p 1",
             "hweight_n middle 0 vhold_n 1",
             "hsense_p sense_p 0 vhold_p 1",
             "hsense_n sense_n 0 vhold_n 1",
             "* SPARSE is the solver here, because KLU breaks .noise",
             ".control",
             "set filetype=ascii"]
    for index in range(BIAS_POINTS):
        lines += [f"alter vhold_p dc={points['outp'][index]:.6f}",
                  f"alter vhold_n dc={points['outn'][index]:.6f}",
                  f"alter hweight_p gain={points['isf_p'][index]:.6e}",
                  f"alter hweight_n gain={points['isf_n'][index]:.6e}"]
        for name, output, sweep in (("white", "weighted", carrier),
                                    ("white_p", "sense_p", carrier),
                                    ("white_n", "sense_n", carrier),
                                    ("low", "weighted", sweep_text()),
                                    ("low_p", "sense_p", sweep_text()),
                                    ("low_n", "sense_n", sweep_text())):
            lines += [f"noise v({output}) vhold_p {sweep} 1",
                      "setplot noise1",
                      f"write {name}_{index:02d}.raw all",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def signed_terms(isf_p, isf_n, into_p, into_n, weighted):
    """Signed mean over the cycle of one device's noise through the ISF, at each frequency.

    into_p and into_n hold the device's density into each node at each point
    and frequency, weighted its density through both ISFs together. The
    device's current is taken to reach each node with one sign over the
    whole cycle, as the tail's and the pair's do. Whether the two signs agree
    follows from the weighted density, at the points where both nodes carry
    a share.
    """
    isf_p, isf_n = np.asarray(isf_p)[:, None], np.asarray(isf_n)[:, None]
    part_p, part_n = isf_p * np.sqrt(into_p), isf_n * np.sqrt(into_n)
    same = (part_p + part_n) ** 2
    opposite = (part_p - part_n) ** 2
    scale = np.maximum(np.max(weighted), 1e-300)
    both = np.minimum(np.abs(part_p), np.abs(part_n)) ** 2 > SIGN_TOLERANCE * scale
    if np.any(both):
        agree = np.sum(np.abs(same - weighted)[both]) <= np.sum(np.abs(opposite - weighted)[both])
    else:
        agree = True
    signed = part_p + part_n if agree else part_p - part_n
    return np.mean(signed, axis=0), bool(agree)


def read_points(folder, stem, frequencies):
    """Each device's density over all and over its flicker generators, at every bias point, for one run.

    Returns two dicts of device to an array of points by frequencies, and the
    total weighted density at each point when the run is weighted.
    """
    every, flicker, totals = [], [], []
    for index in range(BIAS_POINTS):
        path = folder / f"{stem}_{index:02d}.raw"
        names, rows = read_raw(path)
        frequency, devices, slow = device_noise(names, rows)
        if frequency.shape != frequencies.shape or np.any(np.abs(frequency / frequencies - 1) > 1e-6):
            raise MeasurementError(f"{path.name} holds {frequency.size} frequencies, not the "
                                   f"{frequencies.size} of the run")
        if every and set(devices) != set(every[0]):
            raise MeasurementError(f"{path.name} holds other devices than {stem}_00.raw")
        every.append(devices)
        flicker.append(slow)
        totals.append(sum(devices.values()))
    empty = np.zeros(frequencies.size)
    return ({device: np.array([point[device] for point in every]) for device in every[0]},
            {device: np.array([point.get(device, empty) for point in flicker]) for device in every[0]},
            np.array(totals))


def cycle_means(points, runs, devices):
    """Each device's signed mean over the cycle through the ISF, from the weighted and single-node runs."""
    weighted, into_p, into_n = runs
    if not set(weighted) == set(into_p) == set(into_n):
        raise MeasurementError("the weighted and single-node noise runs hold other devices")
    means = {}
    for device in devices:
        means[device], _ = signed_terms(points["isf_p"], points["isf_n"], into_p[device], into_n[device],
                                        weighted[device])
    return means


def oscillator_noise(ctx, cells, band, vctrl, points, folder, carried=None):
    """Drift-rate density of the tank (1/Hz) at every offset, by part.

    The white part is the mean of the weighted density at the carrier less
    each device's own squared mean over the cycle there, since the ISF's
    mean takes each device's noise at the offset instead. The low part adds
    each device's squared mean at the offset, every generator but the coil's
    and the bank resistors' and those that the bias paths carry (carried, by
    deck instance). The tail part is this run's reading of the bias cell and
    the oscillator's tail path, and the carried part its reading of the
    carried devices, both for comparison.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    ngspice.run(oscillator_noise_deck(ctx, cells, band, vctrl, points), folder, "tank_noise")
    tail_devices, bank_devices = tank_groups(ctx.netlist)

    # Take the harmonics' share of the white reading at the carrier
    carrier = np.array([CARRIER])
    white = [read_points(folder, stem, carrier) for stem in ("white", "white_p", "white_n")]
    weighted_total = white[0][2][:, 0]
    at_carrier = cycle_means(points, [run[0] for run in white], set(white[0][0]))
    dc_share = sum(float(mean[0]) ** 2 for mean in at_carrier.values())
    white_level = float(np.mean(weighted_total)) - dc_share
    if not white_level > 0:
        raise MeasurementError("the tank's white noise came out at zero once each device's mean was taken out")

    # Add every kept device's mean over the cycle at each offset
    low = [read_points(folder, stem, OFFSETS) for stem in ("low", "low_p", "low_n")]
    devices = set(low[0][0])
    left_out = {device for device in devices if in_cell(device, COIL_CELL)
                or in_cell(device, TANK_CELL, bank_devices)}
    kept = devices - left_out
    if not kept:
        raise MeasurementError("no noise generator of the tank is kept below the carrier")
    means = cycle_means(points, [run[0] for run in low], kept)
    flicker_means = cycle_means(points, [run[1] for run in low], kept)
    shares = {device: mean ** 2 for device, mean in means.items()}
    held = {device for device in kept if not (carried and is_carried(device, carried))}
    if not held:
        raise MeasurementError("the bias paths carry every generator of the held tank")
    level = np.sum([shares[device] for device in held], axis=0)
    flicker = np.sum([flicker_means[device] ** 2 for device in held], axis=0)
    empty = np.zeros(OFFSETS.size)
    tail_group = {device for device in kept
                  if in_cell(device, BIAS_CELL) or in_cell(device, TANK_CELL, tail_devices)}
    tail = np.sum([shares[device] for device in tail_group] + [empty], axis=0)
    carried_level = np.sum([shares[device] for device in kept - held] + [empty], axis=0)
    if not np.all(level > 0):
        raise MeasurementError("the tank's noise below the carrier came out at zero")

    # Name the leading devices at 100 kHz, below the tail filter's pole, and the tail pushing that the ISF
    # gives for the leading device of the tail path
    at = int(np.argmin(np.abs(OFFSETS - 1e5)))
    top = sorted(held, key=lambda device: shares[device][at], reverse=True)[:3]
    pushing_isf = None
    if tail_group:
        leader = max(tail_group, key=lambda device: shares[device][at])
        weighted, into_p, into_n = (run[0] for run in low)
        _, agree = signed_terms(points["isf_p"], points["isf_n"], into_p[leader], into_n[leader], weighted[leader])
        current = np.mean(np.sqrt(into_p[leader][:, at]) + np.sqrt(into_n[leader][:, at]))
        pushing_isf = CARRIER * abs(means[leader][at]) / current if agree and current > 0 else None
    return {"white": white_level, "low": level, "flicker": flicker, "tail": tail, "carried": carried_level,
            "white_dc_share": dc_share / float(np.mean(weighted_total)),
            "top": {device: float(shares[device][at] / level[at]) for device in top},
            "left_out": sorted(left_out), "carried_out": len(kept - held), "pushing_isf": pushing_isf}


# Bias noise through every path into the tank

def bias_paths_deck(ctx, cells, band, vctrl, gains):
    """Bias noise into the held tank as the tank's fractional frequency, through every path and each alone.

    Sources in series add each sensed node times its pushing per volt over
    the carrier (gains, by path and node), so that each generator reaches
    the output through every path with its sign before it is squared. More
    runs read the loads' input gates and tails for the generators that no
    path carries.
    """
    lines = ["* bias noise through every path into the held tank",
             *tank_lines(ctx, cells, band, vctrl, filtered=False),
             f"vhold_p outp 0 dc {ctx.vdd} ac 1",
             f"vhold_n outn 0 dc {ctx.vdd}"]
    previous, names = "0", {}
    for path in PATHS:
        for index, node in enumerate(SENSED[path]):
            names[path, node] = f"esense_{path}{index}"
            lines.append(f"{names[path, node]} sense_{path}{index} {previous} {node} 0 {gains[path][node]:.6e}")
            previous = f"sense_{path}{index}"
    lines += ["* SPARSE is the solver here, because KLU breaks .noise",
              ".control",
              "set filetype=ascii"]
    for run in ("paths", *PATHS):
        lines += [f"alter {name} gain={gains[path][node] if run in ('paths', path) else 0.0:.6e}"
                  for (path, node), name in names.items()]
        lines += [f"noise v({previous}) vhold_p {sweep_text()} 1",
                  "setplot noise1",
                  f"write {run}.raw all",
                  "destroy all"]
    for load, groups in BOUNDS.items():
        for group, nodes, _ in groups:
            for index, node in enumerate(nodes):
                lines += [f"noise v({node}) vhold_p {sweep_text()} 1",
                          "setplot noise1",
                          f"write {load}_{group}{index}.raw all",
                          "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def moved_nodes():
    """Nodes whose DC moves the steps are read on: every sensed node and every bounded one."""
    nodes = [node for path in PATHS for node in SENSED[path]]
    nodes += [node for groups in BOUNDS.values() for _, members, _ in groups for node in members]
    return list(dict.fromkeys(nodes))


def inner_deck(ctx, cells, band, vctrl, names):
    """The pushing runs' kicked deck with a DC step into each inner node, one case for each name.

    names maps each case's file to the inner step it takes, or to None for
    the baseline. Operating points before the cases give the volts that
    every step of STEPS moves each node of moved_nodes. The pushing runs save
    no inner node, so these points stand in for their steps' moves as well.
    """
    includes = [ctx.header_path.resolve(), ctx.netlist_path.resolve()]
    setups = [[f"alter idc_{step} dc={size if step == stepped else 0:.4e}"
               for step, (_, _, size) in INNER_STEPS.items()] for stepped in names.values()]
    lines = osc.deck(includes, cells, [(band, vctrl, name) for name in names], ctx.vdd, True, 1.0,
                     osc.PUSH_SETTLE + osc.PUSH_MEASURE, setups=setups).splitlines()
    if ".control" not in lines:
        raise ngspice.SimulationError("the oscillator deck has no control block")

    # Step each node at DC in the cases' band, the baseline last so that no step is left on
    nodes = moved_nodes()
    ops = [f"alter vband{bit} dc={ctx.vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    for case, stepped in enumerate([*STEPS, None]):
        ops += [f"alter idc_{step} dc={size if step == stepped else 0:.4e}" for step, (_, _, size) in STEPS.items()]
        ops.append("op")
        for index, node in enumerate(nodes):
            ops += [f"let dc_{case}_{index} = v({node})", f"print dc_{case}_{index}"]
    ops.append("destroy all")
    control = lines.index(".control")
    sources = [f"idc_{step} 0 {node} dc 0" for step, (_, node, _) in STEPS.items()]
    saves = [".save " + " ".join(f"v({node})" for node in nodes)]
    lines = lines[:control] + sources + saves + lines[control:control + 1] + ops + lines[control + 1:]
    return "\n".join(lines) + "\n"


def dc_moves(log_text):
    """Volts that each step of STEPS moved each node of moved_nodes against the baseline, by step and node."""
    nodes = moved_nodes()
    cases = [[tail.logged_value(log_text, f"dc_{case}_{index}") for index in range(len(nodes))]
             for case in range(len(STEPS) + 1)]
    return {step: {node: value - base for node, value, base in zip(nodes, values, cases[-1])}
            for step, values in zip(STEPS, cases)}


def inner_pushing(ctx, cells, band, vctrl, folder, push):
    """Tank frequency per volt on each sensed node of the paths with inner steps, the others held.

    The pushing runs (push) give the change of the tank for their own steps,
    and a kicked run of this bench for each inner step against a baseline of
    its own, read as the pushing runs read theirs. The same deck's operating
    points give the volts that every step moves each node (moved_v).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = {"baseline.txt": None, **{f"{step}.txt": step for step in INNER_STEPS}}
    for name in names:
        (folder / name).unlink(missing_ok=True)
    log_text = ngspice.run(inner_deck(ctx, cells, band, vctrl, names), folder, "inner")
    points = tail.gate_points(log_text)
    if len(points) != len(names):
        raise ngspice.SimulationError(f"the inner deck printed {len(points)} gate operating points for "
                                      f"{len(names)} cases")
    moved = dc_moves(log_text)

    # Read each inner step's change against the baseline
    reads = {}
    for (name, stepped), point in zip(names.items(), points):
        osc.measure(folder / name, point, osc.PUSH_SETTLE)
        reads[stepped] = osc.fitted_frequency(folder / name, osc.PUSH_SETTLE)
    base, base_error = reads[None]
    changes = dict(push.get("changes_hz", {}))
    for step in INNER_STEPS:
        frequency, error = reads[step]
        change = frequency - base
        resolution = osc.PUSH_SIGMAS * np.hypot(error, base_error)
        if not np.isfinite(change) or abs(change) <= resolution:
            raise MeasurementError(f"a {STEPS[step][2] * 1e6:.1f} uA step into {STEPS[step][1]} moved the tank "
                                   f"by {change / 1e3:+.1f} kHz, within the read's {resolution / 1e3:.1f} kHz")
        changes[step] = change

    # Solve each such path's pushing per volt on its sensed nodes from all of its steps
    slopes = {}
    for path in dict.fromkeys(owner for owner, _, _ in INNER_STEPS.values()):
        steps = [step for step, (owner, _, _) in STEPS.items() if owner == path]
        missing = [step for step in steps if step not in changes]
        if missing:
            raise MeasurementError(f"the pushing runs gave no change for {', '.join(missing)}")
        matrix = np.array([[moved[step][node] for node in SENSED[path]] for step in steps])
        if matrix.shape[0] != matrix.shape[1] or np.max(np.abs(matrix)) < 1e-5 \
                or np.linalg.cond(matrix) > osc.PUSH_CONDITION:
            raise MeasurementError(f"the {path} path's steps moved {', '.join(SENSED[path])} by "
                                   f"{np.array2string(matrix * 1e3, precision=4)} mV, which cannot tell the "
                                   "nodes apart")
        solved = np.linalg.solve(matrix, np.array([changes[step] for step in steps]))
        slopes.update({node: float(slope) for node, slope in zip(SENSED[path], solved)})
    return {"hz_per_v": slopes, "changes_hz": {step: float(changes[step]) for step in INNER_STEPS},
            "moved_v": moved, "frequency_hz": float(base)}


def bias_paths(ctx, cells, band, vctrl, folder):
    """Drift-rate density (1/Hz) that the bias paths bring to the tank, together and each alone.

    Each path is sensed on its nodes in SENSED, each at the tank's pushing
    per volt on it with the path's other nodes held, which inner_pushing
    gives for the prescaler. Only the carried devices count here, and the
    held-tank run drops them, so no device is counted twice. The loads'
    generators that no path carries are bounded from their noise on the
    input gates and tails, each node of a group at its share of the pushing
    per volt that a step moving the whole group gives, and left out of the
    estimate. bounded names what each bound reads.
    """
    folder.mkdir(parents=True, exist_ok=True)
    includes = [ctx.header_path.resolve(), ctx.netlist_path.resolve()]
    push = osc.pushing(includes, cells, ctx.vdd, band, vctrl, folder / "push")
    inner = inner_pushing(ctx, cells, band, vctrl, folder / "inner", push)
    slopes = {**push.get("hz_per_v", {}), **inner["hz_per_v"]}
    missing = [node for path in PATHS for node in SENSED[path]
               if not (np.isfinite(slopes.get(node, np.nan)) and slopes[node] != 0)]
    if missing:
        raise MeasurementError(f"the pushing runs gave no figure on {', '.join(missing)}")
    gains = {path: {node: slopes[node] / CARRIER for node in SENSED[path]} for path in PATHS}
    carried = carried_devices(ctx.netlist)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    ngspice.run(bias_paths_deck(ctx, cells, band, vctrl, gains), folder, "bias_paths")

    # Keep the carried devices of each run
    empty = np.zeros(OFFSETS.size)
    at = int(np.argmin(np.abs(OFFSETS - 1e5)))
    levels, alone = {}, {}
    for run in ("paths", *PATHS):
        frequency, every, slow = device_noise(*read_raw(folder / f"{run}.raw"))
        on_grid(frequency)
        inside = [device for device in every if is_carried(device, carried)]
        if not inside:
            raise MeasurementError(f"no carried generator reached the {run} run")
        levels[run] = np.sum([every[device] for device in inside], axis=0)
        alone[run] = every
        if run == "paths":
            flicker = np.sum([slow.get(device, empty) for device in inside], axis=0)
            outside = np.sum([value for device, value in every.items() if device not in inside] + [empty], axis=0)
            top = sorted(inside, key=lambda device: every[device][at], reverse=True)[:3]
            leaders = {device: float(every[device][at] / levels[run][at]) for device in top}
    if not np.all(levels["paths"] > 0):
        raise MeasurementError("the bias paths' noise came out at zero")

    # Bound what each load's input gates and tails take from its other devices
    moved = inner["moved_v"]
    bounds, bounded = {}, {}
    for load, (instance, cell, pin) in LOADS.items():
        bounds[load], bounded[load] = {}, {}
        for group, nodes, through in BOUNDS.get(load, ()):
            ratio = follows(moved, load, nodes[0], through)
            gain = slopes[through] / ratio / CARRIER
            sides = []
            for index in range(len(nodes)):
                frequency, every, _ = device_noise(*read_raw(folder / f"{load}_{group}{index}.raw"))
                on_grid(frequency)
                sides.append(every)
            own = {device for every in sides for device in every
                   if in_cell(device, instance) and not is_carried(device, carried)}
            shares = {device: gain ** 2 * (sum(np.sqrt(every.get(device, empty)) for every in sides) / len(nodes)) ** 2
                      for device in own}
            bounds[load][group] = np.sum(list(shares.values()) + [empty], axis=0)
            total = bounds[load][group][at]
            top = sorted((device for device in shares if shares[device][at] > 0),
                         key=lambda device: shares[device][at], reverse=True)[:3]
            bounded[load][group] = {"nodes": list(nodes), "through": through, "moves_v_per_v": ratio,
                                    "devices": len(own),
                                    "leaders_at_100khz": {device: float(shares[device][at] / total) for device in top}}

        # Take the tails' own noise from their mirror input's share, by the mirror ratio
        mirror, tails = mirror_of(ctx.netlist, cell, pin, carried[instance])
        share = [density for device, density in alone[load].items() if in_cell(device, instance, {mirror})]
        if not share:
            raise MeasurementError(f"the {load} run holds no generator of its mirror input {mirror}")
        bounds[load]["tails"] = np.sum(share, axis=0) / sum(tails.values())
        bounded[load]["tails"] = {"input": mirror, "tails": sorted(tails), "ratio": sum(tails.values())}
    return {"levels": levels, "flicker": flicker, "outside": outside, "leaders": leaders, "bounds": bounds,
            "bounded": bounded, "pushing": push, "inner": inner, "carried": carried,
            "hz_per_v": {node: float(slopes[node]) for path in PATHS for node in SENSED[path]}}


def mirror_of(netlist, cell, pin, chain):
    """The input device of a load's bias mirror and the tails that mirror it, each with its W/L over the input's.

    The input is the device on the pin's DC path whose gate lies on that path
    and whose source is a supply: a diode, or the lower device of a cascoded
    input. The tails' own noise is about the input's share over the sum of
    these ratios: a tail's noise current grows as its width at the input's
    current density, the input's mirrored noise as the square of the ratio,
    and the input's share is taken as the tails' alone.
    """
    devices = subcircuit_devices(netlist, cell)
    ends = {name: conducting_ends(item) for name, item in devices.items()}
    kept, nets = dc_paths({name: pair for name, pair in ends.items() if pair and pair[0] != pair[1]}, {pin})
    inputs = [name for name in kept if "mos" in devices[name]["model"]
              and devices[name]["nets"][1] in nets and devices[name]["nets"][2] in SUPPLIES]
    if len(inputs) != 1 or not devices[inputs[0]]["ratio"]:
        raise ngspice.SimulationError(f"the {cell} cell has {len(inputs)} sized mirror inputs on its bias pin")
    mirror = devices[inputs[0]]
    tails = {name: item["ratio"] / mirror["ratio"] for name, item in devices.items()
             if name not in chain and item["model"] == mirror["model"] and item["nets"][1] in nets - SUPPLIES}
    if not tails or not all(ratio and ratio > 0 for ratio in tails.values()):
        raise ngspice.SimulationError(f"no sized device of the {cell} cell mirrors its input {inputs[0]}")
    return inputs[0], tails


def follows(moved, path, node, sensed):
    """Volts that a node moves per volt of one of its path's sensed nodes, the others held, from the path's steps.

    moved holds the volts that each step moved each node, by step and node.
    """
    steps = [step for step, (owner, _, _) in STEPS.items() if owner == path]
    try:
        matrix = np.array([[moved[step][each] for each in SENSED[path]] for step in steps])
        moves = np.array([moved[step][node] for step in steps])
    except KeyError as error:
        raise MeasurementError(f"the DC steps gave no move of {error} for the {path} path") from None
    if matrix.shape[0] != matrix.shape[1] or not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(moves))):
        raise MeasurementError(f"the {path} path's steps do not give {node}'s move per volt")
    ratio = dict(zip(SENSED[path], np.linalg.solve(matrix, moves)))[sensed]
    if not abs(ratio) > 1e-3:
        raise MeasurementError(f"{node} moves {ratio:.2e} V per volt of {sensed}, too little to bound on")
    return float(ratio)


# Pump and filter

def bias_lines(vdd):
    lines = [f"venable_bias enable_bias 0 {vdd}",
             "xbias vdd 0 enable_bias ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump "
             "ibias_buffer bias"]
    lines += [f"xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1" for net in BIAS_SINKS]
    return lines


def trim_lines(vdd, trim):
    return [f"vtrim{bit} trim{bit} 0 {vdd * ((trim >> bit) & 1):.4f}" for bit in range(4)]


def sweep_text():
    decades = np.log10(OFFSETS[-1] / OFFSETS[0])
    per_decade = round((OFFSETS.size - 1) / decades)
    return f"dec {per_decade} {OFFSETS[0]:g} {OFFSETS[-1]:g}"


def pump_deck(ctx, trim, vctrl):
    """The pump with both switches on, as in the detector's overlap, its output held at vctrl."""
    vdd = ctx.vdd
    lines = ["* chargepump noise with up and dn both on",
             ctx.includes().rstrip(),
             f"vdd vdd 0 {vdd}",
             *bias_lines(vdd),
             f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
             *trim_lines(vdd, trim),
             "xpump vdd 0 ibias_pump up upb dn dnb trim0 trim1 trim2 trim3 out chargepump",
             f"vhold out 0 dc {vctrl:.5f} ac 1",
             "hsense sense 0 vhold 1",
             "* SPARSE is the solver here, because KLU breaks .noise",
             ".control",
             "set filetype=ascii",
             f"noise v(sense) vhold {sweep_text()} 1",
             "setplot noise1",
             "write pump.raw all",
             ".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(ctx, band, trim, vctrl):
    """The filter between its real loads: the idle pump and released forcing cell, and the stopped vco."""
    vdd = ctx.vdd
    lines = ["* loop filter noise at vctrl",
             ctx.includes().rstrip(),
             f"vdd vdd 0 {vdd}",
             *bias_lines(vdd),
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
             *trim_lines(vdd, trim),
             "xpump vdd 0 ibias_pump up upb dn dnb trim0 trim1 trim2 trim3 pump chargepump",
             "xforce vdd 0 0 0 0 pump vforce",
             "xfilter 0 pump vctrl loopfilter",
             f"vset set 0 dc {vctrl:.5f} ac 1",
             "* Feed the pump node's level through a choke, which leaves the filter free above a few hundred Hz",
             "lset set pump 1e6",
             "xcoil outp outn vdd 0 coil",
             "xvco vdd 0 ibias_vco 0 vctrl band0 band1 band2 band3 outp outn vco"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    lines += ["* SPARSE is the solver here, because KLU breaks .noise",
              ".control",
              "set filetype=ascii",
              f"noise v(vctrl) vset {sweep_text()} 1",
              "setplot noise1",
              "write filter.raw all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def on_grid(frequency):
    if frequency.shape != OFFSETS.shape or np.any(np.abs(frequency / OFFSETS - 1) > 1e-6):
        raise MeasurementError(f"the noise sweep ran at {frequency.size} frequencies, not on the offset grid")


def pump_noise(ctx, trim, vctrl, folder):
    """White and flicker current density of the pump while both switches conduct (A^2/Hz)."""
    (folder / "pump.raw").unlink(missing_ok=True)
    ngspice.run(pump_deck(ctx, trim, vctrl), folder, "pump_noise")
    frequency, total, flicker, _ = noise_parts(*read_raw(folder / "pump.raw"))
    on_grid(frequency)
    slow = np.sum(list(flicker.values()), axis=0) if flicker else np.zeros_like(total)
    return total - slow, slow


def filter_noise(ctx, band, trim, vctrl, folder):
    """Noise voltage density at vctrl (V^2/Hz) of the filter and its idle loads, and of the filter alone.

    Every generator counts but the stopped oscillator's and its coil's,
    whose running noise the oscillator's part holds. The idle pump is counted
    over the whole period, a little more than it conducts idle.
    """
    (folder / "filter.raw").unlink(missing_ok=True)
    ngspice.run(filter_deck(ctx, band, trim, vctrl), folder, "filter_noise")
    frequency, _, _, generators = noise_parts(*read_raw(folder / "filter.raw"))
    on_grid(frequency)
    kept = {name: density for name, density in generators.items()
            if not (in_cell(name, TANK_CELL) or in_cell(name, COIL_CELL))}
    own = [density for name, density in kept.items() if in_cell(name, "xfilter")]
    if not own:
        raise MeasurementError("no noise generator of the loop filter reached vctrl")
    return np.sum(list(kept.values()), axis=0), np.sum(own, axis=0)


# Estimate

def corner_text(name, corner):
    if corner is None:
        return f"{name} under the white level over the whole grid"
    if corner >= OFFSETS[-1]:
        return f"{name} over the white level up to {OFFSETS[-1] / 1e6:.0f} MHz"
    return f"{name} corner {corner / 1e6:.3g} MHz"


def estimate(ctx, params, band, trim, vctrl, folder):
    """Random jitter at 6.25 GHz from 10 kHz to 100 MHz, by source, and phase_noise.json in folder.

    The oscillator's noise comes from its ISF and .noise at its bias points,
    read at the carrier and at every offset, except below the carrier for
    the generators that reach the tank through its tail gate and its loads'
    bias, which come from .noise of those nodes times the tank's pushing per
    volt on each, added before squaring. The pump's comes from .noise in
    the overlap state, its flicker weighted by the square of the overlap's
    share of a reference period and every other generator by the share
    itself, which overstates the bias chain's slow thermal noise in it. The
    filter's comes from .noise at vctrl of the filter, the idle pump and the
    forcing cell. Each is shaped by the loop at the lock point, with the
    reference noiseless. Every figure is an estimate.
    """
    if not isinstance(params, LoopParams):
        raise ParameterError("estimate takes a LoopParams")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_cells(ctx, ("vco", "bias", "prescaler", "cml_divider", "outbuf", "chargepump", "loopfilter", "vforce"))
    cells = osc.cell_names(ctx.netlist)
    band, trim, vctrl = int(band), int(trim), float(vctrl)

    # Read the loop at the lock point
    oscillator = Oscillator.from_params(params)
    kvco = oscillator.gain(band, vctrl)
    icp = Pump.from_params(params).mean(trim, vctrl)
    duty = params.pfd_reset_s * FREF
    transfers = noise.loop_transfers(OFFSETS, icp, kvco, params.r1_ohm, params.c1_f, params.c2_f,
                                     params.r3_ohm, params.c3_f, N_DIV, FREF)
    log(f"jitter: band {band}, trim {trim}, vctrl {vctrl:.4f} V, Icp {icp * 1e6:.2f} uA, "
        f"Kvco {kvco / 1e6:.1f} MHz/V, overlap {params.pfd_reset_s * 1e12:.1f} ps ({duty:.1%} of a period)")

    # Run the pump, the filter and the bias paths beside the kicked tank
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(pump_noise, ctx, trim, vctrl, folder / "pump")
        filter_job = pool.submit(filter_noise, ctx, band, trim, vctrl, folder / "filter")
        paths_job = pool.submit(bias_paths, ctx, cells, band, vctrl, folder / "bias_paths")
        measured = measure_isf(ctx, cells, band, vctrl, oscillator.frequency(band, vctrl), folder / "isf")
        pump_white, pump_flicker = pump_job.result()
        filter_density, filter_own = filter_job.result()
        paths = paths_job.result()
    for node, fit in measured["isf"].items():
        log(f"jitter: {node} ISF peak {fit['peak']:.2f} s/C, mean {fit['coefficients'][0]:+.3f} s/C, "
            f"fit residual {fit['residual'] / fit['peak']:.1%} of the peak")
    log(f"jitter: tank at {measured['frequency'] / 1e9:.4f} GHz, {measured['swing'] * 1e3:.0f} mV swing, "
        f"twice the charge gives {measured['linearity']:.3f} of the shift per charge")

    # Read the oscillator's noise at its bias points, less what the bias paths carry
    tank = oscillator_noise(ctx, cells, band, vctrl, measured["points"], folder / "tank_noise", paths["carried"])
    bias = paths["levels"]["paths"]
    low = tank["low"] + bias
    free_running = noise.oscillator_phase_noise(OFFSETS, CARRIER, tank["white"] + low)
    white_only = noise.oscillator_phase_noise(OFFSETS, CARRIER, tank["white"])
    corner = noise.corner_on_grid(OFFSETS, tank["flicker"] + paths["flicker"], tank["white"])
    low_corner = noise.corner_on_grid(OFFSETS, low, tank["white"])
    at = int(np.argmin(np.abs(OFFSETS - 1e6)))
    low_at = int(np.argmin(np.abs(OFFSETS - 1e5)))
    log(f"jitter: free-running tank {noise.dbc(free_running[at]):.1f} dBc/Hz at 1 MHz, "
        f"{noise.dbc(white_only[at]):.1f} of it white, {tank['white_dc_share']:.1%} of the carrier reading "
        "moved below the carrier, " + corner_text("flicker", corner) + ", " + corner_text("every low-frequency source", low_corner)
        + f", {float(bias[low_at] / low[low_at]):.0%} of it from the bias paths at 100 kHz")
    log("jitter: at 100 kHz the held tank's own share is led by "
        + ", ".join(f"{name} ({share:.0%})" for name, share in tank["top"].items())
        + ", the bias paths by " + ", ".join(f"{name} ({share:.0%})" for name, share in paths["leaders"].items()))
    log(f"jitter: below the carrier {len(tank['left_out'])} devices of the coil and the bank are left out, "
        f"because the held nodes make up their noise there, and {tank['carried_out']} devices that the bias "
        "paths carry are taken from the held tank")
    carried = paths["carried"]
    instances = {"gate": TANK_CELL, **{load: instance for load, (instance, _, _) in LOADS.items()}}
    log("jitter: the bias paths count every device of the bias cell and, by the nodes they are sensed on, "
        + "; ".join(f"{', '.join(SENSED[path])} for {instances[path]}'s "
                    f"{', '.join(sorted(carried[instances[path]]))}" for path in PATHS))
    pushing_isf = tank["pushing_isf"]
    push = paths["pushing"]
    slopes = paths["hz_per_v"]
    log(f"jitter: tail pushing {measured['pushing'] / 1e9:+.1f} MHz/mA in the kicked run"
        + ("" if pushing_isf is None else f", {pushing_isf / 1e9:.1f} MHz/mA in size through the ISF"))
    log(f"jitter: pushing {push['gate_hz_per_v'] / 1e9:+.3f} MHz/mV on the tail gate, "
        f"{push['prescaler_hz_per_a'] / 1e12:+.3f} MHz/uA into the prescaler's bias pin "
        f"({push['prescaler_hz_per_v'] / 1e6:+.1f} MHz/V, {push['prescaler_ohm'] / 1e3:.2f} kOhm; with the "
        "other sensed nodes held "
        + ", ".join(f"{slopes[node] / 1e6:+.1f} MHz/V on {node}" for node in SENSED["prescaler"]) + "), "
        f"{push['buffer_hz_per_a'] / 1e12:+.3f} MHz/uA into the buffer's "
        f"({push['buffer_hz_per_v'] / 1e6:+.1f} MHz/V on its tail gate, {push['buffer_ohm'] / 1e3:.2f} kOhm, and "
        f"{push['hz_per_v']['xbuffer.cm'] / 1e6:+.1f} MHz/V on its input common mode); "
        f"devices outside the paths add {float(paths['outside'][low_at] / bias[low_at]):.2%} to their run at 100 kHz")

    # Shape each source by the loop and integrate
    closed = np.abs(transfers["oscillator"]) ** 2
    levels = {"oscillator": closed * free_running,
              "pump": noise.shaped_phase_noise(transfers["pump"],
                                               noise.gated_pump_density(pump_white, pump_flicker, duty)),
              "filter": noise.shaped_phase_noise(transfers["filter"], filter_density)}
    levels["total"] = levels["oscillator"] + levels["pump"] + levels["filter"]
    shares = {"tail": paths["levels"]["gate"], "prescaler_bias": paths["levels"]["prescaler"],
              "buffer_bias": paths["levels"]["buffer"], "bias_paths": bias}
    parts = {**{name: closed * noise.oscillator_phase_noise(OFFSETS, CARRIER, value) for name, value in shares.items()},
             "filter_alone": noise.shaped_phase_noise(transfers["filter"], filter_own)}
    checks = {"tail_isf": tank["tail"], "carried_isf": tank["carried"],
              **{f"left_out_{load}_{group}": value for load, groups in paths["bounds"].items()
                 for group, value in groups.items()},
              **{f"left_out_{load}": sum(groups.values()) for load, groups in paths["bounds"].items()}}
    jitter = {name: noise.integrated_jitter(OFFSETS, value, CARRIER, *BAND)
              for name, value in {**levels, **parts}.items()}
    jitter.update({name: noise.integrated_jitter(OFFSETS, closed * noise.oscillator_phase_noise(OFFSETS, CARRIER, value),
                                                 CARRIER, *BAND) for name, value in checks.items()})
    log(f"jitter: {jitter['total'] * 1e12:.4f} ps, oscillator {jitter['oscillator'] * 1e12:.4f} ps with the bias "
        f"paths {jitter['bias_paths'] * 1e12:.4f} ps together (tail gate {jitter['tail'] * 1e12:.4f} ps, prescaler "
        f"{jitter['prescaler_bias'] * 1e12:.4f} ps, buffer {jitter['buffer_bias'] * 1e12:.4f} ps alone), pump "
        f"{jitter['pump'] * 1e12:.4f} ps, filter and idle loads {jitter['filter'] * 1e12:.4f} ps "
        f"(filter alone {jitter['filter_alone'] * 1e12:.4f} ps)")
    log(f"jitter: the held tank reads {jitter['tail_isf'] * 1e12:.4f} ps for the bias cell and the tail path "
        f"through the ISF and {jitter['carried_isf'] * 1e12:.4f} ps for every carried device")
    for load, groups in paths["bounded"].items():
        pieces = []
        for group, item in groups.items():
            bound = jitter[f"left_out_{load}_{group}"] * 1e12
            if group == "tails":
                pieces.append(f"{bound:.4f} ps from the tails' own noise ({', '.join(item['tails'])} at "
                              f"{item['ratio']:.1f} times {item['input']})")
            else:
                leaders = ", ".join(f"{name} ({share:.0%})" for name, share in item["leaders_at_100khz"].items())
                pieces.append(f"{bound:.4f} ps on its {group} ({', '.join(item['nodes'])} at "
                              f"{item['moves_v_per_v']:+.3f} V per volt of {item['through']}"
                              + (f", led by {leaders}" if leaders else "") + ")")
        log(f"jitter: left out of the {load}, at most {jitter[f'left_out_{load}'] * 1e12:.4f} ps in all: "
            + ", ".join(pieces) + ". No sensed node carries these generators, so each group is bounded "
            "and not counted")

    figures = {"jitter_ps": jitter["total"] * 1e12,
               "jitter_osc_ps": jitter["oscillator"] * 1e12,
               "jitter_pump_ps": jitter["pump"] * 1e12,
               "jitter_filter_ps": jitter["filter"] * 1e12,
               "jitter_tail_ps": jitter["tail"] * 1e12,
               "jitter_prescaler_bias_ps": jitter["prescaler_bias"] * 1e12,
               "jitter_buffer_bias_ps": jitter["buffer_bias"] * 1e12,
               "jitter_bias_paths_ps": jitter["bias_paths"] * 1e12,
               "jitter_tail_isf_ps": jitter["tail_isf"] * 1e12,
               "jitter_left_out_prescaler_ps": jitter["left_out_prescaler"] * 1e12,
               "jitter_left_out_buffer_ps": jitter["left_out_buffer"] * 1e12,
               **{f"jitter_left_out_{load}_{group}_ps": jitter[f"left_out_{load}_{group}"] * 1e12
                  for load, groups in paths["bounds"].items() for group in groups},
               "jitter_free_running_ps": noise.integrated_jitter(OFFSETS, free_running, CARRIER, *BAND) * 1e12,
               "tank_ghz": measured["frequency"] / 1e9,
               "isf_linearity": measured["linearity"],
               "pushing_mhz_ma": measured["pushing"] / 1e9,
               "pushing_isf_mhz_ma": None if pushing_isf is None else pushing_isf / 1e9,
               "pump_overlap_ps": params.pfd_reset_s * 1e12,
               "pushing_gate_mhz_mv": push["gate_hz_per_v"] / 1e9,
               "pushing_prescaler_mhz_ua": push["prescaler_hz_per_a"] / 1e12,
               "pushing_buffer_mhz_ua": push["buffer_hz_per_a"] / 1e12,
               "pushing_prescaler_level_mhz_mv": slopes["xprescaler.level"] / 1e9,
               "pushing_prescaler_loads_mhz_mv": slopes["xprescaler.load_gate"] / 1e9}
    record = {"label": LABEL,
              "corner": ctx.corner or "unknown",
              "run": str(folder),
              "carrier_hz": CARRIER,
              "band_hz": list(BAND),
              "lock": {"band": band, "trim": trim, "vctrl": vctrl, "icp_a": icp, "kvco_hz_per_v": kvco,
                       "fref_hz": FREF, "n_div": N_DIV, "overlap_s": params.pfd_reset_s},
              "offset_hz": OFFSETS.tolist(),
              "dbc_hz": {name: noise.dbc(value).tolist() for name, value in levels.items()},
              "free_running_dbc_hz": noise.dbc(free_running).tolist(),
              "flicker_corner_hz": corner,
              "low_frequency_corner_hz": low_corner,
              "dbc_hz_parts": {name: noise.dbc(value).tolist() for name, value in parts.items()},
              "left_out_below_carrier": tank["left_out"],
              "bias_paths": {"pushing": push,
                             "inner_pushing": paths["inner"],
                             "hz_per_v": slopes,
                             "carried": {instance: None if names is None else sorted(names)
                                         for instance, names in paths["carried"].items()},
                             "leaders_at_100khz": paths["leaders"],
                             "bounded": paths["bounded"],
                             "left_out_bound_ps": {load: {group: jitter[f"left_out_{load}_{group}"] * 1e12
                                                          for group in groups}
                                                   for load, groups in paths["bounds"].items()}},
              "isf_s_per_c": {node: {"phase": fit["phases"].tolist(), "value": fit["values"].tolist(),
                                     "fourier": fit["coefficients"].tolist()}
                              for node, fit in measured["isf"].items()},
              "figures": figures}
    (folder / "phase_noise.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Random jitter estimate at 6.25 GHz")
    parser.add_argument("--params", required=True, help="parameter set that benches/model.py wrote")
    ctx = Context("jitter", parser=parser)
    params_path = Path(ctx.args.params).resolve()
    params = load(params_path)
    if ctx.corner and params.corner != ctx.corner:
        raise ParameterError(f"{params_path} was fitted at {params.corner}, not {ctx.corner}")

    # Lock the logic around the model, as the model bench does
    lock = run_lock(params_path, FREF, ctx.folder / "lock", seed=SEED)
    if not lock["locked"]:
        raise MeasurementError(f"no lock at {FREF / 1e6:.4f} MHz ({lock['failure']}, state {lock['state']})")
    print(f"jitter estimate at {ctx.corner}: band {lock['band']}, trim {lock['trim']}, "
          f"vctrl {lock['final_vctrl']:.4f} V", flush=True)

    figures = estimate(ctx, params, lock["band"], lock["trim"], lock["final_vctrl"], ctx.folder)
    for name in PRINTED:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, LogicError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
