# Phase noise and jitter of the loop

import numpy as np
import pytest

from model import noise
from model.linear import pump_node_impedance

CARRIER = 6.25e9
OMEGA = 2 * np.pi * CARRIER
FREF = CARRIER / 32

# Filter and loop of the tt fit, at band 10 and trim 3
LOOP = dict(icp_a=74.47e-6, kvco_hz_per_v=355.6e6, r1=15.02e3, c1=35.08e-12, c2=1.032e-12, r3=1.021e3,
            c3=1.156e-12, n=32, fref_hz=FREF)


def test_white_current_through_a_sine_isf_gives_the_textbook_level():
    # Hajimiri and Lee: L = Gamma_rms^2 (i^2/df) / (2 qmax^2 dw^2), with Gamma_rms^2 = 1/2 for a sine
    qmax, density = 0.3e-12, 4e-22
    phases = np.arange(64) / 64
    isf = np.sin(2 * np.pi * phases) / (OMEGA * qmax)
    level = noise.white_level(noise.effective_isf(isf, np.full(64, density)))
    offsets = np.array([1e5, 1e6, 1e7])
    expected = 0.5 * density / (2 * qmax ** 2 * (2 * np.pi * offsets) ** 2)
    result = noise.oscillator_phase_noise(offsets, CARRIER, level)
    print("sine ISF:", ", ".join(f"{value:.2f}" for value in noise.dbc(result)), "dBc/Hz")
    assert result == pytest.approx(expected, rel=1e-12)
    assert noise.dbc(result[1]) - noise.dbc(result[2]) == pytest.approx(20.0, abs=1e-9)


def test_flicker_through_the_isf_mean_gives_the_textbook_level():
    # Hajimiri and Lee: L = c0^2 (i^2/df)(f_corner/f) / (8 qmax^2 dw^2), where Gamma's mean is c0 / 2
    qmax, c0, flicker_at_offset = 0.3e-12, 0.2, 1e-20
    phases = np.arange(64) / 64
    isf = (c0 / 2 + np.cos(2 * np.pi * phases)) / (OMEGA * qmax)
    level = noise.flicker_level(noise.effective_isf(isf, np.full(64, flicker_at_offset)))
    expected = c0 ** 2 * flicker_at_offset / (8 * qmax ** 2 * (2 * np.pi * 1e5) ** 2)
    assert noise.oscillator_phase_noise([1e5, 2e5], CARRIER, level)[0] == pytest.approx(expected, rel=1e-12)


def test_a_symmetric_isf_with_a_steady_source_upconverts_no_flicker():
    phases = np.arange(32) / 32
    effective = noise.effective_isf(np.sin(2 * np.pi * phases), np.full(32, 1e-20))
    assert noise.flicker_level(effective) < 1e-30 * noise.white_level(effective)


def test_noise_modulation_keeps_its_sign_through_the_isf():
    # A source that only flows while the ISF is positive leaves a mean, which a steady one would not
    phases = np.arange(64) / 64
    isf = np.sin(2 * np.pi * phases)
    density = np.where(isf > 0, 1.0, 0.0)
    effective = noise.effective_isf(isf, density)
    assert noise.flicker_level(effective) == pytest.approx((1 / np.pi) ** 2, rel=1e-2)
    assert noise.white_level(effective) == pytest.approx(0.25, rel=1e-9)


def test_corner_on_grid_where_a_falling_level_meets_the_white_level():
    offsets = np.logspace(4, 8, 41)
    level = 1e-14 * (1e4 / offsets)
    assert noise.corner_on_grid(offsets, level, 1e-17) == pytest.approx(1e7, rel=1e-6)
    assert noise.corner_on_grid(offsets, level, 1e-10) is None
    assert noise.corner_on_grid(offsets, level, 1e-19) == pytest.approx(1e8)

    # A level past a pole crosses where the simulated shape does, not where its low end's slope points
    pole = 1e-14 * (1e4 / offsets) / (1 + (offsets / 1e6) ** 2)
    crossing = noise.corner_on_grid(offsets, pole, 1e-17)
    assert pole[np.searchsorted(offsets, crossing) - 1] > 1e-17 > pole[np.searchsorted(offsets, crossing)]
    assert crossing < 0.5e7
    with pytest.raises(noise.NoiseError):
        noise.corner_on_grid(offsets, level[:-1], 1e-17)


def test_oscillator_shaping_falls_as_f_squared_in_band_and_passes_outside():
    offsets = np.array([1e3, 2e3, 1e9, 2e9])
    transfer = np.abs(noise.loop_transfers(offsets, **LOOP)["oscillator"])
    print("oscillator shaping:", ", ".join(f"{value:.4g}" for value in transfer))
    assert transfer[1] / transfer[0] == pytest.approx(4.0, rel=1e-2)
    assert transfer[0] < 1e-4
    assert transfer[3] == pytest.approx(1.0, abs=2e-3)


