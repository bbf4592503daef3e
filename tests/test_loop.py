# Loop bench preset, search and alignment

import re

import numpy as np
import pytest

import loop
from bias_delivery import TOP, top_level
from benchtools import edges, ngspice
from benchtools.edges import MeasurementError
from benchtools.ngspice import SimulationError
from benchtools.spur import tone_peak

FILTER = """.subckt loopfilter vss pump vctrl
XR1a pump series1 vss rppd w=1u l=9.46u m=1 b=0
XR1b series1 zero vss rppd w=1u l=9.46u m=1 b=0
XC1a zero vss cap_cmim w=54u l=54u m=1
XC2 pump vss cap_cmim w=8.11u l=8.11u m=1
XR3 pump vctrl vss rppd w=1u l=3.7u m=1 b=0
XC3 vctrl vss cap_cmim w=8.6u l=8.6u m=1
.ends
"""

VCO = """.subckt vco vdd vss ibias enable vctrl band0 band1 band2 band3 outp outn
XM1 outp outn tail vss sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM9 vctrl outp vctrl {well} sg13_lv_pmos w=20u l=0.5u ng=20 m=1
XM10 vctrl outn vctrl {well}
+ sg13_lv_pmos w=20u l=0.5u ng=20 m=1
.ends
"""


def setup():
    return loop.Setup(195.3125e6, 9, 4, "xtop.xfilter.zero", ())


def test_preset_nets_find_c1_and_a_separate_well():
    assert loop.preset_nets(FILTER + VCO.format(well="vctrl")) == ("xtop.xfilter.zero", ())
    assert loop.preset_nets(FILTER + VCO.format(well="well")) == ("xtop.xfilter.zero", ("xtop.xvco.well",))


@pytest.mark.parametrize("netlist", [
    VCO.format(well="vctrl"),
    FILTER.replace("XC1a zero", "XC1a pump") + VCO.format(well="vctrl"),
    FILTER + VCO.format(well="vctrl").replace("XM9 vctrl outp vctrl vctrl", "XM9 vctrl outp vctrl vdd"),
])
def test_preset_nets_refuse_a_netlist_they_cannot_read(netlist):
    with pytest.raises(SimulationError):
        loop.preset_nets(netlist)


class Log:
    def __init__(self):
        self.lines = []

    def log(self, message):
        self.lines.append(message)
        print(message)


class Deck:
    """Stand-in for a bench context in a deck that needs no models."""

    vdd = 1.2
    folder = None

    def includes(self):
        return ""


def test_oscillator_table_passes_through_the_settled_points():
    voltages = np.array([0.60, 0.57, 0.63])
    frequencies = 6.25e9 + 300e6 * (voltages - 0.60) - 400e6 * (voltages - 0.60) ** 2
    coefficients, table = loop.oscillator_table(voltages, frequencies)
    assert np.interp(voltages, table[:, 0], table[:, 1]) == pytest.approx(frequencies, rel=2e-6)
    assert loop.vctrl_for(coefficients, voltages, 6.256e9) == pytest.approx(0.62056, abs=2e-5)
    assert loop.vctrl_for(coefficients, voltages, 6.244e9) == pytest.approx(0.58051, abs=2e-5)


def test_oscillator_table_follows_four_points_above_the_model():
    voltages = np.array([0.60, 0.57, 0.63, 0.66])
    frequencies = 6.22e9 + 300e6 * (voltages - 0.60) - 400e6 * (voltages - 0.60) ** 2 + 2e9 * (voltages - 0.60) ** 3
    coefficients, table = loop.oscillator_table(voltages, frequencies)
    assert np.interp(voltages, table[:, 0], table[:, 1]) == pytest.approx(frequencies, rel=1e-9)
    target = 6.22e9 + 300e6 * 0.05 - 400e6 * 0.05 ** 2 + 2e9 * 0.05 ** 3
    assert loop.vctrl_for(coefficients, voltages, target) == pytest.approx(0.65, abs=1e-6)


