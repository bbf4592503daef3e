"""Crossing headers, cell files and row judging"""

import csv
import math

import pytest

import crossings

PORTS = ("vdd", "vss", "ibias", "clkp", "clkn", "outp", "outn")


def leaf(name, ports="a b", body="R1 a b 1k"):
    return f"** sch_path: /design/{name}.sch\n.subckt {name} {ports}\n*.PININFO a:B\n{body}\n.ends\n.end\n"


def write_leaves(folder, names=("bias", "vco", "prescaler")):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        ports = " ".join(PORTS) if name == "prescaler" else "a b"
        (folder / f"{name}.spice").write_text(leaf(name, ports, "Rschematic vdd vss 1k" if name == "prescaler"
                                                   else "R1 a b 1k"))
    return sorted(folder.glob("*.spice"))


EXTRACTED = """* NGSPICE file created from prescaler.ext
.subckt stage a b
R1 a b 10
.ends

.subckt prescaler vdd vss ibias clkp clkn
+ outp outn
Xstage vdd vss stage
Rextracted outp outn 5k
.ends
.end
"""


# Header
def test_header_follows_signoff_layout():
    text = crossings.header_text("ss_cold", crossings.CROSSINGS["ss_cold"], "/kit/models", ["/project/design/coil.lib"])
    assert text.splitlines() == [
        "* ss_cold: slow transistors and passives, 1.14 V, -40 C",
        ".lib /kit/models/cornerMOSlv.lib mos_ss",
        ".lib /kit/models/cornerMOShv.lib mos_ss",
        ".lib /kit/models/cornerRES.lib res_wcs",
        ".lib /kit/models/cornerCAP.lib cap_wcs",
        ".lib /kit/models/cornerHBT.lib hbt_wcs",
        ".lib /kit/models/cornerDIO.lib dio_ss",
        ".include /kit/models/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp -40",
        ".param vdd=1.14",
        '.include "/project/design/coil.lib"',
    ]


