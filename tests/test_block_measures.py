# Block bench measurements

import argparse
import math

import numpy as np
import pytest

import bias
import cml_to_cmos
import loopfilter
import osc
import outbuf
import prescaler
import tspc_divider
import vforce
from benchtools.context import Context
from benchtools.edges import MeasurementError
from benchtools.ngspice import SimulationError

FAILED = (MeasurementError, SimulationError, ValueError)

LOOPFILTER_NETLIST = """** sch_path: design/loopfilter.sch
.subckt loopfilter vss pump vctrl
*.PININFO vss:B pump:B vctrl:B
XR1a pump series1 vss rppd w=1u l=9.46u m=1 b=0
XR1b series1 zero vss rppd w=1u l=9.46u m=1 b=0
XC1a zero vss cap_cmim w=54u l=54u m=1
XC1b zero vss cap_cmim w=54u l=54u m=1
XC2 pump vss cap_cmim w=28.2u l=28.2u m=1
XR3 pump vctrl vss rppd w=0.5u l=157.2u m=1 b=0
XC3 vctrl vss cap_cmim w=8.6u l=8.6u m=1
.ends
"""


def tank_file(folder, frequency=6.1e9, peak_p=0.4, peak_n=0.4, current=5e-3, decay=None, stop=7e-9, gate_step=0.0):
    time = np.arange(0, stop, 2e-12)
    envelope = np.ones_like(time) if decay is None else np.exp(-time / decay)
    phase = 2 * np.pi * frequency * time
    gate = 0.565 - 0.4e-3 * (time < 0.5e-9) + 0.3e-3 * np.sin(2 * phase) + gate_step * (time > 1.5e-9)
    data = np.column_stack([time, 1.2 + peak_p * envelope * np.sin(phase),
                            1.2 - peak_n * envelope * np.sin(phase), np.full_like(time, -current), gate])
    path = folder / "tank.txt"
    np.savetxt(path, data)
    return path


def level_wave(ghz, delay_ns, stop_ns=40.0, step=5e-12):
    """0 to 1.2 V sine whose rising crossings of 0.6 V fall at delay_ns plus whole periods."""
    time = np.arange(0, stop_ns * 1e-9, step)
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * ghz * 1e9 * (time - delay_ns * 1e-9))


def square(period, duty, stop, step=1e-12, high=1.2):
    time = np.arange(0, stop, step)
    return time, np.where((time / period) % 1 < duty, high, 0.0)


# Oscillator run files

# Operating point of the tail gate in the files above; each starts 0.4 mV below it, as a kicked run does
GATE_POINT = 0.565


def test_osc_measures_frequency_swing_and_current(tmp_path):
    figures = osc.measure(tank_file(tmp_path), GATE_POINT)
    assert figures["frequency"] == pytest.approx(6.1e9, rel=1e-4)
    assert figures["swing"] == pytest.approx(
        0.4, rel=1e-3)
    assert figures["current"] == pytest.approx(5e-3, rel=1e-6)
    assert figures["gate_offset"] == pytest.approx(0, abs=0.01e-3)
    assert figures["gate_v"] == GATE_POINT


def test_osc_refuses_a_read_whose_tail_gate_left_its_operating_point(tmp_path):
    assert osc.measure(tank_file(tmp_path, gate_step=0.1e-3), GATE_POINT)["gate_offset"] == pytest.approx(
        0.1e-3, abs=0.01e-3)
    with pytest.raises(MeasurementError, match="tail gate"):
        osc.measure(tank_file(tmp_path, gate_step=0.2e-3), GATE_POINT)

    # The gate is read against the deck's operating point, not against its first sample
    with pytest.raises(MeasurementError, match="tail gate"):
        osc.measure(tank_file(tmp_path), GATE_POINT + 0.2e-3)


def test_osc_swing_is_the_larger_side_in_either_order(tmp_path):
    assert osc.measure(tank_file(tmp_path, peak_p=0.4, peak_n=0.3), GATE_POINT)["swing"] == pytest.approx(
        0.4, rel=1e-3)
    assert osc.measure(tank_file(tmp_path, peak_p=0.3, peak_n=0.4), GATE_POINT)["swing"] == pytest.approx(
        0.4, rel=1e-3)


