"""Prescaler bench on the drawn block alone"""

from pathlib import Path

import pytest

import prescaler
import prescaler_alone
from prescaler import BenchError

ROOT = Path(__file__).resolve().parents[1]

DIVIDER = """** small divider for the deck builder
.subckt cml_divider vdd vss ibias clkp clkn outp outn
*.PININFO vdd:B vss:B ibias:B clkp:I clkn:I outp:O outn:O
XM_diode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMload_p outp vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMclock_p inner clkp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMclock_n outn clkn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 m=2
XMtail tail ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=24 m=1
Cw_inner inner vss 2f m=1
.ends
"""


BIAS = """** small bias cell for the deck builder
.subckt bias vdd vss enable ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer
XM1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XR1 source vss vss rppd w=1u l=40.5u m=1 b=0
XM4 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
XM11 ibias_prescaler pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 m=1
XM12 ibias_divider pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 m=1
XM13 ibias_pump pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 m=1
XM32 pgate enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def write_bias(folder, text=BIAS):
    path = Path(folder) / "bias.spice"
    path.write_text(text)
    return path


def write_divider(folder, text=DIVIDER):
    path = Path(folder) / "cml_divider.spice"
    path.write_text(text)
    return path


def deck(divider, bias=None):
    bias = bias or write_bias(Path(divider).parent)
    return prescaler.transient_deck("* prescaler alone", "header.spice", "prescaler_cell.spice",
                                    prescaler_alone.circuit(divider, bias), "wave.txt", 6.0e9,
                                    prescaler_alone.DRIVE, 1.14, prescaler.SOURCE_RESISTANCE)


def model(words):
    return [word for word in words if "=" not in word][-1]


def sizes(lines, prefix=""):
    """Device name to its parameters, for X and C lines whose name follows the prefix."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xc" or words[0][1:1 + len(prefix)] != prefix:
            continue
        name = words[0][0] + words[0][1 + len(prefix):]
        found[name] = dict(word.split("=", 1) for word in words if "=" in word)
        found[name]["value"] = model(words)
    return found


def cell_lines(path):
    return [line for line in Path(path).read_text().splitlines()
            if line[:1].lower() in ("x", "c")]


def test_deck_instantiates_only_the_prescaler(tmp_path):
    text = deck(write_divider(tmp_path))
    instances = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    models = [model(words) for words in instances]
    assert models.count("prescaler") == 1
    assert set(models) - {"prescaler"} <= set(prescaler_alone.KIT_DEVICES)
    assert ".subckt" not in text.lower()
    assert "cml_divider " not in text


def test_load_sizes_follow_the_cell(tmp_path):
    path = write_divider(tmp_path)
    assert sizes(deck(path).splitlines(), "load_") == sizes(cell_lines(path))


def test_sizes_follow_the_built_cells():
    divider = ROOT / "build" / "netlist" / "cml_divider.spice"
    bias = ROOT / "build" / "netlist" / "bias.spice"
    assert divider.is_file() and bias.is_file(), "make netlist writes the cell netlists"
    lines = deck(divider, bias).splitlines()
    assert sizes(lines, "load_") == sizes(cell_lines(divider))
    assert sizes(lines, "bias_") == sizes(cell_lines(bias))


def test_prescaler_outputs_clock_the_load(tmp_path):
    lines = deck(write_divider(tmp_path)).splitlines()
    clock_p = next(line for line in lines if line.startswith("Xload_Mclock_p "))
    clock_n = next(line for line in lines if line.startswith("Xload_Mclock_n "))
    assert clock_p.split()[2] == "pre_p"
    assert clock_n.split()[1:3] == ["div_n", "pre_n"]


def test_bias_cell_feeds_prescaler_and_load(tmp_path):
    lines = deck(write_divider(tmp_path)).splitlines()
    assert sizes(lines, "bias_") == sizes(cell_lines(write_bias(tmp_path)))
    outputs = {line.split()[0]: line.split()[1] for line in lines if line.startswith("Xbias_M1")}
    assert outputs["Xbias_M11"] == "ib_pre"
    assert outputs["Xbias_M12"] == "ib_div"
    assert outputs["Xbias_M13"] == "spare_pump"
    assert any(line.startswith("XMsink_spare_pump spare_pump spare_pump 0 0 ") for line in lines)
    assert next(line for line in lines if line.startswith("Xbias_M32")).split()[2] == "vdd_load"
    assert not any(line[:1] in ("I", "V") and " ib_" in line for line in lines)


def test_missing_bias_netlist_raises(tmp_path):
    with pytest.raises(BenchError, match="make netlist"):
        prescaler_alone.circuit(write_divider(tmp_path), tmp_path / "none" / "bias.spice")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BenchError, match="make netlist"):
        prescaler_alone.load_lines(tmp_path / "cml_divider.spice")


@pytest.mark.parametrize("line", [
    "Xinner outp outn tail cml_to_cmos",
    "R1 tail vss 100",
    "+ w=2u",
    "XMbad outp clkp tail vss sg13_lv_nmos w={width} l=0.13u",
    "XMshort outp clkp tail sg13_lv_nmos w=2u l=0.13u",
])
def test_unread_line_raises(tmp_path, line):
    text = DIVIDER.replace(".ends", f"{line}\n.ends")
    with pytest.raises(BenchError):
        prescaler_alone.load_lines(write_divider(tmp_path, text))


def test_divider_without_end_raises(tmp_path):
    with pytest.raises(BenchError, match="no complete"):
        prescaler_alone.load_lines(write_divider(tmp_path, DIVIDER.replace(".ends\n", "")))


def test_prescaler_cell_alone(tmp_path):
    text = ("* cells\n.subckt cml_divider vdd vss\nXM1 vdd vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
            ".subckt prescaler vdd vss ibias clkp clkn outp outn\n"
            "X1 outp clkp vss vss sg13_lv_nmos w=1u l=0.13u\n.ends prescaler\n")
    path = prescaler_alone.prescaler_cell(text, tmp_path / "prescaler_cell.spice")
    written = path.read_text()
    assert written.startswith(".subckt prescaler ")
    assert "cml_divider" not in written
    with pytest.raises(BenchError):
        prescaler_alone.prescaler_cell(text.replace("prescaler", "other"), tmp_path / "none.spice")


def test_failed_point_fails_the_run(tmp_path, monkeypatch):
    def measure(chain, files, bench, dut, frequency, *rest):
        if frequency > 6.0e9:
            raise prescaler.ngspice.SimulationError("no waveform")
        return {"frequency": frequency, "cycles": 32, "miscount": False, "dut_ma": 2.0, "swing": 0.3}

    monkeypatch.setattr(prescaler, "measure_point", measure)
    with pytest.raises(BenchError, match="1 of 3 points failed"):
        prescaler_alone.run_points([], "header.spice", "prescaler_cell.spice", tmp_path, [5.5e9, 6.0e9, 6.5e9], 1.14)
