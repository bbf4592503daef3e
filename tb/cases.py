"""cocotb runs of the logic around the model"""

import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer, ValueChange

from model import params as model_params
from model import registers

from . import firmware
from .analog import AnalogLoop, AnalogOptions, ControlError
from .bus import Bus, BusError
from .results import sweep_delays

RESET_CYCLES = 8
SYNC_CYCLES = 4
POLL_S = 160e-9
WINDOW_LEFT_CYCLES = 3

# Registers of the register block that the bus cannot read back
INNER_REGISTERS = ("enable", "start", "auto_relock", "band_override", "trim_override", "band_value",
                   "trim_value", "lost_lock", "count_high_latched")


class Watch:
    """Log of the locked output and of the status reads of one run."""

    def __init__(self, dut, analog):
        self.dut = dut
        self.analog = analog
        self.locked_edges = []
        self.status_log = []
        self.task = cocotb.start_soon(self._follow())

    async def _follow(self):
        while True:
            await ValueChange(self.dut.locked)
            self.locked_edges.append((self.analog.now_s(), str(self.dut.locked.value)))

    def stop(self):
        self.task.cancel()


class Run:
    """One run from reset: the model, its driver, the bus and the watch."""

    def __init__(self, dut, spec):
        self.dut = dut
        self.spec = spec
        params = model_params.load(spec["params"])
        options = AnalogOptions(**spec.get("options", {}))
        self.analog = AnalogLoop(dut, params, spec["fref_hz"], options)
        self.bus = Bus(dut, self.analog)
        self.record = {"name": spec["name"], "kind": spec["kind"], "fref_hz": spec["fref_hz"],
                       "ripple_delay_s": list(self.analog.params.ripple_delay_s)}
        self.driver = None
        self.watch = None

    async def reset(self):
        self.dut.rst_n.value = 0
        self.bus.idle()
        self.driver = cocotb.start_soon(self.analog.run())
        self.watch = Watch(self.dut, self.analog)
        for _ in range(RESET_CYCLES):
            await self.bus.cycle()
        self.dut.rst_n.value = 1
        self.record["release_s"] = self.analog.now_s()

    async def start(self, auto_relock=True):
        for _ in range(SYNC_CYCLES):
            await self.bus.cycle()
        value = registers.CTRL_ENABLE_MASK | registers.CTRL_START_MASK
        if auto_relock:
            value |= registers.CTRL_AUTO_RELOCK_MASK
        await self.bus.write(registers.CTRL, value)

    def check_driver(self):
        if self.analog.error is not None:
            raise self.analog.error

    async def pause(self, duration_s):
        await Timer(round(duration_s * 1e12), unit="ps")
        self.check_driver()

    async def status(self):
        value = await self.bus.read(registers.STATUS)
        self.watch.status_log.append((self.analog.now_s(), value))
        return value

    async def wait_for(self, limit_s, want_lock=True, want_lost=False):
        """Poll until lock (or loss of lock), a failed search or the time limit."""
        deadline = self.analog.now_s() + limit_s
        while self.analog.now_s() < deadline:
            await First(RisingEdge(self.dut.locked), Timer(round(POLL_S * 1e12), unit="ps"))
            self.check_driver()
            if want_lock and self.dut.locked.value == 1:
                return "locked"
            status = await self.status()
            if want_lost and status & registers.STATUS_LOST_LOCK_MASK:
                return "lost"
            if status & registers.STATUS_SEARCH_FAILED_MASK:
                return "failed"
        return "timeout"

    async def read_registers(self):
        values = {}
        for name, address in registers.ADDRESSES.items():
            values[name] = await self.bus.read(address)
        return values

    async def finish(self):
        self.record["registers"] = await self.read_registers()
        self.record["final_vctrl"] = self.analog.control_voltage()
        self.record["end_s"] = self.analog.now_s()
        self.record["locked_edges"] = self.watch.locked_edges
        self.record["status_log"] = self.watch.status_log
        self.watch.stop()
        self.driver.cancel()

    def abandon(self):
        """Stop the driver and the watch of a run cut short, and return its record."""
        if self.watch is not None:
            self.record["locked_edges"] = self.watch.locked_edges
            self.watch.stop()
        if self.driver is not None:
            self.driver.cancel()
        return self.record


# Run kinds

