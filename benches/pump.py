#!/usr/bin/env python3
"""Detector and pump bench"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
from benchtools.edges import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 195.3125e6
PERIOD = 1 / REFERENCE_HZ
WINDOW = (0.30, 0.575, 0.85)
MIDDLE = 0.575
SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
EDGE = 50e-12
SOURCE_OHMS = 1000

# Hold enable low until just before the first edge, so the operating point starts from a reset detector
ENABLE_AT = 0.5e-9
RPPD_OHMS_PER_UM = 520

# One segment of the loop filter's R1 (rppd, 2.5 kOhm); R1 is six in series
R1_SEGMENT = "w=1u l=9.46u"
R1_SEGMENTS = 6


def clock_source(name, node, delays):
    """Voltage source of rising edges at k*PERIOD + delays[k], through a kit resistor."""
    points = []
    for cycle, delay in enumerate(delays):
        start = (cycle + 0.25) * PERIOD + delay
        high = start + PERIOD / 2
        points += [(start, 0), (start + EDGE, "{vdd}"), (high, "{vdd}"), (high + EDGE, 0)]
    text = " ".join(f"{time:.6e} {level}" for time, level in [(0, 0)] + points)
    length = SOURCE_OHMS / RPPD_OHMS_PER_UM
    return (f"V{name} {name}_source 0 pwl({text})\n"
            f"XR{name} {name}_source {node} 0 rppd w=0.5u l={length:.3f}u b=0 m=1\n")


def measures(index, supply):
    """Control lines that print the figures of one out level, tagged with its index."""
    start = SETTLE_CYCLES * PERIOD
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD
    edge = start + 0.25 * PERIOD - 0.3e-9
    return [
        f"meas tran charge integ i(Vout) from={start:.6e} to={stop:.6e}",
        f'echo "charge_{index} = $&charge"',
        f"meas tran up_width trig v(upb) val={supply / 2:g} fall=1 td={edge:.6e} targ v(upb) val={supply / 2:g} rise=1 td={edge:.6e}",
        f'echo "up_width_{index} = $&up_width"',
        f"meas tran dn_width trig v(dn) val={supply / 2:g} rise=1 td={edge:.6e} targ v(dn) val={supply / 2:g} fall=1 td={edge:.6e}",
        f'echo "dn_width_{index} = $&dn_width"',
    ]


def r1_lines():
    lines = ["Vr1 r1_top 0 0.6"]
    for index in range(R1_SEGMENTS):
        top = "r1_top" if index == 0 else f"r1_{index}"
        bottom = "0" if index == R1_SEGMENTS - 1 else f"r1_{index + 1}"
        lines.append(f"XR1_{index} {top} {bottom} 0 rppd {R1_SEGMENT} b=0 m=1")
    return "\n".join(lines)


def common_lines(includes, pump_inputs, level):
    """Cells and sources shared by both decks, in one order, so a mismatch seed draws the same devices."""
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    return f"""{includes}
Vdd vdd 0 {{vdd}}
Ibias vdd ibias 50u
Venable enable 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + EDGE:.3e} {{vdd}})
{clock_source("ref", "ref", [0.0] * cycles)}
{clock_source("fb", "fb", [0.0] * cycles)}
Xpfd vdd 0 enable ref fb up upb dn dnb pfd
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {{vdd}}
Vtrim3 trim3 0 0
Xpump vdd 0 ibias {pump_inputs} trim0 trim1 trim2 trim3 out chargepump
Vout out 0 {level}
{r1_lines()}
"""


def current_deck(includes, levels, supply):
    """Static up and dn currents into out at each level, with the switches held by dc levels."""
    control = []
    for index, level in enumerate(levels):
        control.append(f"alter Vout dc={level}")
        for name, states in (("up", ("{vdd}", 0, 0, "{vdd}")), ("dn", (0, "{vdd}", "{vdd}", 0))):
            for node, state in zip(("Vsup", "Vsupb", "Vsdn", "Vsdnb"), states):
                value = f"{supply:g}" if state == "{vdd}" else "0"
                control.append(f"alter {node} dc={value}")
            control += ["op", f'echo "i{name}_{index} = $&i(Vout)"']
    control += ["op", 'echo "r1_current_0 = $&i(Vr1)"']
    nl = "\n"
    return f"""pfd and chargepump, static pump currents
{common_lines(includes, "sup supb sdn sdnb", levels[0])}
Vsup sup 0 0
Vsupb supb 0 {{vdd}}
Vsdn sdn 0 0
Vsdnb sdnb 0 {{vdd}}
.control
{nl.join(control)}
.endc
.end
"""


def charge_deck(includes, levels, supply):
    """Net charge into out over whole reference cycles with ref and fb aligned."""
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD
    control = []
    for index, level in enumerate(levels):
        control += [f"alter Vout dc={level}", f"tran 2p {stop:.6e} 0 10p"]
        control += measures(index, supply)
    nl = "\n"
    return f"""pfd and chargepump, net charge per reference cycle
{common_lines(includes, "up upb dn dnb", levels[0])}
.options method=trap
.control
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


def pump_figures(charge, up, dn, cycles):
    """Mismatch and static phase error from the aligned charge and the static currents.

    Currents are magnitudes into and out of out. The static error is the fb delay
    that would bring the net charge per cycle to zero (positive when fb must lag).
    """
    if cycles <= 0:
        raise MeasurementError("cycle count must be positive")
    if up <= 0 or dn <= 0:
        raise MeasurementError(f"pump currents of the wrong sign (up {up:.3e} A, dn {dn:.3e} A)")
    average = (up + dn) / 2
    mismatch = 100 * (up - dn) / average
    static = -(charge / cycles) / average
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
    """Currents, mismatch and static error at each out level, and the R1 current and pulse widths."""
    count = len(levels)
    print("  static currents", flush=True)
    log = ngspice.run(current_deck(includes, levels, supply), folder, "currents")
    currents = read_figures(log, ("iup", "idn"), count)
    r1_current = read_figures(log, ("r1_current",), 1)["r1_current"][0]

    print("  aligned clocks", flush=True)
    log = ngspice.run(charge_deck(includes, levels, supply), folder, "charge")
    table = read_figures(log, ("charge", "up_width", "dn_width"), count)
    results = []
    for index, level in enumerate(levels):
        up, dn = currents["iup"][index], -currents["idn"][index]
        mismatch, static = pump_figures(table["charge"][index], up, dn, MEASURE_CYCLES)
        results.append((level, up, dn, mismatch, static))
        print(f"  out {level:.3f} V: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA, "
              f"mismatch {mismatch:+.2f} %, static error {static * 1e12:+.2f} ps", flush=True)
    widths = [(table["up_width"][index], table["dn_width"][index]) for index in range(count)]
    return results, r1_current, widths


def main():
    context = Context("pump")
    includes, folder, corner, supply = context.includes(), context.folder, context.corner, context.vdd
    print(f"pump bench at {corner}, out held at {', '.join(f'{level:g}' for level in WINDOW)} V", flush=True)
    try:
        results, r1_current, widths = static_errors(includes, folder, WINDOW, supply)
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
