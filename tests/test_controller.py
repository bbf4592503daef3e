# Register-level controller model

from pathlib import Path

import pytest

from model import registers
from model.controller import Controller, trim_code
from model.oscillator import Oscillator
from model.params import load

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = load(ROOT / "tests" / "cases" / "nominal.json")
FREF = 192.1875e6
START = registers.CTRL_ENABLE_MASK | registers.CTRL_START_MASK | registers.CTRL_AUTO_RELOCK_MASK
CYCLE_LIMIT = 3000
OUT_OF_RANGE = 0.03

# A shift of the band table down that takes band 6 beyond the pump's reach
PINNING_SHIFT = 0.03


def read_all(controller):
    return {name: controller.read(address) for name, address in registers.ADDRESSES.items()}


def run_until(controller, done, limit=CYCLE_LIMIT):
    """Step until done(controller) holds; returns the states passed through."""
    states = [controller.q.state]
    while not done(controller):
        assert controller.cycles < limit, f"stuck in {registers.STATE_NAMES[controller.q.state]}"
        controller.step()
        if controller.q.state != states[-1]:
            states.append(controller.q.state)
    return [registers.STATE_NAMES[state] for state in states]


def started(fref_hz):
    controller = Controller(NOMINAL, fref_hz)
    assert controller.write(registers.CTRL, START)
    return controller


def refused_writes():
    last = max(registers.ADDRESSES.values())
    writes = [(last + 1, 0x00), (0xFF, 0x00), (registers.STATE, 0x01), (registers.GAIN, 0x01)]
    for name, mask in registers.WRITE_MASK.items():
        for bit in range(8):
            if not mask >> bit & 1:
                writes.append((registers.ADDRESSES[name], 1 << bit))
    return writes


def test_registers_come_out_of_reset_at_the_map_values():
    controller = Controller(NOMINAL, FREF)
    values = read_all(controller)
    print(values)
    assert values == registers.RESET


@pytest.mark.parametrize("address, value", refused_writes())
def test_refused_write_changes_nothing(address, value):
    controller = Controller(NOMINAL, FREF)
    assert controller.write(registers.BAND, 0x05)
    before, inner = read_all(controller), controller.peek()

    assert not controller.write(address, value)
    status = controller.read(registers.STATUS)
    assert status & registers.STATUS_BUS_ERROR_MASK
    assert read_all(controller) == before
    assert controller.peek() == inner
    print(f"0x{value:02x} to 0x{address:02x} refused, {len(before)} registers unchanged")


def test_accepted_write_clears_bus_error():
    controller = Controller(NOMINAL, FREF)
    assert not controller.write(0x7F, 0)
    assert controller.write(registers.TRIM, 0x0C)
    assert controller.peek()["trim_value"] == 0x0C
    assert not controller.read(registers.STATUS) & registers.STATUS_BUS_ERROR_MASK


def test_read_of_a_missing_address_is_refused():
    controller = Controller(NOMINAL, FREF)
    assert controller.read(0x40) == 0
    assert controller.read(registers.STATUS) & registers.STATUS_BUS_ERROR_MASK
    assert not controller.read(registers.STATUS) & registers.STATUS_BUS_ERROR_MASK


def test_trim_rule_matches_the_table_rule():
    product = registers.SEQUENCER["trim_product"]
    for dcount in range(1, 256):
        expected = min(max(int(product / dcount + 0.5) - 4, 0), 15)
        assert trim_code(dcount, product) == expected, dcount


