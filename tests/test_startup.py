# Start-up bench measurements

import math

import numpy as np
import pytest

import startup
from benchtools.edges import MeasurementError

STEP = 5e-12


def approach(tau, final, stop, start=0.0):
    """Exponential approach to final from zero, beginning at start."""
    time = np.arange(0, stop, STEP)
    return time, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def tank(envelope_tau, amplitude, stop, frequency=6.4e9):
    """Differential tank whose peak differential voltage grows toward amplitude."""
    time = np.arange(0, stop, STEP)
    envelope = amplitude * (1 - np.exp(-time / envelope_tau))
    wave = 0.5 * envelope * np.sin(2 * np.pi * frequency * time)
    return time, 1.2 + wave, 1.2 - wave


def divider_edges(tank_edges, cycles, first, delay):
    """Divider edges every cycles tank edges from tank edge index first, delayed."""
    return tank_edges[first::cycles] + delay


# Window averages

def test_window_means_of_a_ramp_are_the_midpoints():
    time = np.arange(0, 10e-9 + STEP / 2, STEP)
    ends, means = startup.window_means(time, 3 * time, 2e-9)
    assert ends == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9, 10e-9])
    assert means == pytest.approx(3 * (ends - 1e-9), rel=1e-6)


def test_window_means_ignore_a_tone():
    time = np.arange(0, 20e-9, 1e-12)
    value = 40e-6 + 5e-6 * np.sin(2 * np.pi * 1e9 * time)
    _, means = startup.window_means(time, value, 2e-9)
    assert means == pytest.approx(40e-6, rel=1e-3)


@pytest.mark.parametrize("time, value, width", [
    (np.arange(5) * 1e-9, np.ones(4), 1e-9),
    (np.arange(5) * 1e-9, np.array([1, 1, np.nan, 1, 1]), 1e-9),
    (np.array([0, 2e-9, 1e-9, 3e-9]), np.ones(4), 1e-9),
    (np.arange(5) * 1e-9, np.ones(5), 0.0),
    (np.arange(5) * 1e-9, np.ones(5), 10e-9),
    (np.array([0.0]), np.array([1.0]), 1e-9),
])
def test_window_means_refuse_garbled_input(time, value, width):
    with pytest.raises(MeasurementError):
        startup.window_means(time, value, width)


# Window swings

def test_window_swing_is_the_differential_peak():
    time = np.arange(0, 10e-9, STEP)
    wave = 0.3 * np.sin(2 * np.pi * 6.2e9 * time)
    _, swings = startup.window_swings(time, 1.2 + wave, 1.2 - wave, 2e-9)
    assert swings == pytest.approx(0.6, rel=1e-3)


def test_window_swing_ignores_common_mode():
    time = np.arange(0, 10e-9, STEP)
    common = 1.2 + 0.2 * np.sin(2 * np.pi * 0.3e9 * time)
    _, swings = startup.window_swings(time, common, common, 2e-9)
    assert swings == pytest.approx(0.0, abs=1e-12)


def test_window_swing_refuses_unequal_sides():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasurementError):
        startup.window_swings(time, np.ones_like(time), np.ones(time.size - 1), 2e-9)


# Final values

def test_final_value_is_the_mean_of_the_last_windows():
    values = np.concatenate([np.linspace(0, 1, 50), np.full(10, 2.0), np.full(10, 2.01)])
    assert startup.final_value(values, 10) == pytest.approx(2.01)


@pytest.mark.parametrize("values", [np.linspace(0, 1, 40), np.linspace(1, 0.5, 40)])
def test_final_value_refuses_a_moving_signal(values):
    with pytest.raises(MeasurementError, match="still moving"):
        startup.final_value(values, 10)


@pytest.mark.parametrize("values, count", [
    (np.ones(15), 10),
    (np.zeros(40), 10),
    (np.array([1.0] * 39 + [np.nan]), 10),
    (np.ones((4, 10)), 2),
    (np.ones(40), 0),
])
def test_final_value_refuses_garbled_input(values, count):
    with pytest.raises(MeasurementError):
        startup.final_value(values, count)


# Entry into a band

def test_entry_time_takes_the_last_run():
    ends = np.arange(1, 9) * 1e-9
    inside = [False, True, True, False, True, True, True, True]
    assert startup.entry_time(ends, inside) == pytest.approx(5e-9)


def test_entry_time_refuses_a_condition_lost_at_the_end():
    with pytest.raises(MeasurementError):
        startup.entry_time(np.arange(1, 5) * 1e-9, [True, True, True, False])


def test_entry_time_refuses_unequal_arrays():
    with pytest.raises(MeasurementError):
        startup.entry_time(np.arange(1, 5) * 1e-9, [True, True])


def test_settle_time_of_an_exponential_from_below():
    tau = 40e-9
    time, current = approach(tau, 50e-6, 1e-6, start=100e-9)
    ends, means = startup.window_means(time, current, 1e-9)
    settled = startup.settle_time(ends, means, 50e-6)
    assert settled == pytest.approx(100e-9 + tau * math.log(20), abs=1.5e-9)


def test_settle_time_of_an_exponential_from_above():
    tau = 40e-9
    time = np.arange(0, 1e-6, STEP)
    current = 50e-6 * (1 + np.exp(-time / tau))
    ends, means = startup.window_means(time, current, 1e-9)
    assert startup.settle_time(ends, means, 50e-6) == pytest.approx(tau * math.log(20), abs=1.5e-9)


