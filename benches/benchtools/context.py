"""Where a bench runs: under sign-off or by hand."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import cpu
from .ngspice import SimulationError, corner_header

ROOT = Path(__file__).resolve().parents[2]


class Context:
    """Corner header, cell netlist text and work folder of one bench run."""

    def __init__(self, bench, argv=None, parser=None):
        # Print the CPU time at exit for a bench run from its command line
        if argv is None:
            cpu.report_at_exit()

        # Parse a bench's own parser strictly, and otherwise pass unknown options on in extra
        strict = parser is not None
        parser = parser or argparse.ArgumentParser(description=f"{bench} bench")
        parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"),
                            help="corner for a hand run (sign-off sets its own)")
        parser.add_argument("--folder", help=f"work folder for a hand run (build/runs/{bench}/CORNER)")
        if strict:
            self.args, self.extra = parser.parse_args(argv), []
        else:
            self.args, self.extra = parser.parse_known_args(argv)

        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header or netlist:
            if not (header and netlist):
                raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.header_path = Path(header)
            self.netlist_path = Path(netlist)
            self.folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.signoff = True
        else:
            self.corner = self.args.corner
            if self.args.folder:
                self.folder = Path(self.args.folder).resolve()
            else:
                self.folder = ROOT / "build" / "runs" / bench / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header_path = self.folder / "header.spice"
            self.header_path.write_text(corner_header(self.corner)
                                        + f".include {ROOT / 'design' / 'coil.lib'}\n")
            self.netlist_path = self.folder / "cells.spice"
            netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
            if not netlists:
                raise SimulationError("no cell netlists in build/netlist; run make netlist")

            # Take the drawn prescaler from its extraction, as sign-off does, once it is built
            extracted = ROOT / "build" / "extracted" / "prescaler_merged.spice"
            if extracted.exists():
                netlists = [extracted if path.name == "prescaler.spice" else path for path in netlists]
                print(f"{bench}: prescaler from {extracted.relative_to(ROOT)}", file=sys.stderr)
            else:
                print(f"{bench}: prescaler from its schematic; make extract draws and extracts it",
                      file=sys.stderr)
            self.netlist_path.write_text("".join(path.read_text() for path in netlists))
            self.vdd = {"tt": 1.2, "slow": 1.14, "fast": 1.26}[self.corner]
            self.signoff = False

        self.header = self.header_path.read_text()
        self.netlist = self.netlist_path.read_text()

    def includes(self):
        """Deck lines that bring in the corner, the models and the cells."""
        return f".include {self.header_path.resolve()}\n.include {self.netlist_path.resolve()}\n"

    def has_cell(self, name):
        """Whether the netlist in use holds the named cell."""
        return re.search(rf"^\.subckt\s+{re.escape(name)}\s", self.netlist, re.M | re.I) is not None

    def log(self, message):
        print(message, file=sys.stderr, flush=True)