def test_pump_shaping_tends_to_n_over_the_pump_gain_in_band_and_to_the_open_path_outside():
    offsets = np.array([1e3, 1e9])
    transfer = noise.loop_transfers(offsets, **LOOP)["pump"]
    in_band = 2 * np.pi * LOOP["n"] / LOOP["icp_a"]
    print(f"pump shaping: {abs(transfer[0]):.4g} rad/A in band, {in_band:.4g} expected")
    assert abs(transfer[0]) == pytest.approx(in_band, rel=1e-4)

    s = 2j * np.pi * offsets[1]
    impedance = pump_node_impedance(s, LOOP["r1"], LOOP["c1"], LOOP["c2"], LOOP["r3"], LOOP["c3"])
    forward = impedance / (1 + s * LOOP["r3"] * LOOP["c3"]) * 2 * np.pi * LOOP["kvco_hz_per_v"] / s
    assert abs(transfer[1]) == pytest.approx(abs(forward), rel=1e-2)


def test_filter_shaping_vanishes_in_band_and_tends_to_the_tuning_path_outside():
    offsets = np.array([1e3, 2e3, 1e9])
    transfer = np.abs(noise.loop_transfers(offsets, **LOOP)["filter"])
    assert transfer[1] / transfer[0] == pytest.approx(2.0, rel=1e-2)
    assert transfer[2] == pytest.approx(LOOP["kvco_hz_per_v"] / offsets[2], rel=1e-2)


def test_gated_pump_keeps_the_duty_of_white_and_its_square_of_flicker():
    result = noise.gated_pump_density(np.array([4e-23, 4e-23]), np.array([0.0, 1e-21]), 0.055)
    assert result[0] == pytest.approx(0.055 * 4e-23)
    assert result[1] == pytest.approx(0.055 * 4e-23 + 0.055 ** 2 * 1e-21)
    with pytest.raises(noise.NoiseError):
        noise.gated_pump_density(4e-23, 0.0, 0.0)


def test_jitter_of_flat_and_falling_levels():
    offsets = np.logspace(4, 8, 41)
    flat = np.full(offsets.shape, 1e-11)
    expected = np.sqrt(2 * 1e-11 * (1e8 - 1e4)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(offsets, flat, CARRIER, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)

    # 1/f^2 and 1/f integrate in closed form, and a band inside the grid is cut at its ends
    falling = 1e-1 / offsets ** 2
    expected = np.sqrt(2 * 1e-1 * (1 / 3e4 - 1 / 3e7)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(offsets, falling, CARRIER, 3e4, 3e7) == pytest.approx(expected, rel=1e-9)
    slow = 1e-6 / offsets
    expected = np.sqrt(2 * 1e-6 * np.log(1e8 / 1e4)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(offsets, slow, CARRIER, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)


def test_a_drift_rate_with_a_pole_integrates_to_its_closed_form_on_ten_points_a_decade():
    # A white drift-rate density behind one pole at 4.5 MHz, as the tail's bias filter passes it,
    # gives L = A / (f^2 (1 + (f / fp)^2)), whose integral is A (1/f1 - 1/f2 - (atan(f2/fp) - atan(f1/fp)) / fp)
    offsets = np.logspace(4, 8, 41)
    pole, density = 4.5e6, 3e-12
    level = density / (1 + (offsets / pole) ** 2)
    phase_noise = noise.oscillator_phase_noise(offsets, CARRIER, level)
    scale = OMEGA ** 2 * density / (2 * (2 * np.pi) ** 2)
    low, high = 1e4, 1e8
    area = scale * (1 / low - 1 / high - (np.arctan(high / pole) - np.arctan(low / pole)) / pole)
    expected = np.sqrt(2 * area) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(offsets, phase_noise, CARRIER, low, high) == pytest.approx(expected, rel=2e-3)


def test_garbled_inputs_are_refused():
    offsets = np.logspace(4, 8, 5)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, np.full(5, 1e-12), CARRIER, 1e3, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, np.zeros(5), CARRIER, 1e4, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_phase_noise(offsets[::-1], CARRIER, 1e-20)
    with pytest.raises(noise.NoiseError):
        noise.effective_isf(np.ones(4), -np.ones(4))
    with pytest.raises(noise.NoiseError):
        noise.loop_transfers(offsets, **{**LOOP, "icp_a": 0.0})
    with pytest.raises(noise.NoiseError):
        noise.dbc(np.array([1e-12, 0.0]))
