#!/usr/bin/env python3
"""Second divider range bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
from prescaler import BenchError, summary, sweep  # noqa: E402

# Tank swing and source resistance at the prescaler input
TANK_PEAK = 0.35
SOURCE_RESISTANCE = 200.0


def main():
    parser = argparse.ArgumentParser(description="cml_divider divide range, driven by the prescaler")
    parser.add_argument("--amplitude", type=float, default=TANK_PEAK,
                        help="single-ended peak of the tank swing at the prescaler input in V")
    parser.add_argument("--start", type=float, default=2.7e9)
    parser.add_argument("--stop", type=float, default=3.4e9)
    parser.add_argument("--step", type=float, default=0.1e9)

    try:
        context = Context("cml_divider", parser=parser)
    except ngspice.SimulationError as error:
        print(f"cml_divider: {error}", file=sys.stderr)
        return 1
    args, vdd = context.args, context.vdd
    count = int(round((args.stop - args.start) / args.step)) + 1
    frequencies = args.start + args.step * np.arange(count)

    # Start the latches from the .ic of prescaler.start_state. From balance the divider takes
    # up to about 8 ns to start at the fast corner, which falls inside the count window. The
    # start from a balanced state is tested by the start-up bench.
    try:
        rows, _ = sweep(context, "cml_divider", "cml_divider", 2 * frequencies, args.amplitude, vdd,
                        SOURCE_RESISTANCE)
    except (ngspice.SimulationError, edges.MeasurementError, BenchError) as error:
        print(f"cml_divider: {error}", file=sys.stderr)
        return 1

    miscounts, passing = summary(rows)
    print(f"miscounts = {miscounts}")
    if passing:
        print(f"fmin_ghz = {passing[0]['frequency'] / 2e9:.2f}")
        print(f"fmax_ghz = {passing[-1]['frequency'] / 2e9:.2f}")
    print(f"supply_ma = {np.mean([row['dut_ma'] for row in rows]):.3f}")
    print(f"swing_mv = {1e3 * min(row['swing'] for row in rows):.0f}")
    print(f"common_v = {np.mean([row['common'] for row in rows]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