def test_oscillator_table_refuses_a_tank_that_slows_down():
    voltages = np.array([0.60, 0.57, 0.63])
    with pytest.raises(MeasurementError):
        loop.oscillator_table(voltages, 6.25e9 - 300e6 * (voltages - 0.60))


def test_vctrl_for_refuses_a_target_out_of_reach():
    voltages = np.array([0.60, 0.57, 0.63])
    coefficients, _ = loop.oscillator_table(voltages, 6.25e9 + 300e6 * (voltages - 0.60) + 1e3 * voltages ** 2)
    with pytest.raises(MeasurementError):
        loop.vctrl_for(coefficients, voltages, 6.40e9)


@pytest.mark.parametrize("fb_phase", [0.3e-9, 2.9e-9])
def test_start_lines_place_the_reference_ahead_of_an_fb_edge(tmp_path, fb_phase):
    setup = loop.Setup(195.3125e6, 9, 4, "zero", (), 20e-9)
    period = 32 / 6.25e9
    stop = setup.stop(3)
    deck = "\n".join([
        "* reference placed on a running fb",
        *loop.source_lines(Deck(), setup),
        "rfb fb 0 1k",
        f"vfb fb_src 0 pulse(0 1.2 {fb_phase:.4e} 30p 30p {period / 2:.4e} {period:.6e})",
        "rsrc fb_src fb 1",
        "rpfd enable_pfd 0 1k",
        ".control",
        f"stop when time > {setup.align_at:.6e}",
        f"tran 3p {stop:.6e} 0 3p",
        f"let release = {setup.release:.6e}",
        *loop.start_lines(Deck(), setup, 75e-12, f"{period:.6e}", 3, stop, 3e-12),
        "set wr_singlescale",
        "wrdata wave.dat v(ref) v(fb) v(enable_pfd)",
        ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "start")
    wave = ngspice.read_wrdata(tmp_path / "wave.dat", ("ref", "fb", "enable"))
    reference = edges.crossings(wave["time"], wave["ref"], 0.6)
    feedback = edges.crossings(wave["time"], wave["fb"], 0.6)
    enable = edges.crossings(wave["time"], wave["enable"], 0.6)
    first = reference[0]
    assert loop.first_reference(log) == pytest.approx(first - loop.EDGE / 2, abs=2e-12)
    assert setup.release < first < setup.release + (loop.FB_FIRST + 1) / setup.fref
    assert edges.pair_offsets(reference[:1], feedback, 1 / setup.fref)[0] == pytest.approx(75e-12, abs=3e-12)
    assert enable[0] == pytest.approx(first + 75e-12 - 0.5 / setup.fref + 25e-12, abs=5e-12)
    assert wave["time"][-1] == pytest.approx(first - loop.EDGE / 2 + 2.5 / setup.fref, abs=5e-12)


def tank_deck(setup, preset, gain, curve, stop, max_step):
    """A tank whose frequency follows the pump node, started at the preset and read parked."""
    return "\n".join([
        "* parked tank on a behavioural oscillator",
        *loop.start_ic_lines(setup, preset),
        "czero zero 0 1",
        "cpump pump 0 1",
        "cctrl vctrl 0 1",
        "cphase phase 0 1",
        f"bphase 0 phase i = 6.25e9 + {gain:.4e} * (v(pump) - 0.62) + {curve:.4e} * (v(pump) - 0.62)^2",
        "btankp tankp 0 v = sin(2 * pi * v(phase))",
        "btankn tankn 0 v = -sin(2 * pi * v(phase))",
        ".ic v(phase)=0",
        ".control",
        f"stop when time > {setup.align_at:.6e}",
        f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
        *loop.parked_lines(setup),
        'echo "parked run went on"',
        ".endc", ".end", ""])


@pytest.mark.parametrize("start", [0.62, 0.65, 0.60])
def test_parked_lines_read_the_tank_and_go_on_off_the_target(tmp_path, start):
    setup = loop.Setup(195.3125e6, 9, 4, "zero", (), 12e-9)
    preset = {"zero": start, "pump": start, "vctrl": start}
    log = ngspice.run(tank_deck(setup, preset, 300e6, 0.0, setup.stop(1), 3.2e-12), tmp_path, "tank")
    held = loop.logged(log, "held_tank_hz")
    assert held[0] == pytest.approx(6.25e9 + 300e6 * (start - 0.62), abs=0.02e6)
    assert "parked run went on" in log
    assert "hold unsettled" not in log


def test_parked_lines_end_a_run_whose_tank_still_moves(tmp_path):
    setup = loop.Setup(195.3125e6, 9, 4, "zero", (), 12e-9)
    preset = {"zero": 0.62, "pump": 0.62, "vctrl": 0.62}
    deck = tank_deck(setup, preset, 300e6, 0.0, setup.stop(1), 3.2e-12).replace("cpump pump 0 1", "cpump pump 0 1n\n"
                                                                                   "ipump 0 pump 1")
    log = ngspice.run(deck, tmp_path, "tank")
    assert "hold unsettled" in log


def test_start_ic_lines_start_every_preset_net_and_refuse_a_missing_one():
    setup = loop.Setup(195.3125e6, 9, 4, "xtop.xfilter.zero", ("xtop.xvco.well",))
    preset = {"xtop.xfilter.zero": 0.61, "pump": 0.62, "vctrl": 0.63, "xtop.xvco.well": 0.64}
    lines = loop.start_ic_lines(setup, preset)
    assert lines[-1] == ".ic v(xtop.xfilter.zero)=0.610000 v(pump)=0.620000 v(vctrl)=0.630000 v(xtop.xvco.well)=0.640000"
    assert not any(" sw" in line or "switch" in line for line in lines)
    del preset["xtop.xvco.well"]
    with pytest.raises(MeasurementError):
        loop.start_ic_lines(setup, preset)



def test_first_reference_must_be_reported():
    with pytest.raises(MeasurementError):
        loop.first_reference("held_tank_hz = 6.25e9")


def test_tone_peak_reads_a_sine_over_whole_periods():
    fref = 195.3125e6
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(1e-12, 5e-12, 40000))
    ripple = 6e-3 * np.sin(2 * np.pi * 64 * fref * time)
    value = 0.54 + 2.5e-3 * np.sin(2 * np.pi * fref * time + 0.7) + 1e-3 * np.cos(2 * np.pi * 2 * fref * time) + ripple
    begin = time[0] + 3e-9
    assert tone_peak(time, value, fref, begin, 8) == pytest.approx(2.5e-3, rel=1e-3)
    assert tone_peak(time, value - 2.5e-3 * np.sin(2 * np.pi * fref * time + 0.7), fref, begin, 8) < 2e-6