def test_sequence_locks_the_nominal_set():
    controller = started(FREF)
    states = run_until(controller, lambda c: c.q.locked or c.q.search_failed)
    print(" -> ".join(states))
    assert states == ["IDLE", "STARTUP", "SEARCH", "CHECK_LOW", "CHECK_HIGH", "TRIM", "PRESET",
                      "ACQUIRE", "LOCKED"]

    # Band nearest the target at the mid level, gain and trim from the same rule as the logic
    q = controller.q
    oscillator = Oscillator.from_params(NOMINAL)
    target = NOMINAL.n_div * FREF
    mid = NOMINAL.force_v["mid"]
    nearest = min(oscillator.measured, key=lambda band: abs(oscillator.frequency(band, mid) - target))
    assert q.band == nearest
    assert q.gain == q.count_high - q.count_low
    assert q.trim == trim_code(q.gain, registers.SEQUENCER["trim_product"])
    expected = oscillator.mean_gain(q.band, NOMINAL.force_v["low"], NOMINAL.force_v["high"])
    measured = (q.gain * 2 * FREF / registers.SEQUENCER["check_window"]
                / (NOMINAL.force_v["high"] - NOMINAL.force_v["low"]))
    print(f"band {q.band}, gain {q.gain} ({measured / 1e6:.1f} against {expected / 1e6:.1f} MHz/V), "
          f"trim {q.trim}, lock at {controller.locked_at_s * 1e6:.3f} us")
    assert measured == pytest.approx(expected, rel=0.05)

    # Locked on the model's own loop, at the target frequency
    controller.run(200)
    vctrl = controller.loop.vctrl
    frequency = oscillator.frequency(q.band, vctrl)
    print(f"vctrl {vctrl:.4f} V, {frequency / 1e9:.6f} GHz against {target / 1e9:.6f} GHz")
    assert controller.q.locked and not controller.q.lost_lock
    assert frequency == pytest.approx(target, rel=1e-4)
    assert 5e-6 < controller.locked_at_s < 20e-6


def test_band_override_skips_the_search():
    controller = Controller(NOMINAL, FREF)
    assert controller.write(registers.BAND, 7)
    assert controller.write(registers.CTRL, START | registers.CTRL_BAND_OVERRIDE_MASK)
    states = run_until(controller, lambda c: c.q.locked or c.q.search_failed)
    print(" -> ".join(states))
    assert "SEARCH" not in states and states[-1] == "LOCKED"
    assert controller.read(registers.BAND) == 7


@pytest.mark.parametrize("side", [-1, 1])
def test_search_fails_out_of_range(side):
    oscillator = Oscillator.from_params(NOMINAL)
    if side < 0:
        fref = oscillator.frequency(0, NOMINAL.force_v["low"]) / NOMINAL.n_div * (1 - OUT_OF_RANGE)
    else:
        fref = oscillator.frequency(15, NOMINAL.force_v["high"]) / NOMINAL.n_div * (1 + OUT_OF_RANGE)
    controller = started(fref)
    states = run_until(controller, lambda c: c.q.locked or c.q.search_failed)
    print(f"{fref / 1e6:.4f} MHz: {' -> '.join(states)}")
    assert states[-1] == "FAILED"
    assert controller.read(registers.FAIL) == registers.FAIL_OUT_OF_RANGE
    status = controller.read(registers.STATUS)
    assert status & registers.STATUS_SEARCH_FAILED_MASK
    assert not status & (registers.STATUS_LOCKED_MASK | registers.STATUS_SEARCH_DONE_MASK)
    assert controller.read(registers.BAND) == (0 if side < 0 else 15)
    assert controller.locked_at_s is None


def test_dead_oscillator_fails_with_no_count():
    controller = Controller(NOMINAL, FREF, dead_oscillator=True)
    assert controller.write(registers.CTRL, START)
    run_until(controller, lambda c: c.q.search_failed)
    assert controller.read(registers.FAIL) == registers.FAIL_NO_COUNT
    assert controller.read(registers.STATUS) & registers.STATUS_NO_COUNT_MASK


def test_slip_clears_lock_and_relocks():
    controller = started(FREF)
    run_until(controller, lambda c: c.q.locked)
    controller.loop.shift_band_table(1 - PINNING_SHIFT)
    run_until(controller, lambda c: c.q.lost_lock, limit=controller.cycles + 500)
    assert not controller.q.locked
    print(f"lost lock {controller.cycles} cycles in, state {registers.STATE_NAMES[controller.q.state]}")

    # Automatic relock searches again and locks on the shifted table
    limit = controller.cycles + CYCLE_LIMIT
    run_until(controller, lambda c: c.q.locked or c.q.search_failed, limit=limit)
    assert controller.q.locked
    assert controller.write(registers.STATUS, registers.STATUS_LOST_LOCK_MASK)
    assert not controller.read(registers.STATUS) & registers.STATUS_LOST_LOCK_MASK


def test_disable_stops_the_sequencer():
    controller = started(FREF)
    controller.run(300)
    assert controller.q.state == registers.STATE_SEARCH
    assert controller.write(registers.CTRL, 0)
    assert controller.read(registers.STATE) == registers.STATE_IDLE
    assert not controller.loop.vco_enabled


