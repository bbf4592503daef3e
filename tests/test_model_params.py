# Loop parameter sets

import json
from pathlib import Path

import numpy as np
import pytest


from model.params import ParameterError, from_dict, load, save  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "nominal.json"


def nominal_data():
    return json.loads(NOMINAL.read_text())


@pytest.mark.parametrize("name", ["nominal", "low_gain", "high_gain", "curved"])
def test_test_cases_load_and_say_they_are_test_inputs(name):
    params = load(CASES / f"{name}.json")
    assert "Test input" in params.note
    assert params.band_freq_hz.shape == (16, params.band_vctrl.size)


def test_save_and_load_round_trip(tmp_path):
    params = load(NOMINAL)
    copy = load(save(params, tmp_path / "copy.json"))
    assert copy.to_dict() == params.to_dict()


def test_replace_makes_a_checked_copy():
    params = load(NOMINAL)
    changed = params.replace(r1_ohm=16e3)
    assert changed.r1_ohm == 16e3 and params.r1_ohm == 15e3
    with pytest.raises(ParameterError):
        params.replace(r1_ohm=-1.0)


@pytest.mark.parametrize("name", ["corner", "band_freq_hz", "pump_leak_a", "ripple_delay_s",
                                  "force_v", "startup_s", "c2_f"])
def test_missing_field_fails(name):
    data = nominal_data()
    del data[name]
    with pytest.raises(ParameterError, match=name):
        from_dict(data)


def test_unknown_field_fails():
    data = nominal_data()
    data["r2_ohm"] = 1e3
    with pytest.raises(ParameterError, match="r2_ohm"):
        from_dict(data)


def garble(data, name, value):
    data[name] = value
    return data


def short_row(data):
    data["band_freq_hz"][3] = data["band_freq_hz"][3][:-1]
    return data


def falling_row(data):
    data["band_freq_hz"][5][4] = data["band_freq_hz"][5][3] - 1.0
    return data


def nan_current(data):
    data["pump_up_a"][2][7] = float("nan")
    return data


def missing_level(data):
    del data["force_v"]["mid"]
    return data


@pytest.mark.parametrize("change, message", [
    (lambda d: garble(d, "band_vctrl", [0.3, 0.2] + d["band_vctrl"][2:]), "increasing"),
    (lambda d: garble(d, "pump_vout", d["pump_vout"][:3] + [d["pump_vout"][2]] + d["pump_vout"][4:]),
     "increasing"),
    (short_row, "shape"),
    (falling_row, "rise"),
    (nan_current, "non-finite"),
    (lambda d: garble(d, "r1_ohm", "15k"), "r1_ohm"),
    (lambda d: garble(d, "c1_f", float("inf")), "c1_f"),
    (lambda d: garble(d, "c3_f", 0.0), "c3_f"),
    (lambda d: garble(d, "ripple_delay_s", [60e-12, 60e-12]), "ripple_delay_s"),
    (lambda d: garble(d, "divider_delay_s", 100e-12), "divider_delay_s"),
    (lambda d: garble(d, "n_div", 16), "n_div"),
    (lambda d: garble(d, "pump_leak_a", [1e-9] * 3), "pump_leak_a"),
    (lambda d: garble(d, "band_freq_hz", d["band_freq_hz"][:15]), "shape"),
    (missing_level, "force_v"),
    (lambda d: garble(d, "pump_dn_a", (-np.array(d["pump_dn_a"])).tolist()), "negative"),
])
def test_garbled_value_fails(change, message):
    with pytest.raises(ParameterError, match=message):
        from_dict(change(nominal_data()))


def test_broken_json_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text(NOMINAL.read_text()[:-40])
    with pytest.raises(ParameterError, match="JSON"):
        load(path)
