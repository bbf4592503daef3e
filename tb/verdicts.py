"""Verdicts on the records of the logic runs"""

from model import registers

from .results import (WINDOW_HIGH_V, WINDOW_LOW_V, RecordError, code_names, falls,
                      gain_from_counts, level_at, lock_time, rises, status_bits)

GAIN_TOLERANCE = 0.10
SEARCH_STATES = ("SEARCH", "CHECK_LOW", "CHECK_HIGH")

EVENTS = {"shift": "band-table shift", "stop": "reference stop", "oscillator": "oscillator stop",
          "divider": "divider hold"}

# Flags of a calibration that a new search must clear
STALE_FLAGS = ("locked", "search_done", "search_failed", "trim_done", "no_count", "timeout")


def status_masks():
    """STATUS flags of the register map, by lower-case name."""
    return {name[len("STATUS_"):-len("_MASK")].lower(): value
            for name, value in vars(registers).items()
            if name.startswith("STATUS_") and name.endswith("_MASK")}


def flags_seen(record, after_s):
    """Status flags set in any status read after a time."""
    masks = status_masks()
    seen = dict.fromkeys(masks, False)
    for time_s, value in record["status_log"]:
        if time_s >= after_s:
            for name, flag in status_bits(value, masks).items():
                seen[name] |= flag
    return seen


def final_flags(record):
    return status_bits(record["registers"]["STATUS"], status_masks())


def fail_names(value):
    """The failure and loss-of-lock codes of a FAIL value, by name."""
    return code_names(value, {
        "reason": (registers.FAIL_REASON_MASK, registers.FAIL_REASON_SHIFT, registers.FAIL_NAMES),
        "loss": (registers.FAIL_LOSS_MASK, registers.FAIL_LOSS_SHIFT, registers.LOSS_NAMES),
    })


def state_name(value):
    return registers.STATE_NAMES.get(value, str(value))


def flags_set(value):
    """Names of the STATUS flags set in a value, bus_error left out."""
    return [name for name, flag in status_bits(value, status_masks()).items()
            if flag and name != "bus_error"]


def describe(record):
    """Short account of a run for the bench log."""
    values = record.get("registers", {})
    parts = [f"{record['fref_hz'] / 1e6:.4f} MHz"]
    if "outcome" in record:
        parts.append(record["outcome"])
    if "release_s" in record and "locked_edges" in record:
        time_s = lock_time(record["release_s"], record["locked_edges"])
        if time_s is not None:
            parts.append(f"lock {time_s * 1e6:.2f} us")
    if values:
        parts.append(f"band {values['BAND']} trim {values['TRIM']} state {state_name(values['STATE'])}")
        try:
            names = fail_names(values["FAIL"])
        except RecordError:
            names = {"reason": f"unreadable (FAIL 0x{values['FAIL']:02x})", "loss": "NONE"}
        if names["reason"] != "NONE":
            parts.append(f"failure {names['reason']}")
        if names["loss"] != "NONE":
            parts.append(f"loss {names['loss']}")
    if "final_vctrl" in record:
        parts.append(f"vctrl {record['final_vctrl']:.3f} V")
    return ", ".join(parts)


def first_lock(record):
    """Time of the first rise of locked after reset release."""
    times = rises(record["locked_edges"], start_s=record["release_s"])
    if not times:
        raise RecordError(f"run {record['name']} reports a lock with no rise of locked")
    return times[0]


def held_lock(record):
    """Locked from reset and never dropped to the end of the run."""
    if record.get("outcome") != "locked":
        return False, f"no lock ({record.get('outcome')})"
    edges = record["locked_edges"]
    drops = falls(edges, start_s=first_lock(record))
    if drops:
        return False, f"locked dropped at {drops[0] * 1e6:.3f} us"
    if not level_at(edges, record["end_s"]):
        return False, "not locked at the end"
    return True, "locked and held"


def lock_in_window(record):
    passed, note = held_lock(record)
    if not passed:
        return passed, note
    vctrl = record["final_vctrl"]
    if not WINDOW_LOW_V <= vctrl <= WINDOW_HIGH_V:
        return False, f"locked at vctrl {vctrl:.3f} V, outside {WINDOW_LOW_V} to {WINDOW_HIGH_V} V"
    return True, f"locked at vctrl {vctrl:.3f} V"


