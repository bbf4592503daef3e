# Edge-by-edge loop model

from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]

from model.filter import LoopFilter  # noqa: E402
from model.loop import (Loop, LoopError, PhasePiece, charge_balance_lag,  # noqa: E402
                        edge_offsets, phase_step_response, settled_loop, settled_state)
from model.oscillator import OutOfTable  # noqa: E402
from model.params import load  # noqa: E402

FREF = 192.1875e6
PERIOD = 1 / FREF
BAND = 7
TARGET = 32 * FREF
NOMINAL = load(ROOT / "tests" / "cases" / "nominal.json")


def ideal(up=80e-6, dn=80e-6, leak=0.0, always=0.0, gain=300e6, **changes):
    """Nominal set with a straight band table, flat pump currents and chosen leakage."""
    v = NOMINAL.band_vctrl
    size = NOMINAL.pump_vout.size
    return NOMINAL.replace(
        band_freq_hz=[(5.67e9 + 66e6 * band + gain * (v - 0.3)).tolist() for band in range(16)],
        pump_up_a=[[up] * size] * 16, pump_dn_a=[[dn] * size] * 16,
        pump_leak_a=[leak] * size, force_leak_a=always, **changes)


@pytest.mark.parametrize("error", [-0.01, 0.01])
def test_ideal_loop_locks_from_a_one_percent_frequency_error(error):
    params = ideal()
    loop = Loop(params, FREF)
    loop.set_controls(band=BAND, trim=4, pfd_enabled=True)
    loop.time = 0.5 * PERIOD
    loop.preset(loop.oscillator.vctrl_for(BAND, TARGET * (1 + error)))
    for step in range(1, 4):
        loop.advance(step * 5e-6)
        frequency = loop.oscillator.frequency(BAND, loop.vctrl)
        print(f"{error:+.0%} start, {loop.time * 1e6:.0f} us: {frequency / 1e9:.6f} GHz")
    offsets = edge_offsets(loop, 16)
    print("last offsets (ps):", np.round(offsets * 1e12, 4))
    assert np.max(np.abs(offsets)) < 0.05e-12
    assert loop.oscillator.frequency(BAND, loop.vctrl) == pytest.approx(TARGET, rel=2e-5)


def closed_loop_error_step(icp, kvco, params, times):
    """Step response of 1 / (1 + G), G with a third-order Pade model of half a period of delay.

    Time is counted in reference periods to keep the polynomials well scaled.
    """
    s = np.polynomial.Polynomial([0.0, 1.0 / PERIOD])
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    r3, c3 = params.r3_ohm, params.c3_f
    a, b = 1 + s * r1 * c1, 1 + s * r3 * c3
    admittance = s * c2 * a * b + s * c1 * b + s * c3 * a
    x = s * PERIOD / 2
    delay_num = 1 - x / 2 + x**2 / 10 - x**3 / 120
    delay_den = 1 + x / 2 + x**2 / 10 + x**3 / 120
    forward = icp * kvco / 32 * a * delay_num
    loop_den = admittance * delay_den * s
    system = signal.lti(loop_den.coef[::-1], (loop_den + forward).coef[::-1])
    _, response = signal.step(system, T=np.asarray(times) / PERIOD)
    return response


def test_phase_step_follows_the_linear_closed_loop():
    params = ideal()
    cycles = 120
    model = phase_step_response(params, FREF, BAND, 4, 75e-12, cycles)
    linear = 75e-12 * closed_loop_error_step(80e-6, 300e6, params, np.arange(cycles) * PERIOD)
    difference = np.max(np.abs(model - linear)) / 75e-12
    print("model (ps): ", np.round(model[:40:4] * 1e12, 2))
    print("linear (ps):", np.round(linear[:40:4] * 1e12, 2))
    print(f"largest difference {difference:.1%} of the step")

    # The continuous loop spreads each pulse's charge over the period, so the
    # model leads it by up to a cycle early in the step.
    assert model[0] == pytest.approx(75e-12, abs=1e-16)
    assert difference < 0.05
    assert np.argmin(model) == pytest.approx(np.argmin(linear), abs=2)


