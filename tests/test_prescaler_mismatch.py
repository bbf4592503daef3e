"""Prescaler mismatch samples, headers and summary"""

import math

import pytest

import crossings
import prescaler_mismatch as mismatch
from prescaler import BenchError

SECTIONS = {
    "cornerMOSlv.lib": ("mos_tt", "mos_tt_mismatch", "mos_ff", "mos_ff_mismatch"),
    "cornerMOShv.lib": ("mos_tt", "mos_tt_mismatch", "mos_ff", "mos_ff_mismatch"),
    "cornerRES.lib": ("res_typ", "res_typ_mismatch", "res_bcs", "res_bcs_mismatch"),
    "cornerCAP.lib": ("cap_typ", "cap_typ_mismatch", "cap_bcs", "cap_bcs_mismatch"),
    "cornerHBT.lib": ("hbt_typ", "hbt_typ_mismatch", "hbt_bcs", "hbt_bcs_mismatch"),
    "cornerDIO.lib": ("dio_tt", "dio_ff"),
}


def fake_kit(root, sections=SECTIONS):
    """A kit folder whose corner files hold only the named sections."""
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name, names in sections.items():
        (models / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in names))
    return models


def operating_log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


# Seeds
def test_sample_k_draws_with_seed_k():
    assert mismatch.seeds(1) == [1]
    assert mismatch.seeds(10) == list(range(1, 11))


def test_no_samples_is_refused():
    with pytest.raises(BenchError, match="at least one"):
        mismatch.seeds(0)


# Headers
def test_crossing_header_switches_every_section_with_a_twin():
    nominal = crossings.header_text("ff_hot", crossings.CROSSINGS["ff_hot"], "/m", [])
    lines = mismatch.mismatch_header(nominal, 7).splitlines()
    assert [line.split()[-1] for line in lines[1:7]] == ["mos_ff_mismatch", "mos_ff_mismatch", "res_bcs_mismatch",
                                                         "cap_bcs_mismatch", "hbt_bcs_mismatch", "dio_ff"]
    assert lines[7:] == [".include /m/sg13g2_bondpad.lib", ".option seed=7", ".temp 125", ".param vdd=1.14"]


def test_corner_header_gets_its_seed_after_the_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake_kit(tmp_path)
    text, vdd, temp = mismatch.set_condition(mismatch.condition_header("tt"))
    assert (vdd, temp) == (1.2, 27)
    lines = mismatch.mismatch_header(text, 2).splitlines()
    assert lines[6].endswith("cornerDIO.lib dio_tt")
    assert lines[7:] == [".option seed=2", ".temp 27", ".param vdd=1.2"]
    mismatch.check_sections("\n".join(lines))


def test_header_already_on_mismatch_is_not_switched_twice():
    nominal = crossings.header_text("tt_bcs", crossings.CROSSINGS["tt_bcs"], "/m", [])
    twice = mismatch.mismatch_header(mismatch.mismatch_header(nominal, 1), 3)
    assert "_mismatch_mismatch" not in twice
    assert twice.count(".option seed=") == 1 and ".option seed=3" in twice


def test_seed_among_other_options_is_replaced_and_the_options_kept():
    nominal = crossings.header_text("ff_hot", crossings.CROSSINGS["ff_hot"], "/m", []).replace(
        ".option seed=1", ".option seed=1 reltol=1e-4")
    lines = mismatch.mismatch_header(nominal, 4).splitlines()
    assert lines[8:10] == [".option seed=4", ".option reltol=1e-4"]


def test_header_lacking_a_model_file_is_refused():
    nominal = crossings.header_text("tt_wcs", crossings.CROSSINGS["tt_wcs"], "/m", [])
    partial = "\n".join(line for line in nominal.splitlines() if "cornerHBT" not in line)
    with pytest.raises(BenchError, match="4 model sections"):
        mismatch.mismatch_header(partial, 1)


def test_section_missing_from_the_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake_kit(tmp_path, dict(SECTIONS, **{"cornerCAP.lib": ("cap_typ", "cap_bcs")}))
    nominal = mismatch.condition_header("ff_hot")
    mismatch.check_sections(nominal)
    with pytest.raises(BenchError, match="cornerCAP.lib has no section cap_bcs_mismatch"):
        mismatch.check_sections(mismatch.mismatch_header(nominal, 1))


def test_condition_supply_and_temperature_can_be_set():
    nominal = crossings.header_text("ss_cold", crossings.CROSSINGS["ss_cold"], "/m", [])
    text, vdd, temp = mismatch.set_condition(nominal, vdd=1.08, temp=-45)
    assert (vdd, temp) == (1.08, -45)
    assert ".param vdd=1.08" in text.splitlines() and ".temp -45" in text.splitlines()
    assert mismatch.set_condition(nominal)[1:] == (1.14, -40)


def test_unknown_condition_is_refused():
    with pytest.raises(BenchError, match="no corner or crossing"):
        mismatch.condition_header("sf_hot")


# Operating points
def test_operating_point_figures_are_read():
    log = "Circuit: x\n" + operating_log(op_idut=0.00263914, op_iload=0.00157846, op_vbias=0.594228,
                                          op_voffset=-0.00734515)
    assert mismatch.read_operating_point(log, "op") == {"op_idut": 0.00263914, "op_iload": 0.00157846,
                                                        "op_vbias": 0.594228, "op_voffset": -0.00734515}


