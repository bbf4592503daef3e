# Pushing per bias pin from kicked runs

import numpy as np
import pytest

import osc
from benchtools import ngspice
from benchtools.edges import MeasurementError

STEP = osc.TIME_STEP
BASE_HZ = 6.25e9
NODES = {"gate": 0.62, "prescaler": 0.71, "buffer": 0.55, "prescaler_input": 0.71, "buffer_input": 0.68}
CELLS = set(osc.NEEDED)


def write_run(folder, name, frequency, nodes):
    """A sustained tank and a still tail gate, as osc.measure reads them, and the sensed nodes."""
    time = np.arange(0, osc.PUSH_SETTLE + osc.PUSH_MEASURE, STEP)
    phase = 2 * np.pi * frequency * time
    outp, outn = 1.2 + 0.3 * np.sin(phase), 1.2 - 0.3 * np.sin(phase)
    columns = [time, outp, outn, np.full_like(time, -5e-3), np.full_like(time, 0.62)]
    np.savetxt(folder / name, np.column_stack(columns))
    stem = name.removesuffix(".txt")
    np.savetxt(folder / f"{stem}_nodes.txt",
               np.column_stack([time] + [np.full_like(time, value) for value in nodes.values()]))


def fake_runs(monkeypatch, changes, moved):
    """Make ngspice.run write the baseline and each step's run with the given tank and node changes."""
    def run(text, folder, name):
        for path in osc.PUSH_STEPS:
            assert f"istep_{path} 0 {osc.PUSH_STEPS[path][0]} dc 0" in text
        write_run(folder, "baseline.txt", BASE_HZ, NODES)
        for path in osc.PUSH_STEPS:
            nodes = dict(NODES)
            nodes[path] += moved[path]
            if path in osc.PUSH_INPUTS:
                nodes[f"{path}_input"] += moved[path] / 2
            write_run(folder, f"{path}.txt", BASE_HZ + changes[path], nodes)
        return ""
    monkeypatch.setattr(ngspice, "run", run)


def test_the_deck_steps_one_pin_a_case_and_writes_the_sensed_nodes():
    names = {"baseline.txt": None, **{f"{path}.txt": path for path in osc.PUSH_STEPS}}
    text = osc.push_deck(["header.spice", "cells.spice"], CELLS, 1.2, 10, 0.539, names, 6.5e-9)
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    print(f"{len(trans)} transients in the pushing deck")
    assert len(trans) == 4
    for (name, stepped), at in zip(names.items(), trans):
        alters = lines[at - len(osc.PUSH_STEPS):at]
        for path, (_, size) in osc.PUSH_STEPS.items():
            assert f"alter istep_{path} dc={size if path == stepped else 0:.4e}" in alters
        assert any(line.startswith(f"wrdata {name.removesuffix('.txt')}_nodes.txt") for line in lines[at:])
    assert lines.index(".save v(xvco.gate_tail) v(ibias_prescaler) v(xbuffer.ngate) v(xprescaler.gate_p) "
                       "v(xbuffer.gp)") < lines.index(".control")


def test_pushing_reads_each_step_against_the_baseline(tmp_path, monkeypatch):
    changes = {"gate": -3.3e6, "prescaler": -2.7e6, "buffer": -1.3e6}
    moved = {"gate": 2.8e-3, "prescaler": 24e-3, "buffer": 5e-3}
    fake_runs(monkeypatch, changes, moved)
    figures = osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    for path, (_, size) in osc.PUSH_STEPS.items():
        assert figures[f"{path}_hz_per_a"] == pytest.approx(changes[path] / size, rel=1e-3)
        assert figures[f"{path}_hz_per_v"] == pytest.approx(changes[path] / moved[path], rel=1e-3)
        assert figures[f"{path}_ohm"] == pytest.approx(moved[path] / size, rel=1e-6)
        if path in osc.PUSH_INPUTS:
            assert figures[f"{path}_input_hz_per_v"] == pytest.approx(2 * changes[path] / moved[path], rel=1e-3)
    assert figures["frequency_hz"] == pytest.approx(BASE_HZ, rel=1e-6)


def test_a_step_within_the_resolution_is_refused_and_never_a_zero(tmp_path, monkeypatch):
    changes = {"gate": -3.3e6, "prescaler": 0.0, "buffer": -1.3e6}
    moved = {"gate": 2.8e-3, "prescaler": 24e-3, "buffer": 5e-3}
    fake_runs(monkeypatch, changes, moved)
    with pytest.raises(MeasurementError, match="ibias_prescaler"):
        osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)


def test_a_missing_run_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: "")
    with pytest.raises(ngspice.SimulationError):
        osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)