def test_settle_time_refuses_a_zero_final():
    with pytest.raises(MeasurementError):
        startup.settle_time(np.arange(1, 5) * 1e-9, np.zeros(4), 0.0)


# Oscillator amplitude

def test_rise_time_of_a_growing_tank():
    tau = 20e-9
    time, positive, negative = tank(tau, 0.8, 400e-9)
    ends, swings = startup.window_swings(time, positive, negative, 1e-9)
    final = startup.final_value(swings, 25)
    assert final == pytest.approx(0.8, rel=1e-3)
    assert startup.rise_time(ends, swings, final) == pytest.approx(tau * math.log(10), abs=1.5e-9)


def test_rise_time_follows_a_late_dip():
    ends = np.arange(1, 11) * 1e-9
    swings = np.array([0.1, 0.5, 0.95, 1.0, 0.85, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert startup.rise_time(ends, swings, 1.0) == pytest.approx(6e-9)


def test_rise_time_refuses_a_negative_final():
    with pytest.raises(MeasurementError):
        startup.rise_time(np.arange(1, 5) * 1e-9, np.ones(4), -1.0)


# Divider start

TANK_HZ = 6.4e9


def test_divider_start_after_misses():
    tank_edges = np.arange(8000) / TANK_HZ
    good = divider_edges(tank_edges, 64, 1000, 150e-12)
    early = np.array([20, 45, 60, 100, 150, 190, 240]) / TANK_HZ + 150e-12
    train = np.concatenate([early, good])
    assert startup.divider_start(tank_edges, train, 64, 8) == pytest.approx(good[0])


def test_divider_start_when_every_edge_is_right():
    tank_edges = np.arange(3000) / TANK_HZ
    train = divider_edges(tank_edges, 64, 10, 80e-12)
    assert startup.divider_start(tank_edges, train, 64, 8) == pytest.approx(train[0])


def test_divider_start_tolerates_delay_moving_by_a_fraction_of_a_cycle():
    tank_edges = np.arange(3000) / TANK_HZ
    train = divider_edges(tank_edges, 64, 10, 80e-12)
    train = train + np.where(np.arange(train.size) % 2, 0.2, -0.2) / TANK_HZ
    assert startup.divider_start(tank_edges, train, 64, 8) == pytest.approx(train[0])


def test_divider_start_follows_a_swallowed_cycle():
    tank_edges = np.arange(4000) / TANK_HZ
    train = divider_edges(tank_edges, 64, 10, 80e-12)
    train[20:] += 1 / TANK_HZ
    assert startup.divider_start(tank_edges, train, 64, 8) == pytest.approx(train[20])


@pytest.mark.parametrize("cycles", [32, 128])
def test_divider_start_refuses_a_wrong_ratio(cycles):
    tank_edges = np.arange(8000) / TANK_HZ
    train = divider_edges(tank_edges, cycles, 10, 80e-12)
    with pytest.raises(MeasurementError):
        startup.divider_start(tank_edges, train, 64, 8)


def test_divider_start_follows_a_late_miss():
    tank_edges = np.arange(4000) / TANK_HZ
    train = divider_edges(tank_edges, 64, 10, 80e-12)
    train = np.delete(train, 30)
    assert startup.divider_start(tank_edges, train, 64, 8) == pytest.approx(train[30])


def test_divider_start_refuses_too_short_a_run():
    tank_edges = np.arange(4000) / TANK_HZ
    train = divider_edges(tank_edges, 64, 10, 80e-12)
    train = np.delete(train, train.size - 5)
    with pytest.raises(MeasurementError, match="periods"):
        startup.divider_start(tank_edges, train, 64, 8)


def test_divider_start_refuses_edges_after_the_tank_stops():
    tank_edges = np.arange(2000) / TANK_HZ
    train = divider_edges(tank_edges, 64, 10, 80e-12)
    train = np.append(train, train[-1] + 64 / TANK_HZ)
    with pytest.raises(MeasurementError):
        startup.divider_start(tank_edges, train, 64, 8)


@pytest.mark.parametrize("tank_edges, train", [
    (np.arange(100) * 1e-10, np.array([1e-9, np.nan, 3e-9])),
    (np.arange(100) * 1e-10, np.array([3e-9, 2e-9, 4e-9])),
    (np.arange(100) * 1e-10, np.array([1e-9])),
    (np.arange(100) * 1e-10, np.array([])),
    (np.array([1e-9]), np.array([1e-9, 2e-9, 3e-9])),
])
def test_divider_start_refuses_garbled_edges(tank_edges, train):
    with pytest.raises(MeasurementError):
        startup.divider_start(tank_edges, train, 64, 1)


# Slowest start

@pytest.mark.parametrize("times, expected", [
    ({"bias": 200e-9, "oscillator": 260e-9}, ("oscillator", 260e-9)),
    ({"oscillator": 260e-9, "bias": 200e-9}, ("oscillator", 260e-9)),
    ({"bias": 300e-9, "oscillator": 260e-9, "divider": 280e-9}, ("bias", 300e-9)),
])
def test_latest_picks_the_slowest_in_either_order(times, expected):
    assert startup.latest(times) == (expected[0], pytest.approx(expected[1]))


@pytest.mark.parametrize("times", [{}, {"bias": float("nan"), "divider": 1e-7}])
def test_latest_refuses_missing_times(times):
    with pytest.raises(MeasurementError):
        startup.latest(times)
