"""Icarus runs of the logic under cocotb"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

TOP = "clockgen_logic"
LOG_LINES = 30


class SimulationError(Exception):
    """A build or a simulation that could not run to its end."""


def rtl_sources():
    """The logic's SystemVerilog files, packages first."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise SimulationError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def log_tail(path):
    if not path.exists():
        return f"(no {path.name})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-LOG_LINES:])


def simulate(runs, workdir, seed=1):
    """Build the logic in workdir and run the given runs in one simulation."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build_dir = workdir / "build"
    results_path = workdir / "results.json"
    config_path = workdir / "runs.json"
    results_path.unlink(missing_ok=True)
    config_path.write_text(json.dumps({"runs": runs, "results": str(results_path)}, indent=1))

    # Build the logic
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True, log_file=workdir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"build failed in {workdir}: {error}\n{log_tail(workdir / 'build.log')}")

    # Run the cocotb module without assertion rewriting, which would otherwise recompile every
    # imported module (numpy and scipy included) on each run and triple the start-up time
    environment = {"CLOCKGEN_CASE": str(config_path), "COCOTB_REWRITE_ASSERTION_FILES": ""}
    try:
        runner.test(test_module="tb.cases", hdl_toplevel=TOP, build_dir=build_dir, test_dir=workdir,
                    extra_env=environment, seed=seed, log_file=workdir / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"simulation failed in {workdir}: {error}\n{log_tail(workdir / 'sim.log')}")

    if not results_path.exists():
        raise SimulationError(f"no results in {workdir}\n{log_tail(workdir / 'sim.log')}")
    results = json.loads(results_path.read_text())
    if len(results) != len(runs):
        raise SimulationError(f"{len(results)} of {len(runs)} runs finished in {workdir}\n"
                              f"{log_tail(workdir / 'sim.log')}")
    return results
