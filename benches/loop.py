#!/usr/bin/env python3
"""Transistor loop bench"""

import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

# Put the repository ahead of benches/, where model.py would hide the model package
sys.path.insert(0, str(BENCHES.parent))
from benchtools import cpu, edges, ngspice, tail  # noqa: E402
from benchtools.context import Context  # noqa: E402
from benchtools.spur import spur_dbc, tone_peak  # noqa: E402
from model import params as loop_params  # noqa: E402
from model.loop import phase_step_response, settled_state  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402

# Import the oscillator bench last, because it puts benches/ back at the head of the path
import osc  # noqa: E402

FREF = 195.3125e6
NDIV = 32
TRIM = 4
STEP = 75e-12
EDGE = 30e-12
LAST = 8
NEVER = 1.0
FB_FIRST = 0.6
ALIGN_LEAD = 0.25
OPTRAN_STEP = 10e-12
OPTRAN_STOP = 2e-9
STEP_MARGIN = 1.5
DRIFT_TOLERANCE = 2e-12

# Settled tank at three control voltages, for the behavioural oscillator
TANK_SETTLE = 48e-9
TANK_LEVEL = 8e-9
TANK_WINDOW = 4e-9
TANK_SPREAD = 0.03
TANK_STEP = 3.2e-12
TABLE_SPAN = 0.3
TABLE_POINTS = 61

# Settling run: detector, pump, filter and the last TSPC stages on transistors, its detector parked
# for the first cycles
SETTLING_HOLD_CYCLES = 3
SETTLING_STEP = 10e-12
DIV8_EDGE = 30e-12
MIN_CYCLES = 40
MAX_CYCLES = 160
MODEL_CYCLES = 200

# Transistor run: the whole loop, started near lock by initial conditions alone. It starts C1's node,
# the pump node, vctrl and the varactor wells at the settling run's control voltage by .ic, parks the
# detector for HOLD while the tank starts, places the reference on the pump's balance ahead of the
# parked fb edges and runs until it has settled; nothing holds a node after the operating point.
TRANSISTOR_CYCLES = 10
# Its tank starts from a smaller kick than the kicked decks' and reaches its swing later
GATE_START_READ = (2.5e-9, 3.5e-9)
HOLD = 40e-9
HOLD_CYCLES = 30
STEPS_PER_CYCLE = 50
HOLD_SETTLE_LIMIT = 0.5e6

# Settled windows on transistors, ahead of the step: the run goes on in windows until offsets 16
# cycles apart agree and the tank runs on target and steady. The slow mode that the start leaves
# decays by about a fifth a window at slow (design notes, "Lock runs started by initial conditions").
WINDOW_CYCLES = 4                # reference cycles a window
SETTLE_WINDOWS = 20              # bound of the run: 80 cycles
SETTLE_APART = 4                 # windows compared, 16 cycles apart
SETTLE_TOLERANCE = 1e-12         # their means agree within this
TANK_TOLERANCE = 0.1e6           # tank off its target over the last eight periods, at most
TANK_CHANGE = 0.05e6             # tank change between the last two windows, at most
WINDOW_PAUSE = 0.75              # a window ends this share of a period after its last edge, with ref low
# Tank periods read in a window, all inside it: the first crossing falls up to one tank period after
# the window's start and the tank may run slow, so two of its periods are left out
TANK_PERIODS = NDIV * WINDOW_CYCLES - 2
EIGHT_PERIODS = 2 * NDIV * WINDOW_CYCLES - 2  # the same over the last two windows
WINDOW_AGREEMENT = 0.1e-12       # run's window means against the waveform's
TANK_AGREEMENT = 0.01e6          # run's tank readings against the waveform's
START_AGREEMENT = 1e-12          # a window's reported first crossing against the waveform's
SUBSTITUTION_ROUNDING = 5e-6     # ngspice's $& text keeps six digits
STEP_AGREEMENT = 2e-12           # placed reference moves against the waveform's

# Released tail gate's drift at the transistor run's step, read at one corner. The tank's options must
# hold it within the bound over the run, and ngspice's default options must not, or the check could not
# tell them apart (design notes, "Tail gate free in every judged run").
DRIFT_CORNER = "slow"
DRIFT_BAND = 10
DRIFT_VCTRL = 0.6
DRIFT_STOP = 45e-9
DRIFT_FROM = 10e-9
DRIFT_WINDOW = 5e-9
DRIFT_BOUND = 0.25e-3 / 1e-6
DEFAULT_OPTIONS = "method=trap"

# The logic's loads on div8 and div16, each the routed wire's capacitance from the flow's SPEF and
# the Liberty pin capacitance of the cell it reaches, at the largest of the typical, slow and fast
# libraries (make flow on commit 7160842): div8 reaches a sg13g2_buf_16 at the root of its clock
# tree (7.29 + 18.41 fF), and div16 a sg13g2_dlygate4sd1_1 hold buffer (2.28 + 1.60 fF)
LOGIC_LOADS = {"div8": 25.70e-15, "div16": 3.88e-15}

# Detector and pump balance, driven as in the loop
STATIC_SETTLE = 2
STATIC_OFFSETS = (-30e-12, -10e-12, 10e-12, 30e-12)
STATIC_REPEAT = 2
STATIC_REACH = 20e-12
# Steps of the pump bench, 2 ps growing to 20 ps between edges with a 0.1 fC charge tolerance,
# which put the balance 0.2 ps from a run held to 5 ps steps at tt for 0.6 of its CPU time
STATIC_STEP = 2e-12
STATIC_MAX_STEP = 20e-12
STATIC_ENABLE = 0.2e-9

BIAS_OUTPUTS = ("ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_pump", "ibias_buffer")
TRANSISTOR_SAVED = ("ref", "fb", "pump", "vctrl", "tankp", "tankn", "vdd#branch", f"xtop.{tail.GATE_NODE}")

# Supply meters of the transistor run, one for each block of the top level and one for the coil's
# centre tap, which carries the tank's own current
METERED = ("xbias", "xpfd", "xpump", "xforce", "xvco", "xbuffer", "xprescaler", "xdivider", "xconverter",
           "xtspc8", "xtspc16", "xtspc32", "xtspc64", "xtspclogic")
POWER_GROUPS = {
    "oscillator": ("xvco", "coil"),
    "buffer": ("xbuffer",),
    "prescaler": ("xprescaler",),
    "divider": ("xdivider",),
    "converter": ("xconverter",),
    "tspc": ("xtspc8", "xtspc16", "xtspc32", "xtspc64", "xtspclogic"),
    "detector": ("xpfd",),
    "pump": ("xpump",),
    "forcing": ("xforce",),
    "bias": ("xbias",),
}
METER_SAVED = tuple(f"v.xtop.vmeter_{name}#branch" for name in METERED) + ("vmeter_coil#branch",)
SETTLING_SAVED = ("ref", "fb", "pump", "vctrl", "excess")


@dataclass
class Setup:
    """Codes, reference and preset nets of one loop run."""

    fref: float
    band: int
    trim: int
    c1_net: str
    well_nets: tuple
    hold: float = HOLD

    @property
    def target(self):
        return NDIV * self.fref

    @property
    def release(self):
        """Earliest time at which the detector may act; the parked tank is read before it."""
        return self.hold

    @property
    def align_at(self):
        """Time at which a run pauses to place the reference on the divided clock."""
        return self.release - ALIGN_LEAD / self.fref

    def nets(self):
        """Nets that a run starts at the preset by initial conditions: C1's node, the pump node, vctrl and
        the varactor wells."""
        return [self.c1_net, "pump", "vctrl", *self.well_nets]

    def stop(self, cycles):
        """Latest end of a run whose first reference edge comes up to one fb period after FB_FIRST."""
        return self.release + (FB_FIRST + 1.1 + cycles) / self.fref


def step_bound(stop, max_step):
    """Most time points a run to stop may take."""
    return int(STEP_MARGIN * stop / max_step)


def preset_nets(netlist):
    """C1's node in the filter and the varactor well nodes in the oscillator, as deck nets."""
    c1 = set()
    for words in ngspice.subcircuit(netlist, "loopfilter"):
        if "cap_cmim" in words:
            c1 |= {net for net in words[1:3] if net.lower() not in ("pump", "vctrl", "vss")}
    if len(c1) != 1:
        raise ngspice.SimulationError(f"no single C1 node in the loopfilter cell (found {sorted(c1)})")

    # Varactors are the PMOS devices whose gate sits on the tank
    wells = set()
    for words in ngspice.subcircuit(netlist, "vco"):
        if len(words) > 5 and words[5].startswith("sg13_lv_pmos") and words[2] in ("outp", "outn"):
            wells |= {net for net in (words[1], words[3], words[4]) if net.lower() != "vctrl"}
    if any(net in ("outp", "outn", "vdd", "vss") for net in wells):
        raise ngspice.SimulationError(f"varactor well nets {sorted(wells)} are not filter nodes")
    return f"xtop.xfilter.{c1.pop()}", tuple(f"xtop.xvco.{net}" for net in sorted(wells))