def test_osc_current_is_positive_when_the_supply_delivers(tmp_path):
    assert osc.measure(tank_file(tmp_path, current=-2e-3), GATE_POINT)["current"] == pytest.approx(-2e-3, rel=1e-6)


@pytest.mark.parametrize("decay", [2e-9, 20e-9])
def test_osc_refuses_a_dying_tank(tmp_path, decay):
    with pytest.raises(MeasurementError, match="no sustained oscillation"):
        osc.measure(tank_file(tmp_path, decay=decay), GATE_POINT)


def test_osc_refuses_a_small_swing_and_a_short_run(tmp_path):
    with pytest.raises(MeasurementError):
        osc.measure(tank_file(tmp_path, peak_p=0.05, peak_n=0.05), GATE_POINT)
    with pytest.raises(MeasurementError):
        osc.measure(tank_file(tmp_path, stop=3.1e-9), GATE_POINT)
    with pytest.raises(MeasurementError):
        osc.measure(tank_file(tmp_path, frequency=2e9), GATE_POINT)


def test_osc_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        osc.measure(tmp_path / "absent.txt", GATE_POINT)
    path = tank_file(tmp_path)
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :4])
    with pytest.raises(SimulationError):
        osc.measure(path, GATE_POINT)
    data[2000, 3] = np.nan
    np.savetxt(path, data)
    with pytest.raises(MeasurementError):
        osc.measure(path, GATE_POINT)
    path.write_text("0 1.2 1.2 -0.005 0.565\n1e-12 oops 1.2 -0.005 0.565\n")
    with pytest.raises(FAILED):
        osc.measure(path, GATE_POINT)


# Prescaler and divider cycle count

@pytest.mark.parametrize("ratio, cycles", [(1, 64), (2, 32), (4, 16)])
@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 12, endpoint=False))
def test_count_cycles_of_known_ratios_at_any_phase(ratio, cycles, phase):
    period = 1 / 6e9
    time = np.arange(0, 84 * period, period / 60)
    output = np.sin(2 * np.pi * time / (ratio * period) + phase)
    assert prescaler.count_cycles(time, output / 2, -output / 2, period) == cycles


def test_count_cycles_follows_the_positive_input():
    period = 1 / 6e9
    time = np.arange(0, 84 * period, period / 60)
    output = np.sin(2 * np.pi * time / (2 * period))
    assert prescaler.count_cycles(time, -output / 2, output / 2, period) == 32


@pytest.mark.parametrize("ratio, cycles", [(1, 64), (2, 32), (4, 16)])
def test_count_cycles_with_edges_on_the_window_ends(ratio, cycles):
    period = 1 / 6e9
    time = np.arange(0, 84 * period, period / 60)
    output = np.sin(2 * np.pi * time / (ratio * period))
    assert prescaler.count_cycles(time, output, np.zeros_like(output), period) == cycles


def test_count_cycles_of_a_late_start_keeps_the_nominal_window():
    period = 1 / 6e9
    time = np.arange(0, 84 * period, period / 60)
    output = np.where(time > 60 * period, np.sin(2 * np.pi * time / (2 * period) + 0.3 + np.pi), -1.0)
    assert prescaler.count_cycles(time, output, np.zeros_like(output), period) == 10


def test_count_cycles_of_a_dead_output_is_zero():
    period = 1 / 6e9
    time = np.arange(0, 84 * period, period / 60)
    assert prescaler.count_cycles(time, np.full_like(time, 0.9), np.full_like(time, 0.7), period) == 0


def test_count_cycles_refuses_short_and_garbled_waveforms():
    period = 1 / 6e9
    time = np.arange(0, 70 * period, period / 60)
    output = np.sin(2 * np.pi * time / (2 * period))
    with pytest.raises(MeasurementError):
        prescaler.count_cycles(time, output, -output, period)
    time = np.arange(0, 84 * period, period / 60)
    output = np.sin(2 * np.pi * time / (2 * period))
    with pytest.raises(ValueError):
        prescaler.count_cycles(time, output[:-1], -output, period)
    output[500] = np.nan
    with pytest.raises(MeasurementError):
        prescaler.count_cycles(time, output, -output, period)


# TSPC divider errors

