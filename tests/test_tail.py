import numpy as np
import pytest

from benchtools import ngspice, tail
from benchtools.edges import MeasurementError
from model import registers


def test_gate_offset_reads_against_the_operating_point_and_refuses_a_moved_gate():
    time = np.linspace(0, 5e-9, 501)
    ripple = 0.5e-3 * np.sin(2 * np.pi * 12e9 * time)
    point = 0.6
    gate = point - 0.4e-3 * (time < 1e-9) + ripple + 0.1e-3 * (time > 1e-9)
    assert tail.gate_offset(time, gate, [(2e-9, 5e-9)], point) == pytest.approx(0.1e-3, abs=0.02e-3)
    with pytest.raises(MeasurementError, match="from its operating point"):
        tail.gate_offset(time, gate + 0.2e-3 * (time > 1e-9), [(2e-9, 5e-9)], point)
    with pytest.raises(MeasurementError, match="from its operating point"):
        tail.gate_offset(time, gate, [(2e-9, 5e-9)], gate[0])
    with pytest.raises(MeasurementError, match="no operating point"):
        tail.gate_offset(time, gate, [(2e-9, 5e-9)], float("nan"))

    with pytest.raises(MeasurementError):
        tail.gate_offset(time, gate, [], point)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        tail.gate_offset(time, gate, [(2e-9, 6e-9)], point)


def test_start_lines_hold_nothing_on_the_gate():
    text = "\n".join(tail.start_lines("xtop.xvco.gate_tail"))
    assert ".ic v(xtop.xvco.gate_tail)={tail_gate_start}" in text
    assert not any(line.split()[0][0].lower() in "scvirb" for line in text.splitlines())


def test_start_control_takes_the_step_from_the_first_case(tmp_path):
    setup = ["alter vstep dc=0"]
    lines = tail.start_control("xvco.gate_tail", 2e-12, setup)
    assert lines.count(setup[0]) == 2
    assert lines.index("op") < lines.index("reset") < lines.index("meas tran tail_step_mean avg v(xvco.gate_tail) "
                                                                   "from=1.5e-09 to=2.5e-09")
    assert lines[-3:] == ["reset", "destroy all", ""]


# A gate behind a large resistor and capacitor, onto which a coupling capacitor puts a step at 0.2 ns
STEP_DECK = """* gate step
.subckt vco bias kick
rfilter bias gate_tail 600k
cfilter gate_tail 0 10p
ccouple kick gate_tail 40f
.ends
vbias bias 0 0.6
vkick kick 0 pwl(0 0 0.2n 0 0.3n 0.1)
xvco bias kick vco
{start}
.control
{control}
tran 2p 3n 0 2p
meas tran gate_late avg v(xvco.gate_tail) from=2n to=3n
.endc
.end
"""


def test_start_control_lands_the_gate_on_its_operating_point(tmp_path):
    deck = STEP_DECK.format(start="\n".join(tail.start_lines("xvco.gate_tail")),
                            control="\n".join(tail.start_control("xvco.gate_tail", 2e-12)))
    log = ngspice.run(deck, tmp_path, "step")
    assert tail.gate_point(log) == pytest.approx(0.6, abs=1e-6)
    step = 0.1 * 40e-15 / (10e-12 + 40e-15)
    assert tail.logged_value(log, "tail_gate_start") == pytest.approx(0.6 - step, abs=2e-6)
    assert tail.logged_value(log, "gate_late") == pytest.approx(0.6, abs=2e-6)

    # A log that never set the start gives no operating point
    with pytest.raises(MeasurementError):
        tail.gate_point(log.replace("tail_gate_start", "tail_gate_unset"))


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
