import numpy as np
import pytest

from benchtools import tail
from benchtools.edges import MeasurementError
from model import registers


def test_gate_offset_reads_against_the_first_sample_and_refuses_a_moved_gate():
    time = np.linspace(0, 5e-9, 501)
    ripple = 0.5e-3 * np.sin(2 * np.pi * 12e9 * time)
    gate = 0.6 + ripple + 0.1e-3 * (time > 1e-9)
    assert tail.gate_offset(time, gate, [(2e-9, 5e-9)]) == pytest.approx(0.1e-3, abs=0.02e-3)
    with pytest.raises(MeasurementError, match="from its operating point"):
        tail.gate_offset(time, gate + 0.2e-3 * (time > 1e-9), [(2e-9, 5e-9)])

    with pytest.raises(MeasurementError):
        tail.gate_offset(time, gate, [])
    with pytest.raises(MeasurementError, match="outside the waveform"):
        tail.gate_offset(time, gate, [(2e-9, 6e-9)])


def test_bypass_lines_hold_the_gate_on_a_store_until_the_release():
    lines = tail.bypass_lines("xtop.xvco.gate_tail", 2e-9)
    text = "\n".join(lines)
    assert "stail_bypass xtop.xvco.gate_tail tail_store tail_bypass_on 0 tail_bypass_switch" in text
    assert "ctail_store tail_store 0 1u" in text
    assert "pwl(0 1 2.0000e-09 1 2.0010e-09 0)" in text

    # A long run keeps the store on throughout
    held = "\n".join(tail.bypass_lines("xvco.gate_tail", None))
    assert "vtail_bypass tail_bypass_on 0 1\n" in held
    assert "pwl" not in held


def test_logged_value_takes_exactly_one_value():
    log = "gate_op = 5.651349557143e-01\npole_hz             =  2.537021e+04\n"
    assert tail.logged_value(log, "gate_op") == pytest.approx(0.5651349557143)
    assert tail.logged_value(log, "pole_hz") == pytest.approx(25370.21)
    with pytest.raises(MeasurementError):
        tail.logged_value(log, "missing")
    with pytest.raises(MeasurementError):
        tail.logged_value(log + log, "gate_op")


def test_search_windows_follow_the_sequencer():
    first, span = tail.search_windows(registers.SEQUENCER, 196.875e6, 187.5e6)
    assert first == pytest.approx((200 - 1 - 16 + 24) * 2 / 196.875e6)
    assert span == pytest.approx((5 * (24 + 64) + 4 * (24 + 128)) * 2 / 187.5e6)
    assert first == pytest.approx(2.1029e-6, rel=1e-4)


def start_run(release=1.0e-6, stop=30e-6, residue=0.3e-3, tau=6e-6, enable=20e-9):
    """Gate charged through the bypass, then relaxing from residue above its operating point."""
    time = np.arange(0, stop, 5e-9)
    point = 0.565
    gate = np.where(time < enable, 0.0, point * (1 - np.exp(-(time - enable) / 50e-9)))
    after = time >= release
    gate = np.where(after, point + residue * np.exp(-(time - release) / tau), gate)
    bypass = np.where((time > enable) & (time < release), 1.2, 0.0)
    return time, gate, bypass, point


def test_start_figures_read_the_tank_error_from_the_gate():
    time, gate, bypass, point = start_run()
    first, span = 2.1e-6, 11.2e-6
    tau = 6e-6
    figures = tail.start_figures(time, gate, bypass, 20e-9, point, 1 / (2 * np.pi * tau), -1.2e9, first, span,
                                 1.2, 1.5e6, 3)
    assert figures["release_s"] == pytest.approx(1.0e-6 - 20e-9, abs=5e-9)
    expected = -1.2e9 * 0.3e-3 * np.exp(-(20e-9 + first - 1.0e-6) / tau)
    assert figures["error_hz"] == pytest.approx(expected, rel=1e-3)
    expected_change = 1.2e9 * 0.3e-3 * (np.exp(-(20e-9 + first - 1.0e-6) / tau)
                                        - np.exp(-(20e-9 + first + span - 1.0e-6) / tau))
    assert figures["change_hz"] == pytest.approx(expected_change, rel=1e-2)
    assert 0 < figures["settle_s"] < 1e-6


def test_start_figures_refuse_a_short_run_a_late_release_and_a_far_gate():
    time, gate, bypass, point = start_run(stop=12e-6)
    with pytest.raises(MeasurementError, match="time constants"):
        tail.start_figures(time, gate, bypass, 20e-9, point, 1 / (2 * np.pi * 6e-6), -1.2e9, 2.1e-6, 11.2e-6,
                           1.2, 1.5e6, 3)
    time, gate, bypass, point = start_run(release=2.5e-6)
    with pytest.raises(MeasurementError, match="first search window"):
        tail.start_figures(time, gate, bypass, 20e-9, point, 1 / (2 * np.pi * 6e-6), -1.2e9, 2.1e-6, 11.2e-6,
                           1.2, 1.5e6, 3)
    time, gate, bypass, point = start_run(residue=3e-3)
    with pytest.raises(MeasurementError, match="quarter count"):
        tail.start_figures(time, gate, bypass, 20e-9, point, 1 / (2 * np.pi * 6e-6), -1.2e9, 2.1e-6, 11.2e-6,
                           1.2, 1.5e6, 3)
