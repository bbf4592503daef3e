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


def test_each_case_lands_on_its_own_operating_point(tmp_path):
    control = []
    for index, bias in enumerate((0.6, 0.65)):
        setup = [f"alter vbias dc={bias}"]
        control += [*tail.start_control("xvco.gate_tail", 2e-12, setup), *setup,
                    "tran 2p 3n 0 2p", f"meas tran gate_late{index} avg v(xvco.gate_tail) from=2n to=3n",
                    "destroy all"]
    deck = STEP_DECK.format(start="\n".join(tail.start_lines("xvco.gate_tail")), control="\n".join(control))
    deck = deck.replace("tran 2p 3n 0 2p\nmeas tran gate_late avg v(xvco.gate_tail) from=2n to=3n\n", "")
    log = ngspice.run(deck, tmp_path, "cases")
    points = tail.gate_points(log)
    print(f"operating points {points}")
    assert points == pytest.approx([0.6, 0.65], abs=1e-6)
    assert tail.logged_value(log, "gate_late0") == pytest.approx(0.6, abs=2e-6)
    assert tail.logged_value(log, "gate_late1") == pytest.approx(0.65, abs=2e-6)

    # A case that never set its start gives no operating points
    with pytest.raises(MeasurementError):
        tail.gate_points(log.replace("tail_gate_start", "tail_gate_unset", 1))


def test_logged_value_takes_exactly_one_value():
    log = "gate_op = 5.651349557143e-01\npole_hz             =  2.537021e+04\n"
    assert tail.logged_value(log, "gate_op") == pytest.approx(0.5651349557143)
    assert tail.logged_value(log, "pole_hz") == pytest.approx(25370.21)
    with pytest.raises(MeasurementError):
        tail.logged_value(log, "missing")
    with pytest.raises(MeasurementError):
        tail.logged_value(log + log, "gate_op")


def test_search_windows_follow_the_sequencer():
    first, span, lead = tail.search_windows(registers.SEQUENCER, 196.875e6, 187.5e6)
    assert first == pytest.approx((200 - 1 - 16 + 24) * 2 / 196.875e6)
    assert span == pytest.approx((5 * (24 + 64) + 4 * (24 + 128)) * 2 / 187.5e6)
    assert first == pytest.approx(2.1029e-6, rel=1e-4)
    assert lead == pytest.approx(32 / 196.875e6)


BIAS_AT = 20e-9
ENABLE_AT = 182.5e-9
FIRST, SPAN = 2.1e-6, 11.2e-6
TAU = 6e-6


def start_run(release=1.0e-6, stop=30e-6, residue=0.3e-3, pin_residue=-0.2e-6, tau=TAU):
    """Gate and a load's pin held by their bypasses, then relaxing from a residue to their final values.

    Both bypasses are on from the start, as they are while disabled, and
    release once, release after their own enables.
    """
    time = np.arange(0, stop, 5e-9)
    point, pin = 0.565, 50e-6
    gate = np.where(time < ENABLE_AT, 0.0, point * (1 - np.exp(-(time - ENABLE_AT) / 50e-9)))
    gate = np.where(time >= ENABLE_AT + release, point + residue * np.exp(-(time - ENABLE_AT - release) / tau),
                    gate)
    current = np.where(time < BIAS_AT, 0.0, pin * (1 - np.exp(-(time - BIAS_AT) / 80e-9)))
    current = np.where(time >= BIAS_AT + release, pin + pin_residue * np.exp(-(time - BIAS_AT - release) / tau),
                       current)
    bypass = np.where(time < ENABLE_AT + release, 1.2, 0.0)
    load_bypass = np.where(time < BIAS_AT + release, 1.2, 0.0)
    return time, {"gate": (gate, point), "prescaler": (current, pin)}, bypass, load_bypass


def figures_of(time, paths, bypass, load_bypass, pushing, tau=TAU):
    pole = 1 / (2 * np.pi * tau)
    return tail.start_figures(time, paths, pushing,
                              {"tail": (bypass, ENABLE_AT, pole), "load": (load_bypass, BIAS_AT, pole)},
                              ENABLE_AT, FIRST, SPAN, 1.2, 1.5e6, 3)


def test_start_figures_sum_each_path_with_its_sign():
    time, paths, bypass, load_bypass = start_run()
    pushing = {"gate": -1.2e9, "prescaler": -0.8e12}
    figures = figures_of(time, paths, bypass, load_bypass, pushing)
    assert figures["releases"]["tail"]["release_s"] == pytest.approx(1.0e-6, abs=5e-9)
    assert figures["releases"]["load"]["release_s"] == pytest.approx(1.0e-6, abs=5e-9)

    # The gate above its final value lowers the tank; the pin under its final value raises it
    gate_share = -1.2e9 * 0.3e-3 * np.exp(-(FIRST - 1.0e-6) / TAU)
    pin_share = -0.8e12 * -0.2e-6 * np.exp(-(ENABLE_AT + FIRST - BIAS_AT - 1.0e-6) / TAU)
    assert figures["shares_hz"]["gate"] == pytest.approx(gate_share, rel=1e-3)
    assert figures["shares_hz"]["prescaler"] == pytest.approx(pin_share, rel=1e-3)
    assert figures["error_hz"] == pytest.approx(gate_share + pin_share, rel=1e-3)
    assert gate_share < 0 < pin_share
    assert abs(figures["error_hz"]) < abs(gate_share)

    # Over the windows the two paths' changes partly cancel as well
    start = ENABLE_AT + FIRST
    def total(at):
        return (-1.2e9 * 0.3e-3 * np.exp(-(at - ENABLE_AT - 1.0e-6) / TAU)
                - 0.8e12 * -0.2e-6 * np.exp(-(at - BIAS_AT - 1.0e-6) / TAU))
    assert figures["change_hz"] == pytest.approx(abs(total(start) - total(start + SPAN)), rel=1e-2)
    assert 0 < figures["settle_s"] < 1.5e-6


def test_start_figures_fail_on_a_missing_pushing():
    time, paths, bypass, load_bypass = start_run()
    for pushing in ({"gate": -1.2e9}, {"gate": -1.2e9, "prescaler": None},
                    {"gate": -1.2e9, "prescaler": float("nan")}, {"gate": 0.0, "prescaler": -0.8e12}):
        with pytest.raises(MeasurementError, match="no tank pushing"):
            figures_of(time, paths, bypass, load_bypass, pushing)


def test_start_figures_refuse_a_short_run_a_late_or_missing_release_and_a_far_tank():
    pushing = {"gate": -1.2e9, "prescaler": -0.8e12}
    time, paths, bypass, load_bypass = start_run(stop=12e-6)
    with pytest.raises(MeasurementError, match="time constants"):
        figures_of(time, paths, bypass, load_bypass, pushing)
    time, paths, bypass, load_bypass = start_run(release=2.5e-6)
    with pytest.raises(MeasurementError, match="first search window"):
        figures_of(time, paths, bypass, load_bypass, pushing)
    time, paths, bypass, load_bypass = start_run(residue=3e-3)
    with pytest.raises(MeasurementError, match="quarter count"):
        figures_of(time, paths, bypass, load_bypass, pushing)

    # A bypass that is off at its enable, or never releases, is refused
    time, paths, bypass, load_bypass = start_run()
    with pytest.raises(MeasurementError, match="off at its enable"):
        figures_of(time, paths, np.where(time < ENABLE_AT + 10e-9, 0.0, bypass), load_bypass, pushing)
    with pytest.raises(MeasurementError, match="one release expected"):
        figures_of(time, paths, bypass, np.full_like(time, 1.2), pushing)
