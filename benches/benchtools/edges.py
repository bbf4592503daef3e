"""Edge times, periods and offsets from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise" or "fall". Raises MeasurementError on a garbled input.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge direction {direction!r}")

    below = value < level
    if direction == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, positive, negative, direction="rise"):
    """Zero crossings of a differential signal (positive minus negative)."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape:
        raise MeasurementError("the two sides of a differential signal differ in length")
    return crossings(time, positive - negative, 0.0, direction)


def frequency(edges, skip=0):
    """Mean frequency from a train of same-direction edges, after skipping the first ones."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        raise MeasurementError("fewer than two edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_offsets(reference, feedback, period):
    """Feedback edge time minus the nearest reference edge, one per reference edge.

    A feedback edge is paired with a reference edge when it lies within half a
    period of it. Positive means the feedback edge comes late.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    if period <= 0:
        raise MeasurementError("period must be positive")
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > 0.5 * period:
            raise MeasurementError(f"no feedback edge within half a period of {edge:.4e} s")
        offsets.append(nearest - edge)
    return np.array(offsets)


def cycle_counts(fast, slow):
    """Number of fast edges after each slow edge up to and including the next one."""
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    for name, train in (("fast", fast), ("slow", slow)):
        if train.ndim != 1 or not np.all(np.isfinite(train)) or np.any(np.diff(train) <= 0):
            raise MeasurementError(f"{name} edges must be finite, increasing times")
    if slow.size < 2:
        raise MeasurementError("fewer than two slow edges to count between")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasurementError("the fast edges do not span the slow ones")
    return np.diff(np.searchsorted(fast, slow, side="right"))


def correction(offsets, settled):
    """Share of the first offset's error, against the settled offset, that the last offset has removed.

    Positive means the loop moved the right way, 1 means the error is gone and
    a value above 1 means it overshot.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("correction needs two or more finite offsets")
    first = offsets[0] - settled
    if abs(first) < 1e-15:
        raise MeasurementError("the first offset carries no error to correct")
    return float((first - (offsets[-1] - settled)) / first)


def settled_offset(offsets, last):
    """Magnitude of the mean offset and the spread (max minus min) of the last offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last:
        raise MeasurementError(f"{offsets.size} offsets, {last} needed")
    tail = offsets[-last:]
    return abs(float(np.mean(tail))), float(np.max(tail) - np.min(tail))


def window_drift(offsets, window):
    """Magnitude of the change of the mean offset between the last two windows of offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if window < 1:
        raise MeasurementError("window must hold at least one offset")
    if offsets.ndim != 1 or offsets.size < 2 * window:
        raise MeasurementError(f"{offsets.size} offsets, {2 * window} needed for two windows")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("offsets hold a non-finite value")
    last = offsets[-window:]
    previous = offsets[-2 * window:-window]
    return abs(float(np.mean(last) - np.mean(previous)))


def settle_count(offsets, window, tolerance, minimum, maximum):
    """Fewest cycles, from minimum to maximum, after which every window drift stays under tolerance.

    The drift must stay under tolerance at every later count in offsets too, so a
    count that only lands on the extremum of a swing is not taken. Returns maximum
    when no count qualifies.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < maximum:
        raise MeasurementError(f"{offsets.size} offsets, {maximum} needed")
    if not 2 * window <= minimum <= maximum:
        raise MeasurementError(f"counts {minimum} to {maximum} do not fit two windows of {window}")
    drifts = np.array([window_drift(offsets[:count], window)
                       for count in range(2 * window, offsets.size + 1)])
    counts = np.arange(2 * window, offsets.size + 1)
    for count in range(minimum, maximum + 1):
        if np.all(drifts[counts >= count] < tolerance):
            return count
    return maximum


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform from start to stop, trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, value)
    return float(np.trapezoid(levels, points) / (stop - start))


def frequency_error(edges, start, stop, target):
    """Mean frequency of the edges from start to stop, minus target (Hz, signed)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edges must be a 1-D array of finite times")
    if not target > 0:
        raise MeasurementError("target frequency must be positive")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 0.9 * (stop - start) * target:
        raise MeasurementError(f"{inside.size} edges from {start:.4e} to {stop:.4e} s, "
                               f"about {(stop - start) * target:.0f} expected")
    return frequency(inside) - target


def ripple(time, value, period, start, stop):
    """Peak-to-peak of a waveform from start to stop after removing its mean over one period.

    The running mean over one oscillator period takes out the slow part and
    leaves the ripple at the oscillator frequency and its harmonics.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not period > 0:
        raise MeasurementError("period must be positive")
    if not (time[0] <= start and stop <= time[-1] and stop - start >= 2 * period):
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s is outside the waveform or under two periods")

    # Take the running mean from the cumulative integral
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    inside = (time >= start + period / 2) & (time <= stop - period / 2)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few samples in the ripple window")
    centre = time[inside]
    slow = (np.interp(centre + period / 2, time, integral)
            - np.interp(centre - period / 2, time, integral)) / period
    fast = value[inside] - slow
    return float(np.max(fast) - np.min(fast))


def largest_difference(model, measured, scale):
    """Largest cycle-by-cycle difference of two offset sequences, as a share of scale."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or model.size == 0:
        raise MeasurementError(f"offset sequences of {model.size} and {measured.size} cycles do not pair")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise MeasurementError("offset sequences hold a non-finite value")
    if not scale > 0:
        raise MeasurementError("scale must be positive")
    return float(np.max(np.abs(model - measured)) / scale)


def balance_offset(offsets, charges):
    """Offset at which the charge per cycle crosses zero, and the slope of a line through every point.

    The crossing is interpolated between the two offsets that bracket it, and
    taken from the line when none do. The slope is the pump current in
    amperes, and it must be positive: a later feedback edge lets the up switch
    deliver more charge.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("offsets and charges must be equal 1-D arrays of two or more values")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets or charges hold a non-finite value")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must all differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise MeasurementError(f"charge falls with a later feedback edge (slope {slope:.3e} A)")

    # Interpolate across the bracketing pair nearest the line's crossing
    line = -intercept / slope
    pairs = [index for index in range(offsets.size - 1) if charges[index] <= 0 < charges[index + 1]]
    if not pairs:
        return float(line), float(slope)
    index = min(pairs, key=lambda item: abs(offsets[item] + offsets[item + 1] - 2 * line))
    share = -charges[index] / (charges[index + 1] - charges[index])
    return float(offsets[index] + share * (offsets[index + 1] - offsets[index])), float(slope)