def test_tspc_divide_by_two_has_no_errors():
    time, clock = level_wave(1.0, 0.1)
    for delay in (0.2, 0.9, 1.4):
        _, output = level_wave(0.5, 0.1 + delay)
        assert tspc_divider.count_errors(time, clock, output, 0.6, 5.5e-9) == 0


def test_tspc_dead_output_counts_every_cycle():
    # Clock edges after 5.5 ns lie at 6.1 to 39.1 ns: 34 edges, 16 whole output cycles
    time, clock = level_wave(1.0, 0.1)
    assert tspc_divider.count_errors(time, clock, np.zeros_like(clock), 0.6, 5.5e-9) == 16
    assert tspc_divider.count_errors(time, clock, np.full_like(clock, 1.2), 0.6, 5.5e-9) == 16


def test_tspc_output_that_stops_counts_the_missing_cycles():
    time, clock = level_wave(1.0, 0.1)
    _, output = level_wave(0.5, 0.3)
    output = np.where(time < 20e-9, output, 0.0)
    assert tspc_divider.count_errors(time, clock, output, 0.6, 5.5e-9) == 10


def test_tspc_gap_counts_each_missing_edge_once():
    # Output edges at 20.3 to 28.3 ns are missing: five of them
    time, clock = level_wave(1.0, 0.1)
    _, output = level_wave(0.5, 0.3)
    output = np.where((time < 20e-9) | (time > 30e-9), output, 0.0)
    assert tspc_divider.count_errors(time, clock, output, 0.6, 5.5e-9) == 5


def test_tspc_wrong_ratios_count_errors():
    time, clock = level_wave(1.0, 0.1)
    _, undivided = level_wave(1.0, 0.3)
    assert tspc_divider.count_errors(time, clock, undivided, 0.6, 5.5e-9) == 33
    _, by_three = level_wave(1 / 3, 0.3)
    assert tspc_divider.count_errors(time, clock, by_three, 0.6, 5.5e-9) == 16


def test_tspc_refuses_short_and_garbled_waveforms():
    time, clock = level_wave(1.0, 0.1, stop_ns=10.0)
    _, output = level_wave(0.5, 0.3, stop_ns=10.0)
    with pytest.raises(MeasurementError):
        tspc_divider.count_errors(time, clock, output, 0.6, 5.5e-9)
    time, clock = level_wave(1.0, 0.1)
    _, output = level_wave(0.5, 0.3)
    with pytest.raises(MeasurementError):
        tspc_divider.count_errors(time, clock, output[:-2], 0.6, 5.5e-9)
    clock[100] = np.inf
    with pytest.raises(MeasurementError):
        tspc_divider.count_errors(time, clock, output, 0.6, 5.5e-9)


# Converter duty cycle

@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_duty_cycle_of_a_known_square(duty):
    period = 1 / 1.7e9
    time, value = square(period, duty, 12e-9)
    measured, frequency = cml_to_cmos.duty_cycle(time, value, 0.6, 6e-9)
    assert measured == pytest.approx(100 * duty, abs=0.3)
    assert frequency == pytest.approx(1.7e9, rel=1e-3)


def test_duty_cycle_of_the_inverse_is_the_complement():
    time, value = square(1 / 1.7e9, 0.4, 12e-9)
    measured, _ = cml_to_cmos.duty_cycle(time, 1.2 - value, 0.6, 6e-9)
    assert measured == pytest.approx(60, abs=0.3)


def test_duty_cycle_refuses_glitches_stops_and_garbage():
    period = 1 / 1.7e9
    time, value = square(period, 0.5, 12e-9)
    glitch = value.copy()
    glitch[(time > 14.1 * period) & (time < 14.15 * period)] = 0.0
    with pytest.raises(MeasurementError):
        cml_to_cmos.duty_cycle(time, glitch, 0.6, 6e-9)
    with pytest.raises(MeasurementError):
        cml_to_cmos.duty_cycle(time, np.where(time < 7e-9, value, 0.0), 0.6, 6e-9)
    with pytest.raises(MeasurementError):
        cml_to_cmos.duty_cycle(time, value[1:], 0.6, 6e-9)
    value[9000] = np.nan
    with pytest.raises(MeasurementError):
        cml_to_cmos.duty_cycle(time, value, 0.6, 6e-9)


