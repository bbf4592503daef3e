#!/usr/bin/env python3
"""Detector and pump bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
from benchtools.edges import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 195.3125e6
PERIOD = 1 / REFERENCE_HZ
WINDOW = (0.30, 0.575, 0.85)
MIDDLE = 0.575

# Settle one cycle and average the next two. The first pulse after reset moves the dump node, and the
# fcount and lclk stages on fb and ref toggle each cycle, so the charge alternates (3.54 and 3.80 fC
# at slow, 0.30 V).
SETTLE_CYCLES = 1
MEASURE_CYCLES = 2

EDGE = 30e-12
NEEDED = ("pfd", "chargepump", "bias", "tspc_divider")
BIAS_SINKS = ("ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_buffer")

# Size the ref and div8 source resistors for 100 Ohm at tt (95 to 104 Ohm over corners); the rppd heads carry a third of it
SOURCE_RESISTOR = "w=2u l=0.5u"

# Start the div8 clock after the operating point, and enable the detector just before the first fb edge
CLOCK_DELAY = 0.4e-9
ENABLE_LEAD = 0.3e-9
EARLIEST_EDGE = CLOCK_DELAY

# Let the step grow to 20 ps between pulses, and hold the charge tolerance to 0.1 fC in the charge runs.
# The balance then lies within 0.1 ps (0.30 V) and 0.7 ps (0.85 V) of a run with 1 ps steps at tt,
# where 5 ps steps at the default 10 fC gave 0.1 and 0.4 ps for 1.6 times the iterations.
STEP = 2e-12
MAX_STEP = 20e-12
CHARGE_TOLERANCE = "chgtol=1e-16"

# Raise gmin tenfold so that each operating point converges in a few hundred iterations, not thousands.
# The dynamic nodes of the TSPC stages have no DC path of their own. Allow 500 Newton iterations before
# stepping, since mismatch sample 3 at tt found no operating point with the default 100.
OPTIONS = ".options method=trap gmin=1e-11 itl1=500"

# Retry once with every node shunted to ground when there is still no operating point. Mismatch
# sample 11 at tt needs it, while sample 3 fails with it and passes with the first set.
FALLBACK_OPTIONS = ".options method=trap gmin=1e-11 itl1=500 rshunt=1e12"
NO_OPERATING_POINT = "trouble with node"

# Bound the transient operating point that ngspice tries when stepping fails: its default of 10 us
# ran past the bench's time limit for mismatch sample 3 at tt, and 2 ns settles every node here
OPTRAN = "optran 1 1 1 1e-11 2e-9 0"

# End each charge run just after its window
STOP_MARGIN = 50e-12

# fb edges of a settled ripple chain repeat at the reference period; 2% catches a lost or extra toggle
PERIOD_TOLERANCE = 0.02

# The charge runs must see fb where the probe put it; more than this means the chain came up differently
OFFSET_LIMIT = 5e-12

# One segment of the loop filter's R1 (rppd, 2.5 kOhm); R1 is six in series
R1_SEGMENT = "w=1u l=9.46u"
R1_SEGMENTS = 6


def reference_source(times, stop):
    """Reference with a rising edge at each time, high for half a period, through the source resistor."""
    points = [(0, 0)]
    for start in times:
        high = start + PERIOD / 2
        points += [(start, 0), (start + EDGE, "{vdd}"), (high, "{vdd}"), (high + EDGE, 0)]
    if len(points) == 1:
        points.append((stop, 0))
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return (f"Vref ref_source 0 pwl({text})\n"
            f"XRref ref_source ref 0 rppd {SOURCE_RESISTOR} b=0 m=1")


def divider_clock():
    """div8 as the loop's third TSPC stage gives it, four edges a reference period."""
    period = PERIOD / 4
    return (f"Vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.3e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.6e} {period:.6e})\n"
            f"XRclock clock_source div8 0 rppd {SOURCE_RESISTOR} b=0 m=1")


# Start both TSPC stages ahead of fb in one state, because the operating point of each transient
# otherwise picks either phase of fb (mismatch sample 6 at tt put fb half a period late in the second and
# third charge runs, so that it missed the edges that the free-running run had found, and the
# spur bench's run, which once lacked this line, put fb half a period late at every corner)
TSPC_START = ".ic v(xtspc16.q)=0 v(xtspc32.q)=0"


