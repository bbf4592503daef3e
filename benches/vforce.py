#!/usr/bin/env python3
"""Calibration force bench"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

LEVELS = ("low", "mid", "high")
SEQUENCE = ("low", "mid", "high", "low", "high", "mid", "low")
HOLD = 6e-6
EDGE = 100e-12
TOLERANCE = 1e-3
RELEASED = (0.30, 0.60, 0.85)


def select_source(level):
    """PWL for one select input over the whole sequence, with real edges."""
    points = []
    for index, active in enumerate(SEQUENCE):
        start = index * HOLD
        value = "{vdd}" if active == level else "0"
        points.append(f"{start + (EDGE if index else 0):.12g} {value}")
        points.append(f"{start + HOLD:.12g} {value}")
    return f"Vsel_{level} {level} 0 pwl({' '.join(points)})"


def settle_deck(includes):
    sources = "\n".join(select_source(level) for level in LEVELS)
    return f"""force steps on the loop filter
{includes}
Vdd vdd 0 {{vdd}}
{sources}
Xforce vdd 0 low mid high pump vforce
Xfilter 0 pump vctrl loopfilter

* Damp the trapezoidal ringing of the stiff pump node, which otherwise alternates by about 0.25 mV
* from one 2 ns step to the next and reads as a late excursion
.options method=trap xmu=0.49
.control
tran 1n {len(SEQUENCE) * HOLD:.12g} 0 2n
set wr_singlescale
wrdata steps.txt v(pump) v(vctrl)
.endc
.end
"""


def level_deck(includes):
    """Forced level and supply current for each select."""
    steps = []
    for level in LEVELS:
        steps += [*(f"alterparam select_{name} = {int(name == level)}" for name in LEVELS), "reset", "op",
                  f'echo "level_{level} = $&v(node)"', f'echo "supply_{level} = $&i(Vdd)"']
    sources = "\n".join(f"Vsel_{name} {name} 0 {{vdd * select_{name}}}" for name in LEVELS)
    body = "\n".join(steps)
    return f"""force levels
{includes}
.param select_low = 0 select_mid = 0 select_high = 0
Vdd vdd 0 {{vdd}}
{sources}
Xforce vdd 0 low mid high node vforce
.control
{body}
.endc
.end
"""


def leakage_deck(includes):
    """Current into a held node and supply current with every select low."""
    steps = []
    for index, voltage in enumerate(RELEASED):
        steps += [f"alter Vhold dc = {voltage}", "op",
                  f'echo "leak_{index} = $&i(Vhold)"', f'echo "supply_off_{index} = $&i(Vdd)"']
    body = "\n".join(steps)
    return f"""force released
{includes}
Vdd vdd 0 {{vdd}}
Xforce vdd 0 0 0 0 node vforce
Vhold node 0 0
.control
{body}
.endc
.end
"""


def main():
    context = Context("vforce")
    includes, folder = context.includes(), context.folder
    print(f"vforce bench at {context.corner or 'sign-off corner'} in {folder}", file=sys.stderr)

    # find forced levels and leakage
    log = ngspice.run(level_deck(includes), folder, name="levels")
    log += ngspice.run(leakage_deck(includes), folder, name="leakage")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)
             if re.fullmatch(r"(level|supply|leak|supply_off)_\w+", name)}
    need = [f"{kind}_{level}" for kind in ("level", "supply") for level in LEVELS]
    need += [f"{kind}_{index}" for kind in ("leak", "supply_off") for index in range(len(RELEASED))]
    if any(name not in found for name in need):
        raise ngspice.SimulationError("missing static figures")
    levels = {level: found[f"level_{level}"] for level in LEVELS}
    print("  levels: " + ", ".join(f"{k} {v:.4f} V" for k, v in levels.items()), file=sys.stderr)

    # step between levels
    ngspice.run(settle_deck(includes), folder, name="steps")
    data = ngspice.read_wrdata(folder / "steps.txt", ["pump", "vctrl"])
    time = data["time"]
    worst = 0.0
    for index in range(1, len(SEQUENCE)):
        start, stop = index * HOLD, (index + 1) * HOLD
        window = (time >= start) & (time < stop)
        target = levels[SEQUENCE[index]]
        for node in ("pump", "vctrl"):
            error = np.abs(data[node][window] - target)
            if error[-1] > TOLERANCE:
                raise ngspice.SimulationError(f"{node} never settles from {SEQUENCE[index - 1]} to {SEQUENCE[index]}")
            late = np.nonzero(error > TOLERANCE)[0]
            settle = time[window][late[-1]] - start if late.size else 0.0
            worst = max(worst, settle)
            print(f"  {SEQUENCE[index - 1]} to {SEQUENCE[index]} on {node}: {settle * 1e9:.1f} ns", file=sys.stderr)

    # report
    print(f"settle_ns = {worst * 1e9:.2f}")
    for level in LEVELS:
        print(f"level_{level}_v = {levels[level]:.4f}")
    print(f"force_ma = {max(abs(found[f'supply_{level}']) for level in LEVELS) * 1e3:.3f}")
    print(f"leak_na = {max(abs(found[f'leak_{index}']) for index in range(len(RELEASED))) * 1e9:.3f}")
    print(f"supply_off_na = {max(abs(found[f'supply_off_{index}']) for index in range(len(RELEASED))) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"vforce bench failed: {error}", file=sys.stderr)
        sys.exit(1)
