#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = (("oscillator", "oscillator", "tab:blue"), ("pump", "pump", "tab:orange"),
           ("filter", "loop filter and idle loads", "tab:green"), ("total", "total", "black"))
SHARES = {"oscillator": "jitter_osc_ps", "pump": "jitter_pump_ps", "filter": "jitter_filter_ps",
          "total": "jitter_ps"}

# Bias paths into the tank, each within the oscillator's part
PATHS = (("tail", "jitter_tail_ps", "bias through the tail gate", "tab:blue", "--"),
         ("prescaler_bias", "jitter_prescaler_bias_ps", "bias through the prescaler", "tab:red", "--"),
         ("buffer_bias", "jitter_buffer_bias_ps", "bias through the output buffer", "tab:purple", "--"),
         ("bias_paths", "jitter_bias_paths_ps", "bias paths together", "tab:brown", "-."))


def shown(path):
    """A run's folder as the reader will find it, relative to the project where it lies inside."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def plot(record, out, run=None):
    offsets = [value / 1e6 for value in record["offset_hz"]]
    figures = record["figures"]
    figure, axis = plt.subplots(figsize=(8.6, 4.2))
    for name, label, colour in SOURCES:
        axis.semilogx(offsets, record["dbc_hz"][name], color=colour, linewidth=1.6 if name == "total" else 1.2,
                      label=f"{label}, {figures[SHARES[name]]:.3f} ps")
    for name, share, label, colour, style in PATHS:
        axis.semilogx(offsets, record["dbc_hz_parts"][name], color=colour, linestyle=style, linewidth=1.0,
                      label=f"{label}, {figures[share]:.3f} ps")
    axis.semilogx(offsets, record["free_running_dbc_hz"], color="tab:blue", linestyle=":", linewidth=1.0,
                  label="oscillator, free running")
    low, high = (value / 1e6 for value in record["band_hz"])
    axis.set_xlim(low, high)
    axis.set_ylim(-170, -60)
    axis.grid(True, which="both", color="0.9")
    axis.set_xlabel("offset from 6.25 GHz (MHz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), title="jitter 10 kHz to 100 MHz",
                title_fontsize=7)
    lock = record["lock"]
    axis.set_title(f"Phase noise by source at {record['corner']}, estimate from the ISF and .noise\n"
                   f"band {lock['band']}, trim {lock['trim']}, vctrl {lock['vctrl']:.3f} V, "
                   f"run {run or shown(record['run'])}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90, bbox_inches="tight")
    plt.close(figure)


def estimate_file(folder=None, path=None):
    """The estimate's JSON, named directly or found in a model or jitter bench's work folder."""
    if path:
        return Path(path)
    folder = Path(folder or ROOT / "build" / "runs" / "model" / "tt")
    for candidate in (folder / "jitter" / "phase_noise.json", folder / "phase_noise.json"):
        if candidate.is_file():
            return candidate
    return folder / "jitter" / "phase_noise.json"


def main():
    parser = argparse.ArgumentParser(description="Draw L(f) by source from a jitter estimate")
    parser.add_argument("--folder", help="work folder of a model bench (or a jitter bench) run; "
                                         "build/runs/model/tt when neither this nor --json is given")
    parser.add_argument("--json", help="phase_noise.json that benches/jitter.py wrote")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    parser.add_argument("--run", help="the run to name in the title (default: the JSON's work folder)")
    args = parser.parse_args()
    path = estimate_file(args.folder, args.json)
    if not path.is_file():
        raise SystemExit(f"no {path}: python3 benches/model.py --corner tt writes it")
    record = json.loads(path.read_text())
    missing = [name for name, *_ in PATHS if name not in record.get("dbc_hz_parts", {})]
    if missing:
        raise SystemExit(f"{path} holds no curve for {', '.join(missing)}; it predates the bias paths")
    plot(record, args.out, args.run)
    print(f"wrote {args.out} from {shown(path)} ({record['corner']})")


if __name__ == "__main__":
    main()
