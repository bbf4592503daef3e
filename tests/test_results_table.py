# Results table of a sign-off run

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "plots" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_every_row_of_the_configuration_names_the_source_its_bench_holds():
    cells = results_table.bench_cells(results_table.CONFIG)
    rows = results_table.spec_rows(results_table.config_files(results_table.CONFIG))
    assert {"jitter", "lock_corners", "lock_drift", "prescaler_sensitivity", "flow_setup"} <= {r["name"] for r in rows}
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = results_table.source_of(row["figure"], cells)
        if row["figure"].split(".")[1].startswith("startup_"):
            assert source == "schematic, extracted prescaler (start-up runs)"
            continue
        assert source.startswith("model") == (bench == "model" or row["figure"] in results_table.BOTH_RUNS)
        assert ("extracted prescaler" in source) == ("prescaler" in cells.get(bench, []) and bench != "model"
                                                     and row["figure"] not in results_table.SETTLING_RUN
                                                     and row["figure"] not in results_table.BOTH_RUNS)
        if bench == "loop":
            assert "run" in source
    loop = {name: results_table.source_of(f"loop.{name}", cells)
            for name in ("power_mw", "lock_offset_ps", "lock_wander_ps", "lock_drift_ps")}
    assert loop["power_mw"] == loop["lock_offset_ps"] == loop["lock_wander_ps"] == (
        "schematic, extracted prescaler (transistor run)")
    assert "settling run" in loop["lock_drift_ps"]
    assert results_table.source_of("model.jitter_ps", cells) == "model, estimate"
    assert cells["bias"] == ["bias"]
    with pytest.raises(results_table.TableError):
        results_table.source_of("nobench.figure", cells)


def test_a_row_at_a_crossing_names_its_supply_and_temperature():
    assert results_table.row_label({"name": "jitter"}) == "jitter"
    row = {"name": "startup_tank_error_ff_hot", "at": {"vdd": 1.14, "temp": 125}}
    assert results_table.row_label(row) == "startup_tank_error_ff_hot (at 1.14 V, 125 C)"
    assert results_table.row_label({"name": "cold", "at": {"temp": -40}}) == "cold (at -40 C)"
    with pytest.raises(results_table.TableError):
        results_table.row_label({"name": "load", "at": {"cload": "1p"}})


def test_a_crossing_is_read_under_its_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "startup_tank_error_ff_hot,fast temp=125.0 vdd=1.14,0.5517,MHz,schematic\n")
    assert results_table.read_values(values)["startup_tank_error_ff_hot"]["fast"] == [0.5517]


def test_flat_benches_are_those_with_no_corners():
    assert results_table.flat_benches(results_table.CONFIG) >= {"logic"}
    assert "loop" not in results_table.flat_benches(results_table.CONFIG)


def test_stretch_rows_read_met_or_missed_in_either_order():
    row = {"name": "jitter_stretch", "max": 1.2, "stretch": True}
    assert results_table.stretch_verdict(row, {"tt": [1.0], "slow": [1.1]}) == "met, gates nothing"
    assert results_table.stretch_verdict(row, {"tt": [1.0], "slow": [1.3]}) == "missed, gates nothing"
    assert results_table.stretch_verdict(row, {"tt": [1.3], "slow": [1.0]}) == "missed, gates nothing"
    low = {"name": "floor", "min": 2.0, "stretch": True}
    assert results_table.stretch_verdict(low, {"fast": [2.5, 1.9]}) == "missed, gates nothing"
    assert results_table.stretch_verdict(low, {}) == "not measured, gates nothing"


def test_the_table_refuses_a_row_with_no_figure(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\njitter,tt,1.63,ps,schematic\njitter_stretch,tt,1.63,ps,schematic\n")
    figures = results_table.read_values(values)
    rows = [{"name": "jitter", "figure": "model.jitter_ps", "corners": ["tt"]},
            {"name": "jitter_stretch", "figure": "model.jitter_ps", "max": 1.2, "stretch": True}]
    lines = results_table.table_lines(rows, figures, {}, set())
    assert lines[2] == "| jitter | 1.63 |  |  | ps | model, estimate |"
    assert "jitter_stretch (stretch: missed, gates nothing) | 1.63 | not given | not given |" in lines[3]
    assert results_table.table_lines(rows, figures, {}, {"model"})[3].startswith(
        "| jitter_stretch (stretch: missed, gates nothing) | 1.63 |  |  |")
    with pytest.raises(results_table.TableError):
        results_table.table_lines(rows + [{"name": "power", "figure": "loop.power_mw"}], figures, {}, set())
    values.write_text("row,value\njitter,1.0\n")
    with pytest.raises(SystemExit):
        results_table.read_values(values)


def test_rows_left_out_of_the_values_are_read_from_each_corners_bench_log(tmp_path):
    for corner, text in (("tt", "lock_offset_ps = 2.8\n"), ("slow", "settled_offset_ps = -21.43\n"),
                         ("fast", "lock_offset_ps = 9.9\nlock_offset_ps = 5.33\n")):
        (tmp_path / "loop" / corner).mkdir(parents=True)
        (tmp_path / "loop" / corner / "command.log").write_text(text)
    rows = [{"name": "lock_corners", "figure": "loop.lock_offset_ps", "unit": "ps"},
            {"name": "lock_typical", "figure": "loop.lock_offset_ps", "unit": "ps", "corners": ["tt"]},
            {"name": "power", "figure": "loop.power_mw", "unit": "mW"}]
    values = {"lock_typical": {"unit": "ps", "netlist": "schematic", "tt": [2.7]}}
    merged = results_table.printed_figures(tmp_path, rows, values)
    assert merged["lock_corners"] == {"unit": "ps", "netlist": "schematic", "tt": [2.8], "fast": [5.33]}
    assert merged["lock_typical"]["tt"] == [2.7] and "power" not in merged
    line = results_table.table_lines(rows[:1], merged, {"loop": []}, set())[2]
    assert line == "| lock_corners | 2.8 | not given | 5.33 | ps | schematic (transistor run) |"

    # A corner whose bench left no log is refused, not read as withheld
    (tmp_path / "loop" / "slow" / "command.log").unlink()
    with pytest.raises(results_table.TableError):
        results_table.printed_figures(tmp_path, rows, values)
