"""Prescaler range edge and sensitivity searches"""

import threading
import time

import numpy as np
import pytest

import prescaler

BAND = 5.5e9 + 0.1e9 * np.arange(14)
PROBES = (BAND[0], BAND[-1], BAND[7])


def recorder(passes):
    """A fake single-point divider that keeps the frequencies it was asked for."""
    calls = []

    def divides(frequency):
        calls.append(frequency)
        return passes(frequency)

    return divides, calls


def threshold_divider(threshold):
    """A fake divider that divides wherever the drive reaches threshold(frequency)."""
    calls = []

    def divides(frequencies, amplitude):
        calls.append((list(frequencies), amplitude))
        return [amplitude >= threshold(frequency) for frequency in frequencies]

    return divides, calls


def confirmed(calls, amplitude):
    """Band points run at amplitude by confirms, which run more than one point a call."""
    return {frequency for frequencies, level in calls if level == amplitude and len(frequencies) > 1
            for frequency in frequencies}


# Range edges
def test_range_edge_refines_the_first_failure():
    divides, calls = recorder(lambda frequency: 3.0e9 <= frequency <= 10.2e9)
    edge, bound = prescaler.range_edge(divides, 6.8e9, (7.5e9, 9.0e9, 12.0e9), 2)
    assert (edge, bound) == (pytest.approx(9.75e9), False)
    assert calls == pytest.approx([7.5e9, 9.0e9, 12.0e9, 10.5e9, 9.75e9])


def test_range_edge_reports_the_bound_without_a_failure():
    divides, calls = recorder(lambda frequency: True)
    assert prescaler.range_edge(divides, 5.5e9, (4.5e9, 2.5e9), 2) == (2.5e9, True)
    assert calls == [4.5e9, 2.5e9]


def test_range_edge_keeps_the_row_end_when_the_first_step_fails():
    divides, calls = recorder(lambda frequency: frequency <= 7.0e9)
    assert prescaler.range_edge(divides, 6.8e9, (7.5e9, 9.0e9), 0) == (6.8e9, False)
    assert calls == [7.5e9]
    edge, bound = prescaler.range_edge(divides, 6.8e9, (7.5e9, 9.0e9), 2)
    assert (edge, bound) == (pytest.approx(6.975e9), False)


def test_range_edge_stops_at_the_first_failure_of_a_broken_run():
    # A pass beyond a failure is never reached, so the run stays unbroken
    divides, calls = recorder(lambda frequency: frequency not in (9.0e9,))
    edge, bound = prescaler.range_edge(divides, 6.8e9, (7.5e9, 9.0e9, 12.0e9), 1)
    assert (edge, bound) == (pytest.approx(8.25e9), False)
    assert 12.0e9 not in calls


def test_range_edge_with_no_search_points_is_its_own_bound():
    divides, calls = recorder(lambda frequency: False)
    assert prescaler.range_edge(divides, 6.8e9, (), 2) == (6.8e9, True)
    assert calls == []


# Sensitivity
def test_smallest_drive_bisects_on_the_probes_and_confirms():
    def threshold(frequency):
        return 0.08 + 0.2 * abs(frequency - 6.2e9) / 1e9

    divides, calls = threshold_divider(threshold)
    found = prescaler.smallest_drive(divides, BAND, PROBES, 0.5, 5)
    assert found == pytest.approx(0.234375)
    assert all(amplitude >= threshold(frequency) for frequency in BAND for amplitude in [found])

    # Five steps on the probes, then one confirm over the band in pairs
    steps = [call for call in calls if len(call[0]) == 1]
    assert sorted({amplitude for _, amplitude in steps}) == pytest.approx(
        [0.125, 0.1875, 0.21875, 0.234375, 0.25])
    assert confirmed(calls, found) == set(BAND)
    assert all(len(frequencies) == 2 for frequencies, amplitude in calls if amplitude == found and
               len(frequencies) > 1)


def test_smallest_drive_tries_the_last_failing_probe_first():
    divides, calls = threshold_divider(lambda frequency: 0.3 if frequency == BAND[-1] else 0.1)
    assert prescaler.smallest_drive(divides, BAND, PROBES, 0.5, 5) == pytest.approx(0.3125)
    first = {}
    for frequencies, amplitude in calls:
        first.setdefault(amplitude, frequencies[0])
    assert first[0.25] == BAND[0]
    assert first[0.375] == BAND[-1]
    assert first[0.3125] == BAND[-1]


def test_smallest_drive_steps_up_on_a_failed_confirm():
    # 5.9 GHz is no probe, so only the confirm sees it
    divides, calls = threshold_divider(lambda frequency: 0.3 if abs(frequency - 5.9e9) < 1 else 0.1)
    assert prescaler.smallest_drive(divides, BAND, PROBES, 0.5, 5) == 0.5
    confirms = sorted({amplitude for frequencies, amplitude in calls if len(frequencies) > 1})
    assert confirms == pytest.approx([0.109375, 0.125, 0.25, 0.5])

    # Each failed confirm stops at the pair that holds 5.9 GHz
    for amplitude in confirms[:-1]:
        assert 5.9e9 in confirmed(calls, amplitude)
        assert confirmed(calls, amplitude) != set(BAND)
    assert confirmed(calls, 0.5) == set(BAND)


