# Model bench measurements

import math

import numpy as np
import pytest

import fit
from benchtools.edges import MeasurementError


def sine_pair(frequencies, times, amplitude=0.4, level=1.2):
    """Differential tank of piecewise frequency, phase continuous."""
    phase = 2 * np.pi * np.cumsum(np.concatenate([[0.0], frequencies[:-1] * np.diff(times)]))
    return level + amplitude * np.sin(phase), level - amplitude * np.sin(phase)


def test_read_figures_of_a_log():
    values = fit.read_figures("noise\nr3_current = -1.25e-07\nleak_low = 3e-10 \n", ["r3_current", "leak_low"])
    assert values == {"r3_current": -1.25e-07, "leak_low": 3e-10}


@pytest.mark.parametrize("log", ["r3_current = \n", "r3_current = nan\n", "r3_current = 1.0e-3x\n", "other = 1\n"])
def test_read_figures_rejects_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        fit.read_figures(log, ["r3_current"])


def test_worst_signed_in_both_orders():
    assert fit.worst_signed([-3e-9, 2e-9]) == -3e-9
    assert fit.worst_signed([2e-9, -3e-9]) == -3e-9
    assert fit.worst_signed([1e-9, -0.5e-9, 4e-9]) == 4e-9
    assert fit.worst_signed([4e-9, -0.5e-9, 1e-9]) == 4e-9
    with pytest.raises(MeasurementError):
        fit.worst_signed([])
    with pytest.raises(MeasurementError):
        fit.worst_signed([1.0, math.inf])


def test_level_windows_and_short_levels():
    windows = fit.level_windows(2e-9, 2.5e-9, 3, 50e-12, 1e-9)
    assert windows[0] == pytest.approx((3e-9, 4.45e-9))
    assert windows[2] == pytest.approx((8e-9, 9.45e-9))
    with pytest.raises(MeasurementError):
        fit.level_windows(2e-9, 1e-9, 3, 50e-12, 1e-9)


def test_staircase_holds_each_level_over_its_window():
    levels = [0.0, 0.25, 0.4, 0.9]
    points = fit.staircase(levels, 2e-9, 2e-9, 50e-12)
    times, values = zip(*points)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    for level, (low, high) in zip(levels, fit.level_windows(2e-9, 2e-9, len(levels), 50e-12, 0.5e-9)):
        assert np.interp([low, (low + high) / 2, high], times, values) == pytest.approx([level] * 3)
    with pytest.raises(MeasurementError):
        fit.staircase(levels, 2e-9, 40e-12, 50e-12)
    with pytest.raises(MeasurementError):
        fit.staircase([], 2e-9, 2e-9, 50e-12)


def test_level_frequencies_of_a_known_staircase():
    times = np.arange(0, 9.5e-9, 1e-12)
    frequencies = np.where(times < 4.5e-9, 6.0e9, 6.1e9)
    outp, outn = sine_pair(frequencies, times, amplitude=0.25)
    windows = [(2.5e-9, 4.45e-9), (6.0e-9, 9.4e-9)]
    (low, swing_low), (high, swing_high) = fit.level_frequencies(times, outp, outn, windows)
    assert low == pytest.approx(6.0e9, rel=1e-5)
    assert high == pytest.approx(6.1e9, rel=1e-5)
    assert swing_low == pytest.approx(0.25, rel=1e-3)
    assert swing_high == pytest.approx(0.25, rel=1e-3)


def test_level_frequencies_needs_enough_cycles():
    times = np.arange(0, 3e-9, 1e-12)
    outp, outn = sine_pair(np.full(times.size, 6e9), times)
    with pytest.raises(MeasurementError):
        fit.level_frequencies(times, outp, outn, [(2.0e-9, 2.5e-9)])
    with pytest.raises(MeasurementError):
        fit.level_frequencies(times, outp[:-1], outn, [(0.5e-9, 2.5e-9)])


def test_sustained_refuses_a_dying_tank():
    times = np.arange(0, 6e-9, 1e-12)
    outp, outn = sine_pair(np.full(times.size, 6e9), times)
    fit.sustained(times, outp, outn, [(1e-9, 2e-9), (4e-9, 5e-9)])
    decay = np.exp(-times / 0.5e-9)
    with pytest.raises(MeasurementError):
        fit.sustained(times, 1.2 + (outp - 1.2) * decay, 1.2 + (outn - 1.2) * decay, [(1e-9, 2e-9), (4e-9, 5e-9)])


