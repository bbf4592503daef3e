# Pump and spur bench measurements

import math

import numpy as np
import pytest

from benchtools.edges import MeasurementError
from benchtools.ngspice import SimulationError
from pump import (EDGE, PERIOD, charge_window, feedback_edges, level_sweep, pump_figures, read_currents, read_figures,
                  worst_magnitude)
from spur import CYCLES, filter_nodes, locked_offset, locked_reference, ripple_amplitude


def test_static_error_of_a_known_net_charge():
    # Check 1.6 fC over 2 cycles at 80 uA, which is 10 ps a cycle
    mismatch, static = pump_figures(1.6e-15, 80e-6, 80e-6, 2)
    assert static == pytest.approx(-10e-12, rel=1e-9)
    assert mismatch == pytest.approx(0.0, abs=1e-12)


def test_static_error_sign_follows_the_charge():
    _, lead = pump_figures(2e-15, 80e-6, 80e-6, 2)
    _, lag = pump_figures(-2e-15, 80e-6, 80e-6, 2)
    assert lead == pytest.approx(-lag)
    assert lag > 0


def test_mismatch_of_known_currents_in_both_orders():
    high, _ = pump_figures(0.0, 82e-6, 78e-6, 2)
    low, _ = pump_figures(0.0, 78e-6, 82e-6, 2)
    assert high == pytest.approx(5.0, rel=1e-9)
    assert low == pytest.approx(-5.0, rel=1e-9)


def test_static_error_takes_the_slope_of_the_side_it_lands_on():
    # Check 0.9 fC a cycle short of up at 90 uA up and 70 uA dn, which is fb 10 ps late
    _, late = pump_figures(-1.8e-15, 90e-6, 70e-6, 2)
    assert late == pytest.approx(10e-12, rel=1e-9)

    # Check 0.7 fC a cycle over, which is fb 10 ps early on the dn slope
    _, early = pump_figures(1.4e-15, 90e-6, 70e-6, 2)
    assert early == pytest.approx(-10e-12, rel=1e-9)


def test_static_error_counts_the_measured_offset():
    # Check a zero charge with fb 5 ps late, which is the balance itself
    _, static = pump_figures(0.0, 80e-6, 60e-6, 2, offset=5e-12)
    assert static == pytest.approx(5e-12, rel=1e-9)

    # Check fb 4 ps early with 0.12 fC a cycle over, which balances 6 ps early
    _, static = pump_figures(0.24e-15, 90e-6, 60e-6, 2, offset=-4e-12)
    assert static == pytest.approx(-6e-12, rel=1e-9)

    # Check fb 4 ps late with 0.18 fC a cycle short, which balances 6 ps late
    _, static = pump_figures(-0.36e-15, 90e-6, 60e-6, 2, offset=4e-12)
    assert static == pytest.approx(6e-12, rel=1e-9)


def test_pump_figures_reject_bad_inputs():
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, 80e-6, 80e-6, 0)
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, -80e-6, 80e-6, 2)
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, 80e-6, 0.0, 2)
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, 80e-6, 80e-6, 2, offset=math.nan)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([-30e-12, 20e-12]) == pytest.approx(30e-12)
    assert worst_magnitude([20e-12, -30e-12]) == pytest.approx(30e-12)
    assert worst_magnitude([5.0, -1.0, 4.0]) == pytest.approx(5.0)
    assert worst_magnitude([-1.0, 5.0]) == pytest.approx(5.0)


def test_worst_magnitude_rejects_empty_or_garbled():
    with pytest.raises(MeasurementError):
        worst_magnitude([])
    with pytest.raises(MeasurementError):
        worst_magnitude([1.0, math.nan])


def test_read_figures_of_a_log():
    log = "noise\ncharge_0 = -1.5e-15\ncharge_1 = 2.0e-15\n up_width_0 = 1.5e-10\nup_width_1 = 1.6e-10\n"
    table = read_figures(log, ("charge", "up_width"), 2)
    assert table["charge"] == [-1.5e-15, 2.0e-15]
    assert table["up_width"] == [1.5e-10, 1.6e-10]