# Settled tank for the behavioural oscillator

def tank_deck(ctx, band, levels):
    """The oscillator with its loads and bias, held at each control voltage in turn.

    The first level is held long, because the swing, the tail and its gate
    filter take tens of ns to settle after the tank starts, and a tank read
    earlier runs a few MHz slow. The level is set on the pump node of a loop
    filter, so that vctrl sits behind R3 and C3 as in the loop, where its
    ripple at twice the tank frequency slows the tank by about 1.6 MHz at tt.
    """
    vdd = ctx.vdd
    cells = osc.cell_names(ctx.netlist)
    points = [(0.0, levels[0]), (TANK_SETTLE, levels[0])]
    for index, level in enumerate(levels[1:]):
        begin = TANK_SETTLE + index * TANK_LEVEL
        points += [(begin + 50e-12, level), (begin + TANK_LEVEL, level)]
    stop = points[-1][0]
    lines = ["* oscillator held at each control voltage in turn",
             ctx.includes().rstrip(),
             f"vsupply vdd 0 {vdd}",
             f"vtank vdd_tank 0 {vdd}",
             f"venable enable 0 {vdd}",
             "vtune tune_pump 0 pwl(" + " ".join(f"{time:.6e} {value:.5f}" for time, value in points) + ")",
             "xtune_filter 0 tune_pump vtune loopfilter",
             "xcoil outp outn vdd_tank 0 coil",
             "xvco vdd_tank 0 ibias_vco enable vtune band0 band1 band2 band3 outp outn vco"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4)]
    lines += osc.bias_lines(cells, 1.0)
    lines += osc.load_lines(cells, True)
    lines += tail.start_lines(tail.GATE_NODE)
    lines += [f".ic v(outp)={vdd + osc.KICK:.4f} v(outn)={vdd - osc.KICK:.4f}",
              f".options {ngspice.TANK_OPTIONS}",
              ".control",
              *tail.start_control(tail.GATE_NODE, TANK_STEP),
              f"save v(outp) v(outn) v({tail.GATE_NODE})",
              f"stop after {step_bound(stop, TANK_STEP)}",
              f"tran {TANK_STEP:.3g} {stop:.6e} 0 {TANK_STEP:.3g}",
              "set wr_singlescale",
              f"wrdata tank.dat v(outp) v(outn) v({tail.GATE_NODE})",
              ".endc", ".end", ""]
    return "\n".join(lines), stop


def tank_points(ctx, band, vctrl):
    """Settled tank frequency at vctrl, one step below it and two above.

    The extra point above gives room on the side where the loop settled in
    every case run before the model's band table was moved to the settled
    tank, by 3 to 31 mV above the model.
    """
    levels = (vctrl, vctrl - TANK_SPREAD, vctrl + TANK_SPREAD, vctrl + 2 * TANK_SPREAD)
    return np.array(levels), settled_frequencies(ctx, band, levels, ctx.folder / "tank")