def test_tone_peak_refuses_a_window_past_the_waveform():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError):
        tone_peak(time, np.sin(2 * np.pi * 195.3125e6 * time), 195.3125e6, 0.0, 8)
    with pytest.raises(MeasurementError):
        tone_peak(time, np.sin(2 * np.pi * 195.3125e6 * time), 195.3125e6, 0.0, 1.5)


TARGET = 6.25e9


def steady(count, offset=20e-12, tank=TARGET):
    return [offset] * count, [tank] * count, [tank] * (count - 1)


def test_settle_test_needs_offsets_16_cycles_apart_and_a_steady_tank_on_target():
    # Five windows are the fewest, since the first compared pair lies four windows apart
    assert loop.settle_test(*steady(4), TARGET) is None
    assert loop.settle_test(*steady(5), TARGET) == 5

    # A slow tail that moves 0.3 ps a window passes two windows apart but not four
    offsets = [20e-12 + 0.3e-12 * index for index in range(8)]
    _, tanks, eights = steady(8)
    assert loop.settle_test(offsets, tanks, eights, TARGET) is None
    offsets = [20e-12 + 0.2e-12 * index for index in range(8)]
    assert loop.settle_test(offsets, tanks, eights, TARGET) == 5

    # A tank 0.12 MHz off over eight periods, or moving 0.06 MHz between windows, keeps the run going
    offsets, tanks, eights = steady(7)
    assert loop.settle_test(offsets, tanks, [TARGET + 0.12e6] * 6, TARGET) is None
    assert loop.settle_test(offsets, tanks, [TARGET - 0.12e6] * 4 + [TARGET] * 2, TARGET) == 6
    moving = [TARGET + 0.06e6 * (index % 2) for index in range(7)]
    assert loop.settle_test(offsets, moving, eights, TARGET) is None

    # Readings that do not line up with the windows are refused
    with pytest.raises(MeasurementError):
        loop.settle_test(offsets, tanks[:-1], eights, TARGET)
    with pytest.raises(MeasurementError):
        loop.settle_test(offsets, tanks, eights + [TARGET], TARGET)