def test_read_figures_fails_on_missing_or_garbled_values():
    with pytest.raises(MeasurementError):
        read_figures("charge_0 = 1e-15\n", ("charge",), 2)
    with pytest.raises(MeasurementError):
        read_figures("charge_0 = failed\n", ("charge",), 1)
    with pytest.raises(MeasurementError):
        read_figures("charge_0 = nan\n", ("charge",), 1)


def test_feedback_edges_after_the_earliest_repeat_at_the_period():
    times = [0.2e-9, 0.6e-9, 0.6e-9 + PERIOD + 40e-12, 0.6e-9 + 2 * PERIOD + 40e-12]
    found = feedback_edges(times, 0.4e-9, 4)
    expected = [0.6e-9] + [0.6e-9 + PERIOD + 40e-12 + cycle * PERIOD for cycle in range(3)]
    assert found == pytest.approx(expected, abs=1e-15)


def test_feedback_edges_fail_on_a_lost_toggle_or_too_few_edges():
    with pytest.raises(MeasurementError):
        feedback_edges([0.6e-9, 0.6e-9 + 2 * PERIOD], 0.4e-9, 3)
    with pytest.raises(MeasurementError):
        feedback_edges([0.6e-9, 0.6e-9 + PERIOD / 2], 0.4e-9, 3)
    with pytest.raises(MeasurementError):
        feedback_edges([0.2e-9, 0.6e-9], 0.4e-9, 3)
    with pytest.raises(MeasurementError):
        feedback_edges([0.6e-9, math.nan], 0.4e-9, 3)


def test_charge_window_opens_after_the_settling_pulse():
    first = 0.6e-9
    times = [first, first + PERIOD + 40e-12, first + 2 * PERIOD + 40e-12]
    start, end, measured = charge_window(times)
    assert start == pytest.approx(first + PERIOD / 4, abs=1e-16)
    assert end - start == pytest.approx(2 * PERIOD, abs=1e-16)
    assert measured == pytest.approx(times[1:], abs=1e-16)

    # Check that both measured pulses lie inside the window with room for the overlap
    assert start < measured[0] - PERIOD / 2 and measured[-1] + PERIOD / 8 < end


def test_charge_window_rejects_a_wrong_count_or_spacing():
    with pytest.raises(MeasurementError):
        charge_window([0.6e-9, 0.6e-9 + PERIOD])
    with pytest.raises(MeasurementError):
        charge_window([0.6e-9, 0.6e-9 + PERIOD, 0.6e-9 + 3 * PERIOD])
    with pytest.raises(MeasurementError):
        charge_window([0.6e-9, math.nan, 0.6e-9 + 2 * PERIOD])


def test_level_sweep_of_even_levels():
    assert level_sweep([0.30, 0.575, 0.85]) == "dc Vout 0.3 0.85 0.275"
    assert level_sweep([0.575]) == "dc Vout 0.575 0.575 0.1"
    with pytest.raises(MeasurementError):
        level_sweep([0.30, 0.60, 0.85])
    with pytest.raises(MeasurementError):
        level_sweep([0.85, 0.575, 0.30])


def test_read_currents_of_a_sweep_file(tmp_path):
    path = tmp_path / "pump_up.txt"
    path.write_text(" 3.0e-01 8.1e-05 -4.0e-05\n 5.75e-01 8.4e-05 -4.0e-05\n 8.5e-01 8.5e-05 -4.0e-05\n")
    current, r1 = read_currents(path, [0.30, 0.575, 0.85])
    assert list(current) == pytest.approx([81e-6, 84e-6, 85e-6])
    assert r1[0] == pytest.approx(-40e-6)


def test_read_currents_fails_on_other_levels_or_a_missing_file(tmp_path):
    path = tmp_path / "pump_dn.txt"
    path.write_text(" 3.0e-01 -8.1e-05 -4.0e-05\n 5.75e-01 -8.4e-05 -4.0e-05\n")
    with pytest.raises(MeasurementError):
        read_currents(path, [0.30, 0.575, 0.85])
    with pytest.raises(SimulationError):
        read_currents(tmp_path / "absent.txt", [0.30])


