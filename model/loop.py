"""Edge-by-edge loop model"""

import heapq
from collections import namedtuple

import numpy as np

from model.filter import LoopFilter
from model.oscillator import Oscillator, OutOfTable
from model.params import BANDS, CODES, FORCE_LEVELS
from model.pump import Pump

Event = namedtuple("Event", "time signal level")

DIVIDERS = ("div8", "div16", "div32", "div64")
CYCLES_PER_TOGGLE = 4
PHASE_TOLERANCE = 1e-10
KEEP = object()


class LoopError(RuntimeError):
    pass


# Longest stretch of constant input covered by one quadrature
PIECE_S = 1e-9

# A pulse longer than half of this takes the pump current at the present pump voltage,
# refreshed at least this often
LONG_PULSE_S = 1e-9

# Settled state search, in mV and ps
SHOOTING_TOLERANCE = 1e-7
SHOOTING_STEP = 1e-3
SHOOTING_LIMIT = 20.0


class PhasePiece:
    """Tank cycles over one piece of time, from frequencies at Gauss-Legendre nodes.

    The polynomial through the node frequencies is integrated in closed form, so
    its value over the whole piece is the Gauss-Legendre quadrature, and a
    partial value places a tank crossing inside the piece.
    """

    POINTS = 8
    _nodes, _weights = np.polynomial.legendre.leggauss(POINTS)
    NODES = (0.5 * (_nodes + 1.0)).tolist()
    WEIGHTS = (0.5 * _weights).tolist()
    INVERSE = np.linalg.inv(np.vander(0.5 * (_nodes + 1.0), POINTS, increasing=True)).tolist()

    def __init__(self, frequencies, span):
        mean = sum(frequencies) / self.POINTS
        residue = [value - mean for value in frequencies]
        coefficients = [sum(row[k] * residue[k] for k in range(self.POINTS)) for row in self.INVERSE]
        self.span = span
        self.mean = mean
        self.integral = [value / (power + 1) for power, value in enumerate(coefficients)]
        self.coefficients = coefficients
        self.total = span * sum(weight * value for weight, value in zip(self.WEIGHTS, frequencies))

    def __call__(self, share):
        """Cycles from the start of the piece to share (0 to 1) of it."""
        value = 0.0
        for term in reversed(self.integral):
            value = value * share + term
        return self.span * share * (self.mean + value)

    def rate(self, share):
        """Frequency at share of the piece."""
        value = 0.0
        for term in reversed(self.coefficients):
            value = value * share + term
        return self.mean + value

    def solve(self, cycles):
        """Share of the piece at which cycles have elapsed, by Newton steps."""
        share = min(cycles / self.total, 1.0)
        for _ in range(50):
            error = self(share) - cycles
            if abs(error) < PHASE_TOLERANCE:
                return share
            share = min(max(share - error / (self.span * self.rate(share)), 0.0), 1.0)
        raise LoopError(f"tank crossing not found ({error:.2e} cycles off)")