def settle_log(offsets, settled, tanks=None, eights=None, drop=None):
    tanks = tanks or [TARGET] * len(offsets)
    eights = eights or [TARGET] * (len(offsets) - 1)
    lines = []
    for index, value in enumerate(offsets):
        lines += [f"window_offset_s = {value:.6e}", f"window_tank_error_hz = {tanks[index] - TARGET:.6e}",
                  f"window_tank_start_s = {100e-9 + 20e-9 * index:.6e}"]
        if index:
            lines += [f"eight_tank_start_s = {80e-9 + 20e-9 * index:.6e}",
                      f"eight_tank_error_hz = {eights[index - 1] - TARGET:.6e}"]
    lines += [f"windows_run = {len(offsets)}", f"windows_settled = {settled}", "step_reference_s = 1.2e-07"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop)))


def test_check_windows_take_counts_and_a_verdict_that_their_readings_give():
    windows = loop.check_windows(settle_log([20e-12] * 5, 1), TARGET)
    assert windows["settled"] and windows["step_reference"] == 1.2e-07
    offsets = [2e-12 * index for index in range(loop.SETTLE_WINDOWS)]
    assert not loop.check_windows(settle_log(offsets, 0), TARGET)["settled"]

    # A verdict that the readings do not give, a short unsettled run or a missing line fails
    with pytest.raises(MeasurementError):
        loop.check_windows(settle_log([20e-12] * 5, 0), TARGET)
    with pytest.raises(MeasurementError):
        loop.check_windows(settle_log(offsets[:6], 0), TARGET)
    with pytest.raises(MeasurementError):
        loop.check_windows(settle_log([20e-12] * 5, 1, eights=[TARGET + 0.2e6] * 4), TARGET)
    for line in ("step_reference_s", "windows_run", "window_tank_error_hz", "eight_tank_error_hz",
                 "window_tank_start_s", "eight_tank_start_s"):
        with pytest.raises(MeasurementError):
            loop.check_windows(settle_log([20e-12] * 5, 1, drop=line), TARGET)


def test_window_tank_reads_its_periods_from_the_crossing_that_the_run_reported():
    # A tank whose period swings within each fb period reads close to its mean from any crossing
    numbers = np.arange(600)
    periods = 1 / (TARGET + 0.2e6) * (1 + 1e-5 * np.sin(2 * np.pi * numbers / loop.NDIV))
    tank = 1e-9 + np.concatenate([[0], np.cumsum(periods[:-1])])
    for first in (10, 11, 30):
        start = tank[first] + 0.4e-12
        assert loop.window_tank(tank, start) == pytest.approx(TARGET + 0.2e6, abs=2e3)
        assert loop.window_tank(tank, start, loop.EIGHT_PERIODS) == pytest.approx(TARGET + 0.2e6, abs=2e3)

    # A start that no crossing meets, or too few periods after it, is refused
    with pytest.raises(MeasurementError):
        loop.window_tank(tank, tank[10] + 5e-12)
    with pytest.raises(MeasurementError):
        loop.window_tank(tank, tank[500])


