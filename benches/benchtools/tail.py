"""The oscillator's tail gate against its operating point.

The tail gate's filter (R1 C1 in the oscillator cell) is the slowest time
constant of the tank, 5.0 to 6.8 us over the corners. A bench that reads the
tank for a few ns cannot wait for it, so it ends each read on the gate
instead: the gate's mean over the read must lie within GATE_TOLERANCE of the
operating point that the deck's own DC solution gives it.
"""

import re

import numpy as np

from .edges import MeasurementError, crossings, window_mean

# Node of the tail gate in a deck that places the oscillator as xvco
GATE_NODE = "xvco.gate_tail"

# 0.15 mV moves the tank by 0.1 to 0.27 MHz (0.67 to 1.77 MHz/mV over the
# corners in the model bench's start-up runs), under a fifth of the start-up
# rows' quarter count of 1.5 MHz
GATE_TOLERANCE = 0.15e-3


def gate_offset(time, gate, windows, point, tolerance=GATE_TOLERANCE, what="read"):
    """Largest offset of the gate's mean in any window from its operating point.

    The operating point is the gate's DC solution in the deck itself, which
    the deck prints (see start_control). A read whose gate lies further than
    tolerance from it is refused, because its tank ran on another tail
    current than the one that the bias sets.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if time.size < 2 or gate.shape != time.shape:
        raise MeasurementError("no tail gate waveform to check")
    if not np.isfinite(point):
        raise MeasurementError("no operating point to check the tail gate against")
    offsets = [window_mean(time, gate, start, end) - point for start, end in windows]
    if not offsets:
        raise MeasurementError("no window to check the tail gate in")
    worst = max(offsets, key=abs)
    if abs(worst) > tolerance:
        raise MeasurementError(f"the tail gate lies {worst * 1e3:+.3f} mV from its operating point "
                               f"{point:.5f} V in the {what}, over the {tolerance * 1e3:.2f} mV allowed")
    return worst


# Start of the gate in a kicked run. In the loop the tank starts about 100 ns after the enable, while
# the cell's bypass ties the gate to the bias diode for about 1 us, so the step that the starting tank
# couples onto the gate through the tail's gate-drain capacitance has gone long before the release. A
# kicked tank starts at its DC operating point instead, and the step, 0.34 to 0.46 mV over the corners
# (design notes, "Tail gate free in every judged run"), would then stay for the filter's time constant.
# The deck therefore starts the gate that far below its operating point, from a short run of its own
# tank, so that the gate lands on it once the tank has started.
START_PARAMETER = "tail_gate_start"
START_READ = (1.5e-9, 2.5e-9)


def start_lines(gate):
    """Deck lines that start the gate from the value that start_control sets."""
    return [f".param {START_PARAMETER}=0",
            f".ic v({gate})={{{START_PARAMETER}}}"]


def start_control(gate, step, setup=(), read=START_READ):
    """Control lines that print the gate's operating point and set its start from a short run of the deck.

    setup holds the alter lines of the case that the short run takes; the
    deck sets its own cases again after these lines, because the reset that
    takes the new start also drops every alter. The short run starts the
    gate at its operating point and reads the step over read, which must
    begin once the tank has reached its swing.
    """
    step_text = f"{step:.4g}"
    return ["* Print the gate's operating point and start it there",
            *setup,
            "op",
            f"let tail_point = v({gate})",
            'echo "tail_gate_op = $&tail_point"',
            'set tail_gate_op = "$&tail_point"',
            f"alterparam {START_PARAMETER} = $tail_gate_op",
            "reset",
            "",
            "* Read the step that the starting tank puts on the gate, and start the gate below by as much",
            *setup,
            f"tran {step_text} {read[1]:.4g} 0 {step_text}",
            f"meas tran tail_step_mean avg v({gate}) from={read[0]:.4g} to={read[1]:.4g}",
            "let tail_start = 2 * $tail_gate_op - tail_step_mean",
            "let tail_step = tail_step_mean - $tail_gate_op",
            'set tail_gate_step = "$&tail_step"',
            'echo "tail_gate_start = $&tail_start"',
            'set tail_gate_start = "$&tail_start"',
            f"alterparam {START_PARAMETER} = $tail_gate_start",
            "reset",
            "destroy all",
            ""]


def start_again(gate, setup=()):
    """Control lines of a later case that starts the gate below its own operating point by the step that
    an earlier start_control of the same deck read.

    A case that steps the bias moves the gate's operating point (2.8 mV for 1 uA into the tail's bias at
    tt) but not the step, which differed by 2 uV at tt and 19 uV at ff, 1.14 V, 125 C when each case read
    its own (design notes), so one short run serves every case of a deck.
    """
    return ["* Print this case's operating point and start the gate below it by the step read before",
            *setup,
            "op",
            f"let tail_point = v({gate})",
            'echo "tail_gate_op = $&tail_point"',
            'set tail_gate_op = "$&tail_point"',
            "let tail_start = $tail_gate_op - ($tail_gate_step)",
            'echo "tail_gate_start = $&tail_start"',
            'set tail_gate_start = "$&tail_start"',
            f"alterparam {START_PARAMETER} = $tail_gate_start",
            "reset",
            "destroy all",
            ""]


def gate_point(log_text):
    """The gate's operating point that a deck with start_control printed, once it has set the start too."""
    point = logged_value(log_text, "tail_gate_op")
    logged_value(log_text, "tail_gate_start")
    return point


