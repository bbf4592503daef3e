import pytest

import bias
from benchtools.ngspice import SimulationError


def test_filter_pole_deck_probes_the_load_diode_and_reads_the_filtered_gate():
    deck = bias.filter_pole_deck(".include header.spice\n.include cells.spice")
    assert "iprobe 0 xbias.load_diode dc 0 ac 1u" in deck
    assert "let ratio = mag(v(xbias.load_gate)/v(xbias.load_diode))" in deck
    assert "Venable enable 0 {vdd}" in deck


def test_filter_pole_takes_exactly_one_value():
    assert bias.filter_pole("pole_hz             =  2.498117e+04 at= 2.498117e+04\n") == pytest.approx(24981.17)
    with pytest.raises(SimulationError):
        bias.filter_pole("Error: measure  pole_hz  when(WHEN) : out of interval\n")
    with pytest.raises(SimulationError):
        bias.filter_pole("pole_hz = 1e4\npole_hz = 2e4\n")
