#!/usr/bin/env python3
"""Transistor loop bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import ROOT, Context  # noqa: E402
import osc  # noqa: E402

FREF = 195.3125e6
NDIV = 32
TARGET = NDIV * FREF
STEP = 75e-12
EDGE = 30e-12
CYCLES = 60
LAST = 8
TMAX = 1 / TARGET / 50
TUNE_HOLD = 6e-9
RELEASE = 14e-9
MEASURE_FROM = 8e-9
FREQUENCY_TOLERANCE = 1e6
PRESET_TRIES = 3
SAVED = ("ref", "fb", "pump", "vctrl", "tankp", "tankn", "vdd#branch")


def vector(name):
    return name if "#" in name else f"v({name})"


def deck(ctx, band, vctrl, stop, ref_delay=None, enable_at=None):
    """The whole loop at one corner.

    The filter is held at vctrl by a bench source while the oscillator starts,
    so that the varactors' charge settles before the nodes are let go; the
    source is switched off at RELEASE, before the detector is enabled.
    """
    vdd = ctx.vdd
    bits = [(band >> bit) & 1 for bit in range(4)]
    trim = [0, 0, 1, 0]
    never = 1.0
    ref_delay = never if ref_delay is None else ref_delay
    enable_at = never if enable_at is None else enable_at
    lines = [
        "* clock synthesiser loop",
        ctx.includes(),
        f".include {ROOT / 'design' / 'clockgen.spice'}",
        ".options method=trap rshunt=1e12",
        "",
        "* Supply and controls",
        f"vdd vdd 0 {vdd}",
        f"ven_bias enable_bias 0 {vdd}",
        f"ven_vco enable_vco 0 {vdd}",
        f"ven_buf enable_buf 0 {vdd}",
        f"ven_pfd enable_pfd 0 pwl(0 0 {enable_at:.12e} 0 {enable_at + 50e-12:.12e} {vdd})",
    ]
    lines += [f"vband{bit} band{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(trim)]
    lines += [
        "vforce_low force_low 0 0",
        "vforce_mid force_mid 0 0",
        "vforce_high force_high 0 0",
        "",
        "* Reference through a 100 Ohm source with 30 ps edges",
        f"vref_src ref_src 0 pulse(0 {vdd} {ref_delay:.12e} {EDGE:.3e} {EDGE:.3e} {0.5 / FREF - EDGE:.6e} {1 / FREF:.12e})",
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
        "* Hold the filter at its preset while the oscillator starts",
        f"vpreset preset 0 {vctrl:.6f}",
        "spreset_pump preset pump hold_pump 0 preset_switch",
        "spreset_vctrl preset vctrl hold_vctrl 0 preset_switch",
        f"vhold_pump hold_pump 0 pwl(0 1 {RELEASE:.6e} 1 {RELEASE + 1e-12:.6e} 0)",
        f"vhold_vctrl hold_vctrl 0 pwl(0 1 {TUNE_HOLD:.6e} 1 {TUNE_HOLD + 1e-12:.6e} 0)",
        ".model preset_switch sw(vt=0.5 vh=0 ron=10 roff=1e11)",
        "",
        "* Kick tank and latches off their balanced operating point",
        "ikick_tank 0 tankp pulse(0 2m 5p 5p 5p 20p 1)",
        "ikick_half 0 xtop.div2p pulse(0 0.2m 5p 5p 5p 20p 1)",
        "ikick_quarter 0 xtop.div4p pulse(0 0.2m 5p 5p 5p 20p 1)",
        "",
        ".control",
        "save " + " ".join(vector(name) for name in SAVED),
        f"tran {TMAX:.4e} {stop:.6e} 0 {TMAX:.4e}",
        "set wr_singlescale",
        "wrdata loop.dat " + " ".join(vector(name) for name in SAVED),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def waveforms(folder):
    return ngspice.read_wrdata(Path(folder) / "loop.dat", SAVED)


def check_preset(wave, vctrl):
    """Fail when the filter did not start at its preset."""
    for node in ("pump", "vctrl"):
        error = abs(wave[node][0] - vctrl)
        if error > 1e-3:
            raise edges.MeasurementError(f"{node} starts {error * 1e3:.1f} mV off its preset")


def prestart(ctx, band, vctrl, name):
    """Oscillator frequency and divided-clock edges with the filter held at vctrl."""
    folder = ctx.folder / name
    ngspice.run(deck(ctx, band, vctrl, RELEASE), folder, "loop")
    wave = waveforms(folder)
    check_preset(wave, vctrl)
    window = wave["time"] >= MEASURE_FROM
    tank = edges.differential_crossings(wave["time"][window], wave["tankp"][window], wave["tankn"][window])
    frequency = edges.frequency(tank)
    fb = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    fb = fb[fb > MEASURE_FROM - 4e-9]
    if fb.size < 1:
        raise edges.MeasurementError("the divided clock did not start while the filter was held")
    ctx.log(f"{name}: vctrl {vctrl:.4f} V gives {frequency / 1e9:.5f} GHz in the loop")
    return frequency, fb[-1]


def main():
    ctx = Context("loop")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Find band and control voltage for the target, at the loop's own time step
    osc.TIME_STEP = TMAX
    band, vctrl, kvco = osc.tune(ctx.header, ctx.netlist, TARGET, ctx.folder / "tune")
    ctx.log(f"band {band}, vctrl {vctrl:.4f} V, gain {kvco / 1e6:.0f} MHz/V")

    # Correct the preset against the oscillator as loaded in the loop
    tried = []
    for attempt in range(PRESET_TRIES):
        frequency, fb_edge = prestart(ctx, band, vctrl, f"prestart{attempt}")
        if abs(frequency - TARGET) < FREQUENCY_TOLERANCE:
            break
        tried.append((vctrl, frequency))
        slope = kvco
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if not slope > 0:
            slope = kvco
        vctrl -= (frequency - TARGET) / slope
    else:
        raise edges.MeasurementError(
            f"preset missed {TARGET / 1e9:.4f} GHz by {(frequency - TARGET) / 1e6:.2f} MHz")

    # Place the middle of the first reference edge 75 ps ahead of a divided-clock edge after release
    divided = NDIV / frequency
    aligned = fb_edge + divided * np.ceil((RELEASE + 0.6 / FREF - fb_edge) / divided)
    ref_delay = aligned - STEP - EDGE / 2
    enable_at = aligned - 0.5 / FREF
    ctx.log(f"divided clock edge due at {aligned * 1e9:.3f} ns, reference at {ref_delay * 1e9:.3f} ns")

    # Run the loop from a 75 ps phase error
    stop = ref_delay + (CYCLES + 0.5) / FREF
    folder = ctx.folder / "lock"
    ngspice.run(deck(ctx, band, vctrl, stop, ref_delay, enable_at), folder, "loop")
    wave = waveforms(folder)
    check_preset(wave, vctrl)
    ref_edges = edges.crossings(wave["time"], wave["ref"], ctx.vdd / 2, "rise")
    fb_edges = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges >= ref_delay - 1e-12]
    offsets = edges.pair_offsets(ref_edges, fb_edges, 1 / FREF)
    np.savetxt(ctx.folder / "offsets.csv", np.column_stack([ref_edges, offsets]),
               delimiter=",", header="reference_edge_s,offset_s", comments="")
    if offsets.size < CYCLES:
        raise edges.MeasurementError(f"{offsets.size} reference cycles simulated, {CYCLES} needed")
    offset, wander = edges.settled_offset(offsets, LAST)

    # Average supply power over the last cycles
    window = (wave["time"] >= ref_edges[-LAST]) & (wave["time"] <= ref_edges[-1])
    time = wave["time"][window]
    current = -np.trapezoid(wave["vdd#branch"][window], time) / (time[-1] - time[0])
    power = ctx.vdd * current
    if not power > 0:
        raise edges.MeasurementError("supply power is not positive")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"first_offset_ps = {offsets[0] * 1e12:.2f}")
    print(f"lock_offset_ps = {offset * 1e12:.2f}")
    print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