def drive_lines(includes, pump_inputs, out, ref_times, enable_at, stop):
    """Bias, clocks, detector and pump as wired in the loop.

    Every deck of a run keeps these lines in this order, so a mismatch seed
    draws the same devices in each of them.
    """
    sinks = "\n".join(f"Xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1" for net in BIAS_SINKS)
    return f"""{includes}
Vdd vdd 0 {{vdd}}
Venable_bias enable_bias 0 {{vdd}}
Xbias vdd 0 enable_bias ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer bias
{sinks}
Venable enable 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {{vdd}})
{reference_source(ref_times, stop)}
{divider_clock()}
Xtspc16 vdd 0 div8 div16 tspc_divider
Xtspc32 vdd 0 div16 fb tspc_divider
{TSPC_START}
Xtspc64 vdd 0 fb fcount tspc_divider
Xtspclogic vdd 0 ref lclk tspc_divider
Xpfd vdd 0 enable ref fb up upb dn dnb pfd
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {{vdd}}
Vtrim3 trim3 0 0
Xpump vdd 0 ibias_pump {pump_inputs} trim0 trim1 trim2 trim3 {out} chargepump
"""


def r1_lines():
    lines = ["Vr1 r1_top 0 0.6"]
    for index in range(R1_SEGMENTS):
        top = "r1_top" if index == 0 else f"r1_{index}"
        bottom = "0" if index == R1_SEGMENTS - 1 else f"r1_{index + 1}"
        lines.append(f"XR1_{index} {top} {bottom} 0 rppd {R1_SEGMENT} b=0 m=1")
    return "\n".join(lines)


def held_lines(includes, pump_inputs, level, ref_times, enable_at, stop):
    """Shared lines of the pump decks, with out held by a source and R1 beside them."""
    return f"""{drive_lines(includes, pump_inputs, "out", ref_times, enable_at, stop)}
Vout out 0 {level}
{r1_lines()}
"""


def probe_stop():
    return EARLIEST_EDGE + 2.1 * PERIOD


def level_sweep(levels):
    """A dc sweep of Vout over evenly spaced levels."""
    if len(levels) == 1:
        return f"dc Vout {levels[0]:g} {levels[0]:g} 0.1"
    step = levels[1] - levels[0]
    if step <= 0 or any(abs(b - a - step) > 1e-9 for a, b in zip(levels, levels[1:])):
        raise MeasurementError(f"out levels {levels} are not evenly spaced and rising")
    return f"dc Vout {levels[0]:g} {levels[-1]:g} {step:g}"


def current_deck(includes, levels, supply, options=OPTIONS):
    """Static up and dn currents into out at each level, then the fb edges of the free-running chain."""
    control = ["set wr_singlescale"]
    for name, states in (("up", (1, 0, 0, 1)), ("dn", (0, 1, 1, 0))):
        for node, state in zip(("Vsup", "Vsupb", "Vsdn", "Vsdnb"), states):
            control.append(f"alter {node} dc={supply * state:g}")
        control += [level_sweep(levels), f"wrdata pump_{name}.txt i(Vout) i(Vr1)"]

    # Record fb with the reference held low
    stop = probe_stop()
    control += [f"tran {STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e}", "wrdata feedback.txt v(fb)"]
    nl = "\n"
    return f"""pfd and chargepump, static pump currents
{held_lines(includes, "sup supb sdn sdnb", levels[0], [], CLOCK_DELAY, stop)}
Vsup sup 0 0
Vsupb supb 0 {{vdd}}
Vsdn sdn 0 0
Vsdnb sdnb 0 {{vdd}}
{options}
.control
{OPTRAN}
{nl.join(control)}
.endc
.end
"""


def read_currents(path, levels):
    """Pump current into out and R1 current at each level of a dc sweep file."""
    table = ngspice.read_wrdata(path, ("iout", "ir1"))
    swept = table["time"]
    if swept.size != len(levels) or np.any(np.abs(swept - np.asarray(levels)) > 1e-6):
        raise MeasurementError(f"{path.name} holds levels {list(swept)}, {list(levels)} expected")
    if not (np.all(np.isfinite(table["iout"])) and np.all(np.isfinite(table["ir1"]))):
        raise MeasurementError(f"{path.name} holds a non-finite current")
    return table["iout"], table["ir1"]


