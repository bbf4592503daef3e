#!/usr/bin/env python3
"""Reference spur bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import ngspice, spur  # noqa: E402
from benchtools.context import Context  # noqa: E402
from benchtools.edges import MeasurementError  # noqa: E402
from pump import EDGE, ENABLE_AT, PERIOD, REFERENCE_HZ, clock_source, static_errors  # noqa: E402

CYCLES = 30
TONE_PERIODS = 10
PRESET = 0.575
GAIN_STEP = 0.05
GAIN_BAND = 8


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


def lock_delay(static_error):
    """fb delay that cancels the measured static error, as a settled loop would place it."""
    if not math.isfinite(static_error):
        raise MeasurementError("static error is not finite")
    if abs(static_error) >= PERIOD / 4:
        raise MeasurementError(f"static error {static_error * 1e12:.1f} ps is not plausible")
    return [static_error] * CYCLES


def spur_deck(includes, inner_nodes, fb_delays):
    stop = CYCLES * PERIOD
    presets = " ".join([f"v(pump)={PRESET}", f"v(vctrl)={PRESET}"] + [f"v(xfilter.{node})={PRESET}" for node in inner_nodes])
    return f"""pfd, chargepump and loopfilter in lock, control-voltage ripple
{includes}
Vdd vdd 0 {{vdd}}
Ibias vdd ibias 50u
Venable enable 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + EDGE:.3e} {{vdd}})
{clock_source("ref", "ref", [0.0] * CYCLES)}
{clock_source("fb", "fb", fb_delays)}
Xpfd vdd 0 enable ref fb up upb dn dnb pfd
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {{vdd}}
Vtrim3 trim3 0 0
Xpump vdd 0 ibias up upb dn dnb trim0 trim1 trim2 trim3 pump chargepump
Xfilter 0 pump vctrl loopfilter
.ic {presets}
.options method=trap
.control
tran 2p {stop:.6e} 0 10p
set wr_singlescale
wrdata ripple.txt v(vctrl) v(pump)
.endc
.end
"""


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
        rows, _, _ = static_errors(includes, folder, [PRESET], supply)
        static = rows[0][4]

        print(f"  {CYCLES} reference cycles in lock, fb delayed by {static * 1e12:+.2f} ps", flush=True)
        ngspice.run(spur_deck(includes, filter_nodes(netlist_text), lock_delay(static)), folder, "spur")
        waves = ngspice.read_wrdata(folder / "ripple.txt", ("vctrl", "pump"))
        ripple = ripple_amplitude(waves["time"], waves["vctrl"], REFERENCE_HZ, TONE_PERIODS)
        level = spur.spur_dbc(ripple, gain, REFERENCE_HZ)
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1

    print(f"  vctrl ripple at fref {ripple * 1e6:.2f} uV", flush=True)
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"fb_offset_ps = {static * 1e12:.3f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"ref_spur_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