# Figures printed in a log

def test_pick_reads_the_named_figure():
    log = "Circuit: buffer\ncapacitance_ff = 2.7651735726e+01\nresistance_kohm = 6.2117874221e+00\n"
    assert outbuf.pick(log, "capacitance_ff") == pytest.approx(27.651735726)
    assert outbuf.pick(log, "resistance_kohm") == pytest.approx(6.2117874221)
    assert outbuf.pick("capacitance_ff = -1.5e+00\n", "capacitance_ff") == -1.5


@pytest.mark.parametrize("log", [
    "",
    "capacitance_ff_total = 1.0e+01\n",
    "capacitance_ff = 1.0e+01\ncapacitance_ff = 2.0e+01\n",
    "capacitance_ff =\n",
    "capacitance_ff = nan\n",
    "capacitance_ff = 1.0e+01,2.0e+00\n",
    "capacitance_ff = 1.0e+01 2.0e+00\n",
    "capacitance_ff = unknown\n",
])
def test_pick_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(MeasurementError):
        outbuf.pick(log, "capacitance_ff")


# Bias settling

def test_settle_time_of_an_exponential():
    time = np.arange(0, 2e-6, 1e-9)
    current = 50e-6 * (1 - np.exp(-time / 100e-9))
    assert bias.settle_time(time, current, 0.0, 50e-6) == pytest.approx(100e-9 * math.log(20), abs=1e-9)
    late = np.where(time >= 1e-6, 50e-6 * (1 - np.exp(-(time - 1e-6) / 40e-9)), 0.0)
    assert bias.settle_time(time, late, 1e-6, 50e-6) == pytest.approx(40e-9 * math.log(20), abs=1e-9)


def test_settle_time_takes_the_last_excursion_in_either_order():
    time = np.arange(0, 1e-6, 1e-9)
    for big, small in ((100e-9, 600e-9), (600e-9, 100e-9)):
        current = np.full_like(time, 50e-6)
        current[(time >= big) & (time < big + 20e-9)] = 80e-6
        current[(time >= small) & (time < small + 20e-9)] = 53e-6
        assert bias.settle_time(time, current, 0.0, 50e-6) == pytest.approx(max(big, small) + 19e-9, abs=1e-12)


def test_settle_time_of_a_settled_current_is_zero():
    time = np.arange(0, 1e-6, 1e-9)
    assert bias.settle_time(time, np.full_like(time, 51e-6), 0.0, 50e-6) == 0.0


def test_settle_time_refuses_an_empty_window_and_garbage():
    time = np.arange(0, 1e-6, 1e-9)
    current = np.full_like(time, 50e-6)
    with pytest.raises(MeasurementError):
        bias.settle_time(time, current, 2e-6, 50e-6)
    current[500] = np.nan
    with pytest.raises(MeasurementError):
        bias.settle_time(time, current, 0.0, 50e-6)


# Force select sequence

