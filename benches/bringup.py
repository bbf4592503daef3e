#!/usr/bin/env python3
"""C bring-up on the controller model"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# Append benches/ behind the root, where its model.py would hide the model package
sys.path.append(str(ROOT / "benches"))

from benchtools import cpu  # noqa: E402
from model import params as model_params  # noqa: E402
from model import registers  # noqa: E402
from model.controller import Controller  # noqa: E402
from tb import firmware  # noqa: E402

# Cycles the model runs on after a lock, to see that it holds
HOLD_CYCLES = 200


def log(message):
    print(message, file=sys.stderr, flush=True)


def run(params_path, fref_hz, folder, settings=None, dead_oscillator=False):
    """Run the C bring-up on the controller model, write its record in folder and return it.

    lock_us counts from the model's reset to the rise of locked, and is None
    unless the C returned ok.
    """
    params_path = Path(params_path)
    controller = Controller(model_params.load(params_path), fref_hz, dead_oscillator=dead_oscillator)
    platform = firmware.Platform(controller.read, controller.write)
    start = cpu.seconds()
    code, report = platform.bringup(settings)
    name = firmware.result_name(code)

    # Hold a lock for a while and see that it stays
    lock_s = controller.locked_at_s
    held = None
    if name == "ok":
        controller.run(HOLD_CYCLES)
        held = bool(controller.q.locked and not controller.q.lost_lock)

    result = {
        "code": code,
        "result": name,
        "band": report["band"],
        "trim": report["trim"],
        "gain": report["gain"],
        "status": report["status"],
        "state": registers.STATE_NAMES.get(report["state"], report["state"]),
        "fail": registers.FAIL_NAMES.get(report["fail"], report["fail"]),
        "loss": registers.LOSS_NAMES.get(report["loss"], report["loss"]),
        "polls": report["polls"],
        "accesses": platform.accesses,
        "lock_us": lock_s * 1e6 if name == "ok" and lock_s is not None else None,
        "held": held,
        "vctrl_v": float(controller.loop.vctrl),
        "cycles": controller.cycles,
        "fref_hz": float(fref_hz),
        "params": str(params_path),
        "cpu_s": cpu.seconds() - start,
    }
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"bringup_{fref_hz / 1e6:.4f}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser(description="run the C bring-up on the controller model")
    parser.add_argument("--params", required=True, help="parameter set (JSON)")
    parser.add_argument("--fref", required=True, type=float, help="reference frequency in Hz")
    parser.add_argument("--expect", default="ok", help="the result the C must return (default ok)")
    parser.add_argument("--folder", help="record folder (default build/runs/bringup/NAME)")
    args = parser.parse_args()
    cpu.report_at_exit()

    params = Path(args.params)
    if not params.is_file():
        parser.error(f"no parameter set {params}")
    known = firmware.results()
    if args.expect not in known:
        parser.error(f"--expect {args.expect} is none of {', '.join(known)}")
    folder = Path(args.folder) if args.folder else ROOT / "build" / "runs" / "bringup" / params.stem

    # Run the C on the model
    log(f"bring-up of {params} at {args.fref / 1e6:.4f} MHz, record in {folder}")
    result = run(params, args.fref, folder)
    log(f"C returned {result['result']} ({result['code']}) after {result['polls']} polls, "
        f"state {result['state']}, failure {result['fail']}")

    # Print the figures
    print(f"result = {result['result']}")
    for name in ("code", "band", "trim", "gain", "status", "polls", "cycles"):
        print(f"{name} = {result[name]}")
    if result["lock_us"] is not None:
        print(f"lock_us = {result['lock_us']:.3f}")
        print(f"held = {int(result['held'])}")
    print(f"vctrl_v = {result['vctrl_v']:.4f}")

    if result["result"] != args.expect:
        log(f"bring-up: expected {args.expect}, the C returned {result['result']}")
        return 1
    if result["held"] is False:
        log("bring-up: the lock did not hold")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