class Loop:
    """The loop advanced from edge to edge, with the filter solved exactly between edges.

    Time is absolute, in seconds from the start. Reference rising edges fall at
    k / fref_hz (k = 1, 2, ...) plus the reference shift. The oscillator phase
    is counted in tank cycles, and div8 toggles every four cycles. div16, div32
    and div64 each toggle on the rising edge of the stage before, after its
    ripple delay, and the rising edge of div32 is the fb edge of the detector.
    The tank runs from startup_s after vco_enabled rises, never while
    dead_oscillator is set.
    """

    def __init__(self, params, fref_hz=None):
        self.params = params
        self.fref_hz = float(fref_hz if fref_hz is not None else params.fref_hz)
        self.period = 1.0 / self.fref_hz
        self.oscillator = Oscillator.from_params(params)
        self.pump = Pump.from_params(params)
        self.filter = LoopFilter.from_params(params)
        ripple = params.ripple_delay_s.tolist()
        self.delays = {"div8": params.divider_delay_s - ripple[0] - ripple[1],
                       "div16": ripple[0], "div32": ripple[1], "div64": ripple[2]}

        # filter, held in the modal coordinates of its present mode
        self.time = 0.0
        self.modes = self.filter.free
        self.modal = [0.0, 0.0, 0.0]

        # controls
        self.band = 0
        self.trim = 4
        self.pfd_enabled = False
        self.force = None
        self.vco_enabled = False
        self.dead_oscillator = False

        # oscillator and divider chain
        self.running = False
        self.start_time = None
        self.to_toggle = float(CYCLES_PER_TOGGLE)
        self.cycles = 0.0
        self.levels = dict.fromkeys(DIVIDERS, 0)
        self.chain = dict.fromkeys(DIVIDERS, 0)
        self.outbox = []
        self.fb_edges = []
        self.sequence = 0

        # reference
        self.reference_shift = 0.0
        self.reference_running = True
        self.next_reference = 1

        # detector
        self.up = False
        self.dn = False
        self.up_voltage = self.dn_voltage = 0.0
        self.up_start = self.dn_start = 0.0
        self.reset_time = None
        self.current = 0.0
        self._update_current()

    def set_controls(self, band=KEEP, trim=KEEP, pfd_enabled=KEEP, force=KEEP, vco_enabled=KEEP):
        """Apply controls at the current time. An argument left out keeps its value."""
        if band is not KEEP:
            self.band = _code("band", band, BANDS)
        if trim is not KEEP:
            self.trim = _code("trim", trim, CODES)
        if force is not KEEP and force != self.force:
            if force is not None and force not in FORCE_LEVELS:
                raise ValueError(f"force {force!r} is none of None, {', '.join(FORCE_LEVELS)}")
            state = self.state
            self.force = force
            self.modes = self.filter.modes(force is not None)
            self.state = state
        if pfd_enabled is not KEEP:
            self.pfd_enabled = bool(pfd_enabled)
            if not self.pfd_enabled:
                self.up = self.dn = False
                self.reset_time = None
        if vco_enabled is not KEEP:
            enabled = bool(vco_enabled)
            if enabled and not self.vco_enabled:
                self.start_time = self.time + self.params.startup_s
            if not enabled:
                self.running = False
                self.start_time = None
            self.vco_enabled = enabled
        self._update_current()

    def set_reference(self, running):
        """Stop or restart the reference. A restarted reference keeps its edge grid."""
        self.reference_running = bool(running)
        if self.reference_running:
            self.next_reference = self._first_reference_after(self.time)

    def shift_reference(self, seconds):
        """Move every later reference edge by seconds (negative is earlier)."""
        self.reference_shift += seconds
        self.next_reference = self._first_reference_after(self.time)

    def shift_band_table(self, factor):
        """Scale every frequency of the band table by factor from now on."""
        self.oscillator = self.oscillator.scaled(factor)

    def copy(self):
        """An independent loop in the same state, sharing the immutable tables."""
        twin = object.__new__(Loop)
        twin.__dict__.update(self.__dict__)
        twin.modal = list(self.modal)
        twin.levels = dict(self.levels)
        twin.chain = dict(self.chain)
        twin.outbox = list(self.outbox)
        twin.fb_edges = list(self.fb_edges)
        return twin

    @property
    def state(self):
        """Filter node voltages (vC1, vpump, vctrl) in V."""
        return self.modes.nodes(self.modal)

    @state.setter
    def state(self, value):
        self.modal = self.modes.modal(value)

    @property
    def vctrl(self):
        return self.modes.node(self.modal, 2)

    @property
    def vpump(self):
        return self.modes.node(self.modal, 1)

    def reference_time(self, index):
        return index * self.period + self.reference_shift

    def _first_reference_after(self, time):
        index = max(int(np.floor((time - self.reference_shift) / self.period)), 0) + 1
        while self.reference_time(index) <= time:
            index += 1
        return index

    def preset(self, vctrl, vpump=None, vc1=None, fb_lag_s=0.0):
        """Start the loop near lock with the oscillator running.

        The filter nodes are set, the detector is idle, and the divider chain is
        placed so that the next fb edge falls fb_lag_s after the next reference
        edge (positive is fb late), counted at the oscillator frequency at vctrl.
        """
        vpump = vctrl if vpump is None else vpump
        vc1 = vpump if vc1 is None else vc1
        self.state = [vc1, vpump, vctrl]
        self.up = self.dn = False
        self.reset_time = None
        self.vco_enabled = True
        self.running = True
        self.start_time = None
        self.outbox = []
        self.fb_edges = []

        # find the tank crossing that makes the next fb edge
        index = self.next_reference = self._first_reference_after(self.time)
        while True:
            crossing = self.reference_time(index) + fb_lag_s - self.params.divider_delay_s
            if crossing > self.time:
                break
            index += 1
        remaining = self.oscillator.frequency(self.band, vctrl) * (crossing - self.time)

        # set the chain as it stands that many toggles before div32 rises
        toggles = int(np.ceil(remaining / CYCLES_PER_TOGGLE))
        self.to_toggle = remaining - CYCLES_PER_TOGGLE * (toggles - 1)
        self.levels = _levels_after((1 - toggles) % 8)
        self.chain = dict(self.levels)
        self._update_current()

    def advance(self, t_end):
        """Run to t_end and return the Events on the way, in time order.

        Events are divider level changes ("div8", "div16", "div32", "div64")
        and reference rising edges ("ref", level 1).
        """
        if t_end < self.time:
            raise LoopError(f"cannot run back from {self.time:.6e} s to {t_end:.6e} s")
        while True:
            boundary, kind = self._next_boundary(t_end)

            # run the tank up to the boundary, or to a crossing that brings an fb edge before it
            if boundary > self.time:
                if self.running and not self.dead_oscillator:
                    if not self._run_tank(boundary):
                        continue
                else:
                    self.modal = self.modes.propagate(self.modal, self._input(), boundary - self.time)
            self.time = boundary
            if kind == "end":
                return self._collect(t_end)
            self._handle(kind)

    def _next_boundary(self, t_end):
        candidates = []
        if self.reference_running:
            candidates.append((self.reference_time(self.next_reference), "ref"))
        if self.reset_time is not None:
            candidates.append((self.reset_time, "reset"))
        if self.fb_edges:
            candidates.append((self.fb_edges[0], "fb"))
        if self.start_time is not None and not self.running:
            candidates.append((self.start_time, "start"))
        if self.up or self.dn:
            candidates.append((self.time + LONG_PULSE_S, "refresh"))

        # handle an event that falls exactly on t_end in this call
        candidates.append((t_end, "end"))
        time, kind = min(candidates, key=lambda item: item[0])
        return (t_end, "end") if time > t_end else (time, kind)

    def _handle(self, kind):
        if kind == "ref":
            self._post(self.time, "ref", 1)
            self.next_reference += 1
            self._detector_edge("up")
        elif kind == "reset":
            self.up = self.dn = False
            self.reset_time = None
        elif kind == "fb":
            heapq.heappop(self.fb_edges)
            self._detector_edge("dn")
        elif kind == "start":
            self.running = True
            self.start_time = None
            self.to_toggle = float(CYCLES_PER_TOGGLE)
        self._update_current()

    def _post(self, time, signal, level):
        self.sequence += 1
        heapq.heappush(self.outbox, (time, self.sequence, signal, level))

    def _collect(self, t_end):
        events = []
        while self.outbox and self.outbox[0][0] <= t_end:
            time, _, signal, level = heapq.heappop(self.outbox)
            if signal in self.levels:
                self.levels[signal] = level
            events.append(Event(time, signal, level))
        return events

    def _run_tank(self, boundary):
        """Advance to boundary with the tank running, posting each div8 toggle on the way.

        Returns False when it stops early at a crossing whose fb edge falls
        before boundary, because that edge changes the pump current.
        """
        drive = self._input()
        path = self.modes.path(self.modal, drive)
        frequency, band, at = self.oscillator.frequency_at, self.band, path.at
        span = boundary - self.time
        start = 0.0
        while start < span:
            length = min(PIECE_S, span - start)
            piece = PhasePiece([frequency(band, at(start + node * length))
                                for node in PhasePiece.NODES], length)

            # place every crossing inside this piece
            elapsed = 0.0
            while piece.total - elapsed >= self.to_toggle:
                elapsed += self.to_toggle
                crossing = start + piece.solve(elapsed) * length
                self.cycles += self.to_toggle
                self.to_toggle = float(CYCLES_PER_TOGGLE)
                fb = self._ripple(self.time + crossing)
                if fb is not None and fb < boundary:
                    self.modal = self.modes.propagate(self.modal, drive, crossing)
                    self.time += crossing
                    return False
            self.to_toggle -= piece.total - elapsed
            self.cycles += piece.total - elapsed
            start += length
        self.modal = self.modes.propagate(self.modal, drive, span)
        return True

    def _ripple(self, crossing):
        """Post the ripple of one tank crossing through the chain; return its fb edge or None.

        Every later stage toggles only on the rising edge of the one before, so
        the whole ripple is known at the crossing. Only the fb edge acts back on
        the loop.
        """
        time = crossing
        fb = None
        for name in DIVIDERS:
            time += self.delays[name]
            level = 1 - self.chain[name]
            self.chain[name] = level
            self._post(time, name, level)
            if not level:
                break
            if name == "div32":
                heapq.heappush(self.fb_edges, time)
                fb = time
        return fb

    def _detector_edge(self, side):
        if not self.pfd_enabled or self.reset_time is not None:
            return
        if side == "up" and not self.up:
            self.up = True
            self.up_start = self.time
            self.up_voltage = self.vpump
        elif side == "dn" and not self.dn:
            self.dn = True
            self.dn_start = self.time
            self.dn_voltage = self.vpump
        if self.up and self.dn:
            self.reset_time = self.time + self.params.pfd_reset_s

    def _update_current(self):
        # Each switch carries the current at the pump voltage of its pulse's start,
        # because a pulse lasts a few hundred picoseconds against nanoseconds of ripple.
        # A long pulse (acquisition, a stopped reference) follows the node instead.
        if self.up and self.time - self.up_start > 0.5 * LONG_PULSE_S:
            self.up_voltage = self.vpump
        if self.dn and self.time - self.dn_start > 0.5 * LONG_PULSE_S:
            self.dn_voltage = self.vpump
        current = 0.0
        if self.up:
            current += self.pump.up(self.trim, self.up_voltage)
        if self.dn:
            current -= self.pump.dn(self.trim, self.dn_voltage)
        if not (self.up or self.dn):
            current += self.pump.leak(self.vpump)
        if self.force is None:
            current += self.params.force_leak_a
        self.current = current

    def _input(self):
        """Current into the pump node, with the forcing source as its Norton current."""
        if self.force is None:
            return self.current
        return self.current + self.params.force_v[self.force] / self.params.force_ohm


