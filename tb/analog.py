"""Analog stand-in around the logic"""

import random
from dataclasses import dataclass

from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, Timer

from model.loop import Loop

STAGES = ("div8", "div16", "div32", "div64")
CONTROLS = ("band", "trim", "force_low", "force_mid", "force_high", "enable_pfd", "enable_vco")
FORCE_LEVELS = ("low", "mid", "high")
RIPPLE_RANGE_S = (80e-12, 250e-12)

# The model is advanced in steps of this length while the reference is stopped
STOPPED_STEP_S = 10e-9


class ControlError(Exception):
    """The logic drove the analog controls to a level the circuit cannot take."""


@dataclass
class AnalogOptions:
    sampling_delay_s: float = 0.0
    ripple_seed: int | None = None
    dead_oscillator: bool = False
    startup_s: float | None = None


def ripple_delays(seed):
    """Draw one delay for each TSPC stage after div8."""
    draw = random.Random(seed)
    return [draw.uniform(*RIPPLE_RANGE_S) for _ in STAGES[1:]]


class AnalogLoop:
    """Drives lclk and the divider levels of the DUT from model.loop.Loop."""

    def __init__(self, dut, params, fref_hz, options=None):
        self.dut = dut
        self.options = options or AnalogOptions()
        changes = {}
        if self.options.ripple_seed is not None:
            changes["ripple_delay_s"] = ripple_delays(self.options.ripple_seed)
        if self.options.startup_s is not None:
            changes["startup_s"] = self.options.startup_s
        self.params = params.replace(**changes) if changes else params
        self.fref_hz = fref_hz
        self.loop = Loop(self.params, fref_hz)
        self.loop.dead_oscillator = self.options.dead_oscillator
        self.origin_ps = get_sim_time("ps")
        self.sampling_delay_s = self.options.sampling_delay_s
        self.pending = []
        self.held = {}
        self.controls = None
        self.stop_at_s = None
        self.stop_for_s = 0.0
        self.stopped_at_s = None
        self.error = None
        self.failed = Event()

        # Keep the latest edge times for the ripple offset
        self.last_rise_s = None
        self.ripple_starts = []
        self.ripple_ends = []
        self.rise_offsets = []
        self.last_div8_rise_s = None

    # Model time and simulation time

    def now_s(self):
        return (get_sim_time("ps") - self.origin_ps) * 1e-12

    def _to_ps(self, t_s):
        return self.origin_ps + round(t_s * 1e12)

    async def _wait_until(self, t_s):
        delta = self._to_ps(t_s) - get_sim_time("ps")
        if delta > 0:
            await Timer(delta, unit="ps")

    # Requests from a case, applied at the next lclk edge

    def shift_band_table(self, factor):
        self.pending.append(lambda: self.loop.shift_band_table(factor))

    def stop_oscillator(self):
        self.pending.append(lambda: setattr(self.loop, "dead_oscillator", True))

    def hold_divider(self, stage, level):
        """Hold one divider output at a level, as a stage that stops toggling."""
        if stage not in STAGES or level not in (0, 1):
            raise ValueError(f"cannot hold {stage!r} at {level!r}")

        def hold():
            self.held[stage] = level
            getattr(self.dut, stage).value = level
        self.pending.append(hold)

    def set_sampling_delay(self, delay_s):
        self.sampling_delay_s = delay_s

    def stop_reference(self, duration_s):
        self.stop_at_s = self.now_s()
        self.stop_for_s = duration_s

    def control_voltage(self):
        return float(self.loop.vctrl)

    def ripple_offset_s(self):
        """Start of the full ripple (div8 rise to div64 toggle) nearest an lclk rising edge."""
        if not self.rise_offsets:
            return None
        return nearest(self.rise_offsets)

    def ripple_span_s(self):
        if not self.ripple_ends:
            return None
        return self.ripple_ends[-1] - self.ripple_starts[-1]

    # Divider edges

    async def _play(self, events):
        for time_s, stage, level in events:
            await self._wait_until(time_s)
            if stage in self.held:
                continue
            getattr(self.dut, stage).value = level
            if stage == "div8" and level:
                self.last_div8_rise_s = time_s
            elif stage == "div64" and self.last_div8_rise_s is not None:
                self.ripple_starts.append(self.last_div8_rise_s)
                self.ripple_ends.append(time_s)
                if self.last_rise_s is not None:
                    self.rise_offsets.append(wrapped_offset(self.last_div8_rise_s, self.last_rise_s,
                                                            2.0 / self.fref_hz))
                del self.ripple_starts[:-4], self.ripple_ends[:-4], self.rise_offsets[:-4]

    async def _advance(self, t_end_s):
        await self._play(divider_edges(self.loop.advance(t_end_s)))

    # Controls of the analog blocks

    def _read_controls(self):
        values = {}
        for name in CONTROLS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise ControlError(f"{name} reads {value} at {self.now_s() * 1e6:.4f} us")
            values[name] = int(value)
        forced = [level for level in FORCE_LEVELS if values[f"force_{level}"]]
        if len(forced) > 1:
            raise ControlError(f"force_{' and force_'.join(forced)} high together "
                               f"at {self.now_s() * 1e6:.4f} us")
        values["force"] = forced[0] if forced else None
        return values

    def _apply_controls(self, values):
        if values == self.controls:
            return
        self.controls = values
        self.loop.set_controls(band=values["band"], trim=values["trim"],
                               pfd_enabled=bool(values["enable_pfd"]), force=values["force"],
                               vco_enabled=bool(values["enable_vco"]))

    # Stopped reference

    async def _stop_reference(self, start_s, end_s):
        await self._advance(start_s)
        self.stopped_at_s = start_s
        self.loop.set_reference(False)

        t_s = start_s
        while t_s < end_s:
            t_s = min(t_s + STOPPED_STEP_S, end_s)
            await self._advance(t_s)
        self.loop.set_reference(True)

    # Main coroutine

    async def run(self):
        try:
            await self._run()
        except Exception as error:
            self.error = error
            self.failed.set()

    async def _run(self):
        period = 1.0 / self.fref_hz
        level = 0
        last_edge_s = 0.0
        k = 1
        self.dut.lclk.value = 0
        while True:
            t_edge = self.loop.reference_time(k) + self.sampling_delay_s
            k += 1

            # Skip an edge that a change of delay has pulled too close
            if t_edge <= last_edge_s + period / 4:
                continue

            # Hold lclk while the reference is stopped
            if self.stop_at_s is not None and t_edge >= self.stop_at_s:
                start = max(self.stop_at_s, last_edge_s)
                await self._stop_reference(start, start + self.stop_for_s)
                self.stop_at_s = None
                while self.loop.reference_time(k) + self.sampling_delay_s < start + self.stop_for_s:
                    k += 1
                continue

            # Advance the model to the edge and play the divider edges before it
            await self._advance(t_edge)
            await self._wait_until(t_edge)

            # Sample the controls as they were before the edge
            values = self._read_controls()
            for request in self.pending:
                request()
            self.pending.clear()
            self._apply_controls(values)

            level ^= 1
            self.dut.lclk.value = level
            if level:
                self.last_rise_s = t_edge
            last_edge_s = t_edge


def divider_edges(events):
    """Divider level changes among the events of Loop.advance, as (time_s, stage, level)."""
    edges = []
    for time_s, stage, level in events:
        if stage == "ref":
            continue
        if stage not in STAGES or level not in (0, 1):
            raise ValueError(f"unknown divider event {stage!r} {level!r} at {time_s} s")
        edges.append((float(time_s), stage, int(level)))
    return edges


def wrapped_offset(time_s, rise_s, period_s):
    """Time against a clock edge, wrapped into one period centred on the edge."""
    offset = (time_s - rise_s) % period_s
    if offset > period_s / 2:
        offset -= period_s
    return offset


def nearest(offsets):
    """The offset of smallest magnitude."""
    if not offsets:
        raise ValueError("no offsets")
    return min(offsets, key=abs)