def settled_wave(fref, windows):
    """A locked loop's waveforms over the settle windows, each meter drawing 1 mA."""
    time = np.linspace(0, (loop.WINDOW_CYCLES * windows + 1) / fref, 20000 * windows)
    wave = {"time": time,
            "vctrl": 0.54 + 40e-6 * np.sin(2 * np.pi * fref * time) + 5e-3 * np.sin(2 * np.pi * 64 * fref * time),
            "vdd#branch": np.full(time.size, -12e-3)}
    for name in loop.METERED + ("coil",):
        wave[loop.meter_name(name)] = np.full(time.size, 1e-3)
    reference = 0.5 / fref + np.arange(loop.WINDOW_CYCLES * windows) / fref
    return wave, reference


def test_settled_figures_are_read_over_the_last_two_windows():
    fref = 195.3125e6
    wave, reference = settled_wave(fref, 3)
    figures = loop.settled_figures(1.2, wave, reference, [30e-12, 22e-12, 21.6e-12], True, 0.0, 360e6, fref,
                                   32 * fref)
    assert figures["transistor_settled"] == 1 and figures["settled_windows"] == 3
    assert figures["settled_offset_ps"] == 21.6
    assert figures["power_mw"] == pytest.approx(14.4)
    assert figures["power_oscillator_mw"] == pytest.approx(2.4)
    assert figures["power_unmetered_mw"] == pytest.approx(14.4 - 15 * 1.2)
    assert figures["vctrl_fref_mv"] == pytest.approx(0.04, rel=1e-3)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * np.log10(360e6 * 40e-6 / fref / 2), abs=0.01)
    assert figures["vctrl_ripple_mv"] == pytest.approx(10, rel=0.02)


def test_settled_figures_give_nothing_before_the_loop_settles():
    fref = 195.3125e6
    wave, reference = settled_wave(fref, loop.SETTLE_WINDOWS)
    offsets = [2e-12 * index for index in range(loop.SETTLE_WINDOWS)]
    figures = loop.settled_figures(1.2, wave, reference, offsets, False, 0.0, 360e6, fref, 32 * fref)
    assert figures == {"transistor_settled": 0, "settled_windows": loop.SETTLE_WINDOWS,
                       "settled_offset_ps": round(offsets[-1] * 1e12, 2)}


def test_settled_figures_are_never_read_before_the_release():
    fref = 195.3125e6
    wave, reference = settled_wave(fref, 2)
    with pytest.raises(MeasurementError):
        loop.settled_figures(1.2, wave, reference, [22e-12, 21.6e-12], True, 2 / fref, 360e6, fref, 32 * fref)


def window_deck(setup, base, late, tank):
    """A reference, an fb late by a known span (none when late is None) and a tank at a known frequency."""
    period = 1 / setup.fref
    fb = (f"pulse(0 1.2 {base + late:.12e} 30p 30p {0.5 * period - 30e-12:.6e} {period:.12e})"
          if late is not None else "0")
    return "\n".join([
        "* one settle window on ideal sources",
        f"vref ref 0 {loop.reference_pulse(Deck(), setup, base)}",
        f"vfb fb 0 {fb}",
        f"vtankp tankp 0 sin(0 0.3 {tank:.12e})",
        f"vtankn tankn 0 sin(0 -0.3 {tank:.12e})",
        "btank_diff tank_diff 0 v=v(tankp)-v(tankn)",
        ".control",
        "set numdgt=12",
        f"stop when time > {base - period:.6e}",
        f"tran 2p {base + 6 * period:.6e} 0 2p",
        f"let base = {base:.15e}",
        "let window_first = 0",
        *loop.window_lines(setup, 0.6, "window", 0, 10 ** 7, 2e-12),
        ".endc", ".end", ""])


@pytest.mark.parametrize("late, tank_error", [(7.25e-12, 0.2e6), (-31.5e-12, -0.06e6)])
def test_window_lines_read_the_offset_and_tank_to_twelve_digits(tmp_path, late, tank_error):
    # 1 us into the run, where a measure of absolute time would keep too few digits
    setup = loop.Setup(195.3125e6, 9, 4, "zero", (), 20e-9)
    period = 1 / setup.fref
    base = 1e-6 + 0.3 * period
    tank = setup.target + tank_error
    log = ngspice.run(window_deck(setup, base, late, tank), tmp_path, "window")
    assert "failed" not in log
    assert loop.logged(log, "window_offset_s") == [pytest.approx(late, abs=0.01e-12)]
    assert loop.logged(log, "window_tank_error_hz") == [pytest.approx(tank_error, abs=2e3)]
    [start] = loop.logged(log, "window_tank_start_s")
    assert base - 0.25 * period < start < base - 0.25 * period + 1 / tank


