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


def settled_offset(offsets, last):
    """Magnitude of the mean offset and the spread (max minus min) of the last offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last:
        raise MeasurementError(f"{offsets.size} offsets, {last} needed")
    tail = offsets[-last:]
    return abs(float(np.mean(tail))), float(np.max(tail) - np.min(tail))
