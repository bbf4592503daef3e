# Edge and offset measurements

import numpy as np
import pytest

from benchtools.edges import (MeasurementError, crossings, differential_crossings, frequency,
                              pair_offsets, settled_offset)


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
