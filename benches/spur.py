#!/usr/bin/env python3
"""Reference spur bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice, spur  # noqa: E402
from benchtools.context import Context  # noqa: E402
from benchtools.edges import MeasurementError  # noqa: E402
from pump import (EDGE, ENABLE_LEAD, OFFSET_LIMIT, OPTIONS, OPTRAN, PERIOD, REFERENCE_HZ, STEP,  # noqa: E402
                  drive_lines, static_errors)

# Five cycles to settle and ten to read the tone. In a 30-cycle run at tt the tone read over
# cycles 3 to 12 lay within 0.2% of the one over cycles 21 to 30.
CYCLES = 15
TONE_PERIODS = 10
PRESET = 0.575
GAIN_STEP = 0.05
GAIN_BAND = 8
MAX_STEP = 10e-12
NEEDED = ("pfd", "chargepump", "loopfilter", "vforce", "vco", "prescaler", "cml_divider", "outbuf", "bias", "tspc_divider")

# A settled loop holds fb well inside this of ref; the detector enable must also come before the first ref edge
STATIC_LIMIT = 0.2e-9


def filter_nodes(netlist_text):
    """Inner nodes of the loopfilter cell, so that every one can be preset."""
    match = re.search(r"^\.subckt\s+loopfilter\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError("no loopfilter cell in the netlist")
    ports = match[1].split()
    nodes = set()
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        nodes.update(word for word in words[1:3] if "=" not in word)
    return sorted(nodes - set(ports) - {"0"})


def locked_reference(fb_times, static, cycles, placed=0.0):
    """Reference source edge times that put each fb edge static behind ref, as a settled loop holds them.

    placed is fb minus ref as the pump bench measured it with the ref source
    centred on fb, so it carries the delay of the ref input. fb edges after
    the second repeat at the reference period, as in the pump bench.
    """
    if not math.isfinite(static):
        raise MeasurementError("static error is not finite")
    if not math.isfinite(placed):
        raise MeasurementError("placed offset is not finite")
    if abs(static) >= STATIC_LIMIT:
        raise MeasurementError(f"static error {static * 1e12:.1f} ps is not plausible")
    fb_times = np.asarray(fb_times, dtype=float)
    if fb_times.ndim != 1 or fb_times.size < 2 or not np.all(np.isfinite(fb_times)):
        raise MeasurementError("two finite fb edge times are needed")
    if cycles < 2:
        raise MeasurementError("at least two cycles are needed")
    feedback = np.concatenate([fb_times[:1], fb_times[1] + PERIOD * np.arange(cycles - 1)])
    return feedback - static + placed - EDGE / 2


def spur_deck(includes, inner_nodes, ref_times, enable_at):
    stop = CYCLES * PERIOD
    presets = " ".join([f"v(pump)={PRESET}", f"v(vctrl)={PRESET}"] + [f"v(xfilter.{node})={PRESET}" for node in inner_nodes])
    return f"""pfd, chargepump and loopfilter in lock, control-voltage ripple
{drive_lines(includes, "up upb dn dnb", "pump", [time for time in ref_times if time < stop], enable_at, stop)}
Xfilter 0 pump vctrl loopfilter

* forcing released on the pump node, stopped oscillator on vctrl
Xforce vdd 0 0 0 0 pump vforce
Xcoil outp outn vdd 0 coil
Xvco vdd 0 vco_bias 0 vctrl 0 0 0 vdd outp outn vco
.ic {presets}
{OPTIONS}
.control
{OPTRAN}
tran {STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e}
set wr_singlescale
wrdata ripple.txt v(vctrl) v(pump) v(ref) v(fb)
.endc
.end
"""


def locked_offset(time, ref, fb, supply, periods):
    """Mean fb minus ref edge offset over the last periods reference cycles."""
    reference = edges.crossings(time, ref, supply / 2, "rise")
    feedback = edges.crossings(time, fb, supply / 2, "rise")
    if reference.size < periods:
        raise MeasurementError(f"{reference.size} reference edges in the spur run, {periods} needed")
    return float(np.mean(edges.pair_offsets(reference[-periods:], feedback, PERIOD)))


def ripple_amplitude(time, value, frequency, periods):
    """Tone amplitude at frequency after removing the straight-line drift of the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = time >= time[-1] - periods / frequency
    if np.count_nonzero(window) < 4:
        raise MeasurementError("too few samples in the ripple window")
    slope, offset = np.polyfit(time[window], value[window], 1)
    return spur.tone_amplitude(time, value - (slope * time + offset), frequency, periods)


def main():
    context = Context("spur")
    includes, folder, corner, supply = context.includes(), context.folder, context.corner, context.vdd
    print(f"spur bench at {corner}", flush=True)
    header_text, netlist_text = context.header, context.netlist
    missing = [name for name in NEEDED if not context.has_cell(name)]
    if missing:
        print(f"spur bench failed: the netlist lacks the cells {', '.join(missing)}", file=sys.stderr)
        return 1
    try:
        from osc import oscillator_frequency
    except ImportError as error:
        print(f"spur bench failed: no oscillator gain ({error})", file=sys.stderr)
        return 1

    try:
        print(f"  oscillator gain at band {GAIN_BAND} around {PRESET} V", flush=True)
        low = oscillator_frequency(header_text, netlist_text, GAIN_BAND, PRESET - GAIN_STEP, folder / "gain")
        high = oscillator_frequency(header_text, netlist_text, GAIN_BAND, PRESET + GAIN_STEP, folder / "gain")
        gain = (high - low) / (2 * GAIN_STEP)
        print(f"  {low / 1e9:.4f} to {high / 1e9:.4f} GHz, gain {gain / 1e6:.1f} MHz/V", flush=True)

        print(f"  static error at {PRESET} V", flush=True)
        rows, _, _, fb_times = static_errors(includes, folder, [PRESET], supply)
        static, placed = rows[0][4], rows[0][5]

        print(f"  {CYCLES} reference cycles in lock, ref placed {static * 1e12:+.2f} ps ahead of fb", flush=True)
        ref_times = locked_reference(fb_times, static, CYCLES, placed)
        deck = spur_deck(includes, filter_nodes(netlist_text), ref_times, fb_times[0] - ENABLE_LEAD)
        ngspice.run(deck, folder, "spur")
        waves = ngspice.read_wrdata(folder / "ripple.txt", ("vctrl", "pump", "ref", "fb"))
        offset = locked_offset(waves["time"], waves["ref"], waves["fb"], supply, TONE_PERIODS)
        if abs(offset - static) > OFFSET_LIMIT:
            raise MeasurementError(f"fb sat {offset * 1e12:+.2f} ps behind ref in the spur run, "
                                   f"{static * 1e12:+.2f} ps intended")
        ripple = ripple_amplitude(waves["time"], waves["vctrl"], REFERENCE_HZ, TONE_PERIODS)
        level = spur.spur_dbc(ripple, gain, REFERENCE_HZ)
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1

    print(f"  vctrl ripple at fref {ripple * 1e6:.2f} uV", flush=True)
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"fb_offset_ps = {offset * 1e12:.3f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"ref_spur_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