def _code(name, value, count):
    if isinstance(value, bool) or int(value) != value or not 0 <= value < count:
        raise ValueError(f"{name} {value!r} outside 0..{count - 1}")
    return int(value)


def _levels_after(toggles):
    """Divider levels after a number of div8 toggles from the all-low state."""
    levels = {}
    for name in DIVIDERS:
        levels[name] = toggles % 2
        toggles = (toggles + 1) // 2
    return levels


def charge_balance_lag(params, trim, vctrl, period):
    """fb lag (positive is fb late) at which the pump's net charge per cycle is zero.

    The leading switch is on from its edge to the lagging edge plus the reset
    delay, and the lagging one for the reset delay. Leakage flows while both
    are off, and the forcing cell leaks all the time.
    """
    pump = Pump.from_params(params)
    up, dn = pump.up(trim, vctrl), pump.dn(trim, vctrl)
    leak, always = pump.leak(vctrl), params.force_leak_a
    reset = params.pfd_reset_s

    # try fb late, then fb early
    lag = ((dn - up) * reset - leak * (period - reset) - always * period) / (up - leak)
    if lag < 0:
        lag = -((up - dn) * reset + leak * (period - reset) + always * period) / (dn + leak)
    return lag


def _start(template, unknowns):
    """Copy of template preset half a period before a reference edge."""
    vc1, vpump, vctrl, lag = unknowns
    loop = template.copy()
    loop.preset(vctrl, vpump, vc1, fb_lag_s=lag)
    return loop