def test_locked_reference_leads_fb_by_the_static_error():
    first, second = 0.7e-9, 0.7e-9 + PERIOD + 30e-12
    late = locked_reference([first, second], 12e-12, CYCLES)
    early = locked_reference([first, second], -12e-12, CYCLES)
    assert len(late) == CYCLES
    assert late[0] == pytest.approx(first - 12e-12 - EDGE / 2, abs=1e-16)
    assert late[-1] == pytest.approx(second + (CYCLES - 2) * PERIOD - 12e-12 - EDGE / 2, abs=1e-16)
    assert early - late == pytest.approx(np.full(CYCLES, 24e-12), abs=1e-16)

    # Check that a ref input seen 2 ps late moves the source 2 ps earlier
    lagging = locked_reference([first, second], 12e-12, CYCLES, placed=-2e-12)
    assert lagging - late == pytest.approx(np.full(CYCLES, -2e-12), abs=1e-16)


def test_locked_reference_rejects_bad_inputs():
    with pytest.raises(MeasurementError):
        locked_reference([0.7e-9, 0.7e-9 + PERIOD], math.nan, CYCLES)
    with pytest.raises(MeasurementError):
        locked_reference([0.7e-9, 0.7e-9 + PERIOD], PERIOD / 4, CYCLES)
    with pytest.raises(MeasurementError):
        locked_reference([0.7e-9], 10e-12, CYCLES)
    with pytest.raises(MeasurementError):
        locked_reference([0.7e-9, 0.7e-9 + PERIOD], 10e-12, CYCLES, placed=math.inf)


def square_wave(time, edges_at, supply):
    level = np.zeros_like(time)
    for edge in edges_at:
        level[(time >= edge) & (time < edge + PERIOD / 2)] = supply
    return level


def test_locked_offset_of_known_edges_in_both_directions():
    time = np.arange(0, 12 * PERIOD, 1e-12)
    ref_edges = [(cycle + 0.3) * PERIOD for cycle in range(11)]
    ref = square_wave(time, ref_edges, 1.2)
    late = square_wave(time, [edge + 7e-12 for edge in ref_edges], 1.2)
    early = square_wave(time, [edge - 7e-12 for edge in ref_edges], 1.2)
    assert locked_offset(time, ref, late, 1.2, 10) == pytest.approx(7e-12, abs=1e-12)
    assert locked_offset(time, ref, early, 1.2, 10) == pytest.approx(-7e-12, abs=1e-12)
    with pytest.raises(MeasurementError):
        locked_offset(time, ref, late, 1.2, 20)


def test_ripple_amplitude_ignores_a_drift():
    fref = 195.3125e6
    time = np.arange(0, 20 / fref, 1e-12)
    value = 0.6 + 2e3 * time + 50e-6 * np.sin(2 * np.pi * fref * time)
    assert ripple_amplitude(time, value, fref, 10) == pytest.approx(50e-6, rel=2e-2)
    assert ripple_amplitude(time, 0.6 + 2 * (value - 0.6 - 2e3 * time), fref, 10) == pytest.approx(100e-6, rel=2e-2)


def test_ripple_amplitude_fails_on_a_short_record():
    with pytest.raises(MeasurementError):
        ripple_amplitude(np.linspace(0, 1e-9, 3), np.zeros(3), 195e6, 10)


def test_filter_nodes_of_a_loopfilter_cell():
    netlist = """.subckt loopfilter vss pump vctrl
XC1 pump c1 cap_cmim w=10e-6 l=10e-6 m=1
XR1 c1 vss vss rppd w=1e-6 l=9.46e-6 m=1 b=0
XR3 pump vctrl vss rppd w=1e-6 l=9.46e-6 m=1 b=0
.ends
"""
    assert filter_nodes(netlist) == ["c1"]
    with pytest.raises(MeasurementError):
        filter_nodes(".subckt other a b\n.ends\n")
