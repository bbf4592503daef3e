# Edge and offset measurements

import numpy as np
import pytest

from benchtools.edges import (MeasurementError, balance_offset, correction, crossings, cycle_counts,
                              differential_crossings, frequency, frequency_error, largest_difference, pair_offsets, ripple,
                              settle_count, settled_offset, window_drift, window_mean)


def sine(freq, span, step=1e-12, phase=0.0):
    time = np.arange(0, span, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_rising_and_falling_crossings_of_a_known_sine():
    time, value = sine(1e9, 5.2e-9)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    assert rise[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert fall[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_frequency_is_not_off_by_two():
    time, value = sine(6.25e9, 10e-9, step=0.5e-12)
    assert frequency(crossings(time, value, 0.0)) == pytest.approx(6.25e9, rel=1e-5)


def test_differential_sign_follows_the_positive_input():
    time, value = sine(1e9, 3e-9)
    rise = differential_crossings(time, value / 2, -value / 2, "rise")
    swapped = differential_crossings(time, -value / 2, value / 2, "rise")
    assert rise[0] == pytest.approx(1e-9, abs=1e-14)
    assert swapped[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_late_feedback_gives_a_positive_offset():
    reference = np.arange(10) * 5e-9 + 1e-9
    late = pair_offsets(reference, reference + 40e-12, 5e-9)
    early = pair_offsets(reference, reference - 40e-12, 5e-9)
    assert late == pytest.approx(np.full(10, 40e-12))
    assert early == pytest.approx(np.full(10, -40e-12))


def test_settled_offset_reads_the_tail_in_either_order():
    rising = np.concatenate([np.full(20, 70e-12), np.linspace(10e-12, 14e-12, 8)])
    falling = np.concatenate([np.full(20, 70e-12), np.linspace(14e-12, 10e-12, 8)])
    for offsets in (rising, falling):
        mean, spread = settled_offset(offsets, 8)
        assert mean == pytest.approx(12e-12)
        assert spread == pytest.approx(4e-12)
    mean, _ = settled_offset(-rising, 8)
    assert mean == pytest.approx(12e-12)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
    (np.array([0.0]), np.array([0.0])),
    (np.zeros((2, 2)), np.zeros((2, 2))),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        frequency(np.array([1e-9]))
    with pytest.raises(MeasurementError):
        pair_offsets(np.array([1e-9]), np.array([]), 5e-9)
    with pytest.raises(MeasurementError):
        pair_offsets(np.array([1e-9]), np.array([4.5e-9]), 5e-9)
    with pytest.raises(MeasurementError):
        settled_offset(np.zeros(5), 8)


def test_unequal_differential_sides_fail():
    with pytest.raises(MeasurementError):
        differential_crossings(np.arange(4.0), np.zeros(4), np.zeros(3))


def test_window_drift_compares_the_last_two_windows():
    offsets = np.concatenate([np.full(8, 50e-12), np.full(8, 20e-12), np.full(8, 12e-12)])
    assert window_drift(offsets, 8) == pytest.approx(8e-12)
    assert window_drift(offsets[::-1], 8) == pytest.approx(30e-12)
    assert window_drift(-offsets, 8) == pytest.approx(8e-12)


def test_window_drift_is_not_fooled_by_a_flat_tail_of_a_swing():
    cycles = np.arange(64)
    swing = 40e-12 * np.cos(2 * np.pi * cycles / 64)
    _, spread = settled_offset(swing[:36], 8)
    assert spread < 10e-12
    assert window_drift(swing[:36], 8) > 5e-12


def test_settle_count_waits_for_the_drift_to_stay_small():
    cycles = np.arange(120)
    decaying = 75e-12 * np.exp(-cycles / 10.0)
    count = settle_count(decaying, 8, 1e-12, 16, 80)
    assert window_drift(decaying[:count], 8) < 1e-12
    assert window_drift(decaying[:count - 1], 8) >= 1e-12
    assert count == 50
    assert settle_count(decaying / 10, 8, 1e-12, 40, 80) == 40
    assert settle_count(np.linspace(0, 100e-12, 120), 8, 1e-12, 40, 80) == 80


def test_settle_count_skips_a_passing_window_that_a_swing_leaves_again():
    cycles = np.arange(120)
    ringing = 60e-12 * np.exp(-cycles / 40.0) * np.cos(2 * np.pi * cycles / 32)
    drifts = [window_drift(ringing[:count], 8) for count in range(16, 121)]
    first_pass = 16 + int(np.argmax(np.array(drifts) < 1e-12))
    count = settle_count(ringing, 8, 1e-12, 16, 120)
    assert count > first_pass
    assert all(window_drift(ringing[:later], 8) < 1e-12 for later in range(count, 121))


def test_window_mean_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 1001)
    value = 1e-3 * time / 10e-9
    assert window_mean(time, value, 2e-9, 6e-9) == pytest.approx(0.4e-3)
    assert window_mean(time, -value, 2e-9, 6e-9) == pytest.approx(-0.4e-3)


def test_frequency_error_is_signed_and_not_off_by_two():
    time, value = sine(6.251e9, 20e-9, step=0.5e-12)
    rise = crossings(time, value, 0.0)
    assert frequency_error(rise, 2e-9, 18e-9, 6.25e9) == pytest.approx(1e6, abs=20e3)
    assert frequency_error(rise, 2e-9, 18e-9, 6.252e9) == pytest.approx(-1e6, abs=20e3)


def test_ripple_removes_the_slow_part():
    period = 1 / 6.25e9
    time = np.arange(0, 10e-9, period / 60)
    slow = 0.6 + 2e6 * time
    value = slow + 5e-3 * np.sin(2 * np.pi * 2 / period * time)
    assert ripple(time, value, period, 1e-9, 9e-9) == pytest.approx(10e-3, rel=0.02)
    assert ripple(time, slow, period, 1e-9, 9e-9) == pytest.approx(0.0, abs=1e-6)


def test_largest_difference_in_either_order():
    early = np.array([75e-12, 40e-12, 20e-12, 10e-12])
    late = np.array([75e-12, 40e-12, 20e-12, 25e-12])
    first = np.array([60e-12, 40e-12, 20e-12, 10e-12])
    assert largest_difference(early, late, 75e-12) == pytest.approx(0.2)
    assert largest_difference(late, early, 75e-12) == pytest.approx(0.2)
    assert largest_difference(early, first, 75e-12) == pytest.approx(0.2)
    assert largest_difference(first, early, 75e-12) == pytest.approx(0.2)


def test_garbled_inputs_of_the_loop_figures_fail():
    with pytest.raises(MeasurementError):
        window_drift(np.zeros(15), 8)
    with pytest.raises(MeasurementError):
        window_drift(np.array([0.0] * 15 + [np.nan]), 8)
    with pytest.raises(MeasurementError):
        settle_count(np.zeros(60), 8, 1e-12, 40, 80)
    with pytest.raises(MeasurementError):
        window_mean(np.arange(4.0), np.zeros(4), 1.0, 5.0)
    with pytest.raises(MeasurementError):
        frequency_error(np.array([1e-9, 2e-9]), 0.0, 10e-9, 6.25e9)
    with pytest.raises(MeasurementError):
        ripple(np.arange(10.0), np.zeros(10), 4.0, 0.0, 5.0)
    with pytest.raises(MeasurementError):
        ripple(np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4), 0.1, 0.0, 2.0)
    with pytest.raises(MeasurementError):
        largest_difference(np.zeros(4), np.zeros(5), 75e-12)
    with pytest.raises(MeasurementError):
        largest_difference(np.zeros(4), np.zeros(4), 0.0)


def test_balance_offset_of_a_known_pump():
    offsets = np.array([-40e-12, -20e-12, 0.0, 20e-12, 40e-12])
    charges = 80e-6 * (offsets - 12e-12)
    balance, current = balance_offset(offsets, charges)
    assert balance == pytest.approx(12e-12)
    assert current == pytest.approx(80e-6)
    balance, _ = balance_offset(offsets[::-1], charges[::-1] + 80e-6 * 24e-12)
    assert balance == pytest.approx(-12e-12)


def test_balance_offset_interpolates_a_bent_line_between_its_brackets():
    offsets = np.array([-40e-12, -20e-12, 0.0, 20e-12])
    charges = np.array([-4e-15, -1e-15, 1e-15, 2e-15])
    balance, current = balance_offset(offsets, charges)
    assert balance == pytest.approx(-10e-12)
    assert current > 0
    balance, _ = balance_offset(offsets[[2, 0, 3, 1]], charges[[2, 0, 3, 1]])
    assert balance == pytest.approx(-10e-12)


def test_balance_offset_extends_the_line_when_nothing_brackets_zero():
    offsets = np.array([0.0, 20e-12, 40e-12])
    balance, _ = balance_offset(offsets, 80e-6 * (offsets + 10e-12))
    assert balance == pytest.approx(-10e-12)


def test_balance_offset_refuses_garbled_or_reversed_input():
    offsets = np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(MeasurementError):
        balance_offset(offsets, -80e-6 * offsets)
    with pytest.raises(MeasurementError):
        balance_offset(offsets, np.array([1e-15, np.nan, 2e-15]))
    with pytest.raises(MeasurementError):
        balance_offset(np.zeros(3), np.arange(3.0))
    with pytest.raises(MeasurementError):
        balance_offset(offsets[:1], offsets[:1])
    with pytest.raises(MeasurementError):
        balance_offset(np.array([0.0, 0.0, 1e-12]), np.array([-1e-15, 1e-15, 2e-15]))


def test_cycle_counts_find_a_divider_that_slips_one_edge():
    fast = np.arange(0, 200) * 0.16e-9 + 0.01e-9
    slow = fast[5::32]
    assert list(cycle_counts(fast, slow)) == [32] * (slow.size - 1)
    missing = np.delete(fast, 50)
    assert list(cycle_counts(missing, slow)) == [32, 31, 32, 32, 32, 32]
    assert list(cycle_counts(fast, fast[5::16])) == [16] * 12


@pytest.mark.parametrize("fast, slow", [
    (np.arange(10.0), np.array([3.0])),
    (np.arange(10.0), np.array([3.0, 12.0])),
    (np.arange(10.0)[::-1], np.array([3.0, 5.0])),
    (np.array([0.0, np.nan, 2.0]), np.array([0.5, 1.5])),
])
def test_cycle_counts_refuse_edges_they_cannot_count(fast, slow):
    with pytest.raises(MeasurementError):
        cycle_counts(fast, slow)


def test_correction_is_signed_against_the_settled_offset():
    assert correction([85e-12, 70e-12, 55e-12], 10e-12) == pytest.approx(0.4)
    assert correction([-65e-12, -50e-12, -35e-12], 10e-12) == pytest.approx(0.4)
    assert correction([85e-12, 90e-12, 100e-12], 10e-12) == pytest.approx(-0.2)
    assert correction([85e-12, 10e-12, -20e-12], 10e-12) == pytest.approx(1.4)


@pytest.mark.parametrize("offsets", [[85e-12], [10e-12, 5e-12], [np.nan, 1e-12], [[1e-12, 2e-12]]])
def test_correction_refuses_offsets_it_cannot_read(offsets):
    with pytest.raises(MeasurementError):
        correction(offsets, 10e-12)