def _template(params, fref_hz, band, trim):
    loop = Loop(params, fref_hz)
    loop.set_controls(band=band, trim=trim, pfd_enabled=True, force=None, vco_enabled=True)
    loop.time = 0.5 * loop.period
    return loop


def _shooting_residual(template, unknowns):
    """State change over one reference period in mV, and the phase slip in ps."""
    loop = _start(template, unknowns)
    loop.advance(loop.time + loop.period)
    frequency = loop.params.n_div * loop.fref_hz
    slip = (loop.cycles - loop.params.n_div) / frequency
    return np.append((loop.state - np.array(unknowns[:3])) * 1e3, slip * 1e12)


def _unscale(unknowns):
    return [unknowns[0] * 1e-3, unknowns[1] * 1e-3, unknowns[2] * 1e-3, unknowns[3] * 1e-12]


def settled_state(params, fref_hz, band, trim):
    """Periodic steady state of the loop in lock, by shooting over one reference period.

    The filter voltages vc1, vpump and vctrl (V) hold half a reference period
    before a reference edge, when the detector is idle. offset_s is the settled
    fb edge minus the reference edge (positive is fb late), which is the static
    phase offset with mismatch and leakage. preset_lag_s is the fb_lag_s that
    Loop.preset needs, at that instant, to start exactly in this state.
    """
    template = _template(params, fref_hz, band, trim)
    target = params.n_div * fref_hz
    vctrl = template.oscillator.vctrl_for(band, target)
    lag = charge_balance_lag(params, trim, vctrl, template.period)

    # solve for a state that repeats after one period, in mV and ps
    unknowns = np.array([vctrl * 1e3, vctrl * 1e3, vctrl * 1e3, lag * 1e12])
    residual = _shooting_residual(template, _unscale(unknowns))
    for _ in range(40):
        if np.max(np.abs(residual)) < SHOOTING_TOLERANCE:
            break
        jacobian = np.empty((4, 4))
        for column in range(4):
            shifted = unknowns.copy()
            shifted[column] += SHOOTING_STEP
            jacobian[:, column] = (_shooting_residual(template, _unscale(shifted))
                                   - residual) / SHOOTING_STEP
        change = np.linalg.solve(jacobian, residual)

        # Limit each step and halve it while the residual grows, because a full
        # Newton step from a poor start can leave the band table.
        change *= min(1.0, SHOOTING_LIMIT / np.max(np.abs(change)))
        for _ in range(12):
            try:
                trial = _shooting_residual(template, _unscale(unknowns - change))
            except OutOfTable:
                trial = None
            if trial is not None and np.max(np.abs(trial)) < np.max(np.abs(residual)):
                break
            change *= 0.5
        else:
            break
        unknowns = unknowns - change
        residual = trial
    if np.max(np.abs(residual)) >= SHOOTING_TOLERANCE:
        raise LoopError(f"no settled state for band {band}, trim {trim} at "
                        f"{fref_hz / 1e6:.4f} MHz (residual {np.max(np.abs(residual)):.2e})")

    # measure the offset over a few settled cycles
    vc1, vpump, vctrl, lag = (float(value) for value in _unscale(unknowns))
    offsets = edge_offsets(_start(template, [vc1, vpump, vctrl, lag]), 4)
    return {"vc1": vc1, "vpump": vpump, "vctrl": vctrl, "offset_s": float(np.mean(offsets)),
            "preset_lag_s": lag, "band": band, "trim": trim, "fref_hz": fref_hz,
            "frequency_hz": target}