def test_phase_step_follows_a_sampled_charge_model():
    # Each cycle the detector delivers Icp times the offset as one charge at the
    # reference edge, and the oscillator's extra phase moves every later fb edge.
    params = ideal()
    cycles = 120
    model = phase_step_response(params, FREF, BAND, 4, 75e-12, cycles)
    path = LoopFilter.from_params(params).control_path([0.0, 1.0 / params.c2_f, 0.0], 0.0)

    def integral(span):
        return (path.offset * span + path.slope * span**2 / 2
                + sum(a * (1 - np.exp(-r * span)) / r for a, r in path.terms))

    gain = 300e6 * 80e-6 / TARGET
    offsets = np.zeros(cycles)
    offsets[0] = 75e-12
    for k in range(1, cycles):
        offsets[k] = offsets[0] - gain * sum(offsets[j] * integral((k - j) * PERIOD) for j in range(k))
    difference = np.max(np.abs(model - offsets)) / 75e-12
    print(f"largest difference from the sampled charge model {difference:.2%} of the step")
    assert difference < 0.005


@pytest.mark.parametrize("always", [100e-9, -100e-9])
def test_settled_offset_with_a_known_leakage(always):
    settled = settled_state(ideal(always=always), FREF, BAND, 4)
    expected = -always * PERIOD / 80e-6
    print(f"forcing cell leakage {always * 1e9:+.0f} nA: offset {settled['offset_s'] * 1e12:+.4f} ps, "
          f"leakage x Tref / Icp {expected * 1e12:+.4f} ps")
    assert settled["offset_s"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("leak", [100e-9, -100e-9])
def test_settled_offset_with_pump_leakage_between_pulses(leak):
    params = ideal(leak=leak)
    settled = settled_state(params, FREF, BAND, 4)
    balance = charge_balance_lag(params, 4, settled["vctrl"], PERIOD)
    print(f"pump leakage {leak * 1e9:+.0f} nA: offset {settled['offset_s'] * 1e12:+.4f} ps, "
          f"charge balance {balance * 1e12:+.4f} ps")
    assert settled["offset_s"] == pytest.approx(balance, rel=1e-3)
    assert settled["offset_s"] == pytest.approx(-leak * PERIOD / 80e-6, rel=0.08)


@pytest.mark.parametrize("up, dn, sign", [(84e-6, 76e-6, -1), (76e-6, 84e-6, 1)])
def test_settled_offset_with_pump_mismatch(up, dn, sign):
    params = ideal(up=up, dn=dn)
    settled = settled_state(params, FREF, BAND, 4)
    reset = params.pfd_reset_s
    expected = sign * abs(up - dn) * reset / (dn if sign < 0 else up)
    print(f"up {up * 1e6:.0f} uA, dn {dn * 1e6:.0f} uA: offset {settled['offset_s'] * 1e12:+.3f} ps")
    assert settled["offset_s"] == pytest.approx(expected, rel=1e-3)


def test_settled_state_repeats_every_cycle():
    settled = settled_state(NOMINAL, FREF, BAND, 4)
    loop = settled_loop(NOMINAL, FREF, BAND, 4, settled)
    start = loop.state
    offsets = edge_offsets(loop, 30)
    print(f"settled offset {settled['offset_s'] * 1e12:.4f} ps, spread "
          f"{np.ptp(offsets) * 1e15:.2e} fs")
    assert np.ptp(offsets) < 1e-16
    assert offsets[0] == pytest.approx(settled["offset_s"], abs=1e-17)
    loop.advance(loop.reference_time(loop.next_reference) - 0.5 * PERIOD)
    assert loop.state == pytest.approx(start, abs=1e-10)
    assert NOMINAL.band_vctrl[0] < settled["vctrl"] < NOMINAL.band_vctrl[-1]


@pytest.mark.parametrize("step", [75e-12, -75e-12])
def test_phase_step_sign(step):
    settled = settled_state(NOMINAL, FREF, BAND, 4)
    offsets = phase_step_response(NOMINAL, FREF, BAND, 4, step, 30)
    assert offsets.size == 30
    assert offsets[0] == pytest.approx(step + settled["offset_s"], abs=1e-16)
    assert abs(offsets[-1] - settled["offset_s"]) < abs(step)


@pytest.mark.parametrize("force, state", [
    (None, (0.30, 0.80, 0.50)), ("high", (0.30, 0.30, 0.30)), ("low", (0.85, 0.85, 0.85))])
def test_quadrature_phase_error_is_well_under_a_ten_thousandth_cycle(force, state):
    params = NOMINAL
    loop = Loop(params, FREF)
    loop.set_controls(band=BAND, force=force)
    loop.preset(state[2], state[1], state[0])
    path = loop.modes.path(loop.modal, loop._input())
    exact = quad(lambda t: loop.oscillator.frequency_at(BAND, path.at(t)), 0.0, PERIOD,
                 epsabs=1e-11, epsrel=1e-14, limit=500, points=[100e-12, 300e-12])[0]
    start = loop.cycles
    loop.advance(PERIOD)
    error = loop.cycles - start - exact
    single = PhasePiece([loop.oscillator.frequency_at(BAND, path.at(node * PERIOD))
                         for node in PhasePiece.NODES], PERIOD).total - exact
    print(f"force {force}: {exact:.9f} cycles a period, error {error:.1e} in steps, "
          f"{single:.1e} in one quadrature over the period")
    assert abs(error) < 1e-8
    assert abs(single) < 1e-4


@pytest.mark.parametrize("lag", [100e-12, -100e-12])
def test_detector_pulses_charge_the_filter_as_a_tri_state_detector(lag):
    params = ideal(up=90e-6, dn=70e-6)
    loop = Loop(params, FREF)
    loop.set_controls(band=BAND, trim=4, pfd_enabled=True)
    loop.time = 0.5 * PERIOD
    loop.preset(0.36, fb_lag_s=lag)
    before = loop.filter.charge(loop.state)
    events = loop.advance(1.5 * PERIOD)
    after = loop.filter.charge(loop.state)
    reference = [event.time for event in events if event.signal == "ref"]
    feedback = [event.time for event in events if event.signal == "div32" and event.level]
    assert len(reference) == 1 and len(feedback) == 1
    offset = feedback[0] - reference[0]
    reset = params.pfd_reset_s
    if offset > 0:
        expected = 90e-6 * (offset + reset) - 70e-6 * reset
    else:
        expected = 90e-6 * reset - 70e-6 * (reset - offset)
    print(f"fb {offset * 1e12:+.2f} ps: charge {(after - before) * 1e15:+.4f} fC, "
          f"expected {expected * 1e15:+.4f} fC")
    assert offset == pytest.approx(lag, abs=2e-12)
    assert after - before == pytest.approx(expected, rel=1e-9)


def test_divider_chain_ripples_stage_by_stage():
    params = NOMINAL.replace(ripple_delay_s=[50e-12, 70e-12, 90e-12], divider_delay_s=300e-12)
    loop = Loop(params, FREF)
    loop.set_controls(band=BAND, force="mid")
    loop.preset(0.6)
    frequency = loop.oscillator.frequency(BAND, 0.6)
    events = [event for event in loop.advance(300e-9) if event.signal != "ref"]
    times = {name: np.array([e.time for e in events if e.signal == name])
             for name in ("div8", "div16", "div32", "div64")}
    rises = {name: np.array([e.time for e in events if e.signal == name and e.level])
             for name in times}
    for index, name in enumerate(("div8", "div16", "div32", "div64")):
        levels = [e.level for e in events if e.signal == name]
        assert all(a != b for a, b in zip(levels, levels[1:]))
        assert np.diff(rises[name]) == pytest.approx(8 * 2**index / frequency, rel=1e-9)
        assert loop.levels[name] == levels[-1]
    for name, before, delay in (("div16", "div8", 50e-12), ("div32", "div16", 70e-12),
                                ("div64", "div32", 90e-12)):
        after = times[name]
        sources = rises[before][np.searchsorted(rises[before], after[0]) - 1:][:after.size]
        assert after - sources == pytest.approx(np.full(after.size, delay), abs=1e-18)
    assert [e.time for e in events] == sorted(e.time for e in events)


def test_oscillator_starts_after_the_start_up_time():
    loop = Loop(NOMINAL, FREF)
    loop.set_controls(band=BAND, force="mid", vco_enabled=True)
    early = loop.advance(0.45e-6)
    assert not [event for event in early if event.signal != "ref"]
    events = [event for event in loop.advance(0.6e-6) if event.signal != "ref"]
    frequency = loop.oscillator.frequency(BAND, loop.vctrl)
    first = NOMINAL.startup_s + 4 / frequency + loop.delays["div8"]
    assert events[0].signal == "div8" and events[0].level == 1
    assert events[0].time == pytest.approx(first, abs=0.1e-12)

    dead = Loop(NOMINAL, FREF)
    dead.dead_oscillator = True
    dead.set_controls(band=BAND, force="mid", vco_enabled=True)
    assert not [event for event in dead.advance(2e-6) if event.signal != "ref"]


def test_forcing_holds_the_control_node():
    loop = Loop(NOMINAL, FREF)
    for level, volts in (("high", 0.85), ("low", 0.30), ("mid", 0.60)):
        loop.set_controls(force=level)
        loop.advance(loop.time + 4e-6)
        print(f"force {level}: vctrl {loop.vctrl:.6f} V")
        assert loop.vctrl == pytest.approx(volts, abs=0.5e-3)


def test_band_table_shift_moves_the_lock_point():
    params = ideal()
    loop = settled_loop(params, FREF, BAND, 4)
    before = loop.vctrl
    loop.shift_band_table(1.005)
    loop.advance(loop.time + 12e-6)
    offsets = edge_offsets(loop, 8)
    print(f"vctrl {before:.4f} V before the shift, {loop.vctrl:.4f} V after")
    assert before - loop.vctrl == pytest.approx(0.005 * TARGET / 1.005 / 300e6, rel=0.01)
    assert np.max(np.abs(offsets)) < 0.5e-12


def test_copy_runs_on_its_own():
    loop = settled_loop(NOMINAL, FREF, BAND, 4)
    twin = loop.copy()
    end = loop.time + 50e-9
    assert loop.advance(end) == twin.advance(end)
    later = loop.advance(end + 20e-9)
    assert twin.time == end and loop.time == end + 20e-9
    assert twin.advance(end + 20e-9) == later
    assert twin.state == pytest.approx(loop.state, abs=1e-15)


def test_stopped_reference_gives_no_edges_and_restarts_on_its_grid():
    loop = Loop(NOMINAL, FREF)
    loop.set_reference(False)
    assert not loop.advance(20 * PERIOD)
    loop.set_reference(True)
    edges = [event.time for event in loop.advance(25.5 * PERIOD) if event.signal == "ref"]
    assert edges == pytest.approx([k * PERIOD for k in range(21, 26)], abs=1e-18)


def test_long_pulses_run_into_the_pump_compliance():
    # Stop the reference, so that DN stays on, then restart it and relock
    loop = settled_loop(NOMINAL, FREF, BAND, 4)
    locked = loop.vctrl
    loop.set_reference(False)
    loop.advance(loop.time + 2e-6)
    print(f"reference stopped for 2 us: vctrl {loop.vctrl * 1e3:.2f} mV, dn {loop.dn}")
    assert loop.dn and not loop.up
    assert 0.0 < loop.vctrl < 0.02
    loop.set_reference(True)
    loop.advance(loop.time + 10e-6)
    assert loop.vctrl == pytest.approx(locked, abs=1e-3)

    # Stop the oscillator, so that UP stays on
    dead = settled_loop(NOMINAL, FREF, BAND, 4)
    dead.dead_oscillator = True
    dead.advance(dead.time + 2e-6)
    print(f"oscillator stopped for 2 us: vctrl {dead.vctrl:.4f} V, up {dead.up}")
    assert dead.up and not dead.dn
    assert NOMINAL.vdd - 0.02 < dead.vctrl < NOMINAL.vdd


def test_bad_use_fails():
    loop = Loop(NOMINAL, FREF)
    loop.advance(1e-9)
    with pytest.raises(LoopError):
        loop.advance(0.5e-9)
    for controls in ({"band": 16}, {"trim": -1}, {"force": "max"}, {"band": 2.5}):
        with pytest.raises(ValueError):
            loop.set_controls(**controls)
    loop.set_controls(band=BAND)
    with pytest.raises(OutOfTable):
        loop.preset(2.0)
    loop.preset(0.6)
    loop.state = [2.0, 2.0, 2.0]
    with pytest.raises(OutOfTable):
        loop.advance(loop.time + PERIOD)