@pytest.mark.parametrize("log", [
    operating_log(op_idut=1e-3, op_iload=1e-3, op_vbias=0.6),
    operating_log(op_idut=1e-3, op_iload=1e-3, op_vbias=0.6, op_voffset="nan"),
    operating_log(op_idut=1e-3, op_iload=1e-3, op_vbias=0.6, op_voffset="-7.3e-3") + "op_idut = 2e-3\n",
])
def test_operating_point_missing_or_unreadable_fails(log):
    with pytest.raises(BenchError, match="can't read"):
        mismatch.read_operating_point(log, "op")


def point(idut, offset):
    return {"op_idut": idut, "op_iload": 1.5e-3, "op_vbias": 0.6, "op_voffset": offset}


def test_draws_apart_from_the_nominal_and_each_other_pass():
    mismatch.check_mismatch(point(2.7204e-3, 0.0), {1: point(2.6391e-3, -7.3e-3), 2: point(2.7222e-3, -5.7e-3)})
    mismatch.check_mismatch(point(2.7204e-3, 0.0), {1: point(2.7204e-3, -7.3e-3)})


def test_draw_equal_to_the_nominal_fails():
    with pytest.raises(BenchError, match="seed 2 gave the nominal"):
        mismatch.check_mismatch(point(2.72e-3, 0.0), {1: point(2.64e-3, -7e-3), 2: point(2.72e-3, 0.0)})


def test_every_seed_drawing_alike_fails():
    with pytest.raises(BenchError, match="same operating point"):
        mismatch.check_mismatch(point(2.72e-3, 0.0), {1: point(2.64e-3, -7e-3), 2: point(2.64e-3, -7e-3)})


# Sample lines
@pytest.mark.parametrize("sensitivity, line", [
    (0.1768, "sample 1, seed 1: 176.8 mV"),
    (None, "sample 1, seed 1: no divide at start amplitude (282.9 mV)"),
])
def test_sample_line_reads_back(sensitivity, line):
    assert mismatch.sample_line(1, 1, sensitivity, 0.2829) == line
    sample, seed, value = mismatch.parse_sample_line(line)
    assert (sample, seed) == (1, 1)
    assert value == (None if sensitivity is None else pytest.approx(sensitivity))


@pytest.mark.parametrize("line", [
    "sample 1, seed 1: 176.8",
    "sample 1, seed 1: nan mV",
    "sample 1: 176.8 mV",
    "sample 1, seed 1: no divide at start amplitude",
    "",
])
def test_unreadable_sample_line_fails(line):
    with pytest.raises(BenchError, match="can't read"):
        mismatch.parse_sample_line(line)


def write_result(folder, sample, line):
    path = folder / f"sample_{sample}"
    path.mkdir(parents=True, exist_ok=True)
    (path / "result.txt").write_text(line + "\n")


def test_results_are_read_from_every_sample_folder(tmp_path):
    write_result(tmp_path, 1, "sample 1, seed 1: 176.8 mV")
    write_result(tmp_path, 2, "sample 2, seed 2: no divide at start amplitude (282.9 mV)")
    found = mismatch.read_results(tmp_path, 2)
    assert [result for result, _ in found] == [(1, 1, pytest.approx(0.1768)), (2, 2, None)]


@pytest.mark.parametrize("lines, message", [
    ({1: "sample 1, seed 1: 176.8 mV"}, "no result for sample 2"),
    ({1: "sample 1, seed 1: 176.8 mV", 2: "sample 2, seed 5: 106.1 mV"}, "expected sample 2, seed 2"),
    ({1: "sample 1, seed 1: 176.8 mV", 2: "sample 2, seed 2: diverged"}, "can't read"),
])
def test_results_missing_or_misplaced_fail(tmp_path, lines, message):
    for sample, line in lines.items():
        write_result(tmp_path, sample, line)
    with pytest.raises(BenchError, match=message):
        mismatch.read_results(tmp_path, 2)


# Summary
def test_summary_of_samples_that_all_divide():
    figures = mismatch.summary([(1, 1, 0.1768), (2, 2, 0.1061), (3, 3, 0.1414)])
    assert figures["samples"] == 3 and figures["divided"] == 3
    assert figures["worst"] == pytest.approx(0.1768)
    assert figures["mean"] == pytest.approx(0.1414333, rel=1e-6)
    assert figures["std"] == pytest.approx(0.0353500, rel=1e-5)


def test_sample_that_does_not_divide_makes_the_worst_infinite():
    figures = mismatch.summary([(1, 1, 0.1768), (2, 2, None), (3, 3, 0.1061)])
    assert figures["divided"] == 2 and math.isinf(figures["worst"])
    assert figures["mean"] == pytest.approx(0.14145)


def test_summary_of_a_single_sample_has_no_deviation():
    figures = mismatch.summary([(1, 1, 0.15)])
    assert figures["worst"] == figures["mean"] == pytest.approx(0.15)
    assert math.isnan(figures["std"])


def test_summary_without_results_fails():
    with pytest.raises(BenchError, match="no sample results"):
        mismatch.summary([])


def test_summary_lines_are_figures():
    figures = mismatch.summary([(1, 1, 0.1768), (2, 2, None)])
    printed = crossings.parse_figures("\n".join(mismatch.summary_lines(figures)))
    assert printed["samples"] == [2] and printed["divided"] == [1]
    assert math.isinf(printed["worst_mv"][0]) and printed["mean_mv"] == [pytest.approx(176.8)]
    assert math.isnan(printed["std_mv"][0])
