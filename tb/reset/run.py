#!/usr/bin/env python3
"""Icarus reset test."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = ROOT / "rtl" / "clockgen_regs_pkg.sv"
TEST = Path(__file__).resolve().parent / "reset_test.sv"
RESULT = re.compile(r"^reset_unknowns = (\d+)$")


def sources():
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)
    if not PACKAGE.exists() or not others:
        raise FileNotFoundError(f"no logic sources under {ROOT / 'rtl'}")
    return [PACKAGE, *others, TEST]


def run(command, work):
    print("reset: " + " ".join(str(part) for part in command), file=sys.stderr)
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.stderr:
        print(result.stderr, end="", file=sys.stderr)
    return result


def main():
    parser = argparse.ArgumentParser(description="Compile and run the Icarus reset test.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "work" / "reset",
                        help="run folder (created)")
    arguments = parser.parse_args()

    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_test.vvp"
    image.unlink(missing_ok=True)

    # Compile the logic with the test
    try:
        files = sources()
    except FileNotFoundError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 2
    compiled = run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", *map(str, files)], work)
    if compiled.returncode != 0 or not image.exists():
        print(f"reset: iverilog failed with code {compiled.returncode}", file=sys.stderr)
        return 2

    # Run it and pick out the result
    simulated = run(["vvp", "-n", str(image)], work)
    count = None
    for line in simulated.stdout.splitlines():
        print(line, file=sys.stderr)
        match = RESULT.match(line.strip())
        if match:
            count = int(match.group(1))
    if simulated.returncode != 0:
        print(f"reset: vvp failed with code {simulated.returncode}", file=sys.stderr)
        return 2
    if count is None:
        print("reset: the test printed no reset_unknowns line", file=sys.stderr)
        return 2

    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