def test_capacitance_of_a_known_staircase():
    # Drive 0.5 pF from a staircase source, whose current ngspice reports as negative into the node
    times = np.linspace(0, 10e-9, 10001)
    voltage = 0.25 + 0.15 * np.floor(times / 2.5e-9)
    voltage = np.convolve(voltage, np.ones(51) / 51, mode="same")
    voltage[:25], voltage[-25:] = 0.25, voltage[-26]
    current = -0.5e-12 * np.gradient(voltage, times)
    windows = [(1.0e-9, 2.0e-9), (3.5e-9, 4.5e-9), (6.0e-9, 7.0e-9), (8.5e-9, 9.5e-9)]
    charges = fit.level_charges(times, current, windows)
    assert fit.capacitance([0.25, 0.40, 0.55, 0.70], charges) == pytest.approx(0.5e-12, rel=0.01)

    # A source current of the other sign gives no capacitance
    with pytest.raises(MeasurementError):
        fit.capacitance([0.25, 0.40, 0.55, 0.70], fit.level_charges(times, -current, windows))
    with pytest.raises(MeasurementError):
        fit.capacitance([0.25, 0.40], [1e-15])


def test_band_table_order_and_shape():
    voltages = [0.25, 0.575, 0.9]
    table = [[6.00e9, 6.10e9, 6.15e9], [6.06e9, 6.16e9, 6.21e9]]
    fit.check_band_table(voltages, table)
    with pytest.raises(MeasurementError):
        fit.check_band_table(voltages, table[::-1])
    with pytest.raises(MeasurementError):
        fit.check_band_table(voltages, [row[::-1] for row in table])
    with pytest.raises(MeasurementError):
        fit.check_band_table(voltages[:2], table)
    with pytest.raises(MeasurementError):
        fit.check_band_table(voltages, [[6.0e9, math.nan, 6.1e9], table[1]])


def known_bank(levels=(0.0, 0.5, 0.9), bits=(100e-15, 205e-15, 390e-15, 820e-15), square=0.3e-15):
    """Band table of a tank with 2 nH, a fixed part that falls with the control voltage and a binary bank."""
    codes = np.arange(16)
    table = []
    for level in levels:
        capacitance = 300e-15 - 80e-15 * level + square * codes ** 2
        capacitance = capacitance + sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(bits))
        table.append(1 / (2 * np.pi * np.sqrt(2e-9 * capacitance)))
    return np.array(table).T


def test_bank_table_rebuilds_a_known_bank():
    full = known_bank()
    codes = (0, 1, 2, 4, 7, 8, 15)
    table, residual = fit.bank_table(codes, full[list(codes)], 16)
    assert residual < 1.0
    assert np.max(np.abs(table - full)) < 1.0

    # A top bit that is 20% off its weight lands on the bands that hold it
    skewed = known_bank(bits=(100e-15, 205e-15, 390e-15, 984e-15))
    table, _ = fit.bank_table(codes, skewed[list(codes)], 16)
    assert np.max(np.abs(table - skewed)) < 1.0
    assert np.max(np.abs(table[9] - full[9])) > 50e6


def test_bank_table_keeps_measured_rows_and_reports_the_residual():
    full = known_bank()
    codes = [0, 1, 2, 4, 7, 8, 15]
    rows = full[codes].copy()
    rows[4] += 3e6
    table, residual = fit.bank_table(codes, rows, 16)
    assert np.array_equal(table[7], rows[4])
    assert residual > 2e6


@pytest.mark.parametrize("codes", [(0, 1, 2, 4, 8, 15), (0, 1, 2, 4, 8, 8, 15), (0, 1, 2, 4, 8, 15, 16)])
def test_bank_table_refuses_too_few_repeated_or_foreign_codes(codes):
    rows = np.full((len(codes), 3), 6e9)
    with pytest.raises(MeasurementError):
        fit.bank_table(codes, rows, 16)


def test_bank_table_refuses_a_missing_frequency():
    full = known_bank()
    codes = [0, 1, 2, 4, 7, 8, 15]
    rows = full[codes].copy()
    rows[2, 1] = np.nan
    with pytest.raises(MeasurementError):
        fit.bank_table(codes, rows, 16)


