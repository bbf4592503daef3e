#!/usr/bin/env python3
"""Setup check"""

import argparse
import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import name of each package in requirements.txt
PACKAGES = {"numpy": "numpy", "scipy": "scipy", "matplotlib": "matplotlib", "pytest": "pytest",
            "cocotb": "cocotb"}

TOOLS = {
    "test": [],
    "sim": ["ngspice", "xschem", "iverilog", "vvp"],
    "lint": ["verilator"],
}


def missing_packages():
    missing = []
    for name, module in PACKAGES.items():
        try:
            importlib.import_module(module)
        except ImportError:
            missing.append(name)
    return missing


def main():
    parser = argparse.ArgumentParser(description="Install the Python packages and check the tools a target needs")
    parser.add_argument("need", nargs="*", default=["test"], choices=sorted(TOOLS),
                        help="what the target runs: test (Python only), sim (benches), lint")
    options = parser.parse_args()
    problems = []

    # Install missing Python packages from requirements.txt
    missing = missing_packages()
    if missing:
        print(f"installing Python packages: {', '.join(missing)}", file=sys.stderr)
        result = subprocess.run([sys.executable, "-m", "pip", "install", "-q", "-r", str(ROOT / "requirements.txt")])
        if result.returncode != 0:
            problems.append("pip could not install requirements.txt")
        missing = missing_packages()
        if missing:
            problems.append(f"Python packages still missing: {', '.join(missing)}")

    # Check the tools that no registry gives
    for need in options.need:
        for tool in TOOLS[need]:
            if shutil.which(tool) is None:
                problems.append(f"{tool} is not on the PATH")
    if "sim" in options.need:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        if not kit.is_dir():
            problems.append(f"the IHP SG13G2 kit is not at {kit} (set PDK_ROOT)")

    if problems:
        for problem in problems:
            print(f"setup: {problem}", file=sys.stderr)
        return 1
    print(f"setup: everything needed for {', '.join(options.need)} is here", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
