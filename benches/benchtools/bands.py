"""Band tables of the oscillator: coverage, overlap and gain."""

import numpy as np

from .edges import MeasurementError


def check_table(table):
    """Validate a band table: rows of frequency at the low and high control ends."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2:
        raise MeasurementError("band table must be N x 2 (low end, high end) with N >= 2")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("band table holds a missing or non-positive frequency")
    return table


def coverage(table):
    """Lowest and highest frequency over all bands and the control window."""
    table = check_table(table)
    return float(table.min()), float(table.max())


def overlaps(table):
    """Overlap of each pair of adjacent bands, as a share of the wider band's width.

    Rows are in band-code order. The band above is the one whose range sits
    higher, whatever the code order, so a table given in either order reads the
    same. A negative result is a gap.
    """
    table = check_table(table)
    low = table.min(axis=1)
    high = table.max(axis=1)
    order = np.argsort(low + high)
    low, high = low[order], high[order]
    width = high - low
    if np.any(width <= 0):
        raise MeasurementError("a band has no tuning range")
    shared = high[:-1] - low[1:]
    return shared / np.maximum(width[:-1], width[1:])


def gain(f_low, f_high, v_low, v_high):
    """Oscillator gain averaged over the control window, in Hz/V."""
    if v_high == v_low:
        raise MeasurementError("control window has no width")
    return (f_high - f_low) / (v_high - v_low)
