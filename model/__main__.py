"""Lock from reset of the logic around the model"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.lock import run_lock  # noqa: E402
from tb.simulate import SimulationError  # noqa: E402


def default_workdir(params, fref):
    """A run folder of its own for each corner and reference.

    Parameter sets of every corner are all called params.json, so the folder
    takes the corner that the set names and not the file's name.
    """
    try:
        corner = json.loads(params.read_text())["corner"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"python3 -m model: no corner in {params}: {error}")
    if not corner or not str(corner).replace("_", "").replace("-", "").isalnum():
        raise SystemExit(f"python3 -m model: corner {corner!r} of {params} can't name a folder")
    return ROOT / "build" / "runs" / "lock" / str(corner) / f"{fref / 1e6:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="lock the logic from reset around the loop model")
    parser.add_argument("--params", required=True, help="parameter set (JSON)")
    parser.add_argument("--fref", required=True, type=float, help="reference frequency in Hz")
    parser.add_argument("--workdir", help="build and run folder (default build/runs/lock/CORNER/FREF)")
    args = parser.parse_args(argv)

    params = Path(args.params)
    if not params.is_file():
        parser.error(f"no parameter set {params}")
    workdir = Path(args.workdir) if args.workdir else default_workdir(params, args.fref)

    # Run the logic from reset
    print(f"locking {params.name} at {args.fref / 1e6:.4f} MHz in {workdir}", file=sys.stderr)
    try:
        result = run_lock(params, args.fref, workdir)
    except SimulationError as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        return 1

    # Print the outcome
    if result["band"] is not None:
        print(f"band = {result['band']}")
        print(f"trim = {result['trim']}")
    if result["locked"]:
        print(f"lock_us = {result['lock_time_s'] * 1e6:.3f}")
    else:
        print(f"failure = {result['failure'].replace(', ', ',')}")
    if result["state"] is not None:
        print(f"state = {result['state']}")
        print(f"vctrl_v = {result['final_vctrl']:.4f}")

    # Exit non-zero on a failed lock, so that scripts stop on it
    if not result["locked"]:
        print(f"no lock at {args.fref / 1e6:.4f} MHz", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
