#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from benchtools import ngspice  # noqa: E402

RUNS = ROOT / "build" / "runs"
OUT = ROOT / "doc"
FREF = 195.3125e6


def read_bands(path):
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["frequency_hz"])))
    return table


def tuning_curves(root, run):
    """Band table of the oscillator bench at each corner that has been run."""
    root = Path(root)
    corners = [corner for corner in ("slow", "tt", "fast") if (root / corner / "bands.csv").is_file()]
    if "tt" not in corners:
        raise SystemExit("no oscillator run at tt: python3 benches/osc.py --corner tt")
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.6), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, corners):
        for band, points in sorted(read_bands(root / corner / "bands.csv").items()):
            points = sorted(points)
            axis.plot([v for v, _ in points], [f / 1e9 for _, f in points], color=plt.cm.viridis(band / 15))
        axis.axhspan(6.0, 6.3, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Oscillator bands, schematic with the extracted prescaler (oscillator bench, {run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_curves.png", dpi=90)
    print(f"wrote {OUT / 'tuning_curves.png'} from {', '.join(corners)}")


def lock_transient(folder, run):
    """Edge offsets of both runs of the loop bench at tt beside the model, and the settling run's filter nodes."""
    folder = Path(folder)
    runs = {}
    for name in ("settling", "transistor"):
        path = folder / f"{name}_offsets.csv"
        runs[name] = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if runs[name].shape[1] < 3:
            raise SystemExit(f"{path} holds no model column")
    wave = ngspice.read_wrdata(folder / "settling" / "settling.dat", ("ref", "fb", "pump", "vctrl", "excess", "c1"))

    settle = np.loadtxt(folder / "settle_offsets.csv", delimiter=",", skiprows=1, ndmin=2)

    # Plot each run against its own cycle count, because both start from a 75 ps error
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.2))
    settling, transistor = runs["settling"], runs["transistor"]
    top.plot(np.arange(len(settling)), settling[:, 1] * 1e12, "o-", markersize=2,
             label="settling run (behavioural oscillator and dividers)")
    top.plot(np.arange(len(settling)), settling[:, 2] * 1e12, "--", color="0.3", label="model")
    top.plot(np.arange(len(transistor)), transistor[:, 1] * 1e12, "s", markersize=4,
             label="whole loop on transistors, ten cycles after its settled windows")
    top.axhline(0, color="0.6", linewidth=0.8)
    top.legend(fontsize=7)
    top.set_ylabel("fb - ref (ps)")
    top.set_xlabel("reference cycle after the phase step", fontsize=8)

    # Show the transistor run from its release to its settled windows
    middle.plot(np.arange(len(settle)), settle[:, 1] * 1e12, ".-", markersize=3, color="tab:green",
                label="whole loop on transistors from its release, started by initial conditions")
    middle.legend(fontsize=7)
    middle.set_ylabel("fb - ref (ps)")
    middle.set_xlabel("reference cycle after the release", fontsize=8)

    # Average each node over every reference cycle of the settling run
    cycles = settling[:, 0]
    for node, label in (("pump", "pump node"), ("vctrl", "vctrl")):
        means = []
        for begin, end in zip(cycles[:-1], cycles[1:]):
            window = (wave["time"] >= begin) & (wave["time"] <= end)
            means.append(np.trapezoid(wave[node][window], wave["time"][window]) / (end - begin))
        bottom.plot(np.arange(len(means)), np.array(means) * 1e3, label=label)
    bottom.legend(fontsize=8)
    bottom.set_ylabel("settling run, mean per cycle (mV)")
    bottom.set_xlabel("reference cycle after the phase step", fontsize=8)
    figure.suptitle("Loop at tt after a 75 ps phase error and model\n"
                    f"schematic with the extracted prescaler (bench loop, both runs, {run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png", dpi=90)
    print(f"wrote {OUT / 'lock_transient.png'} from {folder}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Datasheet plots from hand runs")
    parser.add_argument("--loop-folder", default=str(RUNS / "loop" / "tt"),
                        help="work folder of a run of the bench loop at tt")
    parser.add_argument("--osc-root", default=str(RUNS / "osc"),
                        help="folder that holds the oscillator bench's work folder of each corner")
    parser.add_argument("--run", default="hand runs", help="the run to name in the titles")
    parser.add_argument("--plot", choices=("all", "tuning", "lock"), default="all", help="which plot to draw")
    options = parser.parse_args()
    if options.plot in ("all", "tuning"):
        tuning_curves(options.osc_root, options.run)
    if options.plot in ("all", "lock"):
        lock_transient(options.loop_folder, options.run)
