"""Running ngspice decks from bench scripts."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Options of every run that reads or compares the oscillator's tank. At steps of about 3 ps the
# default reltol of 1e-3 pumps the tank's tail gate, whose ripple currents are large, and the
# tighter tolerance must hold wherever frequencies are compared, because it moves the tank too
# (design notes, "Tail gate free in every judged run").
TANK_OPTIONS = "method=trap reltol=1e-4"


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def write_spiceinit(folder):
    """Write a one-thread .spiceinit that loads the kit's compact models."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI_MODELS]
    text = "\n".join(lines) + "\n"

    # Runs in parallel threads share a folder, and ngspice reads the file as it starts, so an
    # existing file is left alone and a new one appears whole, never truncated while it is read
    path = Path(folder, ".spiceinit")
    if path.exists() and path.read_text() == text:
        return
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def corner_header(corner="tt"):
    """Model and corner lines for a hand-run deck, as signoff writes them."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    table = {
        "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 1.2),
        "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 125, 1.14),
        "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40, 1.26),
    }
    mos, res, cap, hbt, dio, temp, vdd = table[corner]
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def run(deck_text, folder, name="run", timeout_steps=None):
    """Run one deck in batch mode in its own folder and return its log text.

    A deck that ngspice cannot finish raises SimulationError, so a bench never
    reports a figure from a broken run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder))

    # Reap ngspice with wait4 to read the CPU time of this run alone
    with open(folder / f"{name}.log", "w+") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                   stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.seek(0)
        log = stream.read()
    cpu = usage.ru_utime + usage.ru_stime
    print(f"ngspice {folder.name}/{name}: {cpu:.1f} s of CPU", file=sys.stderr, flush=True)
    fatal = ("Error: measure", "simulation(s) aborted", "Timestep too small",
             "doAnalyses: TRAN:", "Unknown model type", "could not find a valid modelname",
             "Error on line", "unknown subckt")
    bad = [line for line in log.splitlines() if any(key in line for key in fatal)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} ({process.returncode}): "
                              + "; ".join(bad[:5]))
    return log


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with 'set wr_singlescale'.

    Returns a dict of numpy arrays, with 'time' first and then the names given.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, index + 1]
    return out


def subcircuit(netlist, name):
    """Element lines of one subcircuit as word lists, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"the netlist holds no {name} cell")
    text = re.sub(r"\n\+", " ", match.group(0))
    return [line.split() for line in text.splitlines()[1:-1] if line.strip() and line[0] not in "*."]