def test_confirm_runs_first_points_then_the_band_ends_inward():
    divides, calls = threshold_divider(lambda frequency: 0.0)
    assert prescaler.divides_everywhere(divides, BAND, 0.2, first=[BAND[7]])
    order = [frequency for frequencies, _ in calls for frequency in frequencies]
    assert sorted(order) == sorted(BAND)
    assert order[:3] == [BAND[7], BAND[0], BAND[-1]]


def test_confirm_stops_at_the_first_miss():
    divides, calls = threshold_divider(lambda frequency: 0.3 if frequency == BAND[0] else 0.0)
    assert not prescaler.divides_everywhere(divides, BAND, 0.2)
    assert len(calls) == 1
    assert prescaler.divides_everywhere(divides, BAND, 0.3)


def test_smallest_drive_is_none_when_the_full_drive_misses():
    divides, _ = threshold_divider(lambda frequency: 0.6 if frequency == BAND[3] else 0.1)
    assert prescaler.smallest_drive(divides, BAND, PROBES, 0.5, 4) is None


def test_smallest_drive_result_always_divided_everywhere():
    rng = np.random.default_rng(7)
    for _ in range(50):
        levels = dict(zip(BAND, rng.uniform(0.02, 0.5, BAND.size)))
        divides, calls = threshold_divider(lambda frequency: levels[frequency])
        found = prescaler.smallest_drive(divides, BAND, PROBES, 0.5, 5)
        assert found is not None
        assert all(found >= level for level in levels.values())
        assert confirmed(calls, found) == set(BAND)


# Probe and search glue, with the simulation replaced
def cell_netlist(tmp_path):
    names = ("prescaler", "cml_divider", "cml_to_cmos", "tspc_divider", "bias")
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in names))
    return path


@pytest.fixture
def fake_points(monkeypatch):
    """Replace the transient with a threshold model and keep what each call saw."""
    state = {"calls": [], "running": 0, "most": 0, "lock": threading.Lock(),
             "threshold": lambda frequency: 0.1 if frequency <= 10.0e9 else 1.0}

    def measure(chain, files, bench, dut, frequency, amplitude, common, resistance, name):
        with state["lock"]:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
            state["calls"].append((frequency, amplitude, files[2]))
        time.sleep(0.002)
        with state["lock"]:
            state["running"] -= 1
        cycles = 32 if amplitude >= state["threshold"](frequency) else 31
        return {"frequency": frequency, "cycles": cycles, "miscount": cycles != 32}

    monkeypatch.setattr(prescaler, "measure_point", measure)
    return state


def test_probe_runs_each_point_once_in_its_own_folder(tmp_path, fake_points):
    netlist = cell_netlist(tmp_path)
    probe = prescaler.Probe((tmp_path / "header.spice", netlist, tmp_path), 1.2, tmp_path / "search")
    probe.record([{"frequency": 6.0e9, "miscount": False}], 0.5)
    assert probe([6.0e9, 6.1e9, 6.2e9], 0.5) == [True, True, True]
    assert probe([6.1e9], 0.5) == [True]
    assert probe([6.1e9], 0.05) == [False]
    runs = [(frequency, amplitude) for frequency, amplitude, _ in fake_points["calls"]]
    assert sorted(runs) == [(6.1e9, 0.05), (6.1e9, 0.5), (6.2e9, 0.5)]
    folders = [folder for _, _, folder in fake_points["calls"]]
    assert len(set(folders)) == len(folders)
    assert all(folder.parent == tmp_path / "search" for folder in folders)


def test_search_margins_known_answer(tmp_path, fake_points):
    netlist = cell_netlist(tmp_path)
    files = (tmp_path / "header.spice", netlist, tmp_path)
    rows = [{"frequency": frequency, "miscount": False} for frequency in BAND]
    low, high, sensitivity = prescaler.search_margins(files, 1.2, tmp_path / "search", rows, BAND, 0.5, 0,
                                                      walk=True)
    assert low == pytest.approx(2.5e9)
    assert high == pytest.approx(9.75e9)
    assert sensitivity == pytest.approx(0.125)

    # Never more than two simulations at once, and no band point run again at the drive
    assert fake_points["most"] <= 2
    assert not [call for call in fake_points["calls"] if call[1] == 0.5 and call[0] in set(BAND)]


def test_search_margins_skips_a_missed_row(tmp_path, fake_points, capsys):
    netlist = cell_netlist(tmp_path)
    files = (tmp_path / "header.spice", netlist, tmp_path)
    rows = [{"frequency": frequency, "miscount": frequency == BAND[2]} for frequency in BAND]
    assert prescaler.search_margins(files, 1.2, tmp_path / "search", rows, BAND, 0.5, 1) is None
    assert fake_points["calls"] == []
    assert "misses" in capsys.readouterr().err


def test_search_margins_walks_only_when_asked(tmp_path, fake_points):
    netlist = cell_netlist(tmp_path)
    files = (tmp_path / "header.spice", netlist, tmp_path)
    rows = [{"frequency": frequency, "miscount": False} for frequency in BAND]
    low, high, sensitivity = prescaler.search_margins(files, 1.2, tmp_path / "search", rows, BAND, 0.5, 0)
    assert (low, high) == (None, None)
    assert sensitivity == pytest.approx(0.125)
    assert all(BAND[0] <= frequency <= BAND[-1] for frequency, _, _ in fake_points["calls"])
