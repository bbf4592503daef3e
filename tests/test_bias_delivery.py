import math

import pytest

import bias_delivery
from benchtools.ngspice import SimulationError

LOG = """Note: Source stepping completed
No. of Data Rows : 1
delivered_vco = 6.09207E-05
pin_vco = 0.661209
delivered_prescaler = 4.41788E-05
pin_prescaler = 0.987881
Note: Simulation executed from .control section
"""

KEYS = ["delivered_vco", "pin_vco", "delivered_prescaler", "pin_prescaler"]


def test_op_values_reads_each_echoed_key():
    values = bias_delivery.op_values(LOG, KEYS)
    assert values["delivered_prescaler"] == pytest.approx(44.1788e-6)
    assert values["pin_vco"] == pytest.approx(0.661209)


def test_op_values_refuses_missing_unparsed_and_non_finite_values():
    with pytest.raises(SimulationError, match="no delivered_pump"):
        bias_delivery.op_values(LOG, KEYS + ["delivered_pump"])
    with pytest.raises(SimulationError, match="unparsed"):
        bias_delivery.op_values(LOG.replace("0.661209", "0.66x"), KEYS)
    with pytest.raises(SimulationError, match="non-finite"):
        bias_delivery.op_values(LOG.replace("0.987881", "nan"), KEYS)
    with pytest.raises(SimulationError, match="twice"):
        bias_delivery.op_values(LOG + "pin_vco = 0.6\n", KEYS)


def test_deviations_names_the_worst_output_by_magnitude():
    diode = {"vco": 61.13e-6, "prescaler": 60.89e-6, "pump": 61.13e-6}
    delivered = {"vco": 60.92e-6, "prescaler": 44.18e-6, "pump": 61.79e-6}
    percent, worst = bias_delivery.deviations(diode, delivered)
    assert worst == "prescaler"
    assert percent["prescaler"] == pytest.approx((44.18 - 60.89) / 60.89 * 100)
    assert percent["pump"] > 0 > percent["vco"]
    assert math.isclose(abs(percent[worst]), 27.4429, abs_tol=1e-3)


def test_deviations_refuses_a_dead_diode_load():
    with pytest.raises(SimulationError):
        bias_delivery.deviations({"vco": 0.0}, {"vco": 50e-6})


def test_sense_sources_sit_between_the_bias_cell_and_each_ibias_pin():
    netlist = "\n".join([
        ".subckt bias vdd vss enable ibias_vco ibias_prescaler ibias_divider ibias_converter",
        "+ ibias_pump ibias_buffer",
        ".ends",
        ".subckt block vdd vss ibias out",
        ".ends",
    ])
    top = "\n".join([
        ".subckt clockgen vdd vss enable",
        "xbias vdd vss enable nvco npre ndiv nconv npump nbuf",
        "+ bias",
        *(f"x{name} vdd vss {net} out_{name} block"
          for name, net in zip(("vco", "pre", "div", "conv", "pump", "buf"),
                               ("nvco", "npre", "ndiv", "nconv", "npump", "nbuf"))),
        ".ends clockgen",
    ])
    ports, instances = bias_delivery.top_level(top)
    assert ports == ["vdd", "vss", "enable"]
    feeder, routes = bias_delivery.bias_routes(netlist, instances)
    assert feeder == "xbias"
    assert routes["prescaler"] == ("npre", "xpre")
    text = bias_delivery.sensed_top(top, feeder, routes)
    assert "xbias vdd vss enable nvco_out npre_out ndiv_out nconv_out npump_out nbuf_out bias" in text
    assert "vsense_prescaler npre_out npre 0" in text
    assert text.rstrip().endswith(".ends clockgen")


def test_a_bias_output_on_a_pin_other_than_ibias_is_refused():
    netlist = ".subckt bias vdd vss a ibias_vco\n.ends\n.subckt block vdd vss in\n.ends\n"
    instances = [["xbias", "vdd", "vss", "a", "n1", "bias"], ["xblock", "vdd", "vss", "n1", "block"]]
    with pytest.raises(SimulationError, match="one ibias pin expected"):
        bias_delivery.bias_routes(netlist, instances)
