# Oscillator band table and pump tables

import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from model.oscillator import Oscillator, OutOfTable  # noqa: E402
from model.params import ParameterError, from_dict, load  # noqa: E402
from model.pump import Pump  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def curved():
    return load(CASES / "curved.json")


def test_interpolation_reproduces_every_table_point(curved):
    oscillator = Oscillator.from_params(curved)
    for band in range(16):
        assert oscillator.frequency(band, curved.band_vctrl) == pytest.approx(
            curved.band_freq_hz[band], rel=1e-14)
        points = [oscillator.frequency_at(band, v) for v in curved.band_vctrl]
        assert points == pytest.approx(curved.band_freq_hz[band].tolist(), rel=1e-14)


def test_interpolation_is_monotone_between_points(curved):
    oscillator = Oscillator.from_params(curved)
    grid = np.linspace(oscillator.low, oscillator.high, 4001)
    for band in range(16):
        frequency = oscillator.frequency(band, grid)
        assert np.all(np.diff(frequency) > 0)
        assert np.all(oscillator.gain(band, grid) > 0)


def test_scalar_and_array_evaluation_agree(curved):
    oscillator = Oscillator.from_params(curved)
    grid = np.linspace(oscillator.low, oscillator.high, 301)
    for band in (0, 9, 15):
        assert [oscillator.frequency_at(band, v) for v in grid] == pytest.approx(
            oscillator.frequency(band, grid).tolist(), rel=1e-15)


def test_gain_matches_a_difference_quotient(curved):
    oscillator = Oscillator.from_params(curved)
    for v in (0.33, 0.6, 0.81):
        step = 1e-6
        slope = (oscillator.frequency(4, v + step) - oscillator.frequency(4, v - step)) / (2 * step)
        assert oscillator.gain(4, v) == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("name, mean, curvature", [
    ("nominal", 300e6, 1.6), ("low_gain", 240e6, 1.6), ("high_gain", 480e6, 1.6), ("curved", 300e6, 3.0)])
def test_case_tables_have_their_stated_gain(name, mean, curvature):
    oscillator = Oscillator.from_params(load(CASES / f"{name}.json"))
    assert oscillator.mean_gain(0, 0.30, 0.85) == pytest.approx(mean, rel=2e-3)
    assert oscillator.gain(0, 0.30) / oscillator.gain(0, 0.85) == pytest.approx(curvature, rel=0.02)
    assert oscillator.frequency(0, 0.30) == pytest.approx(5.67e9, rel=1e-9)
    assert oscillator.frequency(1, 0.30) - oscillator.frequency(0, 0.30) == pytest.approx(66e6)


def test_extrapolation_is_linear_a_little_past_the_table_and_fails_far_outside(curved):
    oscillator = Oscillator.from_params(curved)
    top, bottom = curved.band_vctrl[-1], curved.band_vctrl[0]
    top_slope = oscillator.gain(3, top)
    bottom_slope = oscillator.gain(3, bottom)
    assert oscillator.frequency(3, top + 0.1) == pytest.approx(
        curved.band_freq_hz[3][-1] + 0.1 * top_slope, rel=1e-14)
    assert oscillator.frequency_at(3, bottom - 0.1) == pytest.approx(
        curved.band_freq_hz[3][0] - 0.1 * bottom_slope, rel=1e-14)
    for v in (oscillator.high + 0.01, oscillator.low - 0.01, float("nan")):
        with pytest.raises(OutOfTable):
            oscillator.frequency_at(3, v)
    with pytest.raises(OutOfTable):
        oscillator.frequency(3, [0.5, oscillator.high + 0.01])
    with pytest.raises(OutOfTable):
        oscillator.frequency(16, 0.5)
    with pytest.raises(OutOfTable):
        oscillator.frequency(3, [0.5, float("nan")])


def test_inverse_finds_the_control_voltage(curved):
    oscillator = Oscillator.from_params(curved)
    v = oscillator.vctrl_for(7, 6.15e9)
    assert oscillator.frequency(7, v) == pytest.approx(6.15e9, rel=1e-13)
    with pytest.raises(OutOfTable):
        oscillator.vctrl_for(0, 6.5e9)