def test_interpolation_error_of_a_known_curve():
    # A parabola sampled at three points and checked at a midpoint
    def curve(v):
        return 6.0e9 + 400e6 * v - 150e6 * v * v

    sparse = np.array([0.25, 0.575, 0.9])
    dense = np.linspace(0.25, 0.9, 14)
    error = fit.interpolation_error(sparse, curve(sparse), dense, curve(dense))
    assert abs(error) < 2e6
    assert fit.interpolation_error(sparse, curve(sparse), sparse, curve(sparse)) == pytest.approx(0.0, abs=1.0)

    # A bump at one dense point is found with its sign, low or high, early or late in the sweep
    for index, bump in ((3, 3e6), (10, -3e6), (10, 3e6), (3, -3e6)):
        bumped = curve(dense)
        bumped[index] += bump
        assert fit.interpolation_error(sparse, curve(sparse), dense, bumped) == pytest.approx(-bump, abs=0.5e6)
    with pytest.raises(MeasurementError):
        fit.interpolation_error(sparse, curve(sparse), [1.2], [curve(1.2)])
    with pytest.raises(MeasurementError):
        fit.interpolation_error(sparse, curve(sparse), dense, curve(dense)[:-1])


def test_pump_rows_of_a_log():
    log = "up_4_0 = 8.1e-05\nup_4_1 = 8.2e-05\nup_5_0 = 9.0e-05\nup_5_1 = 9.1e-05\n"
    assert fit.pump_rows(log, "up", [4, 5], 2) == [[8.1e-05, 8.2e-05], [9.0e-05, 9.1e-05]]
    with pytest.raises(MeasurementError):
        fit.pump_rows(log, "up", [4, 5, 6], 2)
    with pytest.raises(MeasurementError):
        fit.pump_rows(log.replace("9.1e-05", ""), "up", [4, 5], 2)
    with pytest.raises(MeasurementError):
        fit.pump_rows(log.replace("9.1e-05", "nan"), "up", [4, 5], 2)


def test_fit_network_recovers_a_known_filter():
    truth = (15e3, 35e-12, 2.1e-12, 80e3, 0.3e-12)
    frequency = np.logspace(5, 8, 61)
    pump, control = fit.network(frequency, *truth)
    start = (10e3, 50e-12, 1e-12, 80e3, 0.12e-12)
    values, worst = fit.fit_network(frequency, pump, control, start, r3=80e3)
    assert values["r1"] == pytest.approx(15e3, rel=1e-4)
    assert values["c1"] == pytest.approx(35e-12, rel=1e-4)
    assert values["c2"] == pytest.approx(2.1e-12, rel=1e-4)
    assert values["r3"] == pytest.approx(80e3, rel=1e-12)
    assert values["c3"] == pytest.approx(0.3e-12, rel=1e-4)
    assert worst < 1e-6


def test_fit_network_rejects_garbled_sweeps():
    frequency = np.logspace(5, 8, 61)
    pump, control = fit.network(frequency, 15e3, 35e-12, 2.1e-12, 80e3, 0.3e-12)
    start = (15e3, 35e-12, 1.2e-12, 80e3, 0.12e-12)
    bad = pump.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        fit.fit_network(frequency, bad, control, start)
    with pytest.raises(MeasurementError):
        fit.fit_network(frequency, pump[:-1], control, start)
    with pytest.raises(MeasurementError):
        fit.fit_network(frequency, pump, control, start, r3=-1.0)


