"""Figures and verdicts from the records of the logic runs"""

import math
import re

WINDOW_LOW_V = 0.30
WINDOW_HIGH_V = 0.85

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    """A record or a printed result that cannot be read."""


def parse_figures(text, names):
    """Values of the named `name = value` lines, each present exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RecordError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise RecordError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"no line for {', '.join(missing)}")
    return found


def check_edges(edges):
    """Validate a log of (time_s, level) changes of one output."""
    last = -math.inf
    for time_s, level in edges:
        if level not in ("0", "1"):
            raise RecordError(f"output reads {level!r} at {time_s} s")
        if not time_s >= last:
            raise RecordError(f"edge times out of order at {time_s} s")
        last = time_s


def rises(edges, start_s=-math.inf, end_s=math.inf):
    check_edges(edges)
    return [t for t, level in edges if level == "1" and start_s <= t <= end_s]


def falls(edges, start_s=-math.inf, end_s=math.inf):
    check_edges(edges)
    return [t for t, level in edges if level == "0" and start_s <= t <= end_s]


def lock_time(release_s, edges):
    """Time from reset release to the first rise of the locked output, or None."""
    times = rises(edges, start_s=release_s)
    if not times:
        return None
    return times[0] - release_s


def level_at(edges, time_s):
    """Level of a logged output at a time, starting from 0."""
    level = "0"
    check_edges(edges)
    for t, value in edges:
        if t > time_s:
            break
        level = value
    return int(level)


def frequency_from_count(count, window, fref_hz):
    """Oscillator frequency from a count of sixteenths of fvco/64 over window lclk cycles."""
    if window <= 0 or count < 0:
        raise RecordError(f"count {count} over {window} cycles")
    return count * 2.0 * fref_hz / window


def gain_from_counts(count_low, count_high, window, fref_hz, v_low, v_high):
    """Oscillator gain in Hz/V from the counts at two forced control voltages."""
    if not v_high > v_low:
        raise RecordError(f"forced levels {v_low} and {v_high} V not in order")
    f_low = frequency_from_count(count_low, window, fref_hz)
    f_high = frequency_from_count(count_high, window, fref_hz)
    return (f_high - f_low) / (v_high - v_low)


def status_bits(value, bits):
    """Named status flags of a STATUS value, from a map of name to mask."""
    if not isinstance(value, int) or value < 0 or value > 0xFF:
        raise RecordError(f"status value {value!r}")
    return {name: bool(value & mask) for name, mask in bits.items()}


def code_names(value, fields):
    """Names of the coded fields of a register value, from a map of field to (mask, shift, names).

    A code missing from its table or a bit outside every field is unreadable.
    """
    if not isinstance(value, int) or value < 0 or value > 0xFF:
        raise RecordError(f"register value {value!r}")
    names = {}
    used = 0
    for field, (mask, shift, table) in fields.items():
        code = (value & mask) >> shift
        if code not in table:
            raise RecordError(f"{field} code {code} of 0x{value:02x} is unknown")
        names[field] = table[code]
        used |= mask
    if value & ~used:
        raise RecordError(f"0x{value:02x} sets bits outside its fields")
    return names


def sweep_delays(offset_s, span_s, margin_s, count):
    """Sampling delays from margin_s before the ripple starts to margin_s after it ends."""
    if count < 2 or span_s < 0 or margin_s < 0:
        raise RecordError(f"sweep of {count} delays over {span_s} s with margin {margin_s} s")
    step = (span_s + 2 * margin_s) / (count - 1)
    return [offset_s - margin_s + i * step for i in range(count)]
