# Band table measurements

import numpy as np
import pytest

from benchtools.bands import coverage, gain, overlaps
from benchtools.edges import MeasurementError


def ladder(step=60e6, width=150e6, count=4, start=5.7e9):
    low = start + step * np.arange(count)
    return np.column_stack([low, low + width])


def test_overlap_of_a_known_ladder():
    # Each band spans 150 MHz and the next starts 60 MHz higher: 90/150 shared.
    assert overlaps(ladder()) == pytest.approx([0.6, 0.6, 0.6])


def test_overlap_is_the_same_in_either_code_order():
    table = ladder()
    assert overlaps(table[::-1]) == pytest.approx(overlaps(table))


def test_overlap_takes_the_wider_band_in_either_order():
    table = np.array([[5.70e9, 5.80e9], [5.75e9, 5.95e9]])
    assert overlaps(table) == pytest.approx([0.05e9 / 0.2e9])
    assert overlaps(table[::-1]) == pytest.approx([0.05e9 / 0.2e9])


def test_gap_is_negative():
    table = np.array([[5.7e9, 5.8e9], [5.85e9, 5.95e9]])
    assert overlaps(table)[0] == pytest.approx(-0.5)


def test_coverage_finds_both_ends_in_either_order():
    table = ladder()
    assert coverage(table) == (5.7e9, 5.7e9 + 3 * 60e6 + 150e6)
    assert coverage(table[::-1]) == coverage(table)


def test_gain_sign_and_scale():
    assert gain(6.0e9, 6.165e9, 0.30, 0.85) == pytest.approx(300e6)
    assert gain(6.165e9, 6.0e9, 0.30, 0.85) == pytest.approx(-300e6)


@pytest.mark.parametrize("table", [
    [[5.7e9, 5.8e9]],
    [[5.7e9, np.nan], [5.8e9, 5.9e9]],
    [[5.7e9, 5.8e9, 5.9e9], [5.8e9, 5.9e9, 6.0e9]],
    [[5.7e9, 5.7e9], [5.8e9, 5.9e9]],
    [[5.7e9, 0.0], [5.8e9, 5.9e9]],
])
def test_garbled_tables_fail(table):
    with pytest.raises(MeasurementError):
        overlaps(np.array(table, dtype=float))