def gain_agrees(record, table_gain_hz_per_v, force_v):
    """Gain from the logic's GAIN count against the band table's, within GAIN_TOLERANCE."""
    passed, note = held_lock(record)
    if not passed:
        return passed, note
    dcount = record["registers"]["GAIN"]
    window = registers.SEQUENCER["check_window"]
    measured = gain_from_counts(0, dcount, window, record["fref_hz"], force_v["low"], force_v["high"])
    error = measured / table_gain_hz_per_v - 1.0
    note = (f"gain {measured / 1e6:.1f} MHz/V from the logic, {table_gain_hz_per_v / 1e6:.1f} "
            f"MHz/V from the table ({error:+.1%})")
    return abs(error) <= GAIN_TOLERANCE, note


def no_false_loss(record):
    """Lock held and lost_lock never read over the whole sampling sweep."""
    passed, note = held_lock(record)
    if not passed:
        return passed, note
    if "sweep" not in record or len(record["sweep"]) < 8:
        raise RecordError(f"sweep of {len(record.get('sweep', []))} delays")
    if flags_seen(record, first_lock(record))["lost_lock"]:
        return False, "lost_lock read during the sweep"
    delays = [step["delay_s"] * 1e12 for step in record["sweep"]]
    return True, (f"held over {len(delays)} delays, {delays[0]:.0f} to {delays[-1]:.0f} ps "
                  f"(ripple at {record['ripple_offset_s'] * 1e12:.0f} ps, "
                  f"{record['ripple_span_s'] * 1e12:.0f} ps long)")


def lost_and_relocked(record, event_key):
    """lost_lock read after the event and locked again afterwards."""
    if record.get("outcome") != "locked":
        return False, f"no lock before the event ({record.get('outcome')})"
    after = record.get(f"after_{event_key}")
    if after != "lost":
        return False, f"no lost_lock after the {event_key} ({after})"
    event_s = record[f"{event_key}_s"]
    relocks = rises(record["locked_edges"], start_s=event_s)
    if record.get("relock") != "locked" or not relocks:
        return False, f"lost_lock read, no relock ({record.get('relock')})"
    return True, f"lost_lock read, locked again {(relocks[0] - event_s) * 1e6:.2f} us after the {event_key}"


def cleared_while_stopped(record):
    """locked cleared during the stop, then lost_lock and a relock."""
    if record.get("outcome") != "locked":
        return False, f"no lock before the stop ({record.get('outcome')})"
    drops = falls(record["locked_edges"], record["stop_s"], record["restart_s"])
    if not drops:
        return False, "locked still set while the reference was stopped"
    passed, note = lost_and_relocked(record, "stop")
    delay = (drops[0] - record["stop_s"]) * 1e9
    return passed, f"locked cleared {delay:.0f} ns into the stop, {note}"


def lost_with_reason(record, loss):
    """Lock lost after the event: locked cleared and left low, LOST, lost_lock and the loss code read."""
    if record.get("outcome") != "locked":
        return False, f"no lock before the event ({record.get('outcome')})"
    if record.get("after_event") != "lost":
        return False, f"no lost_lock after the {EVENTS[record['event']]} ({record.get('after_event')})"
    event_s = record["event_s"]
    edges = record["locked_edges"]
    drops = falls(edges, start_s=event_s)
    if not drops:
        return False, f"locked still set after the {EVENTS[record['event']]}"
    if "restart_s" in record and not falls(edges, event_s, record["restart_s"]):
        return False, "locked still set while the reference was stopped"
    if level_at(edges, record["end_s"]):
        return False, "locked set again by the end of the run"

    values = record["registers"]
    flags = final_flags(record)
    names = fail_names(values["FAIL"])
    state = state_name(values["STATE"])
    wrong = []
    if state != "LOST":
        wrong.append(f"state {state}")
    if not flags["lost_lock"] or flags["locked"]:
        wrong.append(f"STATUS 0x{values['STATUS']:02x}")
    if names != {"reason": "NONE", "loss": loss}:
        wrong.append(f"failure {names['reason']}, loss {names['loss']}")
    if wrong:
        return False, f"expected LOST with loss {loss}, read {', '.join(wrong)}"
    event = EVENTS[record["event"]]
    return True, (f"locked cleared {(drops[0] - event_s) * 1e6:.3f} us after the {event}, "
                  f"STATUS 0x{values['STATUS']:02x}, LOST with loss {loss}")