@pytest.mark.parametrize("name, corner_lines", [
    ("ff_hot", ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", ".temp 125", ".param vdd=1.14"]),
    ("tt_wcs", ["mos_tt", "mos_tt", "res_wcs", "cap_wcs", "hbt_wcs", "dio_tt", ".temp 27", ".param vdd=1.2"]),
    ("tt_bcs", ["mos_tt", "mos_tt", "res_bcs", "cap_bcs", "hbt_bcs", "dio_tt", ".temp 27", ".param vdd=1.2"]),
])
def test_header_of_each_crossing(name, corner_lines):
    lines = crossings.header_text(name, crossings.CROSSINGS[name], "/m", [], "reltol=1e-4").splitlines()
    assert [line.split()[-1] for line in lines[1:7]] == corner_lines[:6]
    assert lines[8:12] == [".option seed=1", ".option reltol=1e-4"] + corner_lines[6:]


# Cell file
def test_subcircuits_join_continuations_and_drop_comments():
    blocks = crossings.subcircuits(EXTRACTED, "extracted")
    assert [(name, ports) for name, ports, _ in blocks] == [("stage", ["a", "b"]), ("prescaler", list(PORTS))]
    assert blocks[1][2].splitlines()[1] == "+ outp outn"
    assert "NGSPICE" not in "".join(text for _, _, text in blocks)


@pytest.mark.parametrize("text, message", [
    (".option scale=1e-6\n.subckt a x\n.ends\n", "outside a subcircuit"),
    (".subckt a x\nR1 x 0 1\n", "no .ends"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested"),
])
def test_subcircuits_refuse_what_they_cannot_place(text, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.subcircuits(text, "cells")


def test_cell_file_takes_the_prescaler_from_the_extracted_netlist(tmp_path):
    netlists = write_leaves(tmp_path / "netlist")
    extracted = tmp_path / "prescaler.spice"
    extracted.write_text(EXTRACTED)
    text = crossings.cell_text(netlists, extracted, PORTS, ["bias", "vco", "prescaler"])
    assert "Rextracted" in text and "Xstage" in text and ".subckt stage" in text
    assert "Rschematic" not in text
    assert text.count(".subckt prescaler") == 1
    assert text.count(".subckt bias") == 1 and text.count(".subckt vco") == 1
    assert "\n.end\n" not in text


def test_cell_file_fails_without_the_extracted_netlist(tmp_path):
    netlists = write_leaves(tmp_path / "netlist")
    with pytest.raises(crossings.CrossingError, match="no extracted prescaler"):
        crossings.cell_text(netlists, tmp_path / "missing.spice", PORTS, ["bias"])


def test_cell_file_checks_ports_duplicates_and_missing_cells(tmp_path):
    netlists = write_leaves(tmp_path / "netlist")
    extracted = tmp_path / "prescaler.spice"

    extracted.write_text(".subckt prescaler vdd vss ibias clkn clkp outp outn\n.ends\n")
    with pytest.raises(crossings.CrossingError, match="ports"):
        crossings.cell_text(netlists, extracted, PORTS, ["bias"])

    extracted.write_text(".subckt vco a b\n.ends\n.subckt prescaler " + " ".join(PORTS) + "\n.ends\n")
    with pytest.raises(crossings.CrossingError, match="defined twice"):
        crossings.cell_text(netlists, extracted, PORTS, ["bias"])

    extracted.write_text(EXTRACTED)
    with pytest.raises(crossings.CrossingError, match="outbuf"):
        crossings.cell_text(netlists, extracted, PORTS, ["bias", "outbuf"])


# Figures and judging
def test_parse_figures_reads_named_numbers_only():
    text = "miscounts = 0\nprescaler: 5.50 GHz in, 32 cycles\nswing_mv = 388\nswing_mv = -1.5e2\nnote = low\n x=nan\n"
    figures = crossings.parse_figures(text)
    assert figures["miscounts"] == [0.0]
    assert figures["swing_mv"] == [388.0, -150.0]
    assert math.isnan(figures["x"][0])
    assert "note" not in figures and "prescaler" not in figures


@pytest.mark.parametrize("row, values, result", [
    ({"max": 0}, [0.0], "pass"),
    ({"max": 0}, [1.0], "miss"),
    ({"min": 45, "max": 55}, [50.0, 56.0], "miss"),
    ({"min": 45, "max": 55}, [45.0, 55.0], "pass"),
    ({"min": 300}, [299.9], "miss"),
    ({"max": 250}, [-3.0], "miss"),
    ({"min": -10, "max": 250}, [-3.0], "pass"),
    ({"max": 2}, [float("nan")], "miss"),
    ({"max": 2}, [], "no figure"),
])
def test_judge(row, values, result):
    assert crossings.judge(row, values) == result


def test_judge_marks_a_failed_bench_and_stretch_rows_gate_nothing():
    assert crossings.judge({"max": 0}, [0.0], ran=False) == "not run"
    assert crossings.gates({"max": 0}, "not run")
    assert not crossings.gates({"max": 0, "stretch": True}, "miss")
    assert not crossings.gates({"max": 0}, "pass")


def test_row_notes_label_rows_that_name_fewer_corners():
    notes = crossings.row_notes({"corners": ["slow"], "samples": 12})
    assert notes == ["signed off at slow only, judged here anyway",
                     "signed off on 12 mismatch samples, judged here on the nominal run"]
    assert crossings.row_notes({"max": 1}) == []


def test_load_config_reads_included_rows(tmp_path):
    (tmp_path / "more.toml").write_text('[[spec]]\nname = "b"\nfigure = "osc.low_ghz"\nmax = 6.0\n'
                                        '[[bench]]\nname = "osc"\ncommand = "true"\n')
    (tmp_path / "top.toml").write_text(f'include = ["{tmp_path / "more.toml"}"]\n'
                                       '[[spec]]\nname = "a"\nfigure = "bias.start_ns"\nmax = 1\n')
    _, rows, benches = crossings.load_config(tmp_path / "top.toml")
    assert [(row["name"], row["source"]) for row in rows] == [("a", "top.toml"), ("b", "more.toml")]
    assert benches["osc"]["command"] == "true"
    assert [row["name"] for row in crossings.bench_rows(rows, "osc")] == ["b"]


def test_load_config_follows_a_single_include_name(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "c"\nfigure = "prescaler.miscounts"\nmax = 0\n')
    (tmp_path / "cell.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    _, rows, _ = crossings.load_config(tmp_path / "cell.toml")
    assert [row["name"] for row in rows] == ["c"]


def test_load_config_fails_on_a_missing_include(tmp_path):
    (tmp_path / "top.toml").write_text(f'include = ["{tmp_path / "gone.toml"}"]\n')
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.load_config(tmp_path / "top.toml")


def test_result_rows_judge_each_row_and_keep_every_figure(tmp_path):
    rows = [{"name": "prescaler_range", "figure": "prescaler.miscounts", "max": 0, "corners": ["slow"]},
            {"name": "prescaler_sensitivity", "figure": "prescaler.sensitivity_mv", "max": 250}]
    good = crossings.Run("ss_cold", "prescaler", tmp_path, code=0, cpu=12.4,
                         figures={"miscounts": [0.0], "cin_ff": [55.5]})
    broken = crossings.Run("ff_hot", "prescaler", tmp_path, code=1, cpu=3.0, figures={}, error="boom")
    lines = crossings.result_rows([good, broken], rows)
    summary = [(line["crossing"], line["row"] or line["figure"], line["result"], line["gates"]) for line in lines]
    assert summary == [("ss_cold", "prescaler_range", "pass", False),
                       ("ss_cold", "prescaler_sensitivity", "no figure", True),
                       ("ss_cold", "prescaler.cin_ff", "", False),
                       ("ff_hot", "prescaler_range", "not run", True),
                       ("ff_hot", "prescaler_sensitivity", "not run", True)]
    assert lines[0]["note"] == "signed off at slow only, judged here anyway"
    assert lines[0]["cpu_s"] == "12"
    table = crossings.markdown([good, broken], lines, ["ss_cold", "ff_hot"])
    assert "| ss_cold | prescaler | 0 | 12 | 2 |  |" in table
    assert "| prescaler.cin_ff | 55.5 |  |" in table


# Runner, with benches that only print
def test_main_runs_every_bench_and_fails_on_a_miss(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    write_leaves(tmp_path / "netlist")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED)
    config = tmp_path / "config.toml"
    config.write_text("""
[library]
cells = ["bias", "vco", "prescaler"]

[spice]
include = []

[[bench]]
name = "bias"
command = 'echo "start_ns = $((200 + SIGNOFF_TEMP * 2))"; echo "vdd_v = $SIGNOFF_VDD"; test -s "$SIGNOFF_NETLIST"'

[[bench]]
name = "osc"
command = 'echo "low_ghz = 5.9"; echo "corner = $SIGNOFF_CORNER" >&2; exit 3'

[[spec]]
name = "bias_start"
figure = "bias.start_ns"
max = 200
""")
    folder = tmp_path / "out"
    code = crossings.main(["--config", str(config), "--prescaler", str(extracted), "--netlists",
                           str(tmp_path / "netlist"), "--folder", str(folder), "--bench", "bias",
                           "--bench", "osc", "--crossing", "ss_cold", "--crossing", "ff_hot", "--jobs", "2"])
    assert code == 1
    with (folder / "results.csv").open() as handle:
        lines = list(csv.DictReader(handle))
    judged = {(line["crossing"], line["row"]): line["result"] for line in lines if line["row"]}
    assert judged == {("ss_cold", "bias_start"): "pass", ("ff_hot", "bias_start"): "miss"}
    values = {(line["crossing"], line["figure"]): line["value"] for line in lines}
    assert values[("ss_cold", "bias.start_ns")] == "120"
    assert values[("ss_cold", "bias.vdd_v")] == "1.14"
    assert values[("ff_hot", "osc.low_ghz")] == "5.9"
    assert "Rextracted" in (folder / "ss_cold" / "cells.spice").read_text()
    assert (folder / "ff_hot" / "osc" / "stderr.txt").read_text().strip() == "corner = ff_hot"
    assert "| ff_hot | osc | 3 |" in (folder / "results.md").read_text()

    # Judge the same runs again against a wider row
    config.write_text(config.read_text().replace("max = 200", "max = 500"))
    code = crossings.main(["--config", str(config), "--folder", str(folder), "--bench", "bias",
                           "--crossing", "ss_cold", "--crossing", "ff_hot", "--judge-only"])
    assert code == 0
    table = (folder / "results.md").read_text()
    assert "| ff_hot | bias_start | bias.start_ns | 450 | <= 500 |  | pass |  |" in table
    assert f"Prescaler netlist: {extracted.resolve()}" in table


def test_main_fails_before_running_without_the_extracted_netlist(tmp_path, monkeypatch, capsys):
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    write_leaves(tmp_path / "netlist")
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["bias"]\n[[bench]]\nname = "bias"\ncommand = "true"\n')
    code = crossings.main(["--config", str(config), "--prescaler", str(tmp_path / "none.spice"), "--netlists",
                           str(tmp_path / "netlist"), "--folder", str(tmp_path / "out"), "--bench", "bias"])
    assert code == 1
    assert "no extracted prescaler" in capsys.readouterr().err
    assert not (tmp_path / "out" / "ss_cold" / "bias").exists()


def test_loop_reference_goes_to_the_loop_bench_alone():
    commands = {"loop": {"command": "python3 benches/model.py --loop"}, "osc": {"command": "python3 benches/osc.py"}}
    assert crossings.command_of(commands, "loop", 196.6e6) == "python3 benches/model.py --loop --fref 1.966000e+08"
    assert crossings.command_of(commands, "loop") == "python3 benches/model.py --loop"
    assert crossings.command_of(commands, "osc", 196.6e6) == "python3 benches/osc.py"