def settled_frequencies(ctx, band, levels, folder):
    """Tank frequency over the last TANK_WINDOW of each level, the first held TANK_SETTLE."""
    deck_text, stop = tank_deck(ctx, band, levels)
    log = ngspice.run(deck_text, folder, "tank")
    wave = ngspice.read_wrdata(folder / "tank.dat", ("outp", "outn", "gate"))
    if wave["time"][-1] < stop - TANK_STEP:
        raise ngspice.SimulationError(f"the tank run ended at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    rising = edges.differential_crossings(wave["time"], wave["outp"], wave["outn"])
    ends = [TANK_SETTLE + index * TANK_LEVEL for index in range(len(levels))]

    # The last level ends at the run's stop, which the last sample may miss by a rounding
    last = wave["time"][-1]
    offset = tail.gate_offset(wave["time"], wave["gate"], [(end - TANK_WINDOW, min(end, last)) for end in ends],
                              tail.gate_point(log), what=f"settled tank run of band {band}")
    ctx.log(f"settled tank, band {band}: tail gate within {abs(offset) * 1e3:.3f} mV of its operating point")
    frequencies = []
    for index in range(len(levels)):
        end = ends[index]
        inside = rising[(rising >= end - TANK_WINDOW) & (rising <= end)]
        if inside.size < 0.9 * TANK_WINDOW * 5e9:
            raise edges.MeasurementError(f"tank run: {inside.size} tank cycles at {levels[index]:.4f} V")
        frequencies.append(edges.frequency(inside))
    ctx.log(f"settled tank, band {band}: " + ", ".join(f"{f / 1e9:.5f} GHz at {v:.4f} V"
                                                    for v, f in zip(levels, frequencies)))
    return np.array(frequencies)


def oscillator_table(voltages, frequencies):
    """Frequency against control voltage through the settled points, as pwl pairs.

    The cubic through the points is sampled over the control span either side
    of them, and the loop must stay inside the points, where the cubic is the
    measurement.
    """
    coefficients = np.polyfit(voltages, frequencies, len(voltages) - 1)
    inside = np.linspace(voltages.min(), voltages.max(), 31)
    if np.polyval(np.polyder(coefficients), inside).min() <= 0:
        raise edges.MeasurementError("the settled tank does not speed up with the control voltage")
    centre = voltages[0]
    grid = np.linspace(centre - TABLE_SPAN, centre + TABLE_SPAN, TABLE_POINTS)
    return coefficients, np.column_stack([grid, np.polyval(coefficients, grid)])


def vctrl_for(coefficients, voltages, target):
    """Control voltage at which the cubic gives target, inside its points."""
    shifted = coefficients.copy()
    shifted[-1] -= target
    roots = np.roots(shifted)
    real = [root.real for root in roots if abs(root.imag) < 1e-9]
    inside = [root for root in real if voltages.min() <= root <= voltages.max()]
    if not inside:
        raise edges.MeasurementError(f"the settled tank does not reach {target / 1e9:.4f} GHz between "
                                     f"{voltages.min():.4f} and {voltages.max():.4f} V")
    return float(min(inside, key=lambda root: abs(root - voltages[0])))


# Decks of the two runs

def vector(name):
    return name if "#" in name else f"v({name})"


def source_lines(ctx, setup):
    """Supply, codes, reference and detector enable, the last two parked until the run places them."""
    vdd = ctx.vdd
    lines = [f"vdd vdd 0 {vdd}",
             f"ven_bias enable_bias 0 {vdd}",
             f"ven_pfd enable_pfd 0 pulse(0 {vdd} {NEVER} 50p 50p 1 2)"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((setup.trim >> bit) & 1)}" for bit in range(4)]
    lines += ["vforce_low force_low 0 0",
              "vforce_mid force_mid 0 0",
              "vforce_high force_high 0 0",
              "",
              "* Reference through 100 Ohm with 30 ps edges",
              f"vref_src ref_src 0 {reference_pulse(ctx, setup, NEVER)}",
              "rref ref_src ref 100"]
    return lines


def reference_pulse(ctx, setup, delay):
    return (f"pulse(0 {ctx.vdd} {delay:.12e} {EDGE:.3e} {EDGE:.3e} "
            f"{0.5 / setup.fref - EDGE:.6e} {1 / setup.fref:.12e})")


def start_ic_lines(setup, preset):
    """Initial conditions that start each preset net; nothing holds the nets once the run begins.

    The detector stays parked and the forcing cell off until the run places
    the reference, so the filter keeps the charge that the operating point
    gave it, less what the idle pump and forcing switches leak.
    """
    missing = [net for net in setup.nets() if net not in preset]
    if missing:
        raise edges.MeasurementError(f"no preset for {', '.join(missing)}")
    return ["* Filter and varactor wells started at the preset, free from the first time point",
            ".ic " + " ".join(f"v({net})={preset[net]:.6f}" for net in setup.nets())]


def reference_vector(ctx, setup, delay):
    """The reference pulse as an alter vector, its delay taken from the named control vector."""
    return (f"[ 0 {ctx.vdd} $&{delay} {EDGE:.3e} {EDGE:.3e} {0.5 / setup.fref - EDGE:.6e} "
            f"{1 / setup.fref:.12e} ]")


def place_lines(ctx, setup, fb_late, divided):
    """Place the first reference edge fb_late ahead of an fb edge, and enable the detector.

    The run has paused before the release, whose time the vector release
    holds. divided is an ngspice expression for the fb period. The first fb
    edge counted is the one at least FB_FIRST reference periods after the
    release, and the detector is enabled half a reference period ahead of it.
    """
    vdd = ctx.vdd
    return [
        f"meas tran fb_last when v(fb)={vdd / 2} rise=LAST",
        f"let divided = {divided}",
        f"let aligned = fb_last + ceil((release + {FB_FIRST / setup.fref:.12e} - fb_last) / divided) * divided",
        f"let ref_delay = aligned - {fb_late + EDGE / 2:.6e}",
        f"let enable_at = aligned - {0.5 / setup.fref:.6e}",
        f"alter @vref_src[pulse] = {reference_vector(ctx, setup, 'ref_delay')}",
        f"alter @ven_pfd[pulse] = [ 0 {vdd} $&enable_at 50p 50p 1 2 ]",
        'echo "first_reference_s = $&ref_delay"',
    ]


def start_lines(ctx, setup, fb_late, divided, cycles, stop, max_step):
    """Place the first reference edge fb_late ahead of an fb edge, and run on for cycles reference periods."""
    return [
        *place_lines(ctx, setup, fb_late, divided),
        f"let end_at = ref_delay + {(cycles - 0.5) / setup.fref:.12e}",
        'echo "end_s = $&end_at"',
        "delete all",
        "stop when time > $&end_at",
        f"stop after {step_bound(stop, max_step)}",
        "resume",
    ]


def report(name, value, pad=""):
    """Lines that give a reading to the log under name, to twelve digits (print follows numdgt)."""
    return [f"{pad}let {name} = {value}", f"{pad}print {name}"]


def window_lines(setup, level, name, indent, step_limit, slack):
    """Run one window of WINDOW_CYCLES reference periods from edge window_first after base, then read it.

    Each reference edge is paired with the fb edge nearest it, as a trig and
    targ span, and the tank's mean frequency is read over TANK_PERIODS tank
    periods from its first rising crossing in the window, as one span on the
    difference node. Spans keep the digits that a measure of absolute time
    loses late in the run. Every reading is set first to a value no span can
    give, so that a failed measure, which keeps the old value, ends the run.
    A window starts where the last one paused, so a time point lies there and
    ngspice may interpolate the first crossing up to one time step, slack,
    before it: such a crossing is the window's own.
    """
    period = 1 / setup.fref
    pad = " " * indent
    lines = [
        f"let window_start = base + (window_first - 0.25) * {period:.12e}",
        f"let window_end = base + (window_first + {WINDOW_CYCLES - 1 + WINDOW_PAUSE}) * {period:.12e}",
        "delete all",
        "stop when time > $&window_end",
        f"stop after {step_limit}",
        "resume",
        "",
        "* Pair each reference edge of the window with the fb edge nearest it",
        "let offset_sum = 0",
        "let edge_index = window_first",
        f"while edge_index < window_first + {WINDOW_CYCLES}",
        f"  let ref_from = base + (edge_index - 0.25) * {period:.12e}",
        f"  let fb_from = base + {EDGE / 2:.6e} + (edge_index - 0.5) * {period:.12e}",
        "  let edge_span = 1",
        f"  meas tran edge_span trig v(ref) val={level} rise=1 td=$&ref_from targ v(fb) val={level} rise=1 "
        "td=$&fb_from",
        f"  if abs(edge_span) > {0.5 * period:.6e}",
        '    echo "window measure failed"',
        "    quit",
        "  end",
        "  let offset_sum = offset_sum + edge_span",
        "  let edge_index = edge_index + 1",
        "end",
        f"let window_offset = offset_sum / {WINDOW_CYCLES}",
        "",
        "* Read the tank's mean frequency over the window",
        "let tank_first = 0",
        "let tank_span = 0",
        "meas tran tank_first when v(tank_diff)=0 rise=1 td=$&window_start",
        f"meas tran tank_span trig v(tank_diff) val=0 rise=1 td=$&window_start targ v(tank_diff) val=0 "
        f"rise={TANK_PERIODS + 1} td=$&window_start",
        f"if tank_first < window_start - {slack:.3e} | tank_span <= 0",
        '  echo "tank measure failed"',
        "  quit",
        "end",
        f"let window_tank = {TANK_PERIODS} / tank_span",
        *report(f"{name}_offset_s", "window_offset"),
        *report(f"{name}_tank_start_s", "tank_first"),
        *report(f"{name}_tank_error_hz", f"window_tank - {setup.target:.12e}"),
    ]
    return [pad + line if line else line for line in lines]


def settle_lines(ctx, setup, cycles, stop, max_step):
    """Run windows from the release until the loop has settled, then step the reference and run on.

    The windows stop once settle_test holds, or after SETTLE_WINDOWS. The
    reference delay is then moved STEP earlier and the run goes on for
    cycles periods.
    """
    period = 1 / setup.fref
    level = ctx.vdd / 2
    apart = SETTLE_APART
    limit = step_bound(stop, max_step)
    return [
        "let base = ref_delay",
        "",
        "* Run windows until offsets 16 cycles apart agree and the tank runs on target and steady",
        "let window_index = 0",
        "let window_done = 0",
        *[f"let back{index} = 0" for index in range(1, apart + 1)],
        "let tank_back = 0",
        f"while window_index < {SETTLE_WINDOWS}",
        f"  let window_first = {WINDOW_CYCLES} * window_index",
        *window_lines(setup, level, "window", 2, limit, max_step),
        "",
        "  * Read the tank over the last eight periods",
        "  let eight_tank = 0",
        "  if window_index > 0",
        f"    let eight_start = window_start - {WINDOW_CYCLES * period:.12e}",
        "    let eight_first = 0",
        "    let eight_span = 0",
        "    meas tran eight_first when v(tank_diff)=0 rise=1 td=$&eight_start",
        f"    meas tran eight_span trig v(tank_diff) val=0 rise=1 td=$&eight_start targ v(tank_diff) val=0 "
        f"rise={EIGHT_PERIODS + 1} td=$&eight_start",
        f"    if eight_first < eight_start - {max_step:.3e} | eight_span <= 0",
        '      echo "tank measure failed"',
        "      quit",
        "    end",
        f"    let eight_tank = {EIGHT_PERIODS} / eight_span",
        *report("eight_tank_start_s", "eight_first", "    "),
        *report("eight_tank_error_hz", f"eight_tank - {setup.target:.12e}", "    "),
        "  end",
        "  let window_index = window_index + 1",
        f"  if window_index > {apart}",
        f"    if abs(window_offset - back{apart}) < {SETTLE_TOLERANCE:.3e} & abs(eight_tank - {setup.target:.12e}) "
        f"< {TANK_TOLERANCE:.4e} & abs(window_tank - tank_back) < {TANK_CHANGE:.4e}",
        "      let window_done = 1",
        "      break",
        "    end",
        "  end",
        *[f"  let back{index} = back{index - 1}" for index in range(apart, 1, -1)],
        "  let back1 = window_offset",
        "  let tank_back = window_tank",
        "end",
        *report("windows_run", "window_index"),
        *report("windows_settled", "window_done"),
        "",
        f"* Move the reference {STEP * 1e12:.0f} ps earlier while it is low",
        f"let step_delay = base - {STEP:.6e}",
        f"let step_first = step_delay + {WINDOW_CYCLES} * window_index * {period:.12e}",
        f"let end_at = step_first + {(cycles - 0.5) * period:.12e}",
        f"alter @vref_src[pulse] = {reference_vector(ctx, setup, 'step_delay')}",
        *report("step_reference_s", "step_first"),
        *report("end_s", "end_at"),
        "delete all",
        "stop when time > $&end_at",
        f"stop after {limit}",
        "resume",
    ]


def parked_lines(setup):
    """Read the parked tank over the last reference period before the pause and the one before it.

    A tank still moving by more than HOLD_SETTLE_LIMIT ends the run with
    'hold unsettled'.
    """
    period = 1 / setup.fref
    cycles = HOLD_CYCLES
    return [f"let begin = {setup.align_at - period:.12e}",
            f"let early = begin - {period:.12e}",
            "meas tran hold_first when v(tankp)=v(tankn) rise=1 td=$&begin",
            f"meas tran hold_last when v(tankp)=v(tankn) rise={cycles + 1} td=$&begin",
            "meas tran early_first when v(tankp)=v(tankn) rise=1 td=$&early",
            f"meas tran early_last when v(tankp)=v(tankn) rise={cycles + 1} td=$&early",
            f"let tank_hz = {cycles} / (hold_last - hold_first)",
            f"let tank_change = tank_hz - {cycles} / (early_last - early_first)",
            'echo "held_tank_hz = $&tank_hz"',
            'echo "held_tank_change_hz = $&tank_change"',
            f"if abs(tank_change) > {HOLD_SETTLE_LIMIT:.4e}",
            '  echo "hold unsettled"', "  quit", "end"]


def settling_deck(ctx, setup, table, varactor_f, preset, fb_late, cycles):
    """Detector, pump, filter, forcing cell, bias and the last two TSPC stages on transistors, with a
    behavioural oscillator and dividers up to div8.

    The oscillator keeps its excess phase over NDIV x fref on a 1 F node, in
    div8 cycles, so the phase stays exact over hundreds of cycles. div8 leaves
    it through 100 Ohm with 30 ps edges, as the pump bench drives it.
    """
    vdd = ctx.vdd
    held_hz = float(np.interp(preset["vctrl"], table[:, 0], table[:, 1]))
    stop = setup.stop(cycles)
    pairs = ", ".join(f"{voltage:.5f}, {frequency - setup.target:.6e}" for voltage, frequency in table)
    sharpness = 1.39 / (2 * np.pi * setup.target / 8 * DIV8_EDGE)
    lines = [
        "* clock synthesiser loop, settling run",
        ctx.includes(),
        ".options method=trap rshunt=1e12",
        "",
        *source_lines(ctx, setup),
        "",
        "* Bias, detector, pump, filter and forcing cell",
        "xbias vdd 0 enable_bias " + " ".join(BIAS_OUTPUTS) + " bias",
        *[f"xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
          for net in BIAS_OUTPUTS if net != "ibias_pump"],
        "xpfd vdd 0 enable_pfd ref fb up upb dn dnb pfd",
        "xpump vdd 0 ibias_pump up upb dn dnb trim0 trim1 trim2 trim3 pump chargepump",
        "xfilter 0 pump vctrl loopfilter",
        "xforce vdd 0 force_low force_mid force_high pump vforce",
        "",
        "* Last TSPC stages, the counter stage and the logic clock stage",
        "xtspc16 vdd 0 div8 div16 tspc_divider",
        "xtspc32 vdd 0 div16 fb tspc_divider",
        "xtspc64 vdd 0 fb fcount tspc_divider",
        "xtspclogic vdd 0 ref lclk tspc_divider",
        "",
        "* Behavioural oscillator and dividers, fitted to the settled tank",
        f"cvaractor vctrl 0 {varactor_f:.5e}",
        "cexcess excess 0 1",
        f"bexcess 0 excess i = pwl(v(vctrl), {pairs}) / 8",
        f"bdiv8 div8_src 0 v = {vdd / 2} * (1 + tanh({sharpness:.4f} * "
        f"sin(2 * pi * ({setup.target / 8:.9e} * time + v(excess)))))",
        "rdiv8 div8_src div8 100",
        ".ic v(excess)=0",
        "",
        *start_ic_lines(setup, preset),
        "",
        ".control",
        f"optran 1 1 1 {OPTRAN_STEP:.3e} {OPTRAN_STOP:.3e} 0",
        "save " + " ".join(vector(name) for name in SETTLING_SAVED + (setup.c1_net,)),
        f"stop when time > {setup.align_at:.6e}",
        f"stop after {step_bound(stop, SETTLING_STEP)}",
        f"tran {SETTLING_STEP:.4e} {stop:.6e} 0 {SETTLING_STEP:.4e}",
        f"let release = {setup.release:.12e}",
        *start_lines(ctx, setup, fb_late, f"{NDIV / held_hz:.12e}", cycles, stop, SETTLING_STEP),
        "set wr_singlescale",
        "wrdata settling.dat " + " ".join(vector(name) for name in SETTLING_SAVED + (setup.c1_net,)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def logic_load_lines():
    """The logic's input loads on div8 and div16, as in its routed netlist."""
    return ["* Logic inputs on div8 and div16, routed wire and first cell's pin"] + [
        f"cload_{net} {net} 0 {farads * 1e15:.2f}f" for net, farads in LOGIC_LOADS.items()]


def metered_top(folder):
    """The top level with each block's supply through its own 0 V meter, written into folder."""
    text = (BENCHES.parent / "design" / "clockgen.spice").read_text()
    meters = []
    for name in METERED:
        pattern = re.compile(rf"^({name}) vdd ", re.M)
        if not pattern.search(text):
            raise edges.MeasurementError(f"the top level has no instance {name} with vdd first")
        text = pattern.sub(rf"\1 vdd_{name} ", text)
        meters.append(f"vmeter_{name} vdd vdd_{name} 0")
    text = text.replace(".ends clockgen", "* Supply meters of the loop bench\n" + "\n".join(meters) + "\n.ends clockgen")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "clockgen_metered.spice"
    path.write_text(text)
    return path


def block_power(vdd, wave, begin, end):
    """Mean supply power of each block group over a window, in W."""
    power = {}
    for group, names in POWER_GROUPS.items():
        power[group] = sum(vdd * edges.window_mean(wave["time"], wave[meter_name(name)], begin, end)
                           for name in names)
    return power


def meter_name(name):
    return "vmeter_coil#branch" if name == "coil" else f"v.xtop.vmeter_{name}#branch"


def settled_figures(vdd, wave, reference, window_offsets, settled, release, gain, fref, target):
    """Power, ripple and reference spur over the last two windows, given only when they settled.

    reference holds the reference edges of every window after the correction, in order.
    """
    windows = len(window_offsets)
    figures = {"transistor_settled": int(settled), "settled_windows": windows,
               "settled_offset_ps": round(window_offsets[-1] * 1e12, 2)}
    if not settled:
        return figures
    if len(reference) != WINDOW_CYCLES * windows:
        raise edges.MeasurementError(f"{len(reference)} reference edges in {windows} settle windows")

    # Read whole reference periods centred on the edges of the last two windows
    periods = 2 * WINDOW_CYCLES
    begin = reference[-periods] - 0.5 / fref
    end = begin + periods / fref
    if begin < release:
        raise edges.MeasurementError(f"the settled windows begin at {begin:.4e} s, while the filter is held")
    time = wave["time"]
    power = -vdd * edges.window_mean(time, wave["vdd#branch"], begin, end)
    if not power > 0:
        raise edges.MeasurementError("supply power is not positive")
    blocks = block_power(vdd, wave, begin, end)
    ripple = edges.ripple(time, wave["vctrl"], 1 / target, begin, end)
    component = tone_peak(time, wave["vctrl"], fref, begin, periods)
    figures.update({
        "ref_spur_dbc": round(spur_dbc(component, gain, fref), 2),
        "vctrl_fref_mv": float(f"{component * 1e3:.4g}"),
        "vctrl_ripple_mv": round(ripple * 1e3, 2),
        "power_mw": round(power * 1e3, 3),
        **{f"power_{group}_mw": round(value * 1e3, 3) for group, value in blocks.items()},
        "power_unmetered_mw": round((power - sum(blocks.values())) * 1e3, 3),
    })
    return figures


def saved_names(setup):
    """Vectors that the transistor run writes, the supply meters among them."""
    return TRANSISTOR_SAVED + (setup.c1_net,) + setup.well_nets + METER_SAVED


def transistor_deck(ctx, setup, preset, fb_late, cycles=TRANSISTOR_CYCLES):
    """The whole loop on transistors, started at the preset by initial conditions alone.

    The detector is parked while the tank starts. The run pauses before the
    release and reads the parked tank, and ends there when the tank is still
    moving (see parked_lines). Otherwise it places the reference fb_late
    ahead of the parked fb edges, enables the detector, runs on until the
    loop has settled and steps the reference for cycles periods.
    """
    vdd = ctx.vdd
    max_step = 1 / setup.target / STEPS_PER_CYCLE
    stop = setup.stop(WINDOW_CYCLES * SETTLE_WINDOWS + cycles)
    after = settle_lines(ctx, setup, cycles, stop, max_step)
    saved = " ".join(vector(name) for name in saved_names(setup))
    top = metered_top(ctx.folder / "transistor")
    lines = [
        "* clock synthesiser loop, transistor run",
        ctx.includes(),
        f".include {top}",
        "* Raise gmin and the iteration limit, so the DC operating point converges and the slow bias",
        "* nodes start settled, where the transient operating point leaves them moving for tens of ns",
        f".options {ngspice.TANK_OPTIONS} rshunt=1e11 gmin=1e-11 itl1=500",
        "",
        *source_lines(ctx, setup),
        f"ven_vco enable_vco 0 {vdd}",
        f"ven_buf enable_buf 0 {vdd}",
        *[f"vband{bit} band{bit} 0 {vdd * ((setup.band >> bit) & 1)}" for bit in range(4)],
        "",
        "* Top level, coil and converter clock input",
        "xtop vdd 0 ref enable_bias enable_vco enable_pfd enable_buf band0 band1 band2 band3",
        "+ trim0 trim1 trim2 trim3 force_low force_mid force_high tankp tankn clkoutp clkoutn",
        "+ pump vctrl div8 div16 fb fcount lclk clockgen",
        *logic_load_lines(),
        "vmeter_coil vdd vdd_coil 0",
        "xcoil tankp tankn vdd_coil 0 coil",
        "xload_p clkoutp 0 cap_cmim w=8.13u l=8.13u",
        "xload_n clkoutn 0 cap_cmim w=8.13u l=8.13u",
        "xterm clkoutp clkoutn 0 rppd w=1u l=7.47u",
        "",
        *start_ic_lines(setup, preset),
        "",
        "* The tank's difference, an unloaded probe on which the windows read whole tank periods",
        "btank_diff tank_diff 0 v=v(tankp)-v(tankn)",
        "",
        "* Kick tank and latches off their balanced operating point",
        "ikick_tank 0 tankp pulse(0 2m 5p 5p 5p 20p 1)",
        "ikick_half 0 xtop.div2p pulse(0 0.2m 5p 5p 5p 20p 1)",
        "ikick_quarter 0 xtop.div4p pulse(0 0.2m 5p 5p 5p 20p 1)",
        *tail.start_lines(f"xtop.{tail.GATE_NODE}"),
        "",
        ".control",
        "* Bound the transient operating point, which ngspice tries when gmin and source stepping fail",
        f"optran 1 1 1 {OPTRAN_STEP:.3e} {OPTRAN_STOP:.3e} 0",
        "set numdgt=12",
        *tail.start_control(f"xtop.{tail.GATE_NODE}", max_step, read=GATE_START_READ),
        f"optran 1 1 1 {OPTRAN_STEP:.3e} {OPTRAN_STOP:.3e} 0",
        f"save {saved} v(tank_diff)",
        f"stop when time > {setup.align_at:.6e}",
        f"stop after {step_bound(stop, max_step)}",
        f"tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}",
        *parked_lines(setup),
        f"let release = {setup.release:.12e}",
        *place_lines(ctx, setup, fb_late, f"{NDIV} / tank_hz"),
        *after,
        "set wr_singlescale",
        f"wrdata transistor.dat {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def gate_drift(ctx, options, folder):
    """Slope of the released tail gate over a kicked tank run at the transistor run's step, in V/s.

    The tank runs with the oscillator bench's loads, and the gate starts
    below its operating point as in every kicked run. The slope is fitted to
    the gate's means over DRIFT_WINDOW from DRIFT_FROM to the end.
    """
    step = 1 / (NDIV * FREF) / STEPS_PER_CYCLE
    includes = [ctx.header_path.resolve(), ctx.netlist_path.resolve()]
    deck_text = osc.deck(includes, osc.cell_names(ctx.netlist), [(DRIFT_BAND, DRIFT_VCTRL, "drift.txt")], ctx.vdd,
                         stop=DRIFT_STOP, step=step, options=options)
    log = ngspice.run(deck_text, folder, "drift")
    wave = ngspice.read_wrdata(folder / "drift.txt", ("outp", "outn", "itank", "gate"))
    time, gate = wave["time"], wave["gate"]
    if time[-1] < DRIFT_STOP * (1 - SUBSTITUTION_ROUNDING):
        raise ngspice.SimulationError(f"the drift run ended at {time[-1]:.4e} s of {DRIFT_STOP:.4e} s")
    starts = np.arange(DRIFT_FROM, time[-1] - DRIFT_WINDOW * 1.001, DRIFT_WINDOW)
    if starts.size < 4:
        raise edges.MeasurementError(f"{starts.size} gate windows in the drift run, at least 4 needed")
    means = [edges.window_mean(time, gate, start, start + DRIFT_WINDOW) for start in starts]
    slope = float(np.polyfit(starts + DRIFT_WINDOW / 2, means, 1)[0])
    offset = float(means[0] - tail.gate_point(log))
    ctx.log(f"loop: released gate with options '{options}' drifts {slope * 1e-3:+.3f} mV/us, "
            f"{offset * 1e3:+.3f} mV from its operating point at {DRIFT_FROM * 1e9:.0f} ns")
    return slope


def drift_check(ctx):
    """Drift under the tank's options and under the default ones, held to DRIFT_BOUND, in mV/us."""
    folder = ctx.folder / "drift"
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(gate_drift, ctx, options, folder / name)
                for name, options in (("tank", ngspice.TANK_OPTIONS), ("default", DEFAULT_OPTIONS))]
        chosen, default = (job.result() for job in jobs)
    if abs(chosen) > DRIFT_BOUND:
        raise edges.MeasurementError(f"the released gate drifts {chosen * 1e-3:+.3f} mV/us with the tank's options, "
                                     f"over the {DRIFT_BOUND * 1e-3:.2f} mV/us allowed")
    if abs(default) <= DRIFT_BOUND:
        raise edges.MeasurementError(f"the released gate drifts only {default * 1e-3:+.3f} mV/us with the default "
                                     f"options, within the {DRIFT_BOUND * 1e-3:.2f} mV/us bound that they must fail")
    return {"gate_drift_mv_us": round(chosen * 1e-3, 4), "gate_drift_default_mv_us": round(default * 1e-3, 4)}


# The two runs

def first_reference(log):
    match = re.search(r"first_reference_s = (\S+)", log)
    if not match:
        raise edges.MeasurementError("the run did not report where it placed the first reference edge")
    return float(match.group(1))


def offsets_of(ctx, wave, setup, first_ref, cycles):
    """fb minus reference edge (fb late positive) for the first cycles reference edges."""
    reference = edges.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    feedback = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    reference = reference[reference >= first_ref - 5e-12][:cycles]
    if reference.size != cycles:
        raise edges.MeasurementError(f"{reference.size} reference cycles simulated, {cycles} placed")
    return reference, edges.pair_offsets(reference, feedback, 1 / setup.fref)


def check_end(wave, log, name):
    """Refuse a run that stopped on its count of time points before the end it set itself."""
    match = re.search(r"end_s = (\S+)", log)
    if not match:
        raise edges.MeasurementError(f"{name}: the run did not report its end")
    end = float(match.group(1))

    # The run's stop passes through ngspice's text substitution, which keeps six digits
    if wave["time"][-1] < end * (1 - SUBSTITUTION_ROUNDING):
        raise ngspice.SimulationError(f"{name}: ended at {wave['time'][-1]:.4e} s of {end:.4e} s")


def check_preset(wave, setup, preset, name):
    """Refuse a run whose preset nets do not start at their initial conditions."""
    for net in setup.nets():
        error = abs(wave[net][0] - preset[net])
        if error > 1e-3:
            raise edges.MeasurementError(f"{name}: {net} starts {error * 1e3:.1f} mV off its preset")


def settling_run(ctx, setup, table, varactor_f, preset, cycles):
    """Settling run from the preset, its first reference edge STEP ahead of fb."""
    folder = ctx.folder / "settling"
    deck_text, _ = settling_deck(ctx, setup, table, varactor_f, preset, STEP, cycles)
    names = SETTLING_SAVED + (setup.c1_net,)
    log = ngspice.run(deck_text, folder, "settling")
    wave = ngspice.read_wrdata(folder / "settling.dat", names)
    check_end(wave, log, "settling run")
    check_preset(wave, setup, preset, "settling run")
    return wave, first_reference(log)


@dataclass
class TransistorRun:
    """Waveforms and log of the transistor run, with its parked tank and tail gate readings."""

    wave: dict
    log: str
    first_reference: float
    parked_hz: float
    gate_offset: float


def logged(log, name):
    """Every number the log gives under name."""
    return [float(value) for value in re.findall(rf"\b{name} = (\S+)", log)]


def settle_test(offsets, tank_hz, eight_hz, target):
    """Windows of the transistor run that it takes to settle, or None.

    A window settles the run when its mean offset lies within SETTLE_TOLERANCE
    of the window SETTLE_APART before it, the tank over the last eight periods
    within TANK_TOLERANCE of the target, and the window's tank within
    TANK_CHANGE of the window before. eight_hz starts at the second window.
    """
    if len(tank_hz) != len(offsets) or len(eight_hz) != max(len(offsets) - 1, 0):
        raise edges.MeasurementError(f"{len(offsets)} windows with {len(tank_hz)} tank and {len(eight_hz)} "
                                     "eight-period readings")
    for index in range(SETTLE_APART, min(len(offsets), SETTLE_WINDOWS)):
        if (abs(offsets[index] - offsets[index - SETTLE_APART]) < SETTLE_TOLERANCE
                and abs(eight_hz[index - 1] - target) < TANK_TOLERANCE
                and abs(tank_hz[index] - tank_hz[index - 1]) < TANK_CHANGE):
            return index + 1
    return None


def single_readings(log, names, what):
    """The one value that the log gives under each name, without the unit's suffix."""
    single = {name: logged(log, name) for name in names}
    missing = [name for name, values in single.items() if len(values) != 1]
    if missing:
        raise edges.MeasurementError(f"{what}: the log does not give {', '.join(missing)} once")
    return {name.removesuffix("_s").removesuffix("_v").removesuffix("_c"): values[0] for name, values in single.items()}


def check_windows(log, target):
    """Window readings of the transistor run, once the counts and the settle decision it reports agree with them."""
    # Take the tank readings as errors from the target, because echo gives six digits
    windows = {"offsets": logged(log, "window_offset_s"),
               "tanks": [target + value for value in logged(log, "window_tank_error_hz")],
               "eights": [target + value for value in logged(log, "eight_tank_error_hz")],
               "starts": logged(log, "window_tank_start_s"),
               "eight_starts": logged(log, "eight_tank_start_s")}
    single = single_readings(log, ("windows_run", "windows_settled", "step_reference_s"), "transistor run")
    count = int(single["windows_run"])
    if len(windows["starts"]) != count or len(windows["eight_starts"]) != len(windows["eights"]):
        raise edges.MeasurementError("transistor run: the log does not give every window's tank start")
    if len(windows["offsets"]) != count or len(windows["tanks"]) != count:
        raise edges.MeasurementError(f"transistor run: {len(windows['offsets'])} window offsets for {count} windows")
    expected = settle_test(windows["offsets"], windows["tanks"], windows["eights"], target)
    done = bool(single["windows_settled"])
    if done != (expected is not None) or (expected is not None and expected != count):
        raise edges.MeasurementError(f"transistor run: {count} windows run, settled {int(done)}, which the window "
                                     "readings do not give")
    if expected is None and count != SETTLE_WINDOWS:
        raise edges.MeasurementError(f"transistor run: stopped after {count} unsettled windows")
    windows.update(single)
    windows["settled"] = done
    return windows


def transistor_run(ctx, setup, preset, fb_late):
    """The transistor run, refused when its parked tank still moves or a window's measure fails."""
    names = saved_names(setup)
    folder = ctx.folder / "transistor"
    deck_text, _ = transistor_deck(ctx, setup, preset, fb_late)
    log = ngspice.run(deck_text, folder, "transistor")
    held, changes = logged(log, "held_tank_hz"), logged(log, "held_tank_change_hz")
    if len(held) != 1 or len(changes) != 1:
        raise edges.MeasurementError("transistor run: the log does not report the parked tank")
    ctx.log(f"loop: transistor run, every preset net at {preset['pump']:.4f} V, parked tank "
            f"{(held[0] - setup.target) / 1e6:+.3f} MHz off the target, moving {changes[0] / 1e6:+.3f} MHz "
            "over the last reference period")
    if "hold unsettled" in log:
        raise edges.MeasurementError(f"transistor run: the parked tank still moved {changes[0] / 1e6:+.3f} MHz "
                                     "over the last reference period before the release")
    for failure in ("window measure failed", "tank measure failed"):
        if failure in log:
            raise edges.MeasurementError(f"transistor run: {failure}")
    wave = ngspice.read_wrdata(folder / "transistor.dat", names)
    check_preset(wave, setup, preset, "transistor run")
    check_end(wave, log, "transistor run")
    offset = gate_check(wave, setup.fref, tail.gate_point(log))
    ctx.log(f"loop: transistor run, tail gate within {abs(offset) * 1e3:.3f} mV of its operating point "
            f"in every {WINDOW_CYCLES}-cycle window")
    return TransistorRun(wave, log, first_reference(log), held[0], offset)


def gate_check(wave, fref, point):
    """Worst offset of the tail gate from its operating point over consecutive windows of the run.

    The gate runs free from a start below its operating point that lands it
    there once the kicked tank has started (see tail.start_control). The
    windows are WINDOW_CYCLES reference periods long, from one period after
    the kick to the end of the run, so every hold and window that the run
    reads ends inside the gate's tolerance.
    """
    time = wave["time"]
    width = WINDOW_CYCLES / fref
    starts = np.arange(1 / fref, time[-1] - width, width)
    if starts.size == 0:
        raise edges.MeasurementError("the run is shorter than one window after the kick")
    return tail.gate_offset(time, wave[f"xtop.{tail.GATE_NODE}"], [(start, start + width) for start in starts],
                            point, what="transistor run")


def window_tank(tank, start, periods=TANK_PERIODS):
    """Mean tank frequency over the periods from the rising crossing that the run reported at start.

    The run gives its first crossing, so both readings span the same periods;
    a reported start with no crossing within START_AGREEMENT of it is refused.
    """
    tank = np.asarray(tank, dtype=float)
    first = int(np.argmin(np.abs(tank - start)))
    if abs(tank[first] - start) > START_AGREEMENT:
        raise edges.MeasurementError(f"no tank crossing within {START_AGREEMENT * 1e12:.0f} ps of the run's window "
                                     f"start {start:.6e} s")
    if first + periods >= tank.size:
        raise edges.MeasurementError(f"{tank.size - first} tank crossings after {start:.4e} s, {periods + 1} needed")
    return periods / (tank[first + periods] - tank[first])


def static_deck(ctx, fref, trim, vout, ref_times, clock_delay, stop, max_step):
    """Detector and pump as in the loop, with the pump output held at vout.

    fb comes from two TSPC stages of the loop's own cell, clocked at the div8
    rate, and carries the counter's stage as load. ref comes through 100 Ohm
    with 30 ps edges and carries the logic clock's stage.
    """
    vdd = ctx.vdd
    points = ["0 0"]
    for time in ref_times:
        high = time + 0.5 / fref
        points += [f"{time:.6e} 0", f"{time + EDGE:.6e} {vdd}", f"{high:.6e} {vdd}", f"{high + EDGE:.6e} 0"]
    clock = 0.25 / fref
    lines = [
        "* detector and pump driven as in the loop",
        ctx.includes(),
        ".options method=trap rshunt=1e12 chgtol=1e-16",
        f"vdd vdd 0 {vdd}",
        f"ven_bias enable_bias 0 {vdd}",
        "xbias vdd 0 enable_bias ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer bias",
    ]
    lines += [f"xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
              for net in ("ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_buffer")]
    lines += [
        f"vref_src ref_src 0 pwl({' '.join(points)})",
        "rref ref_src ref 100",
        f"vclock_src clock_src 0 pulse(0 {vdd} {clock_delay:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{clock / 2 - EDGE:.6e} {clock:.12e})",
        "rclock clock_src div8 100",
        "xtspc16 vdd 0 div8 div16 tspc_divider",
        "xtspc32 vdd 0 div16 fb tspc_divider",
        "xtspc64 vdd 0 fb fcount tspc_divider",
        "xtspclogic vdd 0 ref lclk tspc_divider",
        f"ven_pfd enable_pfd 0 pwl(0 0 {STATIC_ENABLE:.3e} 0 {STATIC_ENABLE + 50e-12:.3e} {vdd})",
        "xpfd vdd 0 enable_pfd ref fb up upb dn dnb pfd",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((trim >> bit) & 1)}" for bit in range(4)]
    lines += [
        "xpump vdd 0 ibias_pump up upb dn dnb trim0 trim1 trim2 trim3 out chargepump",
        "vforce_low force_low 0 0",
        "vforce_mid force_mid 0 0",
        "vforce_high force_high 0 0",
        "xforce vdd 0 force_low force_mid force_high out vforce",
        f"vout out 0 {vout:.6f}",
        ".control",
        "save v(ref) v(fb) i(vout)",
        f"tran {STATIC_STEP:.4e} {stop:.6e} 0 {max_step:.4e}",
        "set wr_singlescale",
        "wrdata static.dat v(ref) v(fb) i(vout)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def static_error(ctx, fref, trim, vout):
    """Offset (fb late positive) at which the detector and pump put no net charge into out."""
    folder = ctx.folder / "static"
    clock_delay = 0.1e-9

    # Find where fb settles, with the reference held low
    probe_stop = clock_delay + 2.2 / fref
    deck_text = static_deck(ctx, fref, trim, vout, [], clock_delay, probe_stop, STATIC_MAX_STEP)
    ngspice.run(deck_text, folder, "probe")
    wave = ngspice.read_wrdata(folder / "static.dat", ("ref", "fb", "iout"))
    fb = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    if fb.size < 2:
        raise edges.MeasurementError(f"static run: the TSPC stages gave {fb.size} fb edges, 2 needed")
    last = fb[-1]

    # Step the reference across fb, each offset held for a few cycles so the pump forgets the last one
    offsets = [0.0] * STATIC_SETTLE + [offset for offset in STATIC_OFFSETS for _ in range(STATIC_REPEAT)]
    ref_times = [last + (cycle - 1) / fref - offset - EDGE / 2 for cycle, offset in enumerate(offsets)]
    stop = ref_times[-1] + 0.6 / fref
    deck_text = static_deck(ctx, fref, trim, vout, ref_times, clock_delay, stop, STATIC_MAX_STEP)
    ngspice.run(deck_text, folder, "static")
    wave = ngspice.read_wrdata(folder / "static.dat", ("ref", "fb", "iout"))
    reference = edges.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    feedback = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    if reference.size != len(offsets):
        raise edges.MeasurementError(f"static run: {reference.size} reference edges, {len(offsets)} placed")
    kept = slice(STATIC_SETTLE + STATIC_REPEAT - 1, None, STATIC_REPEAT)
    measured = edges.pair_offsets(reference, feedback, 1 / fref)[kept]

    # Net charge into out over the last cycle of each offset, centred on its reference edge
    charges = [edges.window_mean(wave["time"], wave["iout"], edge - 0.5 / fref, edge + 0.5 / fref) / fref
               for edge in reference[kept]]
    balance, current = edges.balance_offset(measured, charges)
    ctx.log(f"static run at {vout:.4f} V: offsets {', '.join(f'{o * 1e12:+.1f}' for o in measured)} ps, "
            f"charges {', '.join(f'{q * 1e15:+.2f}' for q in charges)} fC, slope {current * 1e6:.1f} uA")
    if not min(measured) - STATIC_REACH < balance < max(measured) + STATIC_REACH:
        raise edges.MeasurementError(f"static run: the balance at {balance * 1e12:+.1f} ps lies far "
                                     "outside the offsets placed")
    return balance, current


def model_start(params, fref):
    """Band, settled state and oscillator of the model at the reference."""
    # Pick the band nearest the target at the forced mid level, as the band search does
    oscillator = Oscillator.from_params(params)
    middle = params.force_v["mid"]
    target = NDIV * fref
    band = min(oscillator.measured, key=lambda code: abs(oscillator.frequency(code, middle) - target))
    state = settled_state(params, fref, band, TRIM)
    return band, state, oscillator


def run(ctx, params, params_path, fref=None):
    """Settling run from the model's settled state after a 75 ps phase step, then the whole loop on
    transistors from the settled filter voltages, settled in windows and stepped for ten cycles."""
    start = cpu.seconds()
    fref = fref or getattr(ctx.args, "fref", None) or FREF
    c1_net, well_nets = preset_nets(ctx.netlist)
    ctx.log(f"loop: corner {ctx.corner}, reference {fref / 1e6:.4f} MHz, parameters {params_path}")

    # Check the released gate's drift against the default options at one corner
    gate_drifts = drift_check(ctx) if ctx.corner == DRIFT_CORNER else {}

    # Move the model's band table onto the settled tank of its band at its lock point
    band, state, oscillator = model_start(params, fref)
    for _ in range(2):
        voltages, frequencies = tank_points(ctx, band, state["vctrl"])
        offset = float(frequencies[0] - oscillator.frequency(band, state["vctrl"]))
        params.band_freq_hz = params.band_freq_hz + offset
        params.note += (f"; band table moved {offset / 1e6:+.2f} MHz by the loop bench to its settled tank, "
                        f"band {band} at {state['vctrl']:.4f} V")
        ctx.log(f"loop: band {band} at {state['vctrl']:.4f} V settles {offset / 1e6:+.2f} MHz from the model's "
                "table, and every band is moved by that")
        moved, state, _ = model_start(params, fref)
        if moved == band:
            break
        band, oscillator = moved, Oscillator.from_params(params)
    else:
        raise edges.MeasurementError(f"the model's band moved again, to {moved}, after the table was moved twice")
    params_path = loop_params.save(params, ctx.folder / "params_moved.json")

    # Take the settling length from the moved model
    response = np.asarray(phase_step_response(params, fref, band, TRIM, step_s=STEP, cycles=MODEL_CYCLES))
    cycles = edges.settle_count(response, LAST, DRIFT_TOLERANCE / 2, MIN_CYCLES, MAX_CYCLES)
    ctx.log(f"loop: band {band}, trim {TRIM}, model vctrl {state['vctrl']:.4f} V, {cycles} settling cycles, "
            f"after which the model drifts {edges.window_drift(response[:cycles], LAST) * 1e12:.2f} ps")

    # Fit the behavioural oscillator to the settled tank and move the model's preset onto it
    coefficients, table = oscillator_table(voltages, frequencies)
    vctrl = vctrl_for(coefficients, voltages, NDIV * fref)
    gain = float(np.polyval(np.polyder(coefficients), vctrl))
    shift = vctrl - state["vctrl"]
    settling_setup = Setup(fref, band, TRIM, c1_net.removeprefix("xtop."), (), SETTLING_HOLD_CYCLES / fref)
    preset = {settling_setup.c1_net: state["vc1"] + shift, "pump": state["vpump"] + shift, "vctrl": vctrl}
    ctx.log(f"loop: settled tank gives {vctrl:.4f} V for the target ({shift * 1e3:+.1f} mV from the model), "
            f"gain {gain / 1e6:.0f} MHz/V")

    # Settling run
    began = cpu.seconds()
    wave, first_ref = settling_run(ctx, settling_setup, table, params.varactor_c_f, preset, cycles)
    reference, offsets = offsets_of(ctx, wave, settling_setup, first_ref, cycles)
    settling_cpu = cpu.seconds() - began
    time = wave["time"]
    begin, end = reference[-LAST - 1], reference[-1]
    offset, wander = edges.settled_offset(offsets, LAST)
    signed = float(np.mean(offsets[-LAST:]))
    drift = edges.window_drift(offsets, LAST)
    settled = {net: edges.window_mean(time, wave[net], begin, end) for net in preset}
    after = time >= first_ref
    reach = (float(np.min(wave["vctrl"][after])), float(np.max(wave["vctrl"][after])))
    model_offsets = np.asarray(phase_step_response(params, fref, band, TRIM, step_s=offsets[0] - state["offset_s"],
                                                   cycles=cycles))
    settling_error = edges.largest_difference(model_offsets, offsets, STEP)
    np.savetxt(ctx.folder / "settling_offsets.csv", np.column_stack([reference, offsets, model_offsets]),
               delimiter=",", header="reference_edge_s,offset_s,model_offset_s", comments="")
    ctx.log(f"loop: settling run, {cycles} cycles in {settling_cpu:.0f} s of CPU: offset {signed * 1e12:+.2f} ps, "
            f"wander {wander * 1e12:.2f} ps, drift {drift * 1e12:.2f} ps, model error {settling_error * 100:.2f}%, "
            f"vctrl {settled['vctrl']:.4f} V (from {reach[0]:.4f} to {reach[1]:.4f} V)")
    if not (voltages.min() <= reach[0] and reach[1] <= voltages.max()):
        raise edges.MeasurementError(f"the settling run took vctrl from {reach[0]:.4f} to {reach[1]:.4f} V, "
                                     f"outside the settled tank points {voltages.min():.4f} to {voltages.max():.4f} V")

    # Balance the detector and pump at the settled pump voltage
    static, static_current = static_error(ctx, fref, TRIM, settled["pump"])
    ctx.log(f"loop: settled offset {signed * 1e12:+.2f} ps against the pump's balance at {static * 1e12:+.2f} ps")

    # Run the whole loop on transistors, every filter and well net started at the settled control voltage,
    # the reference on the pump's balance
    setup = Setup(fref, band, TRIM, c1_net, well_nets, getattr(ctx.args, "hold", None) or HOLD)
    preset = {net: settled["vctrl"] for net in setup.nets()}
    began = cpu.seconds()
    result = transistor_run(ctx, setup, preset, static)
    transistor_cpu = cpu.seconds() - began
    wave, readings_log = result.wave, check_windows(result.log, setup.target)
    window_offsets = np.array(readings_log["offsets"])
    time = wave["time"]
    tank = edges.differential_crossings(time, wave["tankp"], wave["tankn"])

    # Check every window of the run against its waveform
    windows = len(window_offsets)
    window_reference, offsets_after = offsets_of(ctx, wave, setup, result.first_reference, WINDOW_CYCLES * windows)
    means = offsets_after.reshape(windows, WINDOW_CYCLES).mean(axis=1)
    apart = np.max(np.abs(means - window_offsets))
    if apart > WINDOW_AGREEMENT:
        raise edges.MeasurementError(f"transistor run: the window offsets of the run and of its waveform differ by "
                                     f"{apart * 1e12:.2f} ps")
    tanks = [window_tank(tank, start) for start in readings_log["starts"]]
    eights = [window_tank(tank, start, EIGHT_PERIODS) for start in readings_log["eight_starts"]]
    apart = np.max(np.abs(np.concatenate([np.array(tanks) - readings_log["tanks"],
                                          np.array(eights) - readings_log["eights"]])))
    if apart > TANK_AGREEMENT:
        raise edges.MeasurementError(f"transistor run: the window tank frequencies of the run and of its waveform "
                                     f"differ by {apart / 1e6:.3f} MHz")
    np.savetxt(ctx.folder / "settle_offsets.csv",
               np.column_stack([window_reference, offsets_after]),
               delimiter=",", header="reference_edge_s,offset_s", comments="")
    settled_run = readings_log["settled"]
    readings = settled_figures(ctx.vdd, wave, window_reference, window_offsets, settled_run, setup.release, gain, fref,
                               setup.target)
    eights = readings_log["eights"]
    ctx.log(f"loop: transistor run, {windows} windows of {WINDOW_CYCLES} cycles, mean offsets "
            + " ".join(f"{value * 1e12:+.2f}" for value in window_offsets) + " ps, tank "
            + " ".join(f"{(value - setup.target) / 1e6:+.3f}" for value in readings_log["tanks"]) + " MHz off, "
            + (f"settled after {windows} windows" if settled_run
               else f"not settled within {SETTLE_WINDOWS} windows, so no lock offset, spread, power, ripple or spur "
                    "is given"))

    # Read the lock offset and spread over the last eight settled cycles
    lock = {}
    if settled_run:
        lock_offset, lock_wander = edges.settled_offset(offsets_after, LAST)
        lock = {"lock_offset_ps": round(lock_offset * 1e12, 2),
                "lock_offset_signed_ps": round(float(np.mean(offsets_after[-LAST:])) * 1e12, 2),
                "lock_wander_ps": round(lock_wander * 1e12, 2),
                "settled_tank_error_mhz": round((eights[-1] - setup.target) / 1e6, 4),
                "settled_tank_change_mhz": round((readings_log["tanks"][-1] - readings_log["tanks"][-2]) / 1e6, 4)}
        ctx.log("loop: settled power by block "
                + ", ".join(f"{name[6:-3]} {value:.3f}" for name, value in readings.items()
                            if name.startswith("power_") and name != "power_mw")
                + f" mW, total {readings['power_mw']:.3f} mW, ripple {readings['vctrl_ripple_mv']:.2f} mV, "
                f"vctrl at the reference {readings['vctrl_fref_mv'] * 1e3:.2f} uV, giving "
                f"{readings['ref_spur_dbc']:.2f} dBc with {gain / 1e6:.0f} MHz/V")

    # Read the ten cycles after the step, whose first edge must come one step early
    reference, transistor_offsets = offsets_of(ctx, wave, setup, readings_log["step_reference"], TRANSISTOR_CYCLES)
    moved = 1 / fref - (reference[0] - window_reference[-1])
    if abs(moved - STEP) > STEP_AGREEMENT:
        raise edges.MeasurementError(f"transistor run: the reference moved {moved * 1e12:.1f} ps at the step, "
                                     f"{STEP * 1e12:.0f} ps placed")
    feedback = edges.crossings(time, wave["fb"], ctx.vdd / 2, "rise")
    counts = edges.cycle_counts(tank, feedback[(feedback >= reference[0] - 0.5 / fref)
                                              & (feedback <= reference[-1] + 0.5 / fref)])
    miscounts = int(np.count_nonzero(counts != NDIV))

    # Take the correction against the last window's mean before the step, the transistors' settled offset
    correction = edges.correction(transistor_offsets, window_offsets[-1])
    begin, end = reference[-LAST - 1], reference[-1]
    tank_error = edges.frequency_error(tank, begin, end, setup.target)
    model_ten = np.asarray(phase_step_response(params, fref, band, TRIM,
                                               step_s=transistor_offsets[0] - state["offset_s"],
                                               cycles=TRANSISTOR_CYCLES))
    transistor_error = edges.largest_difference(model_ten, transistor_offsets, STEP)
    model_correction = edges.correction(model_ten, state["offset_s"])
    np.savetxt(ctx.folder / "transistor_offsets.csv", np.column_stack([reference, transistor_offsets, model_ten]),
               delimiter=",", header="reference_edge_s,offset_s,model_offset_s", comments="")
    ctx.log(f"loop: transistor run, {TRANSISTOR_CYCLES} cycles after the step, whole run in {transistor_cpu:.0f} s "
            "of CPU: offsets " + " ".join(f"{value * 1e12:+.1f}" for value in transistor_offsets)
            + f" ps, tank cycles per fb period {counts.min()} to {counts.max()}, correction {correction * 100:.1f}% "
            f"(model {model_correction * 100:.1f}%), model error {transistor_error * 100:.2f}%")

    figures = {
        "band": band,
        "trim": TRIM,
        "tank_error_at_model_mhz": round((np.polyval(coefficients, state["vctrl"]) - NDIV * fref) / 1e6, 3),
        "settling_cycles": cycles,
        "settling_cpu_s": round(settling_cpu),
        "first_offset_ps": round(offsets[0] * 1e12, 2),
        "settling_offset_ps": round(offset * 1e12, 2),
        "settling_offset_signed_ps": round(signed * 1e12, 2),
        "settling_wander_ps": round(wander * 1e12, 2),
        "lock_drift_ps": round(drift * 1e12, 2),
        "settling_model_error_pct": round(settling_error * 100, 2),
        "vpump_v": round(settled["pump"], 4),
        "vctrl_v": round(settled["vctrl"], 4),
        "static_error_ps": round(static * 1e12, 2),
        "static_icp_ua": round(static_current * 1e6, 2),
        "offset_vs_pump_ps": round(abs(signed - static) * 1e12, 2),
        "start_level_v": round(settled["vctrl"], 5),
        "parked_tank_error_mhz": round((result.parked_hz - setup.target) / 1e6, 3),
        "transistor_gate_offset_mv": round(result.gate_offset * 1e3, 4),
        **gate_drifts,
        **lock,
        "transistor_first_offset_ps": round(transistor_offsets[0] * 1e12, 2),
        "transistor_last_offset_ps": round(transistor_offsets[-1] * 1e12, 2),
        "miscounts": miscounts,
        "correction_pct": round(correction * 100, 1),
        "model_correction_pct": round(model_correction * 100, 1),
        "transistor_model_error_pct": round(transistor_error * 100, 2),
        "model_error_pct": round(max(settling_error, transistor_error) * 100, 2),
        "tank_error_mhz": round(abs(tank_error) / 1e6, 4),
        **readings,
        "transistor_cpu_s": round(transistor_cpu),
        "loop_cpu_s": round(cpu.seconds() - start),
    }

    # Withhold the figures of a settling run that is still moving, because they would not measure its lock
    figures["settled"] = int(drift <= DRIFT_TOLERANCE)
    if drift > DRIFT_TOLERANCE:
        ctx.log(f"loop: the settling run's mean offset still moves {drift * 1e12:.2f} ps between its last two "
                f"windows (at most {DRIFT_TOLERANCE * 1e12:.0f} ps), so no settling offset, spread or pump "
                "comparison is given")
        for name in ("settling_offset_ps", "settling_offset_signed_ps", "settling_wander_ps", "offset_vs_pump_ps"):
            del figures[name]

    # Withhold what the step measures against the offset before it while the transistor run still moved;
    # the count of tank cycles per fb period does not depend on that offset and stays
    if not settled_run:
        ctx.log(f"loop: the transistor run did not settle, so the step's correction ({correction * 100:.1f}%) and "
                f"the model's difference on it ({transistor_error * 100:.2f}%), both read against a moving offset, "
                "are not given, nor the model's agreement over both runs")
        for name in ("correction_pct", "transistor_model_error_pct", "model_error_pct"):
            del figures[name]
    return figures


def fitted_parameters(ctx, path):
    """A parameter set from an earlier fit at the same corner, or a new fit by the model bench."""
    if path:
        return loop_params.load(path), Path(path).resolve()

    # Load the model bench by its path, because its module name is the model package's
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    return model_bench.fit_parameters(ctx, NDIV * (getattr(ctx.args, "fref", None) or FREF))


def main():
    parser = argparse.ArgumentParser(description="Transistor loop bench")
    parser.add_argument("--fref", type=float, default=FREF, help="reference frequency in Hz")
    parser.add_argument("--params", help="fitted parameter set of the same corner, in place of a new fit")
    parser.add_argument("--hold", type=float, default=HOLD, help="time the transistor run holds the filter, in s")
    ctx = Context("loop", parser=parser)
    params, params_path = fitted_parameters(ctx, ctx.args.params)
    figures = run(ctx, params, params_path, ctx.args.fref)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasurementError, loop_params.ParameterError, OSError,
            ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