def relock_flags(record, outcome, loss, reason, flags):
    """Flags after an automatic relock: cleared as the new search begins, then exactly these at its end."""
    if record.get("outcome") != "locked":
        return False, f"no lock before the event ({record.get('outcome')})"
    if record.get("after_event") != "lost":
        return False, f"no lost_lock after the {EVENTS[record['event']]} ({record.get('after_event')})"

    # Read at the loss, in the new search
    at_loss = record["at_loss"]
    state = state_name(at_loss["STATE"])
    stale = [name for name in flags_set(at_loss["STATUS"]) if name in STALE_FLAGS]
    if state not in SEARCH_STATES or stale:
        return False, (f"STATUS 0x{at_loss['STATUS']:02x} in {state} at the loss"
                       + (f", stale {', '.join(stale)}" if stale else ""))

    # Read at the end of the relock
    if record.get("relock") != outcome:
        return False, f"relock ended {record.get('relock')}, not {outcome}"
    relocks = rises(record["locked_edges"], start_s=record["event_s"])
    if bool(relocks) != (outcome == "locked"):
        return False, f"locked rose {len(relocks)} times after the {EVENTS[record['event']]}"
    values = record["registers"]
    final_state = state_name(values["STATE"])
    names = fail_names(values["FAIL"])
    seen = flags_set(values["STATUS"])
    expected_state = "LOCKED" if outcome == "locked" else "FAILED"
    if sorted(seen) != sorted(flags) or final_state != expected_state \
            or names != {"reason": reason, "loss": loss}:
        return False, (f"read {', '.join(seen)} (STATUS 0x{values['STATUS']:02x}) in {final_state}, "
                       f"failure {names['reason']}, loss {names['loss']}")
    return True, (f"STATUS 0x{at_loss['STATUS']:02x} in {state} at the loss, "
                  f"0x{values['STATUS']:02x} in {final_state} after the relock, "
                  f"failure {reason}, loss {loss}")


def failed_search(record, need=("search_failed",)):
    """The search ended in a reported failure with the named flags, and never locked."""
    if rises(record["locked_edges"], start_s=record["release_s"]):
        return False, "locked"
    if record.get("outcome") != "failed":
        return False, f"no reported failure ({record.get('outcome')})"
    flags = final_flags(record)
    missing = [name for name in need if not flags.get(name)]
    if missing:
        return False, f"failed without {', '.join(missing)}"
    return True, "reported " + ", ".join(name for name in need)


def brought_up(record):
    """The C bring-up returned ok, and the logic locked and held to the end of the run."""
    bringup = record.get("bringup")
    if bringup is None:
        return False, "no bring-up result"
    if bringup["result"] != "ok":
        return False, f"the C returned {bringup['result']}"
    passed, note = held_lock(record)
    report = bringup["report"]
    return passed, (f"the C returned ok after {report['polls']} polls, band {report['band']}, "
                    f"gain {report['gain']}, trim {report['trim']}, {note}")


def bringup_failed(record, expected):
    """The C bring-up returned the expected failure, and the logic never locked."""
    bringup = record.get("bringup")
    if bringup is None:
        return False, "no bring-up result"
    if rises(record["locked_edges"], start_s=record["release_s"]):
        return False, "locked"
    if bringup["result"] != expected:
        return False, f"the C returned {bringup['result']}, not {expected}"
    reason = registers.FAIL_NAMES.get(bringup["report"]["fail"], bringup["report"]["fail"])
    return True, f"the C returned {expected} (FAIL {reason}) after {bringup['report']['polls']} polls"


def refused_unchanged(record):
    """Every bad write refused with bus_error and no register changed, then a bring-up to lock."""
    refused = record.get("refused")
    if refused is None:
        return False, "no refused writes"
    for name in ("read_before", "read_after"):
        if refused[name] != "ok":
            return False, f"register read-back returned {refused[name]}"
    accepted = [write for write in refused["writes"] if write["result"] != "bus_error"]
    if accepted or not refused["writes"]:
        return False, ", ".join(f"write of 0x{w['value']:02x} to 0x{w['address']:02x} returned "
                                f"{w['result']}" for w in accepted) or "no writes"
    changed = [name for name in refused["before"] if refused["before"][name] != refused["after"][name]]
    changed += [name for name in refused["inner_before"]
                if refused["inner_before"][name] != refused["inner_after"][name]]
    if changed:
        return False, f"changed by refused writes: {', '.join(changed)}"
    off_reset = [name for name, value in refused["before"].items() if value != registers.RESET[name]]
    if off_reset:
        return False, f"not at the reset value: {', '.join(off_reset)}"
    passed, note = brought_up(record)
    return passed, (f"{len(refused['writes'])} writes refused, {len(refused['before'])} registers "
                    f"and {len(refused['inner_before'])} inner registers unchanged; {note}")
