# Listed misses of the logic bench

import pytest

import logic
from tb.results import RecordError

PENDING = """\
clockgen:spec:logic_bench             missed, 1 failing case of 13: band_shift
logic_case_band_shift                 expects loss of lock, but the loop follows such a shift
logic_case_gone                       a case since removed
clockgen:spec:prescaler_sensitivity   missed at slow
power_settled                         not built
"""


def pending(tmp_path, text=PENDING):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_with_the_case_prefix_are_read(tmp_path):
    listed = logic.listed_misses(pending(tmp_path))
    print(listed)
    assert listed == {"band_shift": "expects loss of lock, but the loop follows such a shift",
                      "gone": "a case since removed"}


@pytest.mark.parametrize("text", [
    "logic_case_band_shift\n",
    "logic_case_      no name\n",
    "logic_case_band_shift  one\nlogic_case_band_shift  two\n",
])
def test_malformed_rows_are_refused(tmp_path, text):
    with pytest.raises(RecordError):
        logic.listed_misses(pending(tmp_path, text))


def test_missing_list_is_refused(tmp_path):
    with pytest.raises(RecordError):
        logic.listed_misses(tmp_path / "pending")


def test_listed_miss_is_set_apart():
    listed = {"band_shift": "known"}
    failures, misses, notes = logic.tally({"band_shift": False, "lock_from_reset": True}, listed,
                                          logic.CASE_LIST)
    assert (failures, misses) == (0, ["band_shift"])


def test_listed_case_that_passes_is_a_failure():
    listed = {"band_shift": "known"}
    failures, misses, notes = logic.tally({"band_shift": True}, listed, logic.CASE_LIST)
    print(notes)
    assert (failures, misses) == (1, [])
    assert any("logic_case_band_shift" in note and "must go" in note for note in notes)


def test_listed_name_that_is_no_case_is_a_failure():
    failures, misses, notes = logic.tally({"band_shift": False}, {"gone": "removed"}, logic.CASE_LIST)
    print(notes)
    assert (failures, misses) == (2, [])
    assert any("logic_case_gone" in note and "must go" in note for note in notes)


def test_unlisted_failure_still_counts_beside_a_listed_miss():
    listed = {"band_shift": "known"}
    failures, misses, _ = logic.tally({"band_shift": False, "loss_slip": False}, listed, logic.CASE_LIST)
    assert (failures, misses) == (1, ["band_shift"])


def test_listed_case_left_out_of_a_run_is_neither():
    failures, misses, notes = logic.tally({"random_sampling": True}, {"band_shift": "known"},
                                          logic.CASE_LIST)
    assert (failures, misses) == (0, [])
    assert any("not run" in note for note in notes)
