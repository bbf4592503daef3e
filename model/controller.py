"""Register-level model of the clock generator logic"""

import copy
from dataclasses import dataclass, field

from model import registers
from model.loop import Loop

POSITION_BITS = 14
SIXTEENTH_CYCLES = 4
WORD = 0xFFFF

# The logic reads the divider position through two synchroniser stages
SYNC_STAGES = 2

# Measurement engine states
MEASURE_IDLE, MEASURE_SETTLE, MEASURE_COUNT = range(3)

# Forcing levels of the sequencer
LEVEL_NONE, LEVEL_LOW, LEVEL_MID, LEVEL_HIGH = range(4)
FORCE_NAMES = {LEVEL_LOW: "low", LEVEL_MID: "mid", LEVEL_HIGH: "high"}


def field_value(value, name):
    """One field of a register value, named as in the map (CTRL_ENABLE)."""
    return (value & getattr(registers, f"{name}_MASK")) >> getattr(registers, f"{name}_SHIFT")


def place(name, value):
    """A field value moved to its place in the register."""
    return (value << getattr(registers, f"{name}_SHIFT")) & getattr(registers, f"{name}_MASK")


@dataclass
class Flops:
    """Every register of the logic, named as in the RTL, at its reset value."""

    # register block
    bus_rdata: int = 0
    bus_error: int = 0
    enable: int = field_value(registers.RESET["CTRL"], "CTRL_ENABLE")
    start: int = 0
    auto_relock: int = field_value(registers.RESET["CTRL"], "CTRL_AUTO_RELOCK")
    band_override: int = field_value(registers.RESET["CTRL"], "CTRL_BAND_OVERRIDE")
    trim_override: int = field_value(registers.RESET["CTRL"], "CTRL_TRIM_OVERRIDE")
    band_value: int = field_value(registers.RESET["BAND"], "BAND_BAND")
    trim_value: int = field_value(registers.RESET["TRIM"], "TRIM_TRIM")
    lost_lock: int = 0
    count_high_latched: int = 0

    # measurement engine
    measure_state: int = MEASURE_IDLE
    measure_timer: int = 0
    start_position: int = 0
    start_valid: int = 0
    measure_tries: int = 0
    measure_done: int = 0
    measure_timeout: int = 0
    measure_count: int = 0

    # sequencer
    state: int = registers.STATE_IDLE
    fail_reason: int = registers.FAIL_NONE
    loss_reason: int = registers.LOSS_NONE
    level: int = LEVEL_NONE
    timer: int = 0
    enable_bias: int = 0
    enable_vco: int = 0
    enable_pfd: int = 0
    band: int = field_value(registers.RESET["BAND"], "BAND_BAND")
    trim: int = field_value(registers.RESET["TRIM"], "TRIM_TRIM")
    locked: int = 0
    lost_lock_set: int = 0
    search_done: int = 0
    search_failed: int = 0
    trim_done: int = 0
    no_count: int = 0
    timeout: int = 0
    count: int = 0
    gain: int = 0
    measure_start: int = 0
    measure_chain: int = 0
    measure_settle: int = 0
    measure_window: int = 0
    search_bit: int = 0
    search_result: int = 0
    search_floor: int = 0
    count_below: int = 0
    count_above: int = 0
    count_mid: int = 0
    have_below: int = 0
    have_above: int = 0
    have_mid: int = 0
    count_low: int = 0
    count_high: int = 0
    neighbour_tried: int = 0
    lock_sum: int = 0
    lock_reference: int = 0
    lock_history: list = field(default_factory=lambda: [0, 0, 0, 0])
    lock_windows: int = 0

    # forcing switches
    force_low: int = 0
    force_mid: int = 0
    force_high: int = 0


def distance(a, b):
    return a - b if a > b else b - a


def magnitude(value):
    value &= WORD
    return (-value) & WORD if value & 0x8000 else value