def test_window_lines_refuse_the_run_when_fb_gives_no_edge(tmp_path):
    setup = loop.Setup(195.3125e6, 9, 4, "zero", (), 20e-9)
    base = 1e-6
    with pytest.raises(SimulationError):
        ngspice.run(window_deck(setup, base, None, setup.target), tmp_path, "window")
    log = (tmp_path / "window.log").read_text()
    assert "window measure failed" in log and not loop.logged(log, "window_offset_s")


def test_gate_check_reads_every_window_of_the_run_against_the_operating_point():
    fref = 195.3125e6
    time = np.arange(0, 200e-9, 2e-12)
    point = 0.661
    gate = point - 0.4e-3 * (time < 0.5e-9) + 0.3e-3 * np.sin(2 * np.pi * 12.5e9 * time)
    name = "xtop.xvco.gate_tail"
    assert abs(loop.gate_check({"time": time, name: gate}, fref, point)) < 0.01e-3

    # A gate that drifts as a released one does under the default tolerances leaves the tolerance late in the run
    drifting = gate + 1.1e3 * time
    with pytest.raises(MeasurementError, match="transistor run"):
        loop.gate_check({"time": time, name: drifting}, fref, point)
    with pytest.raises(MeasurementError, match="transistor run"):
        loop.gate_check({"time": time, name: gate}, fref, point + 0.2e-3)
    with pytest.raises(MeasurementError, match="shorter than one window"):
        loop.gate_check({"time": time[:5000], name: gate[:5000]}, fref, point)


class DeckContext:
    """The few parts of a bench context that the transistor deck reads."""

    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return "* models and cells"


def test_transistor_deck_starts_the_preset_nets_by_initial_conditions_alone(tmp_path):
    # No switch, source, capacitor or resistor of the bench may touch a net that the run starts at the preset
    setup = loop.Setup(195.3125e6, 9, 4, "xtop.xfilter.zero", ("xtop.xvco.well",))
    preset = {net: 0.55 for net in setup.nets()}
    text, _ = loop.transistor_deck(DeckContext(tmp_path), setup, preset, 3e-12)
    deck = text.split(".control")[0].lower()
    assert " sw(" not in deck and "switch" not in deck
    starts = [line for line in deck.splitlines() if line.startswith(".ic") and "v(pump)" in line]
    assert starts == [".ic v(xtop.xfilter.zero)=0.550000 v(pump)=0.550000 v(vctrl)=0.550000 v(xtop.xvco.well)=0.550000"]
    elements = [line.split() for line in deck.splitlines() if line[:1].isalpha()]
    for net in setup.nets():
        touching = [words[0] for words in elements if net in words[1:] and words[0] != "xtop"]
        assert touching == [], net


def test_transistor_deck_wires_every_top_level_port_and_loads_the_logic_clocks(tmp_path):
    setup = loop.Setup(195.3125e6, 9, 4, "xtop.xfilter.zero", ("xtop.xvco.well",))
    preset = {net: 0.55 for net in setup.nets()}
    text, _ = loop.transistor_deck(DeckContext(tmp_path), setup, preset, 3e-12)
    joined = re.sub(r"\n\+", " ", text.split(".control")[0]).lower()
    top = next(line.split() for line in joined.splitlines() if line.startswith("xtop "))
    ports, _ = top_level(TOP.read_text())
    assert top[-1] == "clockgen"
    assert top[1:-1] == ["0" if port == "vss" else port for port in ports]

    # The logic's loads, with no other element on div8 and div16
    for net in ("div8", "div16"):
        touching = [line.split()[0] for line in joined.splitlines()
                    if line[:1].isalpha() and net in line.split()[1:] and not line.startswith("xtop ")]
        assert touching == [f"cload_{net}"]