async def lock_run(run):
    spec = run.spec
    await run.reset()
    await run.start(spec.get("auto_relock", True))
    run.record["outcome"] = await run.wait_for(spec.get("limit_s", 40e-6))
    if run.record["outcome"] == "locked":
        await run.pause(spec.get("hold_s", 2e-6))


async def sweep_run(run):
    spec = run.spec
    await lock_run(run)
    if run.record["outcome"] != "locked":
        return

    # Centre the sweep on the full ripple nearest the lclk rising edge
    offset = run.analog.ripple_offset_s()
    span = run.analog.ripple_span_s()
    if offset is None:
        raise RuntimeError("no divider ripple seen while locked")
    run.record["ripple_offset_s"] = offset
    run.record["ripple_span_s"] = span
    delays = sweep_delays(run.analog.sampling_delay_s + offset, span,
                          spec.get("margin_s", 60e-12), spec.get("delays", 10))

    run.record["sweep"] = []
    for delay in delays:
        run.analog.set_sampling_delay(delay)
        await run.pause(spec.get("dwell_s", 1.5e-6))
        status = await run.status()
        run.record["sweep"].append({"delay_s": delay, "time_s": run.analog.now_s(),
                                    "status": status, "locked": int(run.dut.locked.value)})


async def shift_run(run):
    spec = run.spec
    await lock_run(run)
    if run.record["outcome"] != "locked":
        return

    run.analog.shift_band_table(spec["factor"])
    run.record["shift_s"] = run.analog.now_s()
    run.record["after_shift"] = await run.wait_for(spec.get("loss_limit_s", 10e-6), want_lock=False,
                                                   want_lost=True)
    if run.record["after_shift"] == "lost":
        run.record["relock"] = await run.wait_for(spec.get("limit_s", 40e-6))
        if run.record["relock"] == "locked":
            await run.pause(spec.get("hold_s", 2e-6))


async def stop_run(run):
    spec = run.spec
    await lock_run(run)
    if run.record["outcome"] != "locked":
        return

    run.analog.stop_reference(spec["stop_for_s"])
    await run.pause(spec["stop_for_s"] / 2)
    run.record["stop_s"] = run.analog.stopped_at_s
    run.record["restart_s"] = run.analog.stopped_at_s + spec["stop_for_s"]
    run.record["after_stop"] = await run.wait_for(spec.get("loss_limit_s", 10e-6), want_lock=False,
                                                  want_lost=True)
    if run.record["after_stop"] == "lost":
        run.record["relock"] = await run.wait_for(spec.get("limit_s", 40e-6))
        if run.record["relock"] == "locked":
            await run.pause(spec.get("hold_s", 2e-6))


async def window_start(run):
    """Wait for the lclk rise on which one lock window ends and the next begins."""
    while True:
        await RisingEdge(run.dut.lclk)
        await ReadOnly()
        run.check_driver()
        if run.dut.sequencer.measure_done.value == 1:
            return


async def loss_event(run):
    """Apply the run's event after lock; returns the time it took effect."""
    spec = run.spec
    event = spec["event"]
    if event == "shift":
        run.analog.shift_band_table(spec["factor"])
    elif event == "stop":
        # Leave three cycles of a window, so that it ends on the fourth edge after the restart,
        # the first at which a divider position taken since the stop has reached the count
        if spec.get("before_window_end"):
            await window_start(run)
            for _ in range(registers.SEQUENCER["lock_window"] - 1 - WINDOW_LEFT_CYCLES):
                await RisingEdge(run.dut.lclk)
        run.analog.stop_reference(spec["stop_for_s"])
        await run.pause(spec["stop_for_s"] / 2)
        run.record["stop_s"] = run.analog.stopped_at_s
        run.record["restart_s"] = run.analog.stopped_at_s + spec["stop_for_s"]
        return run.analog.stopped_at_s
    elif event == "oscillator":
        # Stop it as a window begins, or a partial count would read as a slip
        await window_start(run)
        run.analog.stop_oscillator()
    elif event == "divider":
        run.analog.hold_divider(spec["stage"], spec["level"])
    else:
        raise ValueError(f"unknown event {event!r}")
    return run.analog.now_s()