def pwl_points(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    times = np.array([float(word) for word in words[0::2]])
    values = np.array([1.0 if word == "{vdd}" else float(word) for word in words[1::2]])
    return times, values


def test_select_sources_raise_exactly_one_level_per_hold():
    sources = {level: pwl_points(vforce.select_source(level)) for level in vforce.LEVELS}
    for times, _ in sources.values():
        assert np.all(np.diff(times) > 0)
        assert times[-1] == pytest.approx(len(vforce.SEQUENCE) * vforce.HOLD)
    for index, active in enumerate(vforce.SEQUENCE):
        middle = (index + 0.5) * vforce.HOLD
        high = [level for level, (times, values) in sources.items() if np.interp(middle, times, values) == 1.0]
        assert high == [active]


def test_select_sources_switch_with_real_edges():
    times, values = pwl_points(vforce.select_source("mid"))
    steps = np.nonzero(np.diff(values))[0]
    assert steps.size > 0
    assert times[steps + 1] - times[steps] == pytest.approx(np.full(steps.size, vforce.EDGE))


# Loop filter network and elements

def test_ideal_network_at_its_limits():
    r1, c1, c2, r3, c3 = 10e3, 100e-12, 10e-12, 5e3, 2e-12
    low, high = 100.0, 1e9
    pump, control = loopfilter.ideal(low, r1, c1, c2, r3, c3)
    assert pump == pytest.approx(1 / (2j * np.pi * low * (c1 + c2 + c3)), rel=1e-3)
    assert control == pytest.approx(pump, rel=1e-3)
    pump, control = loopfilter.ideal(high, r1, c1, c2, r3, c3)
    assert pump == pytest.approx(1 / (2j * np.pi * high * c2), rel=1e-2)
    assert control == pytest.approx(pump / (2j * np.pi * high * c3 * r3), rel=2e-2)


def test_ideal_network_at_the_zero():
    r1, c1 = 10e3, 100e-12
    frequency = 1 / (2 * np.pi * r1 * c1)
    pump, _ = loopfilter.ideal(frequency, r1, c1, 1e-18, 1e12, 1e-18)
    assert pump == pytest.approx(r1 * (1 - 1j), rel=1e-4)


def lone_values(resistance=None, susceptance=None):
    resistance = resistance or {"XR1a": 6e-3, "XR1b": 4e-3, "XR3": 50e-3}
    susceptance = susceptance or {"XC1a": -2 * np.pi * 1e6 * 40e-12, "XC1b": -2 * np.pi * 1e6 * 60e-12,
                                  "XC2": -2 * np.pi * 1e6 * 10e-12, "XC3": -2 * np.pi * 1e6 * 1e-12}
    return "".join(f"value_{name} = {value:.10e}\n" for name, value in {**resistance, **susceptance}.items())


def test_filter_devices_and_kit_values(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* other cells\n.subckt other a b\nXR9 a b b rppd w=1u l=1u m=1 b=0\n.ends\n"
                       + LOOPFILTER_NETLIST)
    devices = loopfilter.filter_devices(netlist)
    assert [name for name, *_ in devices] == ["XR1a", "XR1b", "XC1a", "XC1b", "XC2", "XR3", "XC3"]
    assert devices[5] == ("XR3", ["pump", "vctrl"], "rppd", "w=0.5u l=157.2u m=1 b=0")
    values = loopfilter.kit_values(lone_values(), devices)
    assert values["r1"] == pytest.approx(10e3)
    assert values["r3"] == pytest.approx(50e3)
    assert values["c1"] == pytest.approx(100e-12)
    assert values["c2"] == pytest.approx(10e-12)
    assert values["c3"] == pytest.approx(1e-12)


def test_kit_values_refuse_missing_and_garbled_values(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LOOPFILTER_NETLIST)
    devices = loopfilter.filter_devices(netlist)
    log = lone_values()
    with pytest.raises(FAILED):
        loopfilter.kit_values(log.replace("value_XC3", "other_XC3"), devices)
    with pytest.raises(FAILED):
        loopfilter.kit_values(log.replace("value_XR3 = 5.0000000000e-02", "value_XR3 = nan"), devices)
    with pytest.raises(FAILED):
        loopfilter.kit_values(log.replace("value_XC2 = ", "value_XC2 = x"), devices)
    with pytest.raises(FAILED):
        loopfilter.kit_values(log, [device for device in devices if device[0] != "XC3"])


def test_filter_devices_refuse_a_missing_or_empty_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nXR9 a b b rppd w=1u l=1u m=1 b=0\n.ends\n")
    with pytest.raises(SimulationError):
        loopfilter.filter_devices(netlist)
    netlist.write_text(".subckt loopfilter vss pump vctrl\n.ends\n")
    with pytest.raises(SimulationError):
        loopfilter.filter_devices(netlist)


def test_node_cell_keeps_only_what_sits_on_pump_and_vctrl(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LOOPFILTER_NETLIST)
    cell = loopfilter.node_cell(netlist)
    assert cell.startswith(".subckt loopfilter_nodes vss pump vctrl")
    names = [line.split()[0] for line in cell.splitlines() if line.startswith("X")]
    assert names == ["XC2", "XR3", "XC3"]
    assert cell.rstrip().endswith(".ends")


def test_node_values_read_both_nodes_in_either_order():
    values = loopfilter.node_values("node_pump = 1.04e-12\nnode_vctrl = 2.2e-12\n")
    assert values == {"pump": pytest.approx(1.04e-12), "vctrl": pytest.approx(2.2e-12)}
    values = loopfilter.node_values("node_vctrl = 1.04e-12\nnode_pump = 2.2e-12\n")
    assert values == {"pump": pytest.approx(2.2e-12), "vctrl": pytest.approx(1.04e-12)}


@pytest.mark.parametrize("log", ["node_pump = 1e-12\n", "node_pump = 1e-12\nnode_vctrl = nan\n",
                                 "node_pump = -1e-12\nnode_vctrl = 1e-12\n",
                                 "node_pump = 1e-12\nnode_vctrl = x1e-12\n", ""])
def test_node_values_refuse_missing_negative_and_garbled_values(log):
    with pytest.raises(FAILED):
        loopfilter.node_values(log)


# Cells that a bench needs

def test_osc_loads_and_bias_need_every_cell():
    cells = set(osc.NEEDED)
    assert any(line.startswith("xprescaler") for line in osc.load_lines(cells, True))
    assert any(line.startswith("xbias") for line in osc.bias_lines(cells, 1.0))
    for name in osc.NEEDED:
        with pytest.raises(SimulationError, match=name):
            osc.load_lines(cells - {name}, True)
        with pytest.raises(SimulationError, match=name):
            osc.bias_lines(cells - {name}, 1.0)


def test_osc_low_bias_stress_scales_only_the_vco_current():
    lines = osc.bias_lines(set(osc.NEEDED), 0.65)
    sources = [line for line in lines if line.startswith("i_")]
    assert sources == [f"i_ibias_vco vdd ibias_vco {osc.BIAS_CURRENT * 0.65:.4g}"]


def test_prescaler_chain_needs_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    names = ("prescaler", "cml_divider", "cml_to_cmos", "tspc_divider", "bias")
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in names))
    assert any(line.startswith("Xbias") for line in prescaler.divider_chain(netlist, "prescaler"))
    for missing in names:
        netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in names if name != missing))
        with pytest.raises(prescaler.BenchError, match=missing):
            prescaler.divider_chain(netlist, "prescaler")