def feedback_edges(times, earliest, count):
    """count fb edge times from the free-running chain, the first two taken after earliest.

    Edges after the second are placed one reference period apart, since the
    chain is clocked from a periodic source. The charge runs measure where fb
    really falls.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasurementError("fb edge times must be a 1-D array of finite values")
    if count < 2:
        raise MeasurementError("at least two fb edges must be asked for")
    times = times[times >= earliest]
    if times.size < 2:
        raise MeasurementError(f"the TSPC stages gave {times.size} fb edges after {earliest * 1e9:.2f} ns, 2 needed")
    spacing = times[1] - times[0]
    if abs(spacing - PERIOD) > PERIOD_TOLERANCE * PERIOD:
        raise MeasurementError(f"fb edges came {spacing * 1e9:.3f} ns apart, not one reference period")
    return np.concatenate([times[:1], times[1] + PERIOD * np.arange(count - 1)])


def measures(index, supply, window):
    """Control lines that print the figures of one out level, tagged with its index."""
    start, stop, edge_times = window
    half = f"{supply / 2:g}"
    lines = [
        f"meas tran charge integ i(Vout) from={start:.6e} to={stop:.6e}",
        f'echo "charge_{index} = $&charge"',
        f"meas tran up_width trig v(upb) val={half} fall=1 td={start:.6e} targ v(upb) val={half} rise=1 td={start:.6e}",
        f'echo "up_width_{index} = $&up_width"',
        f"meas tran dn_width trig v(dn) val={half} rise=1 td={start:.6e} targ v(dn) val={half} fall=1 td={start:.6e}",
        f'echo "dn_width_{index} = $&dn_width"',
    ]
    for cycle, edge in enumerate(edge_times):
        after = edge - PERIOD / 4
        for net in ("ref", "fb"):
            lines += [f"meas tran {net}_at when v({net})={half} rise=1 td={after:.6e}",
                      f'echo "{net}_edge{cycle}_{index} = $&{net}_at"']
    return lines


def charge_window(fb_times):
    """Start and end of the measured cycles, and the fb edges inside.

    The window opens a quarter period after the settling cycle's fb edge and
    spans whole reference periods, so that the cycles' pulses lie well inside
    it.
    """
    times = np.asarray(fb_times, dtype=float)
    if times.shape != (SETTLE_CYCLES + MEASURE_CYCLES,) or not np.all(np.isfinite(times)):
        raise MeasurementError(f"{SETTLE_CYCLES + MEASURE_CYCLES} finite fb edge times are needed, not {fb_times!r}")
    if np.any(np.abs(np.diff(times) - PERIOD) > PERIOD_TOLERANCE * PERIOD):
        raise MeasurementError("fb edges given for the charge runs are not one reference period apart")
    start = times[SETTLE_CYCLES - 1] + PERIOD / 4
    return start, start + MEASURE_CYCLES * PERIOD, list(times[SETTLE_CYCLES:])


def charge_deck(includes, levels, supply, fb_times, options=OPTIONS):
    """Net charge into out over whole reference cycles, with each ref edge placed on its fb edge."""
    enable_at = fb_times[0] - ENABLE_LEAD
    ref_times = [time - EDGE / 2 for time in fb_times]
    window = charge_window(fb_times)
    stop = window[1] + STOP_MARGIN
    control = []
    for index, level in enumerate(levels):
        control += [f"alter Vout dc={level}", f"tran {STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e}"]
        control += measures(index, supply, window)
    nl = "\n"
    return f"""pfd and chargepump, net charge per reference cycle
{held_lines(includes, "up upb dn dnb", levels[0], ref_times, enable_at, stop)}
{options} {CHARGE_TOLERANCE}
.control
{OPTRAN}
{nl.join(control)}
.endc
.end
"""


def read_figures(log, names, count):
    """Values printed as name_index = value; any missing or garbled one is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z0-9_]+)_(\d+) = (\S+)\s*$", line)
        if match:
            found[(match[1], int(match[2]))] = match[3]
    table = {}
    for name in names:
        row = []
        for index in range(count):
            text = found.get((name, index))
            if text is None:
                raise MeasurementError(f"{name} at level {index} was not printed")
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{name} at level {index} reads {text!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{name} at level {index} is not finite")
            row.append(value)
        table[name] = row
    return table


def pump_figures(charge, up, dn, cycles, offset=0.0):
    """Mismatch and static phase error from the net charge at a measured offset and the static currents.

    Currents are magnitudes into and out of out, and offset is fb minus ref
    during the charge run. The static error is the offset at which the net
    charge per cycle would be zero (positive when fb lags). A later fb
    lengthens the up pulse and an earlier one the dn pulse, so the charge
    rises at the up current on the late side and at the dn current on the
    early side.
    """
    if cycles <= 0:
        raise MeasurementError("cycle count must be positive")
    if up <= 0 or dn <= 0:
        raise MeasurementError(f"pump currents of the wrong sign (up {up:.3e} A, dn {dn:.3e} A)")
    if not all(math.isfinite(value) for value in (charge, offset)):
        raise MeasurementError("charge or offset is not finite")
    average = (up + dn) / 2
    mismatch = 100 * (up - dn) / average
    aligned = charge / cycles - up * max(offset, 0.0) - dn * min(offset, 0.0)
    static = -aligned / (up if aligned < 0 else dn)
    return mismatch, static


def worst_magnitude(values):
    """Largest magnitude in a list of signed figures; an empty or non-finite list is an error."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no figures to take the worst of")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"non-finite figure among {values}")
    return max(abs(value) for value in values)


def static_errors(includes, folder, levels, supply):
    """Currents, mismatch and static error at each out level, the R1 current, pulse widths and fb edges."""
    for options in (OPTIONS, FALLBACK_OPTIONS):
        try:
            return measured_errors(includes, folder, levels, supply, options)
        except ngspice.SimulationError as error:
            if options == FALLBACK_OPTIONS or NO_OPERATING_POINT not in str(error):
                raise
            print(f"  no operating point, retrying with {FALLBACK_OPTIONS.split(maxsplit=1)[1]}", flush=True)


def measured_errors(includes, folder, levels, supply, options):
    """static_errors with one set of simulator options."""
    for name in ("pump_up.txt", "pump_dn.txt", "feedback.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    count = len(levels)
    print("  static currents and free-running fb", flush=True)
    ngspice.run(current_deck(includes, levels, supply, options), folder, "currents")
    up_currents, r1_currents = read_currents(Path(folder) / "pump_up.txt", levels)
    dn_currents, _ = read_currents(Path(folder) / "pump_dn.txt", levels)
    r1_current = r1_currents[0]
    wave = ngspice.read_wrdata(Path(folder) / "feedback.txt", ("fb",))
    rising = edges.crossings(wave["time"], wave["fb"], supply / 2, "rise")
    fb_times = feedback_edges(rising, EARLIEST_EDGE, SETTLE_CYCLES + MEASURE_CYCLES)
    print(f"  first fb edges at {fb_times[0] * 1e9:.4f} and {fb_times[1] * 1e9:.4f} ns", flush=True)

    print("  ref placed on fb", flush=True)
    log = ngspice.run(charge_deck(includes, levels, supply, fb_times, options), folder, "charge")
    names = ["charge", "up_width", "dn_width"]
    names += [f"{net}_edge{cycle}" for cycle in range(MEASURE_CYCLES) for net in ("ref", "fb")]
    table = read_figures(log, names, count)
    results = []
    for index, level in enumerate(levels):
        offset = float(np.mean([table[f"fb_edge{cycle}"][index] - table[f"ref_edge{cycle}"][index]
                                for cycle in range(MEASURE_CYCLES)]))
        if abs(offset) > OFFSET_LIMIT:
            raise MeasurementError(f"fb came {offset * 1e12:+.1f} ps from ref at out {level:.3f} V, "
                                   "so the chain did not repeat the probe run")
        up, dn = up_currents[index], -dn_currents[index]
        mismatch, static = pump_figures(table["charge"][index], up, dn, MEASURE_CYCLES, offset)
        results.append((level, up, dn, mismatch, static, offset))
        print(f"  out {level:.3f} V: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA, mismatch {mismatch:+.2f} %, "
              f"fb at {offset * 1e12:+.2f} ps, static error {static * 1e12:+.2f} ps", flush=True)
    widths = [(table["up_width"][index], table["dn_width"][index]) for index in range(count)]
    return results, r1_current, widths, fb_times


def main():
    context = Context("pump")
    includes, folder, corner, supply = context.includes(), context.folder, context.corner, context.vdd
    print(f"pump bench at {corner}, out held at {', '.join(f'{level:g}' for level in WINDOW)} V", flush=True)
    missing = [name for name in NEEDED if not context.has_cell(name)]
    if missing:
        print(f"pump bench failed: the netlist lacks the cells {', '.join(missing)} "
              f"(the bench needs {', '.join(NEEDED)})", file=sys.stderr)
        return 1

    try:
        results, r1_current, widths, _ = static_errors(includes, folder, WINDOW, supply)
        middle = WINDOW.index(MIDDLE)
        widths = list(widths[middle])
        if min(widths) <= 0 or max(widths) > PERIOD / 2:
            raise MeasurementError(f"out switch pulse widths {widths} are not plausible")
        r1_ohms = 0.6 / abs(r1_current)
        icp = results[middle][1]
        static = worst_magnitude(row[4] for row in results)
        mismatch = worst_magnitude(row[3] for row in results)
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    print(f"  R1 of {R1_SEGMENTS} segments ({R1_SEGMENT}): {r1_ohms / 1e3:.3f} kOhm", flush=True)
    print(f"static_error_ps = {static * 1e12:.3f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"up_dn_mismatch_pct = {mismatch:.3f}")
    print(f"icp_r1_v = {icp * r1_ohms:.4f}")
    print(f"pfd_reset_ps = {sum(widths) / 2 * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