def gate_points(log_text):
    """Every operating point of the gate that a deck printed, in the order of its start_control lines.

    Each point must be followed by the start that it set, as in gate_point.
    """
    found = re.findall(r"^\s*(tail_gate_op|tail_gate_start)\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    names = [name for name, _ in found]
    if names != ["tail_gate_op", "tail_gate_start"] * (len(names) // 2):
        raise MeasurementError("the log does not give each gate operating point with the start it set")
    return [float(value) for name, value in found if name == "tail_gate_op"]


def logged_value(log_text, name):
    """The one value that an ngspice log gives for name, by print or meas."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the log gives {len(found)} values for {name}, one expected")
    return float(found[0])


def search_windows(sequencer, fref_fast, fref_slow):
    """First search window's start after the oscillator's enable, the span of the search and gain windows,
    and the bias cell's lead over the oscillator's enable.

    The sequencer raises enable_bias, then enable_vco at bias_cycles, and
    opens the search at startup_cycles - 1, whose window follows
    settle_cycles later, all in lclk cycles of two reference periods. The
    span is the longest path without retried windows: four trial bands and
    band 0, then the low and high checks of two bands. The start and the bias cell's lead
    are taken at the fastest reference, where they are shortest, and the span
    at the slowest, where it lasts longest.
    """
    first = (sequencer["startup_cycles"] - 1 - sequencer["bias_cycles"] + sequencer["settle_cycles"]) * 2 / fref_fast
    span = (5 * (sequencer["settle_cycles"] + sequencer["search_window"])
            + 4 * (sequencer["settle_cycles"] + sequencer["check_window"])) * 2 / fref_slow
    lead = sequencer["bias_cycles"] * 2 / fref_fast
    return first, span, lead


def start_figures(time, paths, pushing, bypasses, enable_at, first, span, vdd, quarter_hz, time_constants):
    """Releases, the tank's frequency error and its change over the search and gain windows, path by path.

    paths maps each path to the tank (the tail gate, a load's bias pin) to
    its waveform and final value, and pushing maps it to the tank's
    frequency per unit of that waveform. The tank follows them within ns, so
    its error at a time is the sum over the paths of the offset from the
    final value times the pushing. A path without a finite, non-zero pushing
    fails the figures. bypasses maps each self-timed bypass to its waveform,
    its own enable and its filter's pole; each must release once, before the
    first search window, and the run must reach time_constants of its filter
    past the release. The tank must be inside the quarter count by the first
    search window, which lies first after the oscillator's enable_at.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("tail start time must be a 1-D array")
    if not paths:
        raise MeasurementError("no path to the tank")
    start = enable_at + first

    def release_of(bypass, enabled, name):
        """Time of a self-timed bypass's one release after its enable; it must be on at the enable."""
        if float(np.interp(enabled, time, bypass)) < vdd / 2:
            raise MeasurementError(f"the {name} bypass is off at its enable, where it must hold the filter")
        falls = crossings(time, bypass, vdd / 2, "fall")
        rises = crossings(time, bypass, vdd / 2, "rise")
        falls = falls[falls > enabled]
        rises = rises[rises > enabled]
        if falls.size != 1 or rises.size:
            raise MeasurementError(f"the {name} bypass fell {falls.size} and rose {rises.size} times after its "
                                   "enable, one release expected")
        return float(falls[0])

    # Each bypass releases once, before the first search window, and its filter settles within the run
    releases = {}
    for name, (wave, enabled, pole_hz) in bypasses.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasurementError(f"the {name} bypass waveform must be finite and as long as the time")
        if not (np.isfinite(pole_hz) and pole_hz > 0):
            raise MeasurementError(f"the {name} filter's pole must be finite and positive")
        release = release_of(wave, enabled, name)
        tau = 1 / (2 * np.pi * pole_hz)
        if release >= start:
            raise MeasurementError(f"the {name} bypass releases {(release - enable_at) * 1e6:.3f} us after the "
                                   f"oscillator's enable, at or after the first search window at "
                                   f"{first * 1e6:.3f} us")
        if time[-1] < release + time_constants * tau:
            raise MeasurementError(f"the run ends {(time[-1] - release) * 1e6:.2f} us after the {name} release, "
                                   f"under {time_constants} time constants of {tau * 1e6:.2f} us")
        releases[name] = {"release_s": release - enabled, "tau_s": tau}

    # The tank's error, summed over the paths with their signs
    shares = {}
    for name, (wave, final) in paths.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)) or not np.isfinite(final):
            raise MeasurementError(f"the {name} waveform and final value must be finite and as long as the time")
        slope = pushing.get(name)
        if slope is None or not np.isfinite(slope) or slope == 0:
            raise MeasurementError(f"no tank pushing for the {name} path")
        shares[name] = slope * (wave - final)
    error = sum(shares.values())
    at_first = float(np.interp(start, time, error))
    inside = (time >= start) & (time <= min(start + span, time[-1]))
    change = float(np.ptp(np.concatenate([[at_first], error[inside]])))
    far = np.abs(error) > quarter_hz
    late = time[far & (time > enable_at)]
    settle = float(late[-1] - enable_at) if late.size else 0.0
    if settle >= first:
        raise MeasurementError(f"the tank is outside the quarter count until {settle * 1e6:.3f} us after "
                               f"the oscillator's enable, past the first search window at {first * 1e6:.3f} us")
    return {"releases": releases, "error_hz": at_first, "change_hz": change, "settle_s": settle,
            "shares_hz": {name: float(np.interp(start, time, share)) for name, share in shares.items()},
            "end_hz": float(error[-1])}