def test_smallest_swing_in_either_order():
    runs = [{"swing": 0.51}, {"swing": 0.47}, {"swing": 0.6}]
    assert prescaler.smallest_swing(runs, 3) == pytest.approx(0.47)
    assert prescaler.smallest_swing(runs[::-1], 3) == pytest.approx(0.47)


@pytest.mark.parametrize("runs", [[{"swing": 0.5}], [{"swing": 0.5}, {"swing": float("nan")}],
                                  [{"swing": 0.5}, {"swing": 0.0}], [{"swing": 0.5}, {"volts": 0.4}]])
def test_smallest_swing_refuses_missing_and_garbled_runs(runs):
    with pytest.raises((prescaler.BenchError, KeyError)):
        prescaler.smallest_swing(runs, 2)


# Sign-off or hand run

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.14\n")
    (tmp_path / "cells.spice").write_text(".subckt vco vdd vss\n.ends\n")
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", tmp_path), ("VDD", "1.14"), ("CORNER", "slow")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def test_context_takes_everything_from_signoff(signoff):
    context = Context("loop", argv=["--corner", "fast"])
    assert (context.corner, context.vdd, context.folder, context.signoff) == ("slow", 1.14, signoff, True)
    assert context.header == ".param vdd=1.14\n"
    assert context.netlist.startswith(".subckt vco")
    assert context.includes() == f".include {signoff / 'header.spice'}\n.include {signoff / 'cells.spice'}\n"


def test_context_passes_unknown_options_on_unless_the_bench_parses(signoff):
    assert Context("loop", argv=["--cycles", "3"]).extra == ["--cycles", "3"]
    parser = argparse.ArgumentParser()
    parser.add_argument("--amplitude", type=float, default=0.3)
    assert Context("outbuf", argv=["--amplitude", "0.2"], parser=parser).args.amplitude == 0.2
    with pytest.raises(SystemExit):
        Context("outbuf", argv=["--cycles", "3"], parser=argparse.ArgumentParser())


def test_context_needs_both_signoff_files(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError):
        Context("loop", argv=[])


def test_context_finds_cells_in_the_netlist_in_use(signoff):
    context = Context("loop", argv=[])
    assert context.has_cell("vco")
    assert not context.has_cell("bias")
    assert not context.has_cell("vc")
