"""Datasheet tables and area estimate"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "plots" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_spice_numbers():
    assert datasheet.spice_number("28u") == pytest.approx(28e-6)
    assert datasheet.spice_number("0.5e-6") == pytest.approx(0.5e-6)
    assert datasheet.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("wide")


def test_device_footprints():
    mos = datasheet.device_area("XM1 d g s b sg13_lv_nmos w=4u l=0.13u ng=2 m=1")
    assert mos == pytest.approx((2 + 1.0) * (2 * 0.73 + 0.6))
    assert datasheet.device_area("XC1 a b cap_cmim w=10u l=10u m=2") == pytest.approx(2 * 11.2 ** 2)
    assert datasheet.device_area("XR1 a b vss rppd w=1u l=10u m=1 b=0") == pytest.approx(1.8 * 11.0)
    assert datasheet.device_area("* comment") is None
    assert datasheet.device_area("xtop a b clockgen") is None


def test_coil_gives_its_inductance():
    outer = datasheet.coil_outer_diameter()
    inner = outer - 2 * (2 * 10.0 + 2.0)
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    henry = 2.25 * 4e-7 * math.pi * 4 * average / (1 + 3.55 * fill)
    assert henry == pytest.approx(2e-9, rel=1e-6)


def test_top_level_counts_every_tspc_stage():
    counts = datasheet.instance_counts()
    assert counts["tspc_divider"] == 5
    assert counts["vco"] == 1


def test_register_table_holds_every_field():
    text = datasheet.register_table(ROOT / "rtl" / "registers.toml")
    for name in ("CTRL", "STATUS", "bus_error", "GAIN", "NO_REFERENCE", "OUT_OF_RANGE", "ACQUIRE"):
        assert name in text
    assert "     - 7:0\n     - dcount" in text
    assert "     - 6:4\n     - loss" in text


def test_rows_table_marks_status_and_source(tmp_path):
    rows = [{"name": "range_low", "figure": "osc.low_ghz", "max": 6.0, "unit": "GHz"},
            {"name": "jitter", "figure": "model.jitter_ps", "max": 1.5, "unit": "ps"}]
    values = {"range_low": {"tt": [5.6], "slow": [5.4, 5.5]}}
    status = {"range_low": {"status": "pass"}, "jitter": {"status": "fail", "pending": "not built"}}
    text = datasheet.rows_table(rows, values, status, {"osc": ["vco", "prescaler"]}, {})
    assert "5.4 to 5.5" in text
    assert "schematic, extracted prescaler" in text
    assert "model, estimate" in text
    assert "open (see below)" in text

    # A stretch row reads met or missed against its own limit, never "not run"
    stretch = [{"name": "jitter_stretch", "figure": "model.jitter_ps", "max": 1.2, "unit": "ps", "stretch": True}]
    text = datasheet.rows_table(stretch, {"jitter_stretch": {"tt": [1.63], "fast": [1.1]}}, {}, {}, {})
    assert "missed, gates nothing" in text and "not run" not in text


def test_power_table_needs_every_block():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table({"power_mw": 13.0})
