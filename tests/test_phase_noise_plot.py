# Phase noise plot from a model bench's work folder

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "phase_noise.py"
CURVES = ("oscillator", "pump", "filter", "total")
PARTS = ("tail", "prescaler_bias", "buffer_bias", "bias_paths", "filter_alone")
FIGURES = ("jitter_ps", "jitter_osc_ps", "jitter_pump_ps", "jitter_filter_ps", "jitter_tail_ps",
           "jitter_prescaler_bias_ps", "jitter_buffer_bias_ps", "jitter_bias_paths_ps")


def write_estimate(folder, parts=PARTS):
    offsets = np.logspace(4, 8, 41)
    level = (-100 - 20 * np.log10(offsets / 1e4)).tolist()
    record = {"corner": "tt", "run": str(folder), "band_hz": [1e4, 1e8], "offset_hz": offsets.tolist(),
              "lock": {"band": 10, "trim": 3, "vctrl": 0.54},
              "dbc_hz": {name: level for name in CURVES}, "free_running_dbc_hz": level,
              "dbc_hz_parts": {name: level for name in parts},
              "figures": {name: 0.5 for name in FIGURES}}
    (folder / "jitter").mkdir(parents=True)
    (folder / "jitter" / "phase_noise.json").write_text(json.dumps(record))


def draw(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_the_plot_draws_from_a_model_bench_folder(tmp_path):
    write_estimate(tmp_path / "model")
    result = draw("--folder", tmp_path / "model", "--out", tmp_path / "plot.png")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "plot.png").stat().st_size > 0


def test_an_estimate_without_the_bias_paths_is_refused(tmp_path):
    write_estimate(tmp_path / "model", parts=("tail", "filter_alone"))
    result = draw("--folder", tmp_path / "model", "--out", tmp_path / "plot.png")
    assert result.returncode != 0 and "prescaler_bias" in result.stderr
    assert draw("--folder", tmp_path / "none", "--out", tmp_path / "plot.png").returncode != 0
