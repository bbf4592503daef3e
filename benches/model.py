#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import bias  # noqa: E402
import fit  # noqa: E402
import osc  # noqa: E402
from benchtools import cpu, edges, ngspice, tail  # noqa: E402
from benchtools.context import Context  # noqa: E402

# Put the project's root first, because osc puts benches first and this script shares its name with the model package
sys.path.insert(0, str(BENCHES.parent))
from model.linear import analyse  # noqa: E402
from model.oscillator import Oscillator, references_beyond  # noqa: E402
from model.params import LoopParams, ParameterError, save  # noqa: E402
from model import registers  # noqa: E402
from model.pump import Pump  # noqa: E402
from tb.lock import run_lock  # noqa: E402
from tb.simulate import SimulationError  # noqa: E402

N_DIV = 32
BANDS = 16
CODES = 16
DEFAULT_CODE = 4
REFERENCES = (187.5e6, 192.1875e6, 196.875e6)
LOOP_FREF = 195.3125e6
SEED = 1

# Bring-up on the controller model: each reference must lock, and references this far beyond the
# lowest and the highest band at their forced levels must end in a failed search
OUT_OF_RANGE = 0.03
CELLS = ("bias", "vco", "prescaler", "cml_divider", "cml_to_cmos", "tspc_divider", "outbuf", "pfd",
         "chargepump", "loopfilter", "vforce")

# Band table: every band on one staircase of control voltages, from ground to a little past the window
TUNE_LEVELS = (0.25, 0.40, 0.55, 0.75, 0.90)
STAIR_START = 1.0e-9
STAIR_HOLD = 2.0e-9
STAIR_SETTLE = 0.5e-9
STAIR_EDGE = 50e-12
STAIR_STEP = 2.94e-12
SETTLE_LEVEL = 0.55

# Bands run on transistors: every bit alone, both sides of the top bit's step and the top band.
# The others come from the bank's own terms (make band-check holds them to every band).
MEASURED_BANDS = (0, 1, 2, 4, 7, 8, 15)
BANK_TOLERANCE = 2e6

# Pump table
PUMP_VOUT = tuple(round(0.20 + 0.05 * index, 3) for index in range(16))

# Filter sweep
SWEEP_FROM, SWEEP_TO = 100e3, 100e6
NOMINAL_FILTER = (15e3, 35e-12, 1.04e-12, 1e3, 0.11e-12)
R3_STEP = 0.01

# Forcing cell
FORCE_NOMINAL = {"low": 0.30, "mid": 0.60, "high": 0.85}
FORCE_STEP = 0.01

# Dividers and detector
DIVIDER_FREF = 192.1875e6
CHAIN_STEP = 3.2e-12
CHAIN_START_CYCLES = 1
CHAIN_CYCLES = 2
CHAIN_NODES = ("tankp", "tankn", "div2p", "div2n", "div4p", "div4n", "div4", "div8", "div16", "fb", "fcount")
# Let the step grow to 20 ps between edges, with the pump bench's charge tolerance. The overlap
# lies within 0.5 ps of a run held to 5 ps steps at tt, for two thirds of the CPU time.
DETECTOR_STEP = 2e-12
DETECTOR_MAX_STEP = 20e-12
DETECTOR_START_CYCLES = 1
DETECTOR_CYCLES = 5
FB_DELAY_GUESS = 200e-12
REF_EDGE = 30e-12
REF_SKEW = 100e-12
ENABLE_AT = 0.5e-9
TANK_SOURCE = "rppd w=4u l=0.8u b=0 m=1"
REF_SOURCE = "rppd w=2u l=0.8u b=0 m=1"

# Start-up
BIAS_ENABLE_AT = 10e-9
BIAS_STOP = 1.5e-6
BIAS_BAND = 0.05
OSC_ENABLE_AT = 1e-9
OSC_STOP = 25e-9
OSC_STEP = 3.2e-12
# Tail start: the bias cell enabled, then the oscillator, as the sequencer enables them, with the
# tank held still by a damping resistor, so that the run can take ns steps; it runs past the
# bypasses' releases for TAIL_TIME_CONSTANTS of each filter's time constant, which AC runs give
TAIL_BIAS_AT = 20e-9
TAIL_STOP = 35e-6
TAIL_STEP = 1e-9
TAIL_MAX_STEP = 20e-9
TAIL_DAMPING = "rppd w=10u l=1u b=0 m=1"
TAIL_TIME_CONSTANTS = 3
# Band of the start-up run alone. A search for the band at the target took 12 s of CPU a run and
# chose band 8 at ff, 1.14 V, 125 C and band 10 at ss, 1.14 V, -40 C (design notes).
STARTUP_BAND = 10
# Paths to the tank in the start-up, each with the figure of the oscillator bench's pushing for it
PUSHING_FIGURES = {"gate": "gate_hz_per_v", "prescaler": "prescaler_hz_per_a", "buffer": "buffer_hz_per_a"}
# The loop's quarter count: a sixteenth of the counter's unit is fref / 32, so a quarter is fref / 128
QUARTER_COUNT = 1 / 128
BOLTZMANN = 1.380649e-23
COIL_HENRY = 2e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def sink_lines(nets):
    """Diode loads on bias outputs that a deck does not use, as a block input would sink them."""
    return [f"xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1" for net in nets]


# Oscillator band table

def stair_pwl(levels):
    points = fit.staircase(levels, STAIR_START, STAIR_HOLD, STAIR_EDGE)
    return " ".join(f"{time:.6e} {value:.5f}" for time, value in points)


def stair_windows(levels):
    return fit.level_windows(STAIR_START, STAIR_HOLD, len(levels), STAIR_EDGE, STAIR_SETTLE)