def fail_fields(controller):
    value = controller.read(registers.FAIL)
    reason = (value & registers.FAIL_REASON_MASK) >> registers.FAIL_REASON_SHIFT
    loss = (value & registers.FAIL_LOSS_MASK) >> registers.FAIL_LOSS_SHIFT
    return registers.FAIL_NAMES[reason], registers.LOSS_NAMES[loss]


def locked_without_relock():
    controller = Controller(NOMINAL, FREF)
    assert controller.write(registers.CTRL, START & ~registers.CTRL_AUTO_RELOCK_MASK)
    run_until(controller, lambda c: c.q.locked)
    return controller


def stop_oscillator_as_a_window_begins(controller):
    run_until(controller, lambda c: c.q.measure_done, limit=controller.cycles + 100)
    controller.loop.dead_oscillator = True


def test_slip_without_relock_stops_in_lost_with_its_reason():
    controller = locked_without_relock()
    controller.loop.shift_band_table(1 - PINNING_SHIFT)
    run_until(controller, lambda c: c.q.lost_lock, limit=controller.cycles + 500)
    controller.run(50)
    status = controller.read(registers.STATUS)
    print(f"STATUS 0x{status:02x}, FAIL {fail_fields(controller)}")
    assert controller.read(registers.STATE) == registers.STATE_LOST
    assert status == (registers.STATUS_LOST_LOCK_MASK | registers.STATUS_SEARCH_DONE_MASK
                      | registers.STATUS_TRIM_DONE_MASK)
    assert fail_fields(controller) == ("NONE", "SLIP")


def test_stopped_oscillator_after_lock_is_no_count():
    controller = locked_without_relock()
    stop_oscillator_as_a_window_begins(controller)
    run_until(controller, lambda c: c.q.lost_lock, limit=controller.cycles + 100)
    assert controller.q.count < 16 * registers.SEQUENCER["lock_window"] // 4
    assert controller.read(registers.STATE) == registers.STATE_LOST
    assert fail_fields(controller) == ("NONE", "NO_COUNT")


def test_relock_clears_the_done_flags_and_keeps_the_loss():
    controller = started(FREF)
    run_until(controller, lambda c: c.q.locked)
    controller.loop.shift_band_table(1 - PINNING_SHIFT)
    run_until(controller, lambda c: c.q.lost_lock, limit=controller.cycles + 500)

    # The new search has cleared the flags of the last calibration
    status = controller.read(registers.STATUS)
    print(f"at the loss: STATUS 0x{status:02x}, {registers.STATE_NAMES[controller.q.state]}")
    assert controller.q.state == registers.STATE_SEARCH
    assert status == registers.STATUS_LOST_LOCK_MASK

    run_until(controller, lambda c: c.q.locked or c.q.search_failed, limit=controller.cycles + CYCLE_LIMIT)
    status = controller.read(registers.STATUS)
    print(f"after the relock: STATUS 0x{status:02x}, FAIL {fail_fields(controller)}")
    assert status == (registers.STATUS_LOCKED_MASK | registers.STATUS_LOST_LOCK_MASK
                      | registers.STATUS_SEARCH_DONE_MASK | registers.STATUS_TRIM_DONE_MASK)
    assert fail_fields(controller) == ("NONE", "SLIP")


def test_relock_on_a_dead_oscillator_reads_no_stale_done_flag():
    controller = started(FREF)
    run_until(controller, lambda c: c.q.locked)
    stop_oscillator_as_a_window_begins(controller)
    run_until(controller, lambda c: c.q.search_failed, limit=controller.cycles + CYCLE_LIMIT)
    status = controller.read(registers.STATUS)
    print(f"STATUS 0x{status:02x}, FAIL {fail_fields(controller)}")
    assert controller.read(registers.STATE) == registers.STATE_FAILED
    assert status == (registers.STATUS_LOST_LOCK_MASK | registers.STATUS_SEARCH_FAILED_MASK
                      | registers.STATUS_NO_COUNT_MASK)
    assert fail_fields(controller) == ("NO_COUNT", "NO_COUNT")


def test_start_clears_the_loss():
    controller = locked_without_relock()
    controller.loop.shift_band_table(1 - PINNING_SHIFT)
    run_until(controller, lambda c: c.q.lost_lock, limit=controller.cycles + 500)
    assert fail_fields(controller)[1] == "SLIP"
    assert controller.write(registers.CTRL, START)
    assert fail_fields(controller) == ("NONE", "NONE")
    assert controller.q.state == registers.STATE_SEARCH