def test_scaled_table_shifts_every_band(curved):
    oscillator = Oscillator.from_params(curved).scaled(1.005)
    assert oscillator.frequency(5, 0.5) == pytest.approx(
        1.005 * Oscillator.from_params(curved).frequency(5, 0.5), rel=1e-14)
    assert oscillator.scaled(1 / 1.005).frequency(5, 0.5) == pytest.approx(
        Oscillator.from_params(curved).frequency(5, 0.5), rel=1e-14)


def test_table_that_extrapolates_below_zero_fails():
    vctrl = [0.0, 0.5, 1.0]
    freq_hz = [[1e9 + 66e6 * band, 5e9 + 66e6 * band, 6e9 + 66e6 * band] for band in range(16)]
    with pytest.raises(OutOfTable, match="zero"):
        Oscillator(vctrl, freq_hz)


def test_garbled_band_table_fails():
    data = json.loads((CASES / "nominal.json").read_text())
    data["band_freq_hz"][2] = data["band_freq_hz"][2][::-1]
    with pytest.raises(ParameterError, match="rise"):
        from_dict(data)


def test_pump_interpolates_and_holds_its_ends():
    vout = [0.0, 0.5, 1.0]
    up = [[10e-6 * (4 + code) * share for share in (0.2, 1.0, 0.6)] for code in range(16)]
    dn = [[10e-6 * (4 + code) * share for share in (0.4, 0.9, 1.0)] for code in range(16)]
    pump = Pump(vout, up, dn, [1e-9, 2e-9, -3e-9], vdd=1.2)
    assert pump.up(4, 0.25) == pytest.approx(80e-6 * 0.6)
    assert pump.dn(4, 0.75) == pytest.approx(80e-6 * 0.95)
    assert pump.up(15, 0.5) == pytest.approx(190e-6)
    assert pump.up(4, -0.3) == pytest.approx(80e-6 * 0.2)
    assert pump.dn(4, 1.1) == pytest.approx(80e-6)

    # stop at the rails whatever the table holds there
    assert pump.up(4, 1.2) == 0.0 and pump.up(4, 1.1) == pytest.approx(80e-6 * 0.6)
    assert pump.dn(4, 0.0) == 0.0 and pump.dn(4, -0.1) == 0.0
    assert pump.leak(0.75) == pytest.approx(-0.5e-9)
    assert pump.mean(0, 0.5) == pytest.approx(40e-6 * 0.95)
    for code in (-1, 16, 2.5, True):
        with pytest.raises(ValueError):
            pump.up(code, 0.5)


def test_case_pump_tables_match_the_trim_law():
    params = load(CASES / "nominal.json")
    pump = Pump.from_params(params)
    for code in (0, 4, 15):
        current = 10e-6 * (4 + code)
        assert pump.mean(code, 0.6) == pytest.approx(current, rel=1e-3)
        assert pump.up(code, 0.6) / pump.dn(code, 0.6) == pytest.approx(1.01 / 0.99, rel=1e-3)
        assert pump.dn(code, 0.05) < 0.6 * pump.dn(code, 0.6)
        assert pump.up(code, 1.15) < 0.6 * pump.up(code, 0.6)


def test_unmeasured_band_is_refused_and_round_trips(tmp_path):
    from model import params as parameters
    data = parameters.load(Path(__file__).resolve().parent / "cases" / "nominal.json").to_dict()
    data["band_freq_hz"] = [row if band in (7, 8) else [None] * len(row)
                            for band, row in enumerate(data["band_freq_hz"])]
    loaded = parameters.from_dict(data)
    assert parameters.measured_bands(loaded) == [7, 8]
    again = parameters.load(parameters.save(loaded, tmp_path / "partial.json"))
    assert parameters.measured_bands(again) == [7, 8]
    oscillator = Oscillator.from_params(again)
    assert oscillator.frequency(8, 0.6) > oscillator.frequency(7, 0.6)
    with pytest.raises(OutOfTable):
        oscillator.frequency(3, 0.6)
    with pytest.raises(OutOfTable):
        oscillator.frequency_at(3, 0.6)


def test_band_measured_in_part_fails():
    from model import params as parameters
    data = parameters.load(Path(__file__).resolve().parent / "cases" / "nominal.json").to_dict()
    data["band_freq_hz"][4][0] = None
    with pytest.raises(parameters.ParameterError):
        parameters.from_dict(data)