def settled_loop(params, fref_hz, band, trim, settled=None):
    """A Loop in the settled state, half a reference period before a reference edge."""
    settled = settled or settled_state(params, fref_hz, band, trim)
    return _start(_template(params, fref_hz, band, trim),
                  [settled["vc1"], settled["vpump"], settled["vctrl"], settled["preset_lag_s"]])


def edge_offsets(loop, cycles):
    """Run loop over the next reference edges; fb edge minus reference edge for each, in s."""
    first = loop.next_reference
    events = loop.advance(loop.reference_time(first + cycles - 1) + 0.5 * loop.period)
    references = np.array([event.time for event in events if event.signal == "ref"])
    feedback = np.array([event.time for event in events
                         if event.signal == "div32" and event.level == 1])
    if references.size != cycles or feedback.size == 0:
        raise LoopError(f"{references.size} reference and {feedback.size} fb edges "
                        f"in {cycles} reference cycles")
    offsets = []
    for edge in references:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > 0.5 * loop.period:
            raise LoopError(f"no fb edge within half a period of the reference edge at {edge:.6e} s")
        offsets.append(nearest - edge)
    return np.array(offsets)


def phase_step_response(params, fref_hz, band, trim, step_s=75e-12, cycles=60):
    """Offsets after a reference phase step, one per reference cycle, in s.

    The loop starts in its settled state, and every reference edge from the
    first one on comes step_s early. Each offset is the fb edge minus its
    reference edge (positive is fb late), so the first one is step_s plus the
    static offset.
    """
    loop = settled_loop(params, fref_hz, band, trim)
    loop.shift_reference(-step_s)
    return edge_offsets(loop, cycles)
