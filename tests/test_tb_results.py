# Figures from the records of the logic runs

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tb.analog import divider_edges, nearest, ripple_delays, wrapped_offset  # noqa: E402
from tb.results import (RecordError, code_names, falls, frequency_from_count,  # noqa: E402
                        gain_from_counts, level_at, lock_time, parse_figures, rises, sweep_delays)

FREF = 192.1875e6


def test_figures_are_read_by_name():
    text = "progress line\nfailures = 2\nreset_unknowns = 0\n"
    assert parse_figures(text, ["failures", "reset_unknowns"]) == {"failures": 2, "reset_unknowns": 0}


def test_figure_missing_fails():
    with pytest.raises(RecordError, match="reset_unknowns"):
        parse_figures("failures = 0\n", ["failures", "reset_unknowns"])


@pytest.mark.parametrize("text", ["failures = two\n", "failures = nan\n", "failures = 1\nfailures = 0\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(RecordError):
        parse_figures(text, ["failures"])


def test_lock_time_is_the_first_rise_after_release():
    edges = [(0.0, "0"), (0.5e-6, "1"), (0.6e-6, "0"), (11.2e-6, "1"), (20e-6, "0"), (21e-6, "1")]
    # A rise before release (0.5 us) is not a lock from this reset.
    assert lock_time(1.0e-6, edges) == pytest.approx(10.2e-6)


def test_no_lock_gives_none():
    assert lock_time(1e-6, [(0.0, "0"), (3e-6, "0")]) is None


def test_falls_are_not_rises():
    edges = [(0.0, "0"), (2e-6, "1"), (5e-6, "0")]
    assert rises(edges) == [2e-6]
    assert falls(edges, start_s=1e-6) == [5e-6]
    assert level_at(edges, 3e-6) == 1
    assert level_at(edges, 6e-6) == 0


@pytest.mark.parametrize("edges", [
    [(0.0, "0"), (2e-6, "x")],
    [(3e-6, "1"), (2e-6, "0")],
])
def test_garbled_edges_fail(edges):
    with pytest.raises(RecordError):
        lock_time(0.0, edges)


def test_count_at_lock_is_the_oscillator_at_n_times_reference():
    # 16 sixteenths a div64 period, which equals an lclk period at lock.
    assert frequency_from_count(16 * 128, 128, FREF) == pytest.approx(32 * FREF)


def test_gain_from_counts_has_its_sign_and_scale():
    # 300 MHz/V over 0.55 V is 165 MHz, which is 165e6 * 128 / (2 * FREF) = 54.95 sixteenths.
    dcount = 165e6 * 128 / (2 * FREF)
    assert gain_from_counts(2000, 2000 + dcount, 128, FREF, 0.30, 0.85) == pytest.approx(300e6)
    assert gain_from_counts(2000 + dcount, 2000, 128, FREF, 0.30, 0.85) == pytest.approx(-300e6)


@pytest.mark.parametrize("levels", [(0.85, 0.30), (0.6, 0.6)])
def test_gain_with_levels_out_of_order_fails(levels):
    with pytest.raises(RecordError):
        gain_from_counts(2000, 2050, 128, FREF, *levels)


def test_negative_count_fails():
    with pytest.raises(RecordError):
        frequency_from_count(-1, 128, FREF)


def test_sweep_spans_the_ripple_with_margins():
    delays = sweep_delays(-100e-12, 180e-12, 60e-12, 10)
    assert len(delays) == 10
    assert delays[0] == pytest.approx(-160e-12)
    assert delays[-1] == pytest.approx(140e-12)


def test_sweep_of_one_delay_fails():
    with pytest.raises(RecordError):
        sweep_delays(0.0, 180e-12, 60e-12, 1)


def test_offset_wraps_to_the_nearest_edge():
    period = 10e-9
    assert wrapped_offset(20.3e-9, 10e-9, period) == pytest.approx(0.3e-9)
    assert wrapped_offset(19.8e-9, 10e-9, period) == pytest.approx(-0.2e-9)


def test_nearest_offset_in_either_order():
    assert nearest([4e-9, -0.2e-9]) == pytest.approx(-0.2e-9)
    assert nearest([-0.2e-9, 4e-9]) == pytest.approx(-0.2e-9)
    with pytest.raises(ValueError):
        nearest([])


def test_divider_edges_drop_reference_events():
    events = [(1e-9, "ref", 1), (1.2e-9, "div8", 1), (1.3e-9, "div16", 0)]
    assert divider_edges(events) == [(1.2e-9, "div8", 1), (1.3e-9, "div16", 0)]


@pytest.mark.parametrize("event", [(1e-9, "div4", 1), (1e-9, "div8", 2)])
def test_unknown_divider_event_fails(event):
    with pytest.raises(ValueError):
        divider_edges([event])


def test_ripple_delays_are_seeded_and_in_range():
    assert ripple_delays(7) == ripple_delays(7)
    assert ripple_delays(7) != ripple_delays(8)
    assert all(80e-12 <= delay <= 250e-12 for delay in ripple_delays(7))


FIELDS = {"low": (0x07, 0, {0: "NONE", 1: "ONE"}), "high": (0x70, 4, {0: "NONE", 2: "TWO"})}


def test_code_names_read_each_field():
    assert code_names(0x21, FIELDS) == {"low": "ONE", "high": "TWO"}


@pytest.mark.parametrize("value", [0x02, 0x10, 0x08, 0x100, -1, "0x21"])
def test_unknown_code_or_stray_bit_is_unreadable(value):
    with pytest.raises(RecordError):
        code_names(value, FIELDS)