def trim_code(dcount, product):
    """Pump trim from the gain count, by the RTL's fifteen compares."""
    return sum(1 for m in range(5, 20) if dcount <= (2 * product) // (2 * m - 1))


def read_allowed(address):
    return address in registers.ADDRESSES.values()


class Controller:
    """The logic's registers and sequence, stepped in lclk cycles around the loop model.

    lclk rises on every other reference edge (the first, third and so on). The
    logic uses the divider position of two rising edges before, as its
    synchronisers deliver it, and its outputs reach the loop model on the
    reference edge that follows, as in the cocotb harness. Window counts are
    the model's own div8 edges between samples, so lock and its time come from
    the fitted loop after the trim.
    """

    def __init__(self, params, fref_hz, dead_oscillator=False, sequencer=None):
        self.loop = Loop(params, fref_hz)
        self.loop.dead_oscillator = dead_oscillator
        self.settings = dict(registers.SEQUENCER, **(sequencer or {}))
        self.q = Flops()
        self.samples = [0] * SYNC_STAGES
        self.cycles = 0
        self.locked_at_s = None
        self.controls = None
        self.search_target = 16 * self.settings["search_window"]
        self.check_target = 16 * self.settings["check_window"]
        self.lock_target = 16 * self.settings["lock_window"]

    # Time and position

    def edge_time(self, cycle):
        """Time of the rising edge of lclk that starts a cycle, in s."""
        return self.loop.reference_time(2 * cycle + 1)

    def position(self):
        return int(self.loop.cycles / SIXTEENTH_CYCLES + 1e-9) % (1 << POSITION_BITS)

    # Bus

    def write(self, address, value):
        """One write as the harness makes it; True when the logic accepted it."""
        self.step()
        self.step(write=(address, value))
        return not self.q.bus_error

    def read(self, address):
        """One read as the harness makes it; the value the bus returns."""
        self.step()
        self.step(read=address)
        return self.q.bus_rdata

    def read_value(self, address):
        q = self.q
        if address == registers.CTRL:
            return (place("CTRL_ENABLE", q.enable) | place("CTRL_AUTO_RELOCK", q.auto_relock)
                    | place("CTRL_BAND_OVERRIDE", q.band_override)
                    | place("CTRL_TRIM_OVERRIDE", q.trim_override))
        if address == registers.STATUS:
            return (place("STATUS_LOCKED", self.locked_output()) | place("STATUS_LOST_LOCK", q.lost_lock)
                    | place("STATUS_SEARCH_DONE", q.search_done)
                    | place("STATUS_SEARCH_FAILED", q.search_failed)
                    | place("STATUS_TRIM_DONE", q.trim_done) | place("STATUS_NO_COUNT", q.no_count)
                    | place("STATUS_TIMEOUT", q.timeout) | place("STATUS_BUS_ERROR", q.bus_error))
        values = {registers.STATE: q.state, registers.BAND: q.band, registers.TRIM: q.trim,
                  registers.COUNT_LO: q.count & 0xFF, registers.COUNT_HI: q.count_high_latched,
                  registers.FAIL: place("FAIL_REASON", q.fail_reason) | place("FAIL_LOSS", q.loss_reason),
                  registers.GAIN: q.gain}
        return values.get(address, 0)

    def locked_output(self):
        # The watchdog is not modelled, because the model's reference never stops
        return self.q.locked

    def peek(self):
        """Register contents the bus cannot read back, with the readable ones."""
        q = self.q
        names = ("enable", "auto_relock", "band_override", "trim_override", "band_value",
                 "trim_value", "lost_lock", "count_high_latched")
        return {name: getattr(q, name) for name in names}

    # Clock

    def run(self, cycles):
        for _ in range(cycles):
            self.step()

    def step(self, write=None, read=None):
        """One lclk cycle: sample, clock every register, then drive the loop."""
        rise_s = self.edge_time(self.cycles)
        self.loop.advance(rise_s)
        position = self.samples[0]
        self.samples = self.samples[1:] + [self.position()]

        q = self.q
        d = copy.copy(q)
        d.lock_history = list(q.lock_history)
        self._registers(q, d, write, read)
        self._measure(q, d, position)
        self._sequence(q, d)
        d.force_low = int(q.level == LEVEL_LOW)
        d.force_mid = int(q.level == LEVEL_MID)
        d.force_high = int(q.level == LEVEL_HIGH)
        self.q = d
        self.cycles += 1
        if d.locked and not q.locked and self.locked_at_s is None:
            self.locked_at_s = rise_s

        # Drive the loop from the new outputs on the next reference edge
        self.loop.advance(self.loop.reference_time(2 * self.cycles))
        self._apply_controls()

    def _apply_controls(self):
        q = self.q
        force = (FORCE_NAMES[LEVEL_LOW] if q.force_low else FORCE_NAMES[LEVEL_MID] if q.force_mid
                 else FORCE_NAMES[LEVEL_HIGH] if q.force_high else None)
        controls = (q.band, q.trim, q.enable_pfd, force, q.enable_vco)
        if controls == self.controls:
            return
        self.controls = controls
        self.loop.set_controls(band=q.band, trim=q.trim, pfd_enabled=bool(q.enable_pfd), force=force,
                               vco_enabled=bool(q.enable_vco))

    # Register block

    def _registers(self, q, d, write, read):
        d.start = 0
        if write is not None:
            address, data = write
            allowed = registers.write_allowed(address, data)
            d.bus_error = int(not allowed)
            if allowed:
                if address == registers.CTRL:
                    d.enable = field_value(data, "CTRL_ENABLE")
                    d.start = field_value(data, "CTRL_START")
                    d.auto_relock = field_value(data, "CTRL_AUTO_RELOCK")
                    d.band_override = field_value(data, "CTRL_BAND_OVERRIDE")
                    d.trim_override = field_value(data, "CTRL_TRIM_OVERRIDE")
                elif address == registers.STATUS:
                    if field_value(data, "STATUS_LOST_LOCK"):
                        d.lost_lock = 0
                elif address == registers.BAND:
                    d.band_value = field_value(data, "BAND_BAND")
                elif address == registers.TRIM:
                    d.trim_value = field_value(data, "TRIM_TRIM")
        elif read is not None:
            d.bus_error = int(not read_allowed(read))
            d.bus_rdata = self.read_value(read)
            if read == registers.COUNT_LO:
                d.count_high_latched = (q.count >> 8) & 0xFF

        # A new loss of lock wins over a clear in the same cycle
        if q.lost_lock_set:
            d.lost_lock = 1

    # Measurement engine

    def _measure(self, q, d, position):
        timeout_windows = self.settings["timeout_windows"]
        d.measure_done = 0
        d.measure_timeout = 0

        if q.measure_state == MEASURE_SETTLE:
            if q.measure_timer == 0:
                d.start_position = position
                d.start_valid = 1
                d.measure_timer = (q.measure_window - 1) & WORD
                d.measure_state = MEASURE_COUNT
            else:
                d.measure_timer = q.measure_timer - 1
        elif q.measure_state == MEASURE_COUNT:
            if q.measure_timer != 0:
                d.measure_timer = q.measure_timer - 1
            elif q.start_valid:
                d.measure_count = (position - q.start_position) % (1 << POSITION_BITS)
                d.measure_done = 1
                d.measure_tries = 0
                d.start_position = position
                d.measure_timer = (q.measure_window - 1) & WORD
                if not q.measure_chain:
                    d.measure_state = MEASURE_IDLE
            elif q.measure_tries == timeout_windows - 1:
                d.measure_timeout = 1
                d.measure_state = MEASURE_IDLE
            else:
                d.measure_tries = q.measure_tries + 1
                d.start_position = position
                d.start_valid = 1
                d.measure_timer = (q.measure_window - 1) & WORD

        # A new request overrides any window in progress
        if q.measure_start:
            d.measure_done = 0
            d.measure_timeout = 0
            d.measure_state = MEASURE_SETTLE
            d.measure_timer = q.measure_settle
            d.measure_tries = 0

    # Sequencer

    def _sequence(self, q, d):
        s = self.settings
        window_done = q.measure_done and not q.measure_start
        window_timeout = q.measure_timeout and not q.measure_start

        # Combinational terms of the RTL
        dcount = q.count_high - q.count_low if q.count_high > q.count_low else 0
        mid_estimate = (q.count_low + q.count_high) >> 1
        distance_low = distance(q.count_low, self.check_target)
        distance_high = distance(q.count_high, self.check_target)
        distance_mid = (distance((q.count_mid << 1) & WORD, self.check_target) if q.have_mid
                        else distance(mid_estimate, self.check_target))
        error_now = (q.measure_count - self.lock_target) & WORD
        sum_now = (q.lock_sum + error_now) & WORD
        lock_drift = magnitude(sum_now - q.lock_history[3])
        lock_slip = magnitude(sum_now - q.lock_reference)

        d.measure_start = 0
        d.lost_lock_set = 0
        if window_done:
            d.count = q.measure_count

        if q.state == registers.STATE_STARTUP:
            d.timer = (q.timer + 1) & WORD
            if q.timer == s["bias_cycles"]:
                d.enable_vco = 1
            if q.timer == s["startup_cycles"] - 1:
                d.enable_vco = 1
                self._begin_search(q, d)

        elif q.state == registers.STATE_SEARCH:
            if window_timeout:
                self._fail(d, registers.FAIL_TIMEOUT)
            elif window_done:
                if q.measure_count < (self.search_target >> 2):
                    self._fail(d, registers.FAIL_NO_COUNT)
                elif q.search_floor:
                    d.count_below = q.measure_count
                    d.have_below = 1
                    d.search_floor = 0
                    self._settle_band(d, 0, q.measure_count, q.count_above, q.have_above)
                else:
                    self._step_search(q, d)

        elif q.state == registers.STATE_CHECK_LOW:
            if window_timeout:
                self._fail(d, registers.FAIL_TIMEOUT)
            elif window_done:
                if q.measure_count < (self.check_target >> 2):
                    self._fail(d, registers.FAIL_NO_COUNT)
                else:
                    d.count_low = q.measure_count
                    d.level = LEVEL_HIGH
                    d.state = registers.STATE_CHECK_HIGH
                    self._request(d, s["settle_cycles"], s["check_window"], 0)

        elif q.state == registers.STATE_CHECK_HIGH:
            if window_timeout:
                self._fail(d, registers.FAIL_TIMEOUT)
            elif window_done:
                d.count_high = q.measure_count
                if self.check_target < q.count_low:
                    self._try_neighbour(q, d, upward=False)
                elif self.check_target > q.measure_count:
                    self._try_neighbour(q, d, upward=True)
                else:
                    d.search_done = 1
                    d.state = registers.STATE_TRIM

        elif q.state == registers.STATE_TRIM:
            d.gain = min(dcount, 255)
            d.trim = q.trim_value if q.trim_override else trim_code(dcount, s["trim_product"])
            d.trim_done = 1
            if distance_mid <= distance_low and distance_mid <= distance_high:
                d.level = LEVEL_MID
            elif distance_low <= distance_high:
                d.level = LEVEL_LOW
            else:
                d.level = LEVEL_HIGH
            d.timer = 0
            d.state = registers.STATE_PRESET

        elif q.state == registers.STATE_PRESET:
            d.timer = (q.timer + 1) & WORD
            if q.timer == s["settle_cycles"] - 1:
                d.level = LEVEL_NONE
                d.enable_pfd = 1
                d.lock_sum = 0
                d.lock_history = [0, 0, 0, 0]
                d.lock_windows = 0
                d.state = registers.STATE_ACQUIRE
                self._request(d, 0, s["lock_window"], 1)

        elif q.state == registers.STATE_ACQUIRE:
            if window_timeout:
                self._fail(d, registers.FAIL_TIMEOUT)
            elif window_done:
                d.lock_sum = sum_now
                d.lock_history = [sum_now] + q.lock_history[:3]
                d.lock_windows = (q.lock_windows + 1) & 0xFF
                if q.measure_count < (self.lock_target >> 2):
                    self._fail(d, registers.FAIL_NO_COUNT)
                elif q.lock_windows >= 3 and lock_drift <= s["lock_tolerance"]:
                    d.locked = 1
                    d.lock_reference = sum_now
                    d.state = registers.STATE_LOCKED
                elif q.lock_windows == s["acquire_windows"] - 1:
                    self._fail(d, registers.FAIL_NO_LOCK)

        elif q.state == registers.STATE_LOCKED:
            if window_done:
                d.lock_sum = sum_now
            if window_timeout:
                self._lose_lock(q, d, registers.LOSS_TIMEOUT)
            elif window_done and q.measure_count < (self.lock_target >> 2):
                self._lose_lock(q, d, registers.LOSS_NO_COUNT)
            elif window_done and lock_slip >= s["slip_threshold"]:
                self._lose_lock(q, d, registers.LOSS_SLIP)

        # Start and stop from the control register
        if not q.enable:
            d.state = registers.STATE_IDLE
            d.level = LEVEL_NONE
            d.enable_bias = 0
            d.enable_vco = 0
            d.enable_pfd = 0
            d.locked = 0
            d.measure_chain = 0
        elif q.start:
            d.fail_reason = registers.FAIL_NONE
            d.loss_reason = registers.LOSS_NONE
            d.search_done = 0
            d.search_failed = 0
            d.trim_done = 0
            d.no_count = 0
            d.timeout = 0
            d.locked = 0
            if q.enable_vco and q.state != registers.STATE_STARTUP:
                self._begin_search(q, d)
            else:
                d.state = registers.STATE_STARTUP
                d.timer = 0
                d.enable_bias = 1
                d.enable_pfd = 0
                d.level = LEVEL_MID

    def _request(self, d, settle, window, chain):
        d.measure_start = 1
        d.measure_settle = settle
        d.measure_window = window
        d.measure_chain = chain

    def _begin_search(self, q, d):
        s = self.settings
        d.fail_reason = registers.FAIL_NONE
        d.search_done = 0
        d.search_failed = 0
        d.trim_done = 0
        d.no_count = 0
        d.timeout = 0
        d.enable_pfd = 0
        d.level = LEVEL_MID
        d.neighbour_tried = 0
        d.have_mid = 0
        if q.band_override:
            d.band = q.band_value
            d.level = LEVEL_LOW
            d.state = registers.STATE_CHECK_LOW
            self._request(d, s["settle_cycles"], s["check_window"], 0)
        else:
            d.band = 0b1000
            d.search_bit = 3
            d.search_result = 0
            d.search_floor = 0
            d.have_below = 0
            d.have_above = 0
            d.state = registers.STATE_SEARCH
            self._request(d, s["settle_cycles"], s["search_window"], 0)

    def _step_search(self, q, d):
        """Keep or drop the trial bit and go on to the next one."""
        s = self.settings
        keep = q.measure_count <= self.search_target
        result = q.band if keep else q.search_result
        d.search_result = result
        if keep:
            d.count_below = q.measure_count
            d.have_below = 1
        else:
            d.count_above = q.measure_count
            d.have_above = 1

        if q.search_bit != 0:
            d.search_bit = q.search_bit - 1
            d.band = result | (1 << (q.search_bit - 1))
            self._request(d, s["settle_cycles"], s["search_window"], 0)
        elif not (keep or q.have_below):
            d.band = 0
            d.search_floor = 1
            self._request(d, s["settle_cycles"], s["search_window"], 0)
        elif keep:
            self._settle_band(d, result, q.measure_count, q.count_above, q.have_above)
        else:
            self._settle_band(d, result, q.count_below, q.measure_count, 1)

    def _settle_band(self, d, result, below, above, above_known):
        """Keep the nearer bracketing band and check it at the forced levels."""
        s = self.settings
        pick_above = (above_known and result != 15
                      and distance(above, self.search_target) < distance(below, self.search_target))
        d.band = result + 1 if pick_above else result
        d.count_mid = above if pick_above else below
        d.have_mid = 1
        d.level = LEVEL_LOW
        d.state = registers.STATE_CHECK_LOW
        self._request(d, s["settle_cycles"], s["check_window"], 0)

    def _try_neighbour(self, q, d, upward):
        s = self.settings
        if q.band_override or q.neighbour_tried or q.band == (15 if upward else 0):
            self._fail(d, registers.FAIL_OUT_OF_RANGE)
        else:
            d.neighbour_tried = 1
            d.have_mid = 0
            d.band = q.band + 1 if upward else q.band - 1
            d.level = LEVEL_LOW
            d.state = registers.STATE_CHECK_LOW
            self._request(d, s["settle_cycles"], s["check_window"], 0)

    def _lose_lock(self, q, d, reason):
        d.locked = 0
        d.lost_lock_set = 1
        d.loss_reason = reason
        if q.auto_relock:
            self._begin_search(q, d)
        else:
            d.state = registers.STATE_LOST

    def _fail(self, d, reason):
        d.fail_reason = reason
        d.search_failed = 1
        if reason == registers.FAIL_NO_COUNT:
            d.no_count = 1
        if reason in (registers.FAIL_TIMEOUT, registers.FAIL_NO_LOCK):
            d.timeout = 1
        d.enable_pfd = 0
        d.level = LEVEL_MID
        d.measure_chain = 0
        d.state = registers.STATE_FAILED
