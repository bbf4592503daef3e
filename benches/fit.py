"""Block figures for the loop model"""

import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from benchtools.edges import MeasurementError, crossings, differential_crossings


def finite_array(values, name, minimum=1):
    """A 1-D float array with at least minimum finite entries, or an error naming it."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs {minimum} or more values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def read_figures(log, names):
    """Values printed as 'name = number' in a log; a missing or garbled one is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasurementError(f"{name} reads {found[name]!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        values[name] = value
    return values


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    values = finite_array(values, "figures")
    return float(values[np.argmax(np.abs(values))])


# Oscillator band table

def level_windows(start, hold, count, edge, settle):
    """Measuring windows (from, to) of a staircase of count levels, each held for hold."""
    if not (hold > settle + edge > 0 and count >= 1):
        raise MeasurementError("a level is shorter than its settling time")
    return [(start + index * hold + settle, start + (index + 1) * hold - edge) for index in range(count)]


def staircase(levels, start, hold, edge):
    """(time, value) corners of a staircase: the first level until start plus hold, then one level a hold."""
    levels = finite_array(levels, "levels")
    if not hold > edge > 0:
        raise MeasurementError("a step must be shorter than a hold")
    points = [(0.0, float(levels[0]))]
    for index in range(1, levels.size):
        step_at = start + index * hold
        points += [(step_at - edge, float(levels[index - 1])), (step_at, float(levels[index]))]
    return points


def level_frequencies(time, positive, negative, windows, min_cycles=6):
    """Tank frequency and single-ended peak swing in each window of a staircase run."""
    time = finite_array(time, "time", 4)
    positive = finite_array(positive, "positive side", 4)
    negative = finite_array(negative, "negative side", 4)
    rising = differential_crossings(time, positive, negative, "rise")
    results = []
    for low, high in windows:
        inside = rising[(rising >= low) & (rising <= high)]
        if inside.size - 1 < min_cycles:
            raise MeasurementError(f"{inside.size - 1} tank cycles between {low * 1e9:.2f} and "
                                   f"{high * 1e9:.2f} ns, {min_cycles} needed")
        span = (time >= inside[0]) & (time <= inside[-1])
        swing = max(np.ptp(positive[span]), np.ptp(negative[span])) / 2
        results.append(((inside.size - 1) / (inside[-1] - inside[0]), float(swing)))
    return results


def sustained(time, positive, negative, windows, floor=0.2, share=0.5):
    """Differential peak-to-peak swing in each window; a tank that dies out is an error.

    Every window must swing at least floor volts, and the last at least share
    of the largest, since a tank that is decaying ends well below where it
    began.
    """
    time = finite_array(time, "time", 4)
    differential = finite_array(positive, "positive side", 4) - finite_array(negative, "negative side", 4)
    if time.shape != differential.shape:
        raise MeasurementError("time and waveform differ in length")
    spans = []
    for low, high in windows:
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError("too few samples in a level")
        spans.append(float(np.ptp(differential[inside])))
    if min(spans) < floor or spans[-1] < share * max(spans):
        raise MeasurementError(f"no sustained oscillation (differential {min(spans):.3f} V peak to peak "
                               f"at least, {spans[-1]:.3f} V at the end)")
    return spans


def level_charges(time, current, windows):
    """Mean charge delivered into a node by a source in each window (source current as ngspice gives it)."""
    time = finite_array(time, "time", 4)
    current = finite_array(current, "current", 4)
    if time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and current do not match or time does not increase")
    charge = np.concatenate([[0.0], np.cumsum(-0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    means = []
    for low, high in windows:
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError("too few samples to average a charge")
        means.append(np.trapezoid(charge[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def capacitance(voltages, charges):
    """Slope of a least-squares line of charge against voltage."""
    voltages = finite_array(voltages, "voltages", 2)
    charges = finite_array(charges, "charges", 2)
    if voltages.size != charges.size or np.ptp(voltages) <= 0:
        raise MeasurementError("charges and voltages do not match")
    slope = np.polyfit(voltages, charges, 1)[0]
    if not slope > 0:
        raise MeasurementError(f"capacitance of {slope:.3e} F is not positive")
    return float(slope)


def check_band_table(voltages, table):
    """A band table rising with the code at every voltage and with the voltage in every band."""
    voltages = finite_array(voltages, "control voltages", 2)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != voltages.size or table.shape[0] < 2:
        raise MeasurementError(f"band table of shape {table.shape} for {voltages.size} voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("band table holds a missing or non-positive frequency")
    if np.any(np.diff(voltages) <= 0):
        raise MeasurementError("control voltages do not rise")
    if np.any(np.diff(table, axis=0) <= 0):
        raise MeasurementError("frequency does not rise with the band code")
    if np.any(np.diff(table, axis=1) <= 0):
        raise MeasurementError("frequency does not rise with the control voltage")
    return voltages, table


def band_curve(voltages, frequencies):
    """Monotone cubic of one band, as the model interpolates it."""
    voltages = finite_array(voltages, "control voltages", 2)
    frequencies = finite_array(frequencies, "frequencies", 2)
    if voltages.size != frequencies.size or np.any(np.diff(voltages) <= 0):
        raise MeasurementError("a band curve needs rising voltages, one frequency each")
    return PchipInterpolator(voltages, frequencies, extrapolate=False)


def interpolation_error(sparse_v, sparse_f, dense_v, dense_f):
    """Largest error of the sparse curve against a denser sweep inside the sparse span, signed."""
    curve = band_curve(sparse_v, sparse_f)
    dense_v = finite_array(dense_v, "dense voltages", 1)
    dense_f = finite_array(dense_f, "dense frequencies", 1)
    if dense_v.size != dense_f.size:
        raise MeasurementError("dense sweep voltages and frequencies differ in length")
    inside = (dense_v >= sparse_v[0]) & (dense_v <= sparse_v[-1])
    if not inside.any():
        raise MeasurementError("no dense point lies inside the sparse sweep")
    return worst_signed(curve(dense_v[inside]) - dense_f[inside])


# Capacitor bank

def bank_terms(codes, bits=4):
    """Terms of 1/f^2 for each band code: one, each bank bit, and the code squared."""
    codes = np.asarray(codes, dtype=int)
    return np.column_stack([np.ones(codes.size), (codes[:, None] >> np.arange(bits)) & 1,
                            codes.astype(float) ** 2])


def bank_table(codes, rows, count, bits=4):
    """Every band's row from the measured rows, and the largest residual at the measured codes in Hz.

    At each control voltage the tank holds a fixed capacitance and one more
    for each bank bit that is on, so 1/f^2 is linear in the bits. The term in
    the code squared takes up the swing's pull on the varactors, which grows as
    the tank speeds up. Measured codes keep their own rows.
    """
    codes = [int(code) for code in codes]
    rows = np.asarray(rows, dtype=float)
    terms = bank_terms(codes, bits)
    if len(set(codes)) != len(codes) or min(codes) < 0 or max(codes) >= count or count > 2 ** bits:
        raise MeasurementError(f"band codes {codes} do not fit a bank of {count} bands")
    if rows.ndim != 2 or rows.shape[0] != len(codes):
        raise MeasurementError(f"{rows.shape} band rows for {len(codes)} codes")
    if len(codes) <= terms.shape[1]:
        raise MeasurementError(f"{len(codes)} measured bands leave no residual for {terms.shape[1]} terms")
    if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
        raise MeasurementError("a measured band row holds a missing or non-positive frequency")
    weights, *_ = np.linalg.lstsq(terms, 1 / rows ** 2, rcond=None)
    table = 1 / np.sqrt(bank_terms(range(count), bits) @ weights)
    residual = float(np.max(np.abs(table[codes] - rows)))
    table[codes] = rows
    return table, residual


# Pump

def pump_rows(log, prefix, codes, points):
    """Rows of currents printed by a dc sweep as 'prefix_code_index = value'."""
    found = {}
    pattern = re.compile(rf"^\s*{re.escape(prefix)}_(\d+)_(\d+)\s*=\s*(\S+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            found[(int(match[1]), int(match[2]))] = match[3]
    rows = []
    for code in codes:
        row = []
        for index in range(points):
            text = found.get((code, index))
            if text is None:
                raise MeasurementError(f"{prefix} at code {code}, point {index} was not printed")
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{prefix} at code {code}, point {index} reads {text!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{prefix} at code {code}, point {index} is not finite")
            row.append(value)
        rows.append(row)
    return rows


# Filter

def network(frequency, r1, c1, c2, r3, c3):
    """Pump-node impedance and transimpedance to vctrl of the third-order filter."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch = r3 + 1 / (s * c3)
    pump = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / branch)
    return pump, pump / (s * c3 * branch)


def fit_network(frequency, pump, control, start, r3=None):
    """R1, C1, C2, R3 and C3 that best fit a measured sweep, from a starting guess.

    Give r3 to hold R3 at a value measured at DC, because a sweep at the pump
    node sees R3 and C3 almost only through their product.
    """
    frequency = finite_array(frequency, "sweep frequencies", 10)
    pump = np.asarray(pump, dtype=complex)
    control = np.asarray(control, dtype=complex)
    if pump.shape != frequency.shape or control.shape != frequency.shape:
        raise MeasurementError("sweep columns differ in length")
    if not (np.all(np.isfinite(pump)) and np.all(np.isfinite(control))) or np.any(pump == 0) \
            or np.any(control == 0):
        raise MeasurementError("garbled impedance sweep")
    start = finite_array(start, "starting values", 5)
    if start.size != 5 or np.any(start <= 0):
        raise MeasurementError("five positive starting values are needed")
    if r3 is not None and not (math.isfinite(r3) and r3 > 0):
        raise MeasurementError(f"R3 of {r3!r} Ohm is not a resistance")
    free = [0, 1, 2, 4] if r3 is not None else [0, 1, 2, 3, 4]

    def values(logs):
        full = np.log(start)
        if r3 is not None:
            full[3] = math.log(r3)
        full[free] = logs
        return np.exp(full)

    def residual(logs):
        model_pump, model_control = network(frequency, *values(logs))
        errors = np.concatenate([model_pump / pump - 1, model_control / control - 1])
        return np.concatenate([errors.real, errors.imag])

    result = least_squares(residual, np.log(start)[free], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasurementError("the filter fit did not converge")
    worst = float(np.max(np.abs(residual(result.x))))
    return dict(zip(("r1", "c1", "c2", "r3", "c3"), (float(v) for v in values(result.x)))), worst


# Forcing cell

def thevenin(v_low, i_low, v_high, i_high):
    """Open-circuit level and source resistance of a cell from two held voltages.

    The currents are those the cell drives into the node, as the holding
    source reads them.
    """
    v_low, i_low, v_high, i_high = finite_array([v_low, i_low, v_high, i_high], "held points", 4)
    if v_high <= v_low:
        raise MeasurementError("the second held voltage must be the higher")
    if i_high >= i_low:
        raise MeasurementError("the current does not fall as the held voltage rises")
    resistance = (v_high - v_low) / (i_low - i_high)
    return float(v_low + i_low * resistance), float(resistance)


# Detector and dividers

def pulses(time, value, level, active="high"):
    """(start, end) of each whole pulse of a logic signal."""
    if active not in ("high", "low"):
        raise MeasurementError(f"unknown pulse polarity {active!r}")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    starts, ends = (rises, falls) if active == "high" else (falls, rises)
    result = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            result.append((float(start), float(later[0])))
    return result


def lagging_widths(ref_edges, fb_edges, up_pulses, dn_pulses, period):
    """Width of the lagging switch's pulse in each cycle, and which side lagged.

    The pulse that starts later in a cycle belongs to the input that came
    second, and its width is the detector's reset (overlap) time.
    """
    ref_edges = finite_array(ref_edges, "reference edges")
    fb_edges = finite_array(fb_edges, "feedback edges")
    if period <= 0:
        raise MeasurementError("period must be positive")
    widths, sides = [], []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < period / 2]
        if near.size != 1:
            continue
        first = min(edge, near[0]) - 0.05 * period
        last = max(edge, near[0]) + 0.15 * period
        up = [pulse for pulse in up_pulses if first <= pulse[0] <= last]
        dn = [pulse for pulse in dn_pulses if first <= pulse[0] <= last]
        if len(up) != 1 or len(dn) != 1:
            raise MeasurementError(f"{len(up)} up and {len(dn)} dn pulses in the cycle at {edge * 1e9:.3f} ns")
        lagging, side = (dn[0], "dn") if dn[0][0] > up[0][0] else (up[0], "up")
        widths.append(lagging[1] - lagging[0])
        sides.append(side)
    if not widths:
        raise MeasurementError("no cycle with one feedback edge near the reference edge")
    return np.array(widths), sides


def cause(edge, inputs, label):
    """Latest input edge before edge."""
    earlier = inputs[inputs < edge]
    if earlier.size == 0:
        raise MeasurementError(f"no {label} edge before {edge * 1e9:.3f} ns")
    return float(earlier[-1])


def chain_delays(output_edges, stages):
    """Delay from the first stage's triggering edge to each output edge, walking back stage by stage.

    stages lists, from the output backwards, the edge times that can trigger
    each stage, so that each step takes the latest trigger before the edge it
    explains.
    """
    output_edges = finite_array(output_edges, "output edges")
    delays = []
    for edge in output_edges:
        source = edge
        try:
            for label, triggers in stages:
                source = cause(source, np.asarray(triggers, dtype=float), label)
        except MeasurementError:
            continue
        delays.append(edge - source)
    if not delays:
        raise MeasurementError("no output edge could be traced back to the input")
    return np.array(delays)


def stage_delay(output_edges, input_edges, label):
    """Mean delay from the latest input edge to each output edge of one stage."""
    return float(np.mean(chain_delays(output_edges, [(label, input_edges)])))


# Start-up

def settle_time(time, value, start, band):
    """Time after start when value last lies outside band (a share) of its final value."""
    time = finite_array(time, "time", 4)
    value = finite_array(value, "values", 4)
    if time.shape != value.shape:
        raise MeasurementError("time and values differ in length")
    final = value[-1]
    if final == 0:
        raise MeasurementError("the final value is zero, so nothing started")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no samples after the start")
    outside = np.abs(value[after] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    settled = time[after][min(last + 1, np.count_nonzero(after) - 1)]

    # Ask for the last tenth of the run inside the band, so a value still moving is not read as settled
    if settled > start + 0.9 * (time[-1] - start):
        raise MeasurementError("the value does not settle inside the run")
    return float(settled - start)


def envelope_rise(time, positive, negative, start, share=0.9, cycle=None):
    """Time after start at which the differential peak first reaches share of its final peak."""
    time = finite_array(time, "time", 4)
    differential = finite_array(positive, "positive side", 4) - finite_array(negative, "negative side", 4)
    if time.shape != differential.shape:
        raise MeasurementError("time and waveform differ in length")
    cycle = cycle or (time[-1] - time[0]) / 50
    final = np.max(np.abs(differential[time >= time[-1] - 4 * cycle]))
    if final < 0.1:
        raise MeasurementError(f"the tank ends at {final * 1e3:.1f} mV peak, so it never started")
    after = time >= start
    reached = np.nonzero(np.abs(differential[after]) >= share * final)[0]
    if reached.size == 0:
        raise MeasurementError("the tank never reaches its final swing")
    return float(time[after][reached[0]] - start)
