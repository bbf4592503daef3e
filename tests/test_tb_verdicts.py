# Verdicts on the records of the logic runs

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import registers  # noqa: E402
from tb import verdicts  # noqa: E402
from tb.lock import summary  # noqa: E402
from tb.results import RecordError  # noqa: E402

FREF = 192.1875e6
LOCKED = registers.STATUS_LOCKED_MASK | registers.STATUS_SEARCH_DONE_MASK | registers.STATUS_TRIM_DONE_MASK
LOST = registers.STATUS_LOST_LOCK_MASK
FAILED = registers.STATUS_SEARCH_FAILED_MASK
NO_COUNT = registers.STATUS_NO_COUNT_MASK


def record(edges, status=LOCKED, outcome="locked", vctrl=0.55, gain=55, status_log=(),
           state=registers.STATE_LOCKED, fail=0, **extra):
    values = {"STATUS": status, "STATE": state, "BAND": 6, "TRIM": 4,
              "COUNT_LO": 0, "COUNT_HI": 8, "FAIL": fail, "GAIN": gain}
    return {"name": "run", "kind": "lock", "fref_hz": FREF, "release_s": 0.1e-6,
            "outcome": outcome, "registers": values, "final_vctrl": vctrl, "end_s": 14e-6,
            "locked_edges": edges, "status_log": list(status_log), **extra}


def test_lock_held_to_the_end_passes():
    passed, _ = verdicts.held_lock(record([(0.0, "0"), (10e-6, "1")]))
    assert passed


def test_lock_dropped_fails():
    passed, note = verdicts.held_lock(record([(0.0, "0"), (10e-6, "1"), (12e-6, "0"), (13e-6, "1")]))
    assert not passed and "dropped" in note


def test_summary_reads_lock_time_and_flags():
    result = summary(record([(0.0, "0"), (10.1e-6, "1")]))
    assert result["locked"] and result["lock_time_s"] == pytest.approx(10.0e-6)
    assert result["status"]["trim_done"] and not result["status"]["lost_lock"]
    assert result["state"] == "LOCKED" and result["failure"] is None


def test_summary_of_a_failed_search_names_the_flags():
    result = summary(record([(0.0, "0")], status=FAILED | NO_COUNT, outcome="failed"))
    assert not result["locked"] and result["failure"] == "search_failed, no_count"


@pytest.mark.parametrize("vctrl, passed", [(0.29, False), (0.31, True), (0.84, True), (0.86, False)])
def test_control_voltage_window(vctrl, passed):
    assert verdicts.lock_in_window(record([(0.0, "0"), (9e-6, "1")], vctrl=vctrl))[0] is passed


def test_gain_within_tolerance():
    # 55 sixteenths over 128 cycles at 192.1875 MHz is 165.2 MHz over 0.55 V: 300.3 MHz/V.
    force = {"low": 0.30, "mid": 0.60, "high": 0.85}
    edges = [(0.0, "0"), (9e-6, "1")]
    assert verdicts.gain_agrees(record(edges, gain=55), 300e6, force)[0]
    assert verdicts.gain_agrees(record(edges, gain=55), 330e6, force)[0]
    assert not verdicts.gain_agrees(record(edges, gain=55), 150e6, force)[0]
    assert not verdicts.gain_agrees(record(edges, gain=110), 300e6, force)[0]


def sweep_record(status_log):
    steps = [{"delay_s": d * 1e-12, "time_s": 0.0, "status": LOCKED, "locked": 1} for d in range(10)]
    return record([(0.0, "0"), (9e-6, "1")], status_log=status_log, sweep=steps,
                  ripple_offset_s=-120e-12, ripple_span_s=180e-12)


def test_sweep_without_lost_lock_passes():
    assert verdicts.no_false_loss(sweep_record([(5e-6, 0), (10e-6, LOCKED)]))[0]


def test_sweep_with_lost_lock_fails():
    assert not verdicts.no_false_loss(sweep_record([(10e-6, LOCKED), (12e-6, LOCKED | LOST)]))[0]


def test_short_sweep_is_unreadable():
    short = sweep_record([])
    short["sweep"] = short["sweep"][:3]
    with pytest.raises(RecordError):
        verdicts.no_false_loss(short)


def test_loss_and_relock_after_a_shift():
    edges = [(0.0, "0"), (9e-6, "1"), (13e-6, "0"), (25e-6, "1")]
    good = record(edges, after_shift="lost", relock="locked", shift_s=12e-6)
    assert verdicts.lost_and_relocked(good, "shift")[0]
    followed = record(edges[:2], after_shift="timeout", shift_s=12e-6)
    assert not verdicts.lost_and_relocked(followed, "shift")[0]


def test_stop_needs_locked_cleared_during_the_stop():
    extra = {"stop_s": 12e-6, "restart_s": 14e-6, "after_stop": "lost", "relock": "locked"}
    cleared = record([(0.0, "0"), (9e-6, "1"), (12.2e-6, "0"), (25e-6, "1")], **extra)
    assert verdicts.cleared_while_stopped(cleared)[0]
    late = record([(0.0, "0"), (9e-6, "1"), (14.5e-6, "0"), (25e-6, "1")], **extra)
    assert not verdicts.cleared_while_stopped(late)[0]


