# Pushing per bias pin from kicked runs

import numpy as np
import pytest

import osc
from benchtools import ngspice
from benchtools.edges import MeasurementError

STEP = osc.TIME_STEP
BASE_HZ = 6.25e9
CELLS = set(osc.NEEDED)
NODES = {"xvco.gate_tail": 0.62, "ibias_prescaler": 0.71, "xbuffer.ngate": 0.55, "xbuffer.cm": 0.68,
         "xprescaler.gate_p": 0.71, "xbuffer.gp": 0.68}

# Tank per volt on each sensed node, and the volts each step moves them
SLOPES = {"xvco.gate_tail": -1.16e9, "ibias_prescaler": -111e6, "xbuffer.ngate": -100e6, "xbuffer.cm": -120e6}
MOVES = {"gate": {"xvco.gate_tail": 2.8e-3}, "prescaler": {"ibias_prescaler": 24e-3},
         "buffer": {"xbuffer.ngate": 5e-3, "xbuffer.cm": 8e-3}, "buffer_input": {"xbuffer.cm": 4e-3}}


# Gate start that the deck forces at time zero, below the baseline's operating point
FORCED_GATE = 0.62 - 0.4e-3


def write_run(folder, name, frequency, nodes):
    """A sustained tank and a tail gate still at its own operating point, and the sensed nodes at time zero."""
    time = np.arange(0, osc.PUSH_SETTLE + osc.PUSH_MEASURE, STEP)
    phase = 2 * np.pi * frequency * time
    outp, outn = 1.2 + 0.3 * np.sin(phase), 1.2 - 0.3 * np.sin(phase)
    gate = nodes["xvco.gate_tail"]
    columns = [time, outp, outn, np.full_like(time, -5e-3), np.full_like(time, gate)]
    np.savetxt(folder / name, np.column_stack(columns))
    stem = name.removesuffix(".txt")
    started = dict(nodes, **{"xvco.gate_tail": FORCED_GATE})
    np.savetxt(folder / f"{stem}_nodes.txt",
               np.column_stack([time] + [np.full_like(time, started[node]) for node in osc.sensed_nodes()]))
    return f"tail_gate_op = {gate:.9e}\ntail_gate_start = {FORCED_GATE:.9e}\n"


def fake_runs(monkeypatch, moves, steps=tuple(osc.PUSH_STEPS)):
    """Make ngspice.run write the baseline and each step's run, the tank moved by SLOPES times the nodes' moves."""
    def run(text, folder, name):
        for step, (_, node, _) in osc.PUSH_STEPS.items():
            assert f"istep_{step} 0 {node} dc 0" in text
        log_text = write_run(folder, "baseline.txt", BASE_HZ, NODES)
        for step in steps:
            nodes = {node: value + moves[step].get(node, 0.0) for node, value in NODES.items()}
            change = sum(SLOPES[node] * value for node, value in moves[step].items())
            log_text += write_run(folder, f"{step}.txt", BASE_HZ + change, nodes)
        return log_text
    monkeypatch.setattr(ngspice, "run", run)


def test_the_deck_steps_one_node_a_case_and_writes_the_sensed_nodes():
    names = {"baseline.txt": None, **{f"{step}.txt": step for step in osc.PUSH_STEPS}}
    text = osc.push_deck(["header.spice", "cells.spice"], CELLS, 1.2, 10, 0.539, names, 6.5e-9)
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    points = [index for index, line in enumerate(lines) if line.startswith("op")]
    print(f"{len(trans)} transients and {len(points)} operating points in the pushing deck")
    assert len(trans) == len(names) + 1 and len(points) == len(names)

    # The first case reads the start step in a short run; every case takes its own operating point and read
    start, reads = trans[0], trans[1:]
    assert points[0] < start < reads[0] < points[1]
    for (name, stepped), at, read in zip(names.items(), points, reads):
        for end in (at, read):
            alters = lines[end - len(osc.PUSH_STEPS):end]
            for step, (_, _, size) in osc.PUSH_STEPS.items():
                assert f"alter istep_{step} dc={size if step == stepped else 0:.4e}" in alters
        assert at < read
        assert lines[read + 1].startswith(f"wrdata {name} ")
        assert lines[read + 2].startswith(f"wrdata {name.removesuffix('.txt')}_nodes.txt")
    assert "let tail_start = $tail_gate_op - ($tail_gate_step)" in lines
    assert lines.index(".save v(xvco.gate_tail) v(ibias_prescaler) v(xbuffer.ngate) v(xbuffer.cm) "
                       "v(xprescaler.gate_p) v(xbuffer.gp)") < lines.index(".control")


def test_pushing_solves_each_path_on_its_sensed_nodes(tmp_path, monkeypatch):
    fake_runs(monkeypatch, MOVES)
    figures = osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items() if not isinstance(value, dict)))
    for node, slope in SLOPES.items():
        assert figures["hz_per_v"][node] == pytest.approx(slope, rel=2e-3)
    assert figures["gate_hz_per_v"] == pytest.approx(SLOPES["xvco.gate_tail"], rel=2e-3)
    for path in ("gate", "prescaler", "buffer"):
        size = osc.PUSH_STEPS[path][2]
        change = sum(SLOPES[node] * value for node, value in MOVES[path].items())
        assert figures[f"{path}_hz_per_a"] == pytest.approx(change / size, rel=2e-3)
    assert figures["frequency_hz"] == pytest.approx(BASE_HZ, rel=1e-6)
    assert figures["moved_v"]["buffer"]["xbuffer.cm"] == pytest.approx(8e-3)
    assert figures["moved_v"]["buffer"]["xbuffer.gp"] == pytest.approx(0.0, abs=1e-12)
    assert figures["moved_v"]["gate"]["xvco.gate_tail"] == pytest.approx(MOVES["gate"]["xvco.gate_tail"])
    assert figures["gate_offset_v"] == pytest.approx(0.0, abs=1e-9)


def test_a_step_within_the_resolution_is_refused_and_never_a_zero(tmp_path, monkeypatch):
    moves = dict(MOVES, prescaler={"ibias_prescaler": 1e-6})
    fake_runs(monkeypatch, moves)
    with pytest.raises(MeasurementError, match="ibias_prescaler"):
        osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)


def test_steps_that_cannot_tell_two_nodes_apart_are_refused(tmp_path, monkeypatch):
    moves = dict(MOVES, buffer_input={"xbuffer.ngate": 2.5e-3, "xbuffer.cm": 4e-3})
    fake_runs(monkeypatch, moves)
    with pytest.raises(MeasurementError, match="tell the nodes apart"):
        osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)


def test_a_missing_run_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: "")
    with pytest.raises(ngspice.SimulationError):
        osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path)


def test_a_subset_of_steps_gives_the_pins_and_no_pushing_per_volt_for_a_path_it_leaves_short(tmp_path, monkeypatch):
    steps = ("gate", "prescaler", "buffer")
    fake_runs(monkeypatch, MOVES, steps)
    figures = osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path, steps=steps)
    for name in ("gate_hz_per_v", "prescaler_hz_per_a", "buffer_hz_per_a"):
        assert np.isfinite(figures[name])
    assert "buffer_hz_per_v" not in figures and "buffer_input" not in figures["changes_hz"]
    with pytest.raises(ValueError):
        osc.pushing([], CELLS, 1.2, 10, 0.539, tmp_path, steps=("gate", "nostep"))
