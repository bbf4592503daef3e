# Pump and spur bench measurements

import math

import numpy as np
import pytest

from benchtools.edges import MeasurementError
from pump import PERIOD, pump_figures, read_figures, worst_magnitude
from spur import CYCLES, filter_nodes, lock_delay, ripple_amplitude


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


def test_pump_figures_reject_bad_inputs():
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, 80e-6, 80e-6, 0)
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, -80e-6, 80e-6, 2)
    with pytest.raises(MeasurementError):
        pump_figures(1e-15, 80e-6, 0.0, 2)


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


def test_lock_delay_follows_the_static_error():
    assert lock_delay(12e-12) == [12e-12] * CYCLES
    assert lock_delay(-12e-12) == [-12e-12] * CYCLES
    with pytest.raises(MeasurementError):
        lock_delay(math.nan)
    with pytest.raises(MeasurementError):
        lock_delay(PERIOD / 2)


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
