#!/usr/bin/env python3
"""Transistor loop bench"""

import argparse
import importlib.util
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

# Put the repository ahead of benches/, where model.py would hide the model package
sys.path.insert(0, str(BENCHES.parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
from model import params as loop_params  # noqa: E402
from model.loop import phase_step_response, settled_state  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402

FREF = 195.3125e6
NDIV = 32
TRIM = 4
STEP = 75e-12
EDGE = 30e-12
STEPS_PER_CYCLE = 50
LAST = 8
MIN_CYCLES = 40
MAX_CYCLES = 48
MODEL_CYCLES = 160
DRIFT_TOLERANCE = 2e-12
HOLD = 60e-9
OPTRAN_STEP = 10e-12
OPTRAN_STOP = 2e-9
CONTROL_FREE = 2.5
HOLD_DRIFT_LIMIT = 2e-3
HOLD_SETTLE_LIMIT = 0.5e6
FREQUENCY_TOLERANCE = 1e6
STEP_MARGIN = 1.5
PRESET_TRIES = 5
PRESET_STEP_LIMIT = 0.05
PRESET_RANGE = (0.2, 1.0)
SWITCH_OHMS = 10
STATIC_SETTLE = 2
STATIC_OFFSETS = (-30e-12, -10e-12, 10e-12, 30e-12)
STATIC_REPEAT = 2
STATIC_REACH = 20e-12
STATIC_STEP = 5e-12
STATIC_ENABLE = 0.2e-9
FB_FIRST = 0.6
HOLD_CYCLES = 30
SAVED = ("ref", "fb", "pump", "vctrl", "tankp", "tankn", "vdd#branch")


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
    def max_step(self):
        return 1 / self.target / STEPS_PER_CYCLE

    @property
    def release(self):
        return self.hold

    def holds(self):
        """Held nets and the time at which each is let go."""
        free = self.hold - CONTROL_FREE / self.fref
        control = [("vctrl", free)] + [(net, free) for net in self.well_nets]
        return [(self.c1_net, self.release), ("pump", self.release)] + control

    def step_bound(self, stop):
        """Most time points a run to stop may take."""
        return int(STEP_MARGIN * stop / self.max_step)


def vector(name):
    return name if "#" in name else f"v({name})"


def subcircuit(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ngspice.SimulationError(f"the netlist holds no {name} cell")
    text = re.sub(r"\n\+", " ", match.group(0))
    return [line.split() for line in text.splitlines()[1:-1] if line.strip() and line[0] not in "*."]


def preset_nets(netlist):
    """C1's node in the filter and the varactor well nodes in the oscillator, as deck nets."""
    c1 = set()
    for words in subcircuit(netlist, "loopfilter"):
        if "cap_cmim" in words:
            c1 |= {net for net in words[1:3] if net.lower() not in ("pump", "vctrl", "vss")}
    if len(c1) != 1:
        raise ngspice.SimulationError(f"no single C1 node in the loopfilter cell (found {sorted(c1)})")

    # Varactors are the PMOS devices whose gate sits on the tank
    wells = set()
    for words in subcircuit(netlist, "vco"):
        if len(words) > 5 and words[5].startswith("sg13_lv_pmos") and words[2] in ("outp", "outn"):
            wells |= {net for net in (words[1], words[3], words[4]) if net.lower() != "vctrl"}
    if any(net in ("outp", "outn", "vdd", "vss") for net in wells):
        raise ngspice.SimulationError(f"varactor well nets {sorted(wells)} are not filter nodes")
    return f"xtop.xfilter.{c1.pop()}", tuple(f"xtop.xvco.{net}" for net in sorted(wells))


def deck(ctx, setup, preset, stop, start=None):
    """The whole loop, with the filter nodes held from bench sources until they are let go.

    start is (reference delay, detector enable time), or None for a run that
    ends at the release with the reference and the detector off. A run with a
    start stops at the release and goes on only when the tank lies within
    tolerance of the target.
    """
    vdd = ctx.vdd
    never = 1.0
    ref_delay, enable_at = start if start else (never, never)
    lines = [
        "* clock synthesiser loop",
        ctx.includes(),
        f".include {BENCHES.parent / 'design' / 'clockgen.spice'}",
        ".options method=trap rshunt=1e12",
        "",
        "* Supply and controls",
        f"vdd vdd 0 {vdd}",
        f"ven_bias enable_bias 0 {vdd}",
        f"ven_vco enable_vco 0 {vdd}",
        f"ven_buf enable_buf 0 {vdd}",
        f"ven_pfd enable_pfd 0 pwl(0 0 {enable_at:.12e} 0 {enable_at + 50e-12:.12e} {vdd})",
    ]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((setup.band >> bit) & 1)}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((setup.trim >> bit) & 1)}" for bit in range(4)]
    lines += [
        "vforce_low force_low 0 0",
        "vforce_mid force_mid 0 0",
        "vforce_high force_high 0 0",
        "",
        "* Reference through 100 Ohm with 30 ps edges",
        f"vref_src ref_src 0 pulse(0 {vdd} {ref_delay:.12e} {EDGE:.3e} {EDGE:.3e} "
        f"{0.5 / setup.fref - EDGE:.6e} {1 / setup.fref:.12e})",
        "rref ref_src ref 100",
        "",
        "* Top level, coil and converter clock input",
        "xtop vdd 0 ref enable_bias enable_vco enable_pfd enable_buf band0 band1 band2 band3",
        "+ trim0 trim1 trim2 trim3 force_low force_mid force_high tankp tankn clkoutp clkoutn",
        "+ pump vctrl fb fcount lclk clockgen",
        "xcoil tankp tankn vdd 0 coil",
        "xload_p clkoutp 0 cap_cmim w=8.13u l=8.13u",
        "xload_n clkoutn 0 cap_cmim w=8.13u l=8.13u",
        "xterm clkoutp clkoutn 0 rppd w=1u l=7.47u",
        "",
        "* Preset holds, opened before the detector is enabled",
        f".model preset_switch sw(vt=0.5 vh=0 ron={SWITCH_OHMS} roff=1e12)",
    ]
    for index, (net, release) in enumerate(setup.holds()):
        lines += [f"vpreset{index} preset{index} 0 {preset[net]:.6f}",
                  f"shold{index} preset{index} {net} hold{index} 0 preset_switch",
                  f"vhold{index} hold{index} 0 pwl(0 1 {release:.6e} 1 {release + 1e-12:.6e} 0)"]

    # Kick tank and latches off their balanced operating point
    lines += [
        "",
        "ikick_tank 0 tankp pulse(0 2m 5p 5p 5p 20p 1)",
        "ikick_half 0 xtop.div2p pulse(0 0.2m 5p 5p 5p 20p 1)",
        "ikick_quarter 0 xtop.div4p pulse(0 0.2m 5p 5p 5p 20p 1)",
        "",
        ".control",
        "* Bound the transient operating point, which ngspice tries when gmin and source stepping fail",
        f"optran 1 1 1 {OPTRAN_STEP:.3e} {OPTRAN_STOP:.3e} 0",
        "save " + " ".join(vector(name) for name in saved(setup)),
        f"stop after {setup.step_bound(stop)}",
    ]
    write = "wrdata loop.dat " + " ".join(vector(name) for name in saved(setup))
    if start:
        # Stop at the release and give up the run when the held tank missed the target
        begin = setup.release - 1 / setup.fref
        lines += [
            f"stop when time > {setup.release:.6e}",
            f"tran {setup.max_step:.4e} {stop:.6e} 0 {setup.max_step:.4e}",
            f"meas tran hold_first when v(tankp)=v(tankn) rise=1 td={begin:.6e}",
            f"meas tran hold_last when v(tankp)=v(tankn) rise={HOLD_CYCLES + 1} td={begin:.6e}",
            f"let hold_error = {HOLD_CYCLES} / (hold_last - hold_first) - {setup.target:.6e}",
            'echo "hold_error_hz = $&hold_error"',
            f"if abs(hold_error) > {FREQUENCY_TOLERANCE:.4e}",
            "  set wr_singlescale",
            f"  {write}",
            '  echo "hold rejected"',
            "  quit",
            "end",
            "delete all",
            f"stop after {setup.step_bound(stop)}",
            "resume",
        ]
    else:
        lines.append(f"tran {setup.max_step:.4e} {stop:.6e} 0 {setup.max_step:.4e}")
    lines += ["set wr_singlescale", write, ".endc", ".end", ""]
    return "\n".join(lines)


def saved(setup):
    return SAVED + (setup.c1_net,) + setup.well_nets


def simulate(ctx, setup, preset, stop, name, start=None):
    """Run the loop deck and return its waveforms and whether the hold check gave it up.

    A run that missed its preset, or that ended early for any reason but the
    hold check, is refused.
    """
    folder = ctx.folder / name
    log = ngspice.run(deck(ctx, setup, preset, stop, start), folder, "loop")
    rejected = "hold rejected" in log
    wave = ngspice.read_wrdata(folder / "loop.dat", saved(setup))
    for net, _ in setup.holds():
        error = abs(wave[net][0] - preset[net])
        if error > 1e-3:
            raise edges.MeasurementError(f"{name}: {net} starts {error * 1e3:.1f} mV off its preset")
    reach = setup.release if rejected else stop
    if wave["time"][-1] < reach - setup.max_step:
        raise ngspice.SimulationError(f"{name}: the run ended at {wave['time'][-1]:.4e} s of {reach:.4e} s "
                                      f"({wave['time'].size} time points, at most {setup.step_bound(stop)})")
    return wave, rejected


def hold_figures(ctx, setup, wave, name):
    """Tank frequency, its settling and the control node's drift over the last reference periods of the hold.

    The control node and the wells are let go a little before the pump node,
    so the tank runs with the ripple it has in the loop.
    """
    time = wave["time"]
    period = 1 / setup.fref
    end = setup.release
    begin = end - period
    tank = edges.differential_crossings(time, wave["tankp"], wave["tankn"])
    frequency = setup.target + edges.frequency_error(tank, begin, end, setup.target)
    earlier = setup.target + edges.frequency_error(tank, begin - period, begin, setup.target)

    # Compare the control node's mean over the two halves of the last period
    middle = (begin + end) / 2
    first = edges.window_mean(time, wave["vctrl"], begin, middle)
    second = edges.window_mean(time, wave["vctrl"], middle, end)
    fb = edges.crossings(time, wave["fb"], ctx.vdd / 2, "rise")
    fb = fb[(fb >= begin) & (fb <= end)]
    if fb.size < 1:
        raise edges.MeasurementError(f"{name}: the divided clock did not run while the filter was held")
    ctx.log(f"{name}: tank {frequency / 1e9:.6f} GHz ({(frequency - earlier) / 1e6:+.3f} MHz on the period "
            f"before), vctrl mean {second:.4f} V ({(second - first) * 1e3:+.3f} mV over half a period)")
    return {"frequency": frequency, "settle": frequency - earlier, "drift": second - first,
            "vctrl": second, "fb": fb[-1]}


def check_hold(held):
    """Refuse a hold whose tank or control node was still moving at the release."""
    if abs(held["drift"]) > HOLD_DRIFT_LIMIT:
        raise edges.MeasurementError(f"the control node still moved {held['drift'] * 1e3:+.2f} mV "
                                     "in the last half period of the hold")
    if abs(held["settle"]) > HOLD_SETTLE_LIMIT:
        raise edges.MeasurementError(f"the held tank still moved {held['settle'] / 1e6:+.3f} MHz "
                                     "over the last reference period of the hold")


def shifted(preset, shift):
    return {net: value + shift for net, value in preset.items()}


def aligned_edge(setup, held):
    """First fb edge after the release, counted on from the last fb edge of the hold."""
    divided = NDIV / held["frequency"]
    edge = held["fb"]
    return edge + divided * np.ceil((setup.release + FB_FIRST / setup.fref - edge) / divided)


def start_edges(setup, aligned, fb_late):
    """Reference delay and detector enable time that put the first reference edge fb_late ahead of fb."""
    return aligned - fb_late - EDGE / 2, aligned - 0.5 / setup.fref


def search(ctx, setup, preset, gain):
    """Shift the preset by secant steps until the held tank runs within tolerance of the target."""
    shift = 0.0
    tried = []
    for attempt in range(PRESET_TRIES):
        name = f"preset{attempt}"
        wave, _ = simulate(ctx, setup, shifted(preset, shift), setup.release, name)
        held = hold_figures(ctx, setup, wave, name)
        check_hold(held)
        error = held["frequency"] - setup.target
        if abs(error) < FREQUENCY_TOLERANCE:
            return shift, held, attempt + 1
        tried.append((shift, held["frequency"]))

        # Take the secant slope, or the model's gain until there are two points
        slope = gain
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if not 0.25 * gain < slope < 4 * gain:
            slope = gain
        shift += float(np.clip(-error / slope, -PRESET_STEP_LIMIT, PRESET_STEP_LIMIT))
        if not PRESET_RANGE[0] < preset["pump"] + shift < PRESET_RANGE[1]:
            break
    raise edges.MeasurementError(
        f"preset search gave up after {len(tried)} tries: the tank was {error / 1e6:+.2f} MHz "
        f"off {setup.target / 1e9:.4f} GHz at {preset['pump'] + tried[-1][0]:.4f} V")


def lock_run(ctx, setup, preset, held, cycles):
    """The loop from the accepted preset, with its first reference edge 75 ps ahead of fb.

    The run repeats the accepted hold exactly, so its divider chain starts in the
    same phase and the fb edges of the hold place the reference. It stops at
    the release if its own held tank misses the target.
    """
    aligned = aligned_edge(setup, held)
    stop = aligned - STEP + (cycles - 0.5) / setup.fref
    ctx.log(f"lock: fb due at {aligned * 1e9:.3f} ns, {cycles} reference cycles to {stop * 1e9:.1f} ns")
    wave, rejected = simulate(ctx, setup, preset, stop, "lock", start_edges(setup, aligned, STEP))
    if rejected:
        raise edges.MeasurementError("the loop run's own hold missed the target that its hold run met")
    return wave, aligned - STEP


def offsets_of(ctx, wave, setup, first_ref):
    reference = edges.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    feedback = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    reference = reference[reference >= first_ref - 5e-12]
    return reference, edges.pair_offsets(reference, feedback, 1 / setup.fref)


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
        ".options method=trap rshunt=1e12",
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
        f"tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}",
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
    deck_text = static_deck(ctx, fref, trim, vout, [], clock_delay, probe_stop, STATIC_STEP)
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
    deck_text = static_deck(ctx, fref, trim, vout, ref_times, clock_delay, stop, STATIC_STEP)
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


def cpu_seconds(usage):
    return usage.ru_utime + usage.ru_stime


def run(ctx, params, params_path, fref=None):
    """Transistor loop from the model's settled state, released with a 75 ps phase error."""
    start = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN))
    start += cpu_seconds(resource.getrusage(resource.RUSAGE_SELF))
    fref = fref or getattr(ctx.args, "fref", None) or FREF
    c1_net, well_nets = preset_nets(ctx.netlist)
    ctx.log(f"loop: corner {ctx.corner}, reference {fref / 1e6:.4f} MHz, parameters {params_path}")

    # Take band, preset and run length from the model
    band, state, oscillator = model_start(params, fref)
    setup = Setup(fref, band, TRIM, c1_net, well_nets, getattr(ctx.args, "hold", None) or HOLD)
    preset = {c1_net: state["vc1"], "pump": state["vpump"], "vctrl": state["vctrl"]}
    preset.update({net: state["vctrl"] for net in well_nets})
    gain = oscillator.gain(band, state["vctrl"])
    response = np.asarray(phase_step_response(params, fref, band, TRIM, step_s=STEP, cycles=MODEL_CYCLES))
    cycles = edges.settle_count(response, LAST, DRIFT_TOLERANCE, MIN_CYCLES, MAX_CYCLES)
    model_drift = edges.window_drift(response[:cycles], LAST)
    ctx.log(f"loop: band {band}, trim {TRIM}, model preset {state['vpump']:.4f} V, gain {gain / 1e6:.0f} MHz/V, "
            f"{cycles} cycles, after which the model drifts {model_drift * 1e12:.2f} ps between windows")

    # Correct the preset against the oscillator as loaded in the loop, and run the loop from it
    shift, held, tries = search(ctx, setup, preset, gain)
    preset = shifted(preset, shift)
    wave, first_ref = lock_run(ctx, setup, preset, held, cycles)
    reference, offsets = offsets_of(ctx, wave, setup, first_ref)
    if offsets.size != cycles:
        raise edges.MeasurementError(f"{offsets.size} reference cycles simulated, {cycles} placed")

    # Read the settled figures over the last cycles
    time = wave["time"]
    begin, end = reference[-LAST - 1], reference[-1]
    offset, wander = edges.settled_offset(offsets, LAST)
    signed = float(np.mean(offsets[-LAST:]))
    drift = edges.window_drift(offsets, LAST)
    tank = edges.differential_crossings(time, wave["tankp"], wave["tankn"])
    tank_error = edges.frequency_error(tank, begin, end, setup.target)
    ripple = edges.ripple(time, wave["vctrl"], 1 / setup.target, begin, end)
    power = -ctx.vdd * edges.window_mean(time, wave["vdd#branch"], begin, end)
    if not power > 0:
        raise edges.MeasurementError("supply power is not positive")
    vpump = edges.window_mean(time, wave["pump"], begin, end)
    vctrl = edges.window_mean(time, wave["vctrl"], begin, end)

    # Run the model from the same first offset
    model_offsets = np.asarray(phase_step_response(params, fref, band, TRIM, step_s=offsets[0] - state["offset_s"],
                                                   cycles=cycles))
    model_error = edges.largest_difference(model_offsets, offsets, STEP)
    np.savetxt(ctx.folder / "offsets.csv", np.column_stack([reference, offsets, model_offsets]),
               delimiter=",", header="reference_edge_s,offset_s,model_offset_s", comments="")

    # Balance the detector and pump at the settled pump voltage
    ctx.log(f"loop: offset {signed * 1e12:+.2f} ps, wander {wander * 1e12:.2f} ps, drift {drift * 1e12:.2f} ps, "
            f"tank {tank_error / 1e6:+.4f} MHz, ripple {ripple * 1e3:.2f} mV, power {power * 1e3:.3f} mW, "
            f"model error {model_error * 100:.2f}%, pump node {vpump:.4f} V")
    static, static_current = static_error(ctx, fref, TRIM, vpump)

    used = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN))
    used += cpu_seconds(resource.getrusage(resource.RUSAGE_SELF))
    ctx.log(f"loop: signed offset {signed * 1e12:+.2f} ps against the pump's balance at {static * 1e12:+.2f} ps")
    figures = {
        "band": band,
        "trim": TRIM,
        "preset_v": round(preset["pump"], 5),
        "preset_shift_mv": round(shift * 1e3, 2),
        "preset_tries": tries,
        "preset_error_mhz": round((held["frequency"] - setup.target) / 1e6, 3),
        "hold_drift_mv": round(abs(held["drift"]) * 1e3, 3),
        "hold_settle_mhz": round(abs(held["settle"]) / 1e6, 3),
        "first_offset_ps": round(offsets[0] * 1e12, 2),
        "lock_offset_ps": round(offset * 1e12, 2),
        "lock_offset_signed_ps": round(signed * 1e12, 2),
        "lock_wander_ps": round(wander * 1e12, 2),
        "lock_drift_ps": round(drift * 1e12, 2),
        "tank_error_mhz": round(abs(tank_error) / 1e6, 4),
        "vctrl_ripple_mv": round(ripple * 1e3, 2),
        "vctrl_v": round(vctrl, 4),
        "vpump_v": round(vpump, 4),
        "power_mw": round(power * 1e3, 3),
        "model_error_pct": round(model_error * 100, 2),
        "static_error_ps": round(static * 1e12, 2),
        "static_icp_ua": round(static_current * 1e6, 2),
        "offset_vs_pump_ps": round(abs(signed - static) * 1e12, 2),
        "cycles": cycles,
        "model_drift_ps": round(model_drift * 1e12, 2),
        "loop_cpu_s": round(used - start),
    }

    # Withhold the lock figures of a loop that is still moving, because they would not measure lock
    settled = drift <= DRIFT_TOLERANCE
    figures["settled"] = int(settled)
    if not settled:
        ctx.log(f"loop: the mean offset still moves {drift * 1e12:.2f} ps between the last two windows "
                f"(at most {DRIFT_TOLERANCE * 1e12:.0f} ps), so no lock offset, spread or pump comparison is given")
        for name in ("lock_offset_ps", "lock_offset_signed_ps", "lock_wander_ps", "offset_vs_pump_ps"):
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
    parser.add_argument("--hold", type=float, default=HOLD, help="time the filter nodes are held, in s")
    ctx = Context("loop", parser=parser)
    params, params_path = fitted_parameters(ctx, ctx.args.params)
    figures = run(ctx, params, params_path, ctx.args.fref)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu_seconds(used) + cpu_seconds(resource.getrusage(resource.RUSAGE_SELF)):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, edges.MeasurementError, loop_params.ParameterError, OSError,
            ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