def stair_deck(ctx, cells, bands, levels, prefix):
    """Tank with its real loads and bias, one staircase transient for each band."""
    vdd = ctx.vdd
    stop = STAIR_START + len(levels) * STAIR_HOLD
    lines = ["* oscillator staircase over the control voltage",
             ctx.includes().rstrip(),
             f"vsupply vdd 0 {vdd}",
             f"vtank vdd_tank 0 {vdd}",
             f"venable enable 0 {vdd}",
             f"vtune vtune 0 pwl({stair_pwl(levels)})",
             "xcoil outp outn vdd_tank 0 coil",
             "xvco vdd_tank 0 ibias_vco enable vtune band0 band1 band2 band3 outp outn vco"]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += osc.bias_lines(cells, 1.0)
    lines += osc.load_lines(cells, True)
    lines += tail.start_lines(tail.GATE_NODE)
    lines += [f".ic v(outp)={vdd + osc.KICK:.4f} v(outn)={vdd - osc.KICK:.4f}",
              f".options {ngspice.TANK_OPTIONS}",
              f".save v(outp) v(outn) i(vtune) v({tail.GATE_NODE})",
              ".control",
              "set wr_singlescale"]

    # Take the gate's start from the middle band's first level
    def band_lines(band):
        return [f"alter vband{bit} dc={vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]

    lines += tail.start_control(tail.GATE_NODE, STAIR_STEP, band_lines(bands[len(bands) // 2]))
    for band in bands:
        lines += band_lines(band)
        lines += [f"tran {STAIR_STEP:.3g} {stop:.4g} 0 {STAIR_STEP:.3g}",
                  f"wrdata {prefix}_band{band:02d}.txt v(outp) v(outn) i(vtune) v({tail.GATE_NODE})",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stair_run(ctx, cells, bands, levels, folder, prefix):
    """Frequency, swing and control-node charge of each band at each level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for band in bands:
        (folder / f"{prefix}_band{band:02d}.txt").unlink(missing_ok=True)
    log_text = ngspice.run(stair_deck(ctx, cells, bands, levels, prefix), folder, prefix)
    point = tail.gate_point(log_text)
    windows = stair_windows(levels)
    results = {}
    for band in bands:
        path = folder / f"{prefix}_band{band:02d}.txt"
        wave = ngspice.read_wrdata(path, ["outp", "outn", "itune", "gate"])
        keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
        time, outp, outn, itune, gate = (wave[key][keep] for key in ("time", "outp", "outn", "itune", "gate"))
        fit.sustained(time, outp, outn, windows)

        # End every level's read on the tail gate against its DC operating point
        try:
            tail.gate_offset(time, gate, windows, point, what=f"staircase of band {band}")
        except edges.MeasurementError as error:
            raise edges.MeasurementError(f"{path}: {error}") from error
        points = fit.level_frequencies(time, outp, outn, windows)
        charges = fit.level_charges(time, itune, windows)

        # Take the control node's load over the window only, where the loop settles
        inside = [index for index, level in enumerate(levels) if TUNE_LEVELS[0] <= level <= TUNE_LEVELS[-1]]
        results[band] = {"frequency": [point[0] for point in points],
                         "swing": [point[1] for point in points],
                         "capacitance": fit.capacitance(np.array(levels)[inside], charges[inside])}
    return results


def bracketing_bands(ctx, cells, target_hz):
    """The two bands whose mid-window frequencies bracket target_hz, by a binary search of short runs."""
    includes = [ctx.header_path.resolve(), ctx.netlist_path.resolve()]
    middle = TUNE_LEVELS[2]
    known = {}

    # Read 1.5 ns, about 9 cycles, which places a band against the target to well under its 40 MHz step
    def frequency(band):
        if band not in known:
            run = osc.sweep(includes, cells, ctx.vdd, [(band, middle)], ctx.folder / "search", "search",
                            measure_time=1.5e-9, min_cycles=6)
            known[band] = run[0]["frequency"]
            log(f"model: band {band:2d} at {middle} V runs at {known[band] / 1e9:.4f} GHz")
        return known[band]

    # Find the lowest band at or above the target, then take the band below it too
    low, high = 0, BANDS - 1
    while low < high:
        probe = (low + high) // 2
        if frequency(probe) < target_hz:
            low = probe + 1
        else:
            high = probe
    return [low - 1, low] if low > 0 else [0, 1]


def band_table(ctx, cells, pool, bands=None, every=False):
    """The model's band table over the staircase, split over two decks.

    Without bands, MEASURED_BANDS run and the bank's terms give the rest
    (every band runs with every). With bands, only those run and every other
    band is written as an empty row, which the model refuses to use.

    The ground rail is measured too, because the loop starts from an empty
    filter. The supply rail is not, because the frequency peaks near 1.05 V at
    tt and falls beyond it, which a table rising with the control voltage
    cannot hold.
    """
    levels = (0.0, *TUNE_LEVELS)
    modelled = bands is None and not every
    bands = list(range(BANDS)) if every else sorted(MEASURED_BANDS if bands is None else bands)
    halves = [half for half in (bands[0::2], bands[1::2]) if half]
    jobs = [pool.submit(stair_run, ctx, cells, half, levels, ctx.folder / "bands", f"bands{index}")
            for index, half in enumerate(halves)]
    results = {}
    for job in jobs:
        results.update(job.result())
    measured = np.array([results[band]["frequency"] for band in bands])
    voltages, measured = fit.check_band_table(levels, measured)
    table = np.full((BANDS, len(voltages)), np.nan)
    swings = np.full((BANDS, len(voltages)), np.nan)
    varactor = np.full(BANDS, np.nan)
    for row, band in enumerate(bands):
        table[band] = measured[row]
        swings[band] = results[band]["swing"]
        varactor[band] = results[band]["capacitance"]
        log(f"model: band {band:2d} " + " ".join(f"{value / 1e9:.4f}" for value in table[band])
            + f" GHz, swing {swings[band].min() * 1e3:.0f} mV, vctrl load {varactor[band] * 1e15:.1f} fF")

    # Fill the bands not run from the bank's terms, which must hold the measured ones
    if modelled:
        table, residual = fit.bank_table(bands, measured, BANDS)
        log(f"model: bands {', '.join(str(band) for band in range(BANDS) if band not in bands)} from the bank's "
            f"terms, which miss the measured bands by {residual / 1e6:.3f} MHz at most")
        if residual > BANK_TOLERANCE:
            raise edges.MeasurementError(f"the bank's terms miss a measured band by {residual / 1e6:.2f} MHz, "
                                         f"over {BANK_TOLERANCE / 1e6:.0f} MHz")
        voltages, table = fit.check_band_table(levels, table)
    return voltages, table, swings, varactor


def band_check(ctx, cells):
    """Every band on transistors against the table that the bank's terms give from MEASURED_BANDS."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        voltages, table, _, _ = band_table(ctx, cells, pool, every=True)
    modelled, residual = fit.bank_table(MEASURED_BANDS, table[list(MEASURED_BANDS)], BANDS)
    others = [band for band in range(BANDS) if band not in MEASURED_BANDS]
    errors = modelled[others] - table[others]
    worst = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    log(f"model: bank's terms against every band, largest error {errors[worst] / 1e6:+.3f} MHz at band "
        f"{others[worst[0]]}, {voltages[worst[1]]:.2f} V; residual at the measured bands {residual / 1e6:.3f} MHz")
    print(f"bank_error_mhz = {np.max(np.abs(errors)) / 1e6:.3f}")
    print(f"bank_residual_mhz = {residual / 1e6:.3f}")
    return int(np.max(np.abs(errors)) > BANK_TOLERANCE or residual > BANK_TOLERANCE)


def settled_tank(ctx, band):
    """Frequency of one band at SETTLE_LEVEL after the swing and the tail bias have settled."""
    # Import the loop bench here, as main does, because it rearranges the module path
    import loop
    return float(loop.settled_frequencies(ctx, band, (SETTLE_LEVEL,), ctx.folder / "settled")[0])


# Pump

def pump_bias_lines(vdd):
    """The pump's reference current from the bias cell, its other outputs sunk."""
    return [f"venable_bias enable_bias 0 {vdd}",
            "xbias vdd 0 enable_bias ibias_vco ibias_prescaler ibias_divider ibias_converter ibias "
            "ibias_buffer bias",
            *sink_lines(["ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_buffer"])]


def pump_deck(ctx):
    """Static up, dn and off currents into a held output for every trim code."""
    vdd = ctx.vdd
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    control = []
    for code in range(CODES):
        control += [f"alter vtrim{bit} dc={vdd * ((code >> bit) & 1):.4f}" for bit in range(4)]
        for state, levels in states.items():
            control += [f"alter {name} dc={level:.4f}"
                        for name, level in zip(("vsup", "vsupb", "vsdn", "vsdnb"), levels)]
            control += [f"dc vout {PUMP_VOUT[0]} {PUMP_VOUT[-1] + 1e-6:.6f} {PUMP_VOUT[1] - PUMP_VOUT[0]:.4f}",
                        "let current = vout#branch"]
            for index in range(len(PUMP_VOUT)):
                control += [f"let value = current[{index}]", f'echo "{state}_{code}_{index} = $&value"']
            control.append("destroy all")
    lines = ["* chargepump, static currents against the output voltage",
             ctx.includes().rstrip(),
             f"vdd vdd 0 {vdd}",
             *pump_bias_lines(vdd),
             "vsup sup 0 0", f"vsupb supb 0 {vdd}", "vsdn sdn 0 0", f"vsdnb sdnb 0 {vdd}"]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)]
    lines += ["xpump vdd 0 ibias sup supb sdn sdnb trim0 trim1 trim2 trim3 out chargepump",
              f"vout out 0 {PUMP_VOUT[0]}",
              ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def pump_tables(ctx):
    text = ngspice.run(pump_deck(ctx), ctx.folder / "pump", "pump")
    codes, points = range(CODES), len(PUMP_VOUT)

    # Turn source currents into the pump's own signs
    up = np.array(fit.pump_rows(text, "up", codes, points))
    dn = -np.array(fit.pump_rows(text, "dn", codes, points))
    off = np.array(fit.pump_rows(text, "off", codes, points))
    if np.any(up <= 0) or np.any(dn <= 0):
        raise edges.MeasurementError("a pump current has the wrong sign")
    middle = PUMP_VOUT.index(0.6)
    for code in (0, DEFAULT_CODE, CODES - 1):
        log(f"model: pump code {code:2d} at 0.6 V, up {up[code, middle] * 1e6:.2f} uA, "
            f"dn {dn[code, middle] * 1e6:.2f} uA")
    log(f"model: pump leakage {fit.worst_signed(off[DEFAULT_CODE]) * 1e9:+.2f} nA worst at code "
        f"{DEFAULT_CODE}, {fit.worst_signed(off.ravel()) * 1e9:+.2f} nA over every code")
    return np.array(PUMP_VOUT), up, dn, off[DEFAULT_CODE]


# Filter

def filter_deck(ctx):
    """The filter with the forcing cell released and the pump idle, driven at the pump node."""
    vdd = ctx.vdd
    lines = ["* loop filter with everything on the pump node",
             ctx.includes().rstrip(),
             f"vdd vdd 0 {vdd}",
             *pump_bias_lines(vdd),
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((DEFAULT_CODE >> bit) & 1):.4f}" for bit in range(4)]
    lines += ["vdrive pump 0 dc 0.6 ac 1",
              "xfilter 0 pump vctrl loopfilter",
              "xforce vdd 0 0 0 0 pump vforce",
              "xpump vdd 0 ibias up upb dn dnb trim0 trim1 trim2 trim3 pump chargepump",
              "",
              "* A second filter, held at both ends, for R3 at DC",
              "xheld 0 held_pump held_vctrl loopfilter",
              "vheld_pump held_pump 0 0.6",
              f"vheld_vctrl held_vctrl 0 {0.6 + R3_STEP}",
              ".control",
              "op",
              'echo "r3_current = $&i(vheld_vctrl)"',
              f"ac dec 20 {SWEEP_FROM:.4g} {SWEEP_TO:.4g}",
              "set wr_singlescale",
              "wrdata sweep.txt real(i(vdrive)) imag(i(vdrive)) real(v(vctrl)) imag(v(vctrl))",
              ".endc", ".end", ""]
    return "\n".join(lines)


def filter_values(ctx):
    folder = ctx.folder / "filter"
    (folder / "sweep.txt").unlink(missing_ok=True)
    text = ngspice.run(filter_deck(ctx), folder, "filter")
    r3 = R3_STEP / abs(fit.read_figures(text, ["r3_current"])["r3_current"])
    data = ngspice.read_wrdata(folder / "sweep.txt", ["ire", "iim", "vre", "vim"])
    current = -(data["ire"] + 1j * data["iim"])
    pump = 1 / current
    control = (data["vre"] + 1j * data["vim"]) / current

    # Start from the nominal filter and from copies with C3 scaled, and keep the best fit
    best = None
    for scale in (1.0, 0.3, 3.0, 10.0):
        start = np.array(NOMINAL_FILTER) * np.array([1, 1, 1, 1, scale])
        try:
            values, worst = fit.fit_network(data["time"], pump, control, start, r3)
        except edges.MeasurementError:
            continue
        if best is None or worst < best[1]:
            best = (values, worst)
    if best is None:
        raise edges.MeasurementError("no fit of the filter sweep converged")
    values, worst = best
    if worst > 0.05:
        raise edges.MeasurementError(f"the filter sweep departs {worst * 100:.1f}% from a third-order network")
    log(f"model: filter R1 {values['r1'] / 1e3:.3f} kOhm, C1 {values['c1'] * 1e12:.3f} pF, "
        f"C2 {values['c2'] * 1e12:.4f} pF, R3 {values['r3'] / 1e3:.3f} kOhm, C3 {values['c3'] * 1e12:.4f} pF "
        f"(worst residual {worst * 100:.2f}%)")
    return values


# Forcing cell

def force_deck(ctx):
    vdd = ctx.vdd
    control = []
    for level, nominal in FORCE_NOMINAL.items():
        control += [f"alter vsel_{name} dc={vdd if name == level else 0}" for name in FORCE_NOMINAL]
        for side, voltage in (("below", nominal - FORCE_STEP), ("above", nominal + FORCE_STEP)):
            control += [f"alter vhold dc={voltage:.4f}", "op", f'echo "{level}_{side} = $&i(vhold)"']
    control += [f"alter vsel_{name} dc=0" for name in FORCE_NOMINAL]
    for level, nominal in FORCE_NOMINAL.items():
        control += [f"alter vhold dc={nominal:.4f}", "op", f'echo "leak_{level} = $&i(vhold)"']
    lines = ["* forcing cell levels, source resistance and off leakage",
             ctx.includes().rstrip(),
             f"vdd vdd 0 {vdd}"]
    lines += [f"vsel_{name} {name} 0 0" for name in FORCE_NOMINAL]
    lines += ["xforce vdd 0 low mid high node vforce",
              "vhold node 0 0.6",
              ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def force_values(ctx):
    text = ngspice.run(force_deck(ctx), ctx.folder / "force", "force")
    names = [f"{level}_{side}" for level in FORCE_NOMINAL for side in ("below", "above")]
    names += [f"leak_{level}" for level in FORCE_NOMINAL]
    found = fit.read_figures(text, names)
    levels, resistances = {}, {}
    for level, nominal in FORCE_NOMINAL.items():
        levels[level], resistances[level] = fit.thevenin(
            nominal - FORCE_STEP, found[f"{level}_below"], nominal + FORCE_STEP, found[f"{level}_above"])
    leak = fit.worst_signed([found[f"leak_{level}"] for level in FORCE_NOMINAL])
    log("model: forced levels " + ", ".join(f"{k} {v:.4f} V ({resistances[k]:.1f} Ohm)" for k, v in levels.items())
        + f", off leakage {leak * 1e9:+.2f} nA")

    # Keep the highest resistance, which settles slowest
    return levels, max(resistances.values()), leak


# Dividers and detector

def chain_deck(ctx, swing, tank_hz):
    """Divider chain driven like the tank, from the prescaler's pins to div64."""
    vdd = ctx.vdd
    stop = (CHAIN_START_CYCLES + CHAIN_CYCLES + 0.2) * N_DIV / tank_hz
    lines = ["* divider chain as in the loop",
             ctx.includes().rstrip(),
             "* Raise gmin, because the TSPC stages' dynamic nodes have no DC path at the operating point.",
             "* The whole loop's shunt and iteration limit let gmin stepping finish with the extracted",
             "* prescaler at tt, where the transient operating point otherwise never ends.",
             ".options method=trap rshunt=1e11 gmin=1e-11 itl1=500",
             f"vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer bias",
             *sink_lines(["ibias_vco", "ibias_pump", "ibias_buffer"]),
             "",
             "* Tank-like drive about the supply",
             f"vtank_p tank_src_p 0 sin({vdd} {swing:.4f} {tank_hz:.6e} 0 0 0)",
             f"vtank_n tank_src_n 0 sin({vdd} {swing:.4f} {tank_hz:.6e} 0 0 180)",
             f"xtank_p tank_src_p tankp 0 {TANK_SOURCE}",
             f"xtank_n tank_src_n tankn 0 {TANK_SOURCE}",
             "xprescaler vdd 0 ibias_prescaler tankp tankn div2p div2n prescaler",
             "xdivider vdd 0 ibias_divider div2p div2n div4p div4n cml_divider",
             "xconverter vdd 0 ibias_converter div4p div4n div4 cml_to_cmos",
             "xtspc8 vdd 0 div4 div8 tspc_divider",
             "xtspc16 vdd 0 div8 div16 tspc_divider",
             "xtspc32 vdd 0 div16 fb tspc_divider",
             "xtspc64 vdd 0 fb fcount tspc_divider",
             "xfb_load vdd 0 enable ref fb up upb dn dnb pfd",
             "vfb_enable enable 0 0",
             "vfb_ref ref 0 0",
             "",
             "* Kick the CML latches off their balanced point",
             "ikick_half 0 div2p pulse(0 0.2m 5p 5p 5p 20p 1)",
             "ikick_quarter 0 div4p pulse(0 0.2m 5p 5p 5p 20p 1)",
             ".control",
             f"tran {CHAIN_STEP:.3g} {stop:.6e} 0 {CHAIN_STEP:.3g}",
             "set wr_singlescale",
             "wrdata chain.txt " + " ".join(f"v({name})" for name in CHAIN_NODES),
             ".endc", ".end", ""]
    return "\n".join(lines)


def chain_values(ctx, swing, tank_hz):
    """Delay from a tank crossing to the fb edge it sets off, and the ripple delay of each TSPC stage."""
    folder = ctx.folder / "chain"
    (folder / "chain.txt").unlink(missing_ok=True)
    ngspice.run(chain_deck(ctx, swing, tank_hz), folder, "chain")
    wave = ngspice.read_wrdata(folder / "chain.txt", list(CHAIN_NODES))
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    wave = {key: value[keep] for key, value in wave.items()}
    time, half = wave["time"], ctx.vdd / 2
    start = CHAIN_START_CYCLES * N_DIV / tank_hz

    def rising(name):
        return edges.crossings(time, wave[name], half, "rise")

    def both(name):
        found = np.sort(np.concatenate([rising(name), edges.crossings(time, wave[name], half, "fall")]))
        return found[found > start]

    def differential(positive, negative, direction):
        return edges.differential_crossings(time, wave[positive], wave[negative], direction)

    # Trace each fb edge back through the stages; the CML latches' slaves follow their clock's fall
    div4_either = np.sort(np.concatenate([differential("div4p", "div4n", "rise"),
                                          differential("div4p", "div4n", "fall")]))
    fb_edges = rising("fb")
    fb_edges = fb_edges[fb_edges > start]
    stages = [("div16", rising("div16")), ("div8", rising("div8")), ("div4", rising("div4")),
              ("div4 differential", div4_either),
              ("div2 differential", differential("div2p", "div2n", "fall")),
              ("tank", differential("tankp", "tankn", "fall"))]
    total = fit.chain_delays(fb_edges, stages)
    ripple = [fit.stage_delay(both("div16"), rising("div8"), "div8"),
              fit.stage_delay(both("fb"), rising("div16"), "div16"),
              fit.stage_delay(both("fcount"), rising("fb"), "fb")]
    pins = np.ptp(wave["tankp"][time > start]) / 2
    log(f"model: chain driven at {pins * 1e3:.0f} mV on the prescaler pins, tank to fb "
        f"{np.mean(total) * 1e12:.1f} ps over {total.size} edges (spread {np.ptp(total) * 1e12:.1f} ps), "
        "ripple " + ", ".join(f"{value * 1e12:.1f}" for value in ripple) + " ps")
    return float(np.mean(total)), ripple


def detector_deck(ctx, fref_hz):
    """Detector fed from a TSPC stage and from the reference, with the pump as its load."""
    vdd = ctx.vdd
    period = 1 / fref_hz
    cycles = DETECTOR_START_CYCLES + DETECTOR_CYCLES
    stop = (cycles + 1) * period

    # Start the last two stages from a known state, so that fb rises after clock edges 1, 5, 9 and so on
    clock_period = period / 4
    clock = (f"vclock clock_src 0 pulse(0 {vdd} {clock_period / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{clock_period / 2 - REF_EDGE:.6e} {clock_period:.6e})")
    states = " ".join(f"v(xtspc{stage}.q)=0 v(xtspc{stage}.a)={vdd} v(xtspc{stage}.b)={vdd}" for stage in (16, 32))

    # Sweep the reference across the expected fb edges, from leading to lagging
    ref_points = [(0.0, 0.0)]
    for cycle in range(cycles):
        measured = cycle - DETECTOR_START_CYCLES
        offset = (measured - (DETECTOR_CYCLES - 1) / 2) * REF_SKEW if measured >= 0 else 0.0
        rise = clock_period / 2 + (4 * cycle + 1) * clock_period + FB_DELAY_GUESS + offset
        fall = rise + period / 2
        ref_points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    ref_pwl = " ".join(f"{time:.6e} {value:.4f}" for time, value in ref_points)
    bits = [vdd * ((DEFAULT_CODE >> bit) & 1) for bit in range(4)]
    lines = ["* detector and pump as in the loop",
             ctx.includes().rstrip(),
             "* Raise gmin, because the TSPC stages' dynamic nodes have no DC path at the operating point",
             ".options method=trap rshunt=1e12 gmin=1e-11 chgtol=1e-16",
             f"vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer bias",
             *sink_lines(["ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_buffer"]),
             "",
             "* fb from the last TSPC stage, itself driven by a TSPC stage",
             clock,
             f"xclock clock_src div8 0 {REF_SOURCE}",
             "xtspc16 vdd 0 div8 div16 tspc_divider",
             "xtspc32 vdd 0 div16 fb tspc_divider",
             "xtspc64 vdd 0 fb fcount tspc_divider",
             f".ic {states}",
             "",
             "* Reference through about 100 Ohm with 30 ps edges, loaded by the logic clock stage",
             f"vref ref_src 0 pwl({ref_pwl})",
             f"xref ref_src ref 0 {REF_SOURCE}",
             "xtspclogic vdd 0 ref lclk tspc_divider",
             f"venable enable 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 50e-12:.3e} {vdd})",
             "xpfd vdd 0 enable ref fb up upb dn dnb pfd",
             *[f"vtrim{bit} trim{bit} 0 {level:.4f}" for bit, level in enumerate(bits)],
             "xpump vdd 0 ibias_pump up upb dn dnb trim0 trim1 trim2 trim3 pump chargepump",
             "vpump pump 0 0.6",
             ".control",
             f"tran {DETECTOR_STEP:.3g} {stop:.6e} 0 {DETECTOR_MAX_STEP:.3g}",
             "set wr_singlescale",
             "wrdata detector.txt v(ref) v(fb) v(upb) v(dn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def detector_values(ctx, fref_hz):
    """Width of the lagging switch pulse, which is the detector's overlap, in each measured cycle."""
    period = 1 / fref_hz
    folder = ctx.folder / "detector"
    (folder / "detector.txt").unlink(missing_ok=True)
    ngspice.run(detector_deck(ctx, fref_hz), folder, "detector")
    wave = ngspice.read_wrdata(folder / "detector.txt", ["ref", "fb", "upb", "dn"])
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    wave = {key: value[keep] for key, value in wave.items()}
    time, half = wave["time"], ctx.vdd / 2
    start = DETECTOR_START_CYCLES * period
    measured = time >= start - period / 2
    up = fit.pulses(time[measured], wave["upb"][measured], half, "low")
    dn = fit.pulses(time[measured], wave["dn"][measured], half, "high")
    ref_edges = edges.crossings(time, wave["ref"], half, "rise")
    fb_edges = edges.crossings(time, wave["fb"], half, "rise")
    widths, sides = fit.lagging_widths(ref_edges[ref_edges > start], fb_edges, up, dn, period)
    log(f"model: detector overlap {np.mean(widths) * 1e12:.1f} ps over {widths.size} cycles "
        f"({np.ptp(widths) * 1e12:.1f} ps spread, {sides.count('up')} with up lagging, "
        f"{sides.count('dn')} with dn lagging)")
    return float(np.mean(widths))


# Start-up

def bias_start_deck(ctx):
    vdd = ctx.vdd
    outputs = ["ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_pump", "ibias_buffer"]
    lines = ["* bias cell started by its enable from the off state",
             ctx.includes().rstrip(),
             ".options method=trap",
             f"vdd vdd 0 {vdd}",
             f"venable enable 0 pwl(0 0 {BIAS_ENABLE_AT:.3e} 0 {BIAS_ENABLE_AT + 100e-12:.3e} {vdd})",
             "xbias vdd 0 enable " + " ".join(f"load_{net}" for net in outputs) + " bias"]
    for net in outputs:
        lines += [f"vsense_{net} load_{net} {net} 0",
                  f"xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"]
    lines += [".control",
              f"tran 0.5n {BIAS_STOP:.4g} 0 1n",
              "set wr_singlescale",
              "wrdata bias.txt " + " ".join(f"i(vsense_{net})" for net in outputs),
              ".endc", ".end", ""]
    return "\n".join(lines), outputs


def oscillator_start_deck(ctx, cells, band, vctrl, charge):
    """Tank with real loads and bias at its operating point, started by a thermal-noise imbalance.

    The oscillator is enabled from the start with its timer empty, so the
    cell's bypass ties the tail gate to the bias diode through the start, as
    in the loop; the time the gate takes to settle from the enable is the
    tail start's, which is added to this one.
    """
    vdd = ctx.vdd
    stop = OSC_STOP
    lines = ["* oscillator start from its operating point",
             ctx.includes().rstrip(),
             f"vsupply vdd 0 {vdd}",
             f"vtank vdd_tank 0 {vdd}",
             f"venable enable 0 {vdd}",
             f"vtune vtune 0 {vctrl:.4f}",
             "xcoil outp outn vdd_tank 0 coil",
             "xvco vdd_tank 0 ibias_vco enable vtune band0 band1 band2 band3 outp outn vco"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    lines += osc.bias_lines(cells, 1.0)
    lines += osc.load_lines(cells, True)

    # Empty the timer, so that the cell's own bypass holds the gate through the start as it does in the loop,
    # where the tank starts about 100 ns after the enable and the bypass releases about 1 us after it
    lines += [".ic v(xvco.timer)=0"]

    # Unbalance the tank by its thermal-noise voltage, because an exactly balanced tank never starts in simulation
    lines += [f"ikick 0 outp pulse(0 {charge / 20e-12:.4e} {OSC_ENABLE_AT:.3e} 5p 5p 15p 1)",
              f".options {ngspice.TANK_OPTIONS}",
              ".save v(outp) v(outn)",
              ".control",
              f"tran {OSC_STEP:.3g} {stop:.4g} 0 {OSC_STEP:.3g}",
              "set wr_singlescale",
              "wrdata start.txt v(outp) v(outn)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def tail_start_deck(ctx, cells, band, vctrl, lead):
    """The bias cell and then the oscillator enabled, the tank held still, then the gate filter's pole.

    The bias cell's enable rises lead before the oscillator's, as the
    sequencer raises them. The transient runs through both start-up bypasses'
    releases to TAIL_STOP, with the prescaler's and the output buffer's bias
    pins read on sense sources. A damping resistor across the tank keeps it
    from oscillating, so ns steps serve; the tank's pumping of the gate is
    read in the short kicked runs of the pushing instead. The DC solution
    with every enable high gives the gate's and the pins' final values, and
    an AC run from the bias input to the gate gives the filter's pole.
    """
    vdd = ctx.vdd
    enable_at = TAIL_BIAS_AT + lead
    lines = ["* oscillator tail and load biases started from the bias cell's enable",
             ctx.includes().rstrip(),
             f"vsupply vdd 0 {vdd}",
             f"vtank vdd_tank 0 {vdd}",
             f"venable_bias enable_bias 0 dc {vdd} pwl(0 0 {TAIL_BIAS_AT:.4e} 0 {TAIL_BIAS_AT + 50e-12:.4e} {vdd})",
             f"venable_vco enable_vco 0 dc {vdd} pwl(0 0 {enable_at:.4e} 0 {enable_at + 50e-12:.4e} {vdd})",
             f"venable enable 0 {vdd}",
             f"vtune vtune 0 {vctrl:.4f}",
             "iprobe 0 ibias_vco dc 0 ac 1u",
             "xcoil outp outn vdd_tank 0 coil",
             f"xdamping outp outn 0 {TAIL_DAMPING}",
             "xvco vdd_tank 0 ibias_vco enable_vco vtune band0 band1 band2 band3 outp outn vco",
             "xbias vdd 0 enable_bias ibias_vco pin_prescaler ibias_divider ibias_converter ibias_pump pin_buffer bias",
             "vsense_prescaler pin_prescaler ibias_prescaler 0",
             "vsense_buffer pin_buffer ibias_buffer 0",
             *sink_lines(["ibias_converter", "ibias_pump"])]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    lines += osc.load_lines(cells, True)
    columns = (f"v({tail.GATE_NODE}) v(xvco.bypass) v(xbias.filter_bypass) i(vsense_prescaler) "
               "i(vsense_buffer)")
    lines += [".option method=gear",
              ".control",
              "set numdgt=12",
              f"save {columns} v(ibias_vco)",
              f"tran {TAIL_STEP:.3g} {TAIL_STOP:.4g} 0 {TAIL_MAX_STEP:.3g}",
              "set wr_singlescale",
              f"wrdata tail.txt {columns}",
              "op",
              f"let gate_op = v({tail.GATE_NODE})",
              "let prescaler_op = i(vsense_prescaler)",
              "let buffer_op = i(vsense_buffer)",
              "print gate_op prescaler_op buffer_op",
              "ac dec 20 100 100meg",
              f"let ratio = mag(v({tail.GATE_NODE})/v(ibias_vco))",
              "meas ac pole_hz when ratio=0.7071067812 fall=1",
              ".endc", ".end", ""]
    return "\n".join(lines)


# The start-up reads the tank per unit on each pin, which needs no step of the buffer's input common mode
START_STEPS = ("gate", "prescaler", "buffer")


def path_pushing(ctx, cells, band, vctrl, folder):
    """Tank frequency per unit on each path to it, from the oscillator bench's kicked runs.

    A path that the runs give no figure for is passed on as None, which the
    start-up figures refuse.
    """
    includes = [ctx.header_path.resolve(), ctx.netlist_path.resolve()]
    figures = osc.pushing(includes, cells, ctx.vdd, band, vctrl, folder, steps=START_STEPS)
    return {path: figures.get(name) for path, name in PUSHING_FIGURES.items()}, figures


def tail_start_values(ctx, cells, band, folder):
    """The tail gate and the loads' filtered biases from the bias cell's enable, with the start-up rows' figures.

    Returns the time from the oscillator's enable until the tank lies within
    a quarter count of its operating point, and the figures to print.
    """
    (folder / "tail.txt").unlink(missing_ok=True)
    first, span, lead = tail.search_windows(registers.SEQUENCER, REFERENCES[-1], REFERENCES[0])
    pushing, kicked = path_pushing(ctx, cells, band, 0.6, folder / "push")
    tail_log = ngspice.run(tail_start_deck(ctx, cells, band, 0.6, lead), folder, "tail")
    finals = {path: tail.logged_value(tail_log, f"{path}_op") for path in PUSHING_FIGURES}
    pole_hz = tail.logged_value(tail_log, "pole_hz")
    load_pole_hz = bias.filter_pole(ngspice.run(bias.filter_pole_deck(ctx.includes()), folder, "load_pole"))
    wave = ngspice.read_wrdata(folder / "tail.txt", ["gate", "bypass", "load_bypass", "prescaler", "buffer"])
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    wave = {name: column[keep] for name, column in wave.items()}
    enable_at = TAIL_BIAS_AT + lead
    quarter = QUARTER_COUNT * REFERENCES[1]
    figures = tail.start_figures(wave["time"], {path: (wave[path], finals[path]) for path in PUSHING_FIGURES},
                                 pushing, {"tail": (wave["bypass"], enable_at, pole_hz),
                                           "load": (wave["load_bypass"], TAIL_BIAS_AT, load_pole_hz)},
                                 enable_at, first, span, ctx.vdd, quarter, TAIL_TIME_CONSTANTS)
    tail_release, load_release = figures["releases"]["tail"], figures["releases"]["load"]
    shares = figures["shares_hz"]
    log(f"model: tail gate at {finals['gate']:.5f} V, filter pole {pole_hz / 1e3:.1f} kHz "
        f"({tail_release['tau_s'] * 1e6:.2f} us), bypass released {tail_release['release_s'] * 1e6:.3f} us after "
        f"the oscillator's enable; load bias filter pole {load_pole_hz / 1e3:.1f} kHz, released "
        f"{load_release['release_s'] * 1e6:.3f} us after the bias cell's enable, {lead * 1e9:.1f} ns earlier; "
        f"prescaler pin {finals['prescaler'] * 1e6:.2f} uA, buffer pin {finals['buffer'] * 1e6:.2f} uA")
    log(f"model: tank {pushing['gate'] / 1e9:.3f} MHz/mV on the gate, "
        f"{pushing['prescaler'] / 1e12:.3f} MHz/uA on the prescaler pin, "
        f"{pushing['buffer'] / 1e12:.3f} MHz/uA on the buffer pin (kicked runs)")
    log(f"model: tank {figures['error_hz'] / 1e6:+.3f} MHz off at the first search window ({first * 1e6:.2f} us): "
        f"gate {shares['gate'] / 1e6:+.3f}, prescaler {shares['prescaler'] / 1e6:+.3f}, "
        f"buffer {shares['buffer'] / 1e6:+.3f} MHz; moving {figures['change_hz'] / 1e6:.3f} MHz over the search "
        f"and gain windows ({span * 1e6:.2f} us), inside {quarter / 1e6:.2f} MHz from "
        f"{figures['settle_s'] * 1e9:.0f} ns, {figures['end_hz'] / 1e6:+.3f} MHz at the run's end")
    startup = {"startup_error_mhz": abs(figures["error_hz"]) / 1e6,
               "startup_drift_mhz": figures["change_hz"] / 1e6,
               "startup_gate_mhz": shares["gate"] / 1e6,
               "startup_prescaler_mhz": shares["prescaler"] / 1e6,
               "startup_buffer_mhz": shares["buffer"] / 1e6,
               "startup_release_us": tail_release["release_s"] * 1e6,
               "load_release_us": load_release["release_s"] * 1e6,
               "tail_pole_khz": pole_hz / 1e3,
               "load_pole_khz": load_pole_hz / 1e3}
    if "gate_offset_v" in kicked:
        startup["kicked_gate_offset_mv"] = kicked["gate_offset_v"] * 1e3
    return figures["settle_s"], startup


def startup_values(ctx, cells, tank_hz, band):
    """Bias start, tail start and oscillator start, added; with the start-up rows' figures.

    The bias starts from its enable. The tail gate and the loads' filtered
    biases start from the bias cell's enable with the oscillator's enable
    after it, until the tank lies within a quarter count of its operating
    point. The oscillator then starts from a thermal-noise imbalance at that
    operating point. The three are added, which is longer than the
    sequencer's overlap of them. The dividers start within a few tank cycles
    of a full swing and are not counted; the joint zero-state run of bias,
    oscillator and dividers is a separate bench.
    """
    folder = ctx.folder / "startup"
    for name in ("bias.txt", "start.txt"):
        (folder / name).unlink(missing_ok=True)
    text, outputs = bias_start_deck(ctx)
    ngspice.run(text, folder, "bias")
    wave = ngspice.read_wrdata(folder / "bias.txt", outputs)
    bias_start = max(fit.settle_time(wave["time"], wave[net], BIAS_ENABLE_AT, BIAS_BAND) for net in outputs)
    tail_settle, startup = tail_start_values(ctx, cells, band, folder)

    # Size the kick as the kT/C noise at 300 K of the tank's differential capacitance
    capacitance = 1 / ((2 * np.pi * tank_hz) ** 2 * COIL_HENRY)
    kick_v = float(np.sqrt(BOLTZMANN * 300 / capacitance))
    ngspice.run(oscillator_start_deck(ctx, cells, band, 0.6, kick_v * capacitance), folder, "start")
    wave = ngspice.read_wrdata(folder / "start.txt", ["outp", "outn"])
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    osc_start = fit.envelope_rise(wave["time"][keep], wave["outp"][keep], wave["outn"][keep],
                                  OSC_ENABLE_AT, 0.9, 1 / tank_hz)
    log(f"model: bias starts in {bias_start * 1e9:.1f} ns, tail in {tail_settle * 1e9:.1f} ns, "
        f"oscillator in {osc_start * 1e9:.1f} ns from a {kick_v * 1e6:.0f} uV imbalance")
    return bias_start + tail_settle + osc_start, startup


def startup_only(ctx):
    """The start-up rows' figures alone, on STARTUP_BAND."""
    cells = osc.cell_names(ctx.netlist)
    osc.require(cells)
    log(f"model: start-up alone on band {STARTUP_BAND}")
    _, startup = tail_start_values(ctx, cells, STARTUP_BAND, ctx.folder / "startup")
    return startup


# Parameter set and loop figures

def measure(ctx, target_hz=None):
    """Every block figure the model takes, at the corner in use.

    With a target frequency only the two bands that bracket it are measured,
    which is all a run of the loop at one reference needs.
    """
    cells = osc.cell_names(ctx.netlist)
    missing = [name for name in CELLS if name not in cells]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks {', '.join(missing)}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        bands = None if target_hz is None else bracketing_bands(ctx, cells, target_hz)
        log(f"model: band table of {'every band' if bands is None else 'bands ' + ', '.join(map(str, bands))}")
        voltages, table, swings, varactor = band_table(ctx, cells, pool, bands)
        swing = float(np.nanmedian(swings))

        # Take the control node's load from the measured band nearest the middle of the range
        centre = target_hz or N_DIV * DIVIDER_FREF
        column = list(voltages).index(SETTLE_LEVEL)
        middle = int(np.nanargmin(np.where(np.isfinite(varactor), np.abs(table[:, column] - centre), np.nan)))

        # The loop bench moves the table onto a settled tank run of its own, at its lock point
        log("model: dividers, detector" + (" and settled tank" if target_hz is None else "")
            + " beside pump, filter, forcing cell and start-up")
        chain = pool.submit(chain_values, ctx, swing, N_DIV * DIVIDER_FREF)
        settled = pool.submit(settled_tank, ctx, middle) if target_hz is None else None
        pump_vout, pump_up, pump_dn, pump_leak = pump_tables(ctx)
        filter_fit = filter_values(ctx)
        force_levels, force_ohm, force_leak = force_values(ctx)
        startup, ctx.startup_figures = startup_values(ctx, cells, N_DIV * DIVIDER_FREF, middle)
        pfd_reset = detector_values(ctx, DIVIDER_FREF)
        divider_delay, ripple = chain.result()

        # Move every band by the settled tank's offset from the staircase, which reads it early
        if settled is None:
            note = "band table as the staircase read it, for the loop bench to move onto its settled tank run"
        else:
            offset = settled.result() - table[middle, column]
            table = table + offset
            note = f"band table moved {offset / 1e6:+.2f} MHz to the settled tank"
            log(f"model: band {middle} at {SETTLE_LEVEL} V settles {offset / 1e6:+.2f} MHz from the staircase, "
                "and every band is moved by that")

    return {
        "corner": ctx.corner or "unknown",
        "vdd": ctx.vdd,
        "fref_hz": REFERENCES[1],
        "n_div": N_DIV,
        "band_vctrl": voltages,
        "band_freq_hz": table,
        "pump_vout": pump_vout,
        "pump_up_a": pump_up,
        "pump_dn_a": pump_dn,
        "pump_leak_a": pump_leak,
        "pfd_reset_s": pfd_reset,
        "divider_delay_s": divider_delay,
        "ripple_delay_s": np.array(ripple),
        "r1_ohm": filter_fit["r1"],
        "c1_f": filter_fit["c1"],
        "c2_f": filter_fit["c2"],
        "r3_ohm": filter_fit["r3"],
        "c3_f": filter_fit["c3"] + float(varactor[middle]),
        "varactor_c_f": float(varactor[middle]),
        "force_v": force_levels,
        "force_ohm": force_ohm,
        "force_leak_a": force_leak,
        "startup_s": startup,
        "note": f"fitted by benches/model.py at corner {ctx.corner or 'unknown'}, {note}",
    }


def loop_figures(params, fref_hz, lock):
    """Bandwidth and phase margin with the trim the logic chose, at the locked control voltage."""
    band, trim, vctrl = int(lock["band"]), int(lock["trim"]), float(lock["final_vctrl"])
    icp = Pump.from_params(params).mean(trim, vctrl)
    kvco = Oscillator.from_params(params).gain(band, vctrl)
    result = analyse(icp, kvco, params.r1_ohm, params.c1_f, params.c2_f, params.r3_ohm, params.c3_f,
                     params.n_div, fref_hz)
    return {"band": band, "trim": trim, "vctrl": vctrl, "icp": icp, "kvco": kvco,
            "bw": result["bw_hz"], "pm": result["pm_deg"]}


def fit_parameters(ctx, target_hz=None):
    """Measure the blocks at the corner and save the parameter set in the work folder."""
    params = LoopParams(**measure(ctx, target_hz))
    return params, save(params, ctx.folder / "params.json")


def lock_figures(ctx, params, params_path):
    """Lock from reset at each reference, printing its figures; returns the failures."""
    failures = []
    for fref_hz in REFERENCES:
        name = f"{int(fref_hz / 1e6)}"
        log(f"model: lock from reset at {fref_hz / 1e6:.4f} MHz")
        try:
            lock = run_lock(params_path, fref_hz, ctx.folder / f"lock_{name}", seed=SEED)
        except SimulationError as error:
            failures.append(f"the lock run at {fref_hz / 1e6:.4f} MHz stopped ({error})")
            log(f"model: {failures[-1]}")
            continue
        if not lock["locked"]:
            failures.append(f"no lock at {fref_hz / 1e6:.4f} MHz ({lock['failure']}, state {lock['state']})")
            log(f"model: {failures[-1]}")
            continue
        figures = loop_figures(params, fref_hz, lock)
        log(f"model: band {figures['band']}, trim {figures['trim']}, vctrl {figures['vctrl']:.4f} V, "
            f"Icp {figures['icp'] * 1e6:.2f} uA, Kvco {figures['kvco'] / 1e6:.1f} MHz/V")
        print(f"bw_mhz = {figures['bw'] / 1e6:.4f}")
        print(f"pm_deg = {figures['pm']:.2f}")
        print(f"lock_us = {lock['lock_time_s'] * 1e6:.3f}")
        print(f"band_{name} = {figures['band']}")
        print(f"trim_{name} = {figures['trim']}")
        print(f"kvco_{name}_mhz_v = {figures['kvco'] / 1e6:.1f}")
        print(f"vctrl_{name}_v = {figures['vctrl']:.4f}", flush=True)
    return failures


def bringup_figures(ctx, params, params_path):
    """The C bring-up on the controller model at each reference and beyond the range; returns the failures."""
    import bringup
    failures = []
    beyond = references_beyond(params, N_DIV, OUT_OF_RANGE)
    cases = [(fref_hz, "ok") for fref_hz in REFERENCES] + [(fref_hz, "search_failed") for fref_hz in beyond]
    for fref_hz, expected in cases:
        result = bringup.run(params_path, fref_hz, ctx.folder / "bringup")
        log(f"model: C bring-up at {fref_hz / 1e6:.4f} MHz returned {result['result']} after {result['polls']} "
            f"polls, band {result['band']}, trim {result['trim']}"
            + (f", lock at {result['lock_us']:.3f} us" if result["lock_us"] is not None else ""))
        if result["result"] != expected or (expected == "ok" and not result["held"]):
            failures.append(f"the C bring-up at {fref_hz / 1e6:.4f} MHz returned {result['result']}"
                            + ("" if result["result"] != expected else " and lost the lock")
                            + f", where {expected} was expected")
    print(f"bringup_failures = {len(failures)}", flush=True)
    return failures


def jitter_figures(ctx, params, params_path):
    """Random jitter estimate at 6.25 GHz, at the lock point the logic finds there; returns the failures."""
    import jitter
    log(f"model: lock from reset at {LOOP_FREF / 1e6:.4f} MHz for the jitter estimate")
    lock = run_lock(params_path, LOOP_FREF, ctx.folder / "lock_jitter", seed=SEED)
    if not lock["locked"]:
        return [f"no lock at {LOOP_FREF / 1e6:.4f} MHz for the jitter estimate ({lock['failure']})"]
    figures = jitter.estimate(ctx, params, lock["band"], lock["trim"], lock["final_vctrl"], ctx.folder / "jitter")
    log(f"model: jitter estimate at band {lock['band']}, trim {lock['trim']}, vctrl {lock['final_vctrl']:.4f} V")
    for name in jitter.PRINTED:
        print(f"{name} = {figures[name]:.4f}", flush=True)
    return []


def main():
    parser = argparse.ArgumentParser(description="Loop model bench")
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop (bench loop)")
    parser.add_argument("--fref", type=float, default=LOOP_FREF, help="reference of the transistor loop in Hz")
    parser.add_argument("--band-check", action="store_true",
                        help="run every band and compare it with the bank's terms, then stop")
    parser.add_argument("--startup-only", action="store_true",
                        help="run the tail and load bias start-up alone and print its figures, then stop")
    ctx = Context("model", parser=parser)
    log(f"model: corner {ctx.corner or '?'}, vdd {ctx.vdd} V, work in {ctx.folder}")
    if ctx.args.band_check:
        return band_check(ctx, osc.cell_names(ctx.netlist))
    if ctx.args.startup_only:
        for name, value in startup_only(ctx).items():
            print(f"{name} = {value:.4f}", flush=True)
        return 0

    # Fit the parameter set, over the bands the transistor loop can use where it follows
    params, params_path = fit_parameters(ctx, N_DIV * ctx.args.fref if ctx.args.loop else None)
    log(f"model: parameters in {params_path}, {cpu.seconds():.0f} s of CPU so far")

    # Run the transistor loop from the fit, or lock the logic around the model
    failures = []
    if ctx.args.loop:
        import loop
        for name, value in loop.run(ctx, params, params_path).items():
            print(f"{name} = {value}", flush=True)
    else:
        for name, value in ctx.startup_figures.items():
            print(f"{name} = {value:.4f}", flush=True)
        failures = lock_figures(ctx, params, params_path)
        bringup_failures = bringup_figures(ctx, params, params_path)
        for failure in bringup_failures:
            log(f"model: {failure}")
        failures += jitter_figures(ctx, params, params_path)

    if failures:
        print("model: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasurementError, ParameterError, SimulationError, OSError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