def test_failed_search_needs_its_flags():
    failed = record([(0.0, "0")], status=FAILED | NO_COUNT, outcome="failed")
    assert verdicts.failed_search(failed, ("search_failed", "no_count"))[0]
    without = record([(0.0, "0")], status=FAILED, outcome="failed")
    assert not verdicts.failed_search(without, ("search_failed", "no_count"))[0]
    locked = record([(0.0, "0"), (9e-6, "1")])
    assert not verdicts.failed_search(locked)[0]


def test_unknown_status_value_fails():
    with pytest.raises(RecordError):
        verdicts.final_flags(record([(0.0, "0")], status=300))


def test_lock_without_a_rise_is_unreadable():
    with pytest.raises(RecordError):
        verdicts.held_lock(record([(0.0, "0")]))


def fail_value(reason="NONE", loss="NONE"):
    return (getattr(registers, f"FAIL_{reason}") << registers.FAIL_REASON_SHIFT
            | getattr(registers, f"LOSS_{loss}") << registers.FAIL_LOSS_SHIFT)


@pytest.mark.parametrize("loss", ["SLIP", "NO_REFERENCE", "NO_COUNT", "TIMEOUT"])
def test_every_loss_reads_by_name(loss):
    assert verdicts.fail_names(fail_value("NONE", loss)) == {"reason": "NONE", "loss": loss}


@pytest.mark.parametrize("value", [0x07, 0x70, 0x08, 0x80])
def test_unknown_fail_code_is_unreadable(value):
    with pytest.raises(RecordError):
        verdicts.fail_names(value)


def lost_record(loss="SLIP", state=registers.STATE_LOST,
                status=LOCKED & ~registers.STATUS_LOCKED_MASK | LOST,
                edges=((0.0, "0"), (9e-6, "1"), (12.5e-6, "0")), **extra):
    extra = {"event": "shift", "event_s": 12e-6, "after_event": "lost", **extra}
    return record(list(edges), status=status, state=state, fail=fail_value("NONE", loss), **extra)


def test_loss_with_its_reason_passes():
    passed, note = verdicts.lost_with_reason(lost_record(), "SLIP")
    print(note)
    assert passed and "SLIP" in note


@pytest.mark.parametrize("changes", [
    {"loss": "NO_COUNT"},
    {"state": registers.STATE_SEARCH},
    {"status": LOCKED},
    {"edges": ((0.0, "0"), (9e-6, "1"))},
    {"edges": ((0.0, "0"), (9e-6, "1"), (12.5e-6, "0"), (13e-6, "1"))},
    {"after_event": "timeout"},
])
def test_loss_with_a_wrong_reading_fails(changes):
    passed, note = verdicts.lost_with_reason(lost_record(**changes), "SLIP")
    print(note)
    assert not passed


def test_loss_of_a_stopped_reference_needs_locked_cleared_in_the_stop():
    stopped = {"event": "stop", "stop_s": 12e-6, "restart_s": 14e-6}
    early = lost_record("NO_REFERENCE", **stopped)
    assert verdicts.lost_with_reason(early, "NO_REFERENCE")[0]
    late = lost_record("NO_REFERENCE", edges=((0.0, "0"), (9e-6, "1"), (14.5e-6, "0")), **stopped)
    passed, note = verdicts.lost_with_reason(late, "NO_REFERENCE")
    assert not passed and "stopped" in note


RELOCKED = ("locked", "lost_lock", "search_done", "trim_done")


def relock_record(at_loss_status=LOST, final_status=LOCKED | LOST, state=registers.STATE_LOCKED,
                  fail=fail_value("NONE", "SLIP"), relock="locked"):
    edges = [(0.0, "0"), (9e-6, "1"), (12.5e-6, "0"), (20e-6, "1")]
    return record(edges, status=final_status, state=state, fail=fail, event="shift", event_s=12e-6,
                  after_event="lost", relock=relock,
                  at_loss={"STATUS": at_loss_status, "STATE": registers.STATE_SEARCH,
                           "FAIL": fail_value("NONE", "SLIP")})


def test_relock_with_cleared_flags_passes():
    passed, note = verdicts.relock_flags(relock_record(), "locked", "SLIP", "NONE", RELOCKED)
    print(note)
    assert passed


def test_stale_done_flags_at_the_new_search_fail():
    done = registers.STATUS_SEARCH_DONE_MASK | registers.STATUS_TRIM_DONE_MASK
    stale = relock_record(at_loss_status=LOST | done)
    passed, note = verdicts.relock_flags(stale, "locked", "SLIP", "NONE", RELOCKED)
    print(note)
    assert not passed and "search_done" in note


def test_failed_relock_with_stale_done_flags_fails():
    # 0x3e: search done, trim done and search failed at once
    stale = relock_record(final_status=0x3E, state=registers.STATE_FAILED,
                          fail=fail_value("NO_COUNT", "NO_COUNT"), relock="failed")
    stale["locked_edges"] = stale["locked_edges"][:3]
    failed = ("lost_lock", "search_failed", "no_count")
    assert not verdicts.relock_flags(stale, "failed", "NO_COUNT", "NO_COUNT", failed)[0]
    clean = dict(stale, registers=dict(stale["registers"], STATUS=0x2A))
    assert verdicts.relock_flags(clean, "failed", "NO_COUNT", "NO_COUNT", failed)[0]


def test_summary_names_the_loss():
    lost = lost_record("NO_REFERENCE", outcome="timeout")
    result = summary(lost)
    print(result["failure"])
    assert not result["locked"] and result["loss"] == "NO_REFERENCE"
    assert result["failure"] == "lost lock (NO_REFERENCE)"
