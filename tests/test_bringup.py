# C bring-up on the controller model through ctypes

from pathlib import Path

import pytest

import bringup
from model import registers
from model.controller import Controller
from model.oscillator import Oscillator
from model.params import load
from tb import firmware

ROOT = Path(__file__).resolve().parents[1]
NOMINAL_PATH = ROOT / "tests" / "cases" / "nominal.json"
NOMINAL = load(NOMINAL_PATH)
FREF = 192.1875e6
OUT_OF_RANGE = 0.03


def model_platform(controller):
    return firmware.Platform(controller.read, controller.write)


def test_library_names_every_result():
    names = firmware.results()
    print(names)
    assert names["ok"] == 0
    assert {"bus_error", "search_failed", "no_count", "timeout", "no_lock"} <= set(names)


def test_bringup_locks_the_nominal_set(tmp_path):
    result = bringup.run(NOMINAL_PATH, FREF, tmp_path)
    print(result)
    assert result["result"] == "ok" and result["code"] == 0
    assert result["status"] & registers.STATUS_LOCKED_MASK
    assert result["status"] & registers.STATUS_SEARCH_DONE_MASK
    assert result["status"] & registers.STATUS_TRIM_DONE_MASK
    assert result["state"] == "LOCKED" and result["fail"] == "NONE" and result["loss"] == "NONE"
    assert result["held"]
    assert 5 < result["lock_us"] < 20
    assert (tmp_path / f"bringup_{FREF / 1e6:.4f}.json").exists()

    # The band the C read back runs at the target at the settled control voltage
    frequency = Oscillator.from_params(NOMINAL).frequency(result["band"], result["vctrl_v"])
    assert frequency == pytest.approx(NOMINAL.n_div * FREF, rel=1e-4)


@pytest.mark.parametrize("side", [-1, 1])
def test_bringup_reports_search_failed_out_of_range(tmp_path, side):
    oscillator = Oscillator.from_params(NOMINAL)
    if side < 0:
        fref = oscillator.frequency(0, NOMINAL.force_v["low"]) / NOMINAL.n_div * (1 - OUT_OF_RANGE)
    else:
        fref = oscillator.frequency(15, NOMINAL.force_v["high"]) / NOMINAL.n_div * (1 + OUT_OF_RANGE)
    result = bringup.run(NOMINAL_PATH, fref, tmp_path)
    print(f"{fref / 1e6:.4f} MHz: {result['result']}, FAIL {result['fail']}, band {result['band']}")
    assert result["result"] == "search_failed"
    assert result["fail"] == "OUT_OF_RANGE" and result["state"] == "FAILED"
    assert result["loss"] == "NONE"
    assert result["lock_us"] is None


def test_dead_oscillator_gives_no_count(tmp_path):
    result = bringup.run(NOMINAL_PATH, FREF, tmp_path, dead_oscillator=True)
    assert result["result"] == "no_count" and result["fail"] == "NO_COUNT"


def test_poll_limit_gives_timeout(tmp_path):
    settings = firmware.default_settings()
    settings.lock_polls = 10
    result = bringup.run(NOMINAL_PATH, FREF, tmp_path, settings=settings)
    print(result["result"], result["polls"], result["state"])
    assert result["result"] == "timeout"
    assert result["state"] in ("PRESET", "ACQUIRE")


def test_refused_write_returns_bus_error():
    controller = Controller(NOMINAL, FREF)
    platform = model_platform(controller)
    names = firmware.results()
    code, before = platform.read_registers()
    assert code == names["ok"] and before == registers.RESET

    for address, value in ((0x09, 0x00), (registers.BAND, 0x10), (registers.STATUS, 0x01)):
        assert platform.write(address, value) == names["bus_error"]
    code, after = platform.read_registers()
    assert code == names["ok"] and after == before
    assert platform.write(registers.TRIM, 0x03) == names["ok"]


def test_bus_fault_stops_the_bringup():
    def broken_write(address, value):
        raise OSError("bus down")

    controller = Controller(NOMINAL, FREF)
    platform = firmware.Platform(controller.read, broken_write)
    with pytest.raises(OSError, match="bus down"):
        platform.bringup()


def test_fail_read_splits_the_failure_and_the_loss():
    controller = Controller(NOMINAL, FREF)
    platform = model_platform(controller)
    names = firmware.results()
    code, report = platform.bringup()
    assert code == names["ok"] and report["loss"] == registers.LOSS_NONE

    # A slip beyond the pump's reach, then the relock on the shifted table
    controller.loop.shift_band_table(0.97)
    for _ in range(4000):
        controller.step()
        if controller.q.lost_lock and controller.q.locked:
            break
    assert controller.q.lost_lock and controller.q.locked
    code, reason, loss = platform.read_fail()
    print(f"FAIL read through the C: {registers.FAIL_NAMES[reason]}, {registers.LOSS_NAMES[loss]}")
    assert code == names["ok"]
    assert (reason, loss) == (registers.FAIL_NONE, registers.LOSS_SLIP)