def test_thevenin_of_a_known_source():
    # A 0.6 V source behind 30 Ohm, held 10 mV either side
    level, resistance = fit.thevenin(0.59, (0.6 - 0.59) / 30, 0.61, (0.6 - 0.61) / 30)
    assert level == pytest.approx(0.6, abs=1e-9)
    assert resistance == pytest.approx(30.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.thevenin(0.61, (0.6 - 0.61) / 30, 0.59, (0.6 - 0.59) / 30)
    with pytest.raises(MeasurementError):
        fit.thevenin(0.59, -1e-4, 0.61, 1e-4)


def square(times, rises, widths, active="high", vdd=1.2):
    value = np.zeros_like(times)
    for rise, width in zip(rises, widths):
        value[(times >= rise) & (times < rise + width)] = vdd
    return value if active == "high" else vdd - value


def test_lagging_widths_in_both_orders():
    period = 5e-9
    times = np.arange(0, 3 * period, 1e-12)
    ref = np.array([1e-9, 6e-9, 11e-9])
    fb = np.array([1.1e-9, 5.9e-9, 11e-9 + 20e-12])

    # ref leads in cycles 0 and 2 (dn lags for 300 ps), fb leads in cycle 1 (up lags for 250 ps)
    up_rises, up_widths = [1e-9, 5.9e-9 + 100e-12, 11e-9], [400e-12, 250e-12, 320e-12]
    dn_rises, dn_widths = [1.1e-9, 5.9e-9, 11.02e-9], [300e-12, 350e-12, 300e-12]
    up = fit.pulses(times, square(times, up_rises, up_widths, "low"), 0.6, "low")
    dn = fit.pulses(times, square(times, dn_rises, dn_widths), 0.6, "high")
    widths, sides = fit.lagging_widths(ref, fb, up, dn, period)
    assert widths == pytest.approx([300e-12, 250e-12, 300e-12], abs=2e-12)
    assert sides == ["dn", "up", "dn"]

    # Missing a pulse is an error
    with pytest.raises(MeasurementError):
        fit.lagging_widths(ref, fb, up[:1], dn, period)


def test_pulses_polarity():
    times = np.arange(0, 4e-9, 1e-12)
    high = square(times, [1e-9, 3e-9], [200e-12, 200e-12])
    assert [round((end - start) * 1e12) for start, end in fit.pulses(times, high, 0.6, "high")] == [200, 200]
    assert [round((end - start) * 1e12) for start, end in fit.pulses(times, high, 0.6, "low")] == [1800]
    with pytest.raises(MeasurementError):
        fit.pulses(times, high, 0.6, "rising")


def test_chain_delays_walk_back_through_stages():
    # A tank edge every 160 ps, a divide-by-two stage 40 ps late, then a divide-by-two 90 ps late
    tank = np.arange(0, 40) * 160e-12
    first = tank[::2] + 40e-12
    output = first[::2] + 90e-12
    delays = fit.chain_delays(output, [("first", first), ("tank", tank)])
    assert delays == pytest.approx(np.full(output.size, 130e-12), abs=1e-15)
    assert fit.stage_delay(output, first, "first") == pytest.approx(90e-12, abs=1e-15)

    # An output before any trigger has no cause
    with pytest.raises(MeasurementError):
        fit.chain_delays([1e-12], [("tank", tank + 10e-12)])


def test_settle_time_of_a_known_exponential():
    times = np.linspace(0, 1e-6, 100001)
    start = 10e-9
    value = np.where(times < start, 0.0, 50e-6 * (1 - np.exp(-(times - start) / 40e-9)))
    assert fit.settle_time(times, value, start, 0.05) == pytest.approx(40e-9 * math.log(20), rel=1e-3)
    with pytest.raises(MeasurementError):
        fit.settle_time(times, np.where(times < start, 0.0, times), start, 0.05)
    with pytest.raises(MeasurementError):
        fit.settle_time(times, 50e-6 * (1 + 0.2 * np.sin(2 * np.pi * times / 100e-9)), start, 0.05)
    with pytest.raises(MeasurementError):
        fit.settle_time(times, np.zeros_like(times), start, 0.05)


def test_envelope_rise_of_a_known_growth():
    # Envelope growing as a logistic curve; 90% of the final peak at a known time
    times = np.arange(0, 20e-9, 1e-12)
    envelope = 0.5 / (1 + np.exp(-(times - 8e-9) / 0.5e-9))
    outp, outn = sine_pair(np.full(times.size, 6e9), times, 1.0)
    outp, outn = 1.2 + (outp - 1.2) * envelope, 1.2 + (outn - 1.2) * envelope
    expected = 8e-9 + 0.5e-9 * math.log(9) - 1e-9
    assert fit.envelope_rise(times, outp, outn, 1e-9, 0.9, 1 / 6e9) == pytest.approx(expected, abs=100e-12)
    with pytest.raises(MeasurementError):
        fit.envelope_rise(times, 1.2 + 0 * outp, 1.2 + 0 * outn, 1e-9, 0.9, 1 / 6e9)