async def loss_run(run):
    """Lock, an event that loses it, the registers read at the loss, then a relock when enabled."""
    spec = run.spec
    await lock_run(run)
    if run.record["outcome"] != "locked":
        return

    run.record["event"] = spec["event"]
    run.record["event_s"] = await loss_event(run)
    run.record["after_event"] = await run.wait_for(spec.get("loss_limit_s", 10e-6), want_lock=False,
                                                   want_lost=True)
    if run.record["after_event"] != "lost":
        return

    at_loss = {"STATUS": await run.status()}
    for name in ("STATE", "FAIL"):
        at_loss[name] = await run.bus.read(registers.ADDRESSES[name])
    run.record["at_loss"] = at_loss
    if spec.get("auto_relock", True):
        run.record["relock"] = await run.wait_for(spec.get("limit_s", 40e-6))
        if run.record["relock"] != "locked":
            return
    await run.pause(spec.get("hold_s", 2e-6))


# Runs of the C bring-up, which drives the bus from a bridge thread

@bridge
def call_firmware(function, *args):
    return function(*args)


def firmware_platform(run):
    """The C's register access on the run's bus, one bus cycle at a time."""
    async def read(address):
        value = await run.bus.read(address)
        if address == registers.STATUS:
            run.watch.status_log.append((run.analog.now_s(), value))
        return value

    async def write(address, value):
        await run.bus.try_write(address, value)

    return firmware.Platform(resume(read), resume(write))


def inner_registers(dut):
    values = {}
    for name in INNER_REGISTERS:
        value = getattr(dut.registers, name).value
        values[name] = int(value) if value.is_resolvable else str(value)
    return values


async def firmware_bringup(run, platform):
    code, report = await call_firmware(platform.bringup)
    name = firmware.result_name(code)
    run.record["bringup"] = {"code": code, "result": name, "report": report,
                             "accesses": platform.accesses, "end_s": run.analog.now_s()}
    run.record["outcome"] = "locked" if name == "ok" and run.dut.locked.value == 1 else name
    if run.record["outcome"] == "locked":
        await run.pause(run.spec.get("hold_s", 2e-6))


async def bringup_run(run):
    await run.reset()
    for _ in range(SYNC_CYCLES):
        await run.bus.cycle()
    await firmware_bringup(run, firmware_platform(run))


async def refused_run(run):
    """Refused writes read back through the C, then a bring-up."""
    await run.reset()
    for _ in range(SYNC_CYCLES):
        await run.bus.cycle()
    platform = firmware_platform(run)

    code, before = await call_firmware(platform.read_registers)
    refused = {"read_before": firmware.result_name(code), "before": before,
               "inner_before": inner_registers(run.dut), "writes": []}
    for address, value in run.spec["writes"]:
        code = await call_firmware(platform.write, address, value)
        refused["writes"].append({"address": address, "value": value,
                                  "result": firmware.result_name(code)})
    code, after = await call_firmware(platform.read_registers)
    refused.update({"read_after": firmware.result_name(code), "after": after,
                    "inner_after": inner_registers(run.dut)})
    run.record["refused"] = refused

    await firmware_bringup(run, platform)


KINDS = {"lock": lock_run, "sweep": sweep_run, "shift": shift_run, "stop": stop_run, "loss": loss_run,
         "bringup": bringup_run, "refused": refused_run}


@cocotb.test()
async def logic_runs(dut):
    config = json.loads(Path(os.environ["CLOCKGEN_CASE"]).read_text())
    results_path = Path(config["results"])
    results = []
    dut.lclk.value = 0
    for name in ("div8", "div16", "div32", "div64"):
        getattr(dut, name).value = 0

    # Start with rst_n high so that the first reset is a falling edge for every flop
    dut.rst_n.value = 1
    await Timer(1, unit="ns")

    for spec in config["runs"]:
        dut._log.info("run %s (%s) at %.4f MHz", spec["name"], spec["kind"], spec["fref_hz"] / 1e6)
        run = None
        try:
            run = Run(dut, spec)
            await KINDS[spec["kind"]](run)
            await run.finish()
            record = run.record
        except (ControlError, BusError) as error:
            record = run.abandon()
            record["logic_error"] = f"{type(error).__name__}: {error}"
        except Exception as error:
            record = run.abandon() if run is not None else {"name": spec["name"], "kind": spec["kind"],
                                                             "fref_hz": spec["fref_hz"]}
            record["error"] = f"{type(error).__name__}: {error}"
            record["traceback"] = traceback.format_exc()
        results.append(record)
        results_path.write_text(json.dumps(results, indent=1))
