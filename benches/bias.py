#!/usr/bin/env python3
"""Bias cell bench"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

OUTPUTS = ("vco", "prescaler", "divider", "converter", "pump", "buffer")
RAMP = 100e-9
ENABLE_FALL = 1.5e-6
ENABLE_RISE = 2.0e-6
# Read the outputs again after the load filter's bypass has released, about 1 us after the enable
STOP = 4.0e-6
SETTLE_BAND = 0.05


def loads():
    lines = []
    for name in OUTPUTS:
        lines.append(f"Vsense_{name} ibias_{name} load_{name} 0")
        lines.append(f"XMload_{name} load_{name} load_{name} 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1")
    return "\n".join(lines)


def start_deck(includes):
    columns = " ".join(f"i(Vsense_{name})" for name in OUTPUTS)
    outputs = " ".join(f"ibias_{name}" for name in OUTPUTS)
    return f"""bias start-up, enable and output currents
{includes}
Vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
Venable enable 0 pwl(0 0 {RAMP} {{vdd}} {ENABLE_FALL} {{vdd}} {ENABLE_FALL + 100e-12} 0 {ENABLE_RISE} 0 {ENABLE_RISE + 100e-12} {{vdd}})
Xbias vdd 0 enable {outputs} bias
{loads()}
* Gear integration, because trap rings between the sense source and the idle load once the outputs are off
.option method=gear
.control
tran 0.2n {STOP} 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata currents.txt {columns}
.endc
.end
"""


def off_deck(includes):
    outputs = " ".join(f"ibias_{name}" for name in OUTPUTS)
    prints = "\n".join(f'echo "off_{name} = $&i(Vsense_{name})"' for name in OUTPUTS)
    return f"""bias off current
{includes}
Vdd vdd 0 {{vdd}}
Venable enable 0 0
Xbias vdd 0 enable {outputs} bias
{loads()}
.control
op
{prints}
.endc
.end
"""


def filter_pole_deck(includes):
    """AC run of the load filter: a current probe into the load diode, read on the filtered gate."""
    outputs = " ".join(f"ibias_{name}" for name in OUTPUTS)
    return f"""bias load filter pole
{includes}
Vdd vdd 0 {{vdd}}
Venable enable 0 {{vdd}}
Xbias vdd 0 enable {outputs} bias
{loads()}
iprobe 0 xbias.load_diode dc 0 ac 1u
.control
op
ac dec 20 100 100meg
let ratio = mag(v(xbias.load_gate)/v(xbias.load_diode))
meas ac pole_hz when ratio=0.7071067812 fall=1
.endc
.end
"""


def filter_pole(log_text):
    """The load filter's pole in Hz from the log of filter_pole_deck."""
    found = re.findall(r"^\s*pole_hz\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    if len(found) != 1:
        raise ngspice.SimulationError(f"the load filter's AC run gives {len(found)} poles, one expected")
    return float(found[0])


def settle_time(time, current, start, final):
    """Last time after start that current lies outside the band around final."""
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise edges.MeasurementError(f"no samples after {start:.4g} s to settle in")
    if not (np.all(np.isfinite(current[window])) and np.isfinite(final)):
        raise edges.MeasurementError("non-finite current while settling")
    outside = np.abs(current[window] - final) > SETTLE_BAND * abs(final)
    if not outside.any():
        return 0.0
    return time[window][np.nonzero(outside)[0][-1]] - start


def main():
    context = Context("bias")
    includes, folder = context.includes(), context.folder
    print(f"bias bench at {context.corner or 'sign-off corner'} in {folder}", file=sys.stderr)
    ngspice.run(start_deck(includes), folder, name="bias")
    log = ngspice.run(off_deck(includes), folder, name="bias_off")
    pole_hz = filter_pole(ngspice.run(filter_pole_deck(includes), folder, name="filter_pole"))
    leakage = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("off_") and words[1] == "=":
            leakage[words[0][4:]] = float(words[2])
    if sorted(leakage) != sorted(OUTPUTS):
        raise ngspice.SimulationError("off currents missing from the operating point")
    data = np.loadtxt(folder / "currents.txt", skiprows=1, ndmin=2)
    if data.shape[1] != len(OUTPUTS) + 1 or data.shape[0] < 100:
        raise ngspice.SimulationError("garbled current file")
    time = data[:, 0]

    # sample each output on, off and on again
    def at(column, moment):
        return float(np.interp(moment, time, data[:, column]))

    results = {}
    for column, name in enumerate(OUTPUTS, start=1):
        current = data[:, column]
        first = at(column, ENABLE_FALL - 10e-9)
        again = at(column, STOP - 10e-9)
        off = leakage[name]
        if not (np.isfinite(first) and first > 0):
            raise ngspice.SimulationError(f"ibias_{name} carries no current")
        if abs(again - first) > 0.01 * first:
            raise ngspice.SimulationError(f"ibias_{name} differs after re-enable: {first:.4g} A, {again:.4g} A")
        results[name] = {
            "on": first,
            "off": off,
            "start": settle_time(time[time < ENABLE_FALL], current[time < ENABLE_FALL], 0.0, first),
            "restart": settle_time(time, current, ENABLE_RISE, again),
        }
        print(f"  ibias_{name}: {first * 1e6:.2f} uA, off {off * 1e9:.3f} nA, "
              f"start {results[name]['start'] * 1e9:.0f} ns", file=sys.stderr)

    # report
    print(f"start_ns = {max(r['start'] for r in results.values()) * 1e9:.2f}")
    print(f"restart_ns = {max(r['restart'] for r in results.values()) * 1e9:.2f}")
    print(f"ibias_ua = {min(r['on'] for r in results.values()) * 1e6:.3f}")
    print(f"ibias_max_ua = {max(r['on'] for r in results.values()) * 1e6:.3f}")
    print(f"ioff_na = {max(abs(r['off']) for r in results.values()) * 1e9:.4f}")
    print(f"load_filter_pole_khz = {pole_hz / 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
