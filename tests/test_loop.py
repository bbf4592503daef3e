# Loop bench preset, search and alignment

import numpy as np
import pytest

import loop
from benchtools.edges import MeasurementError
from benchtools.ngspice import SimulationError

FILTER = """.subckt loopfilter vss pump vctrl
XR1a pump series1 vss rppd w=1u l=9.46u m=1 b=0
XR1b series1 zero vss rppd w=1u l=9.46u m=1 b=0
XC1a zero vss cap_cmim w=54u l=54u m=1
XC2 pump vss cap_cmim w=8.11u l=8.11u m=1
XR3 pump vctrl vss rppd w=1u l=3.7u m=1 b=0
XC3 vctrl vss cap_cmim w=8.6u l=8.6u m=1
.ends
"""

VCO = """.subckt vco vdd vss ibias enable vctrl band0 band1 band2 band3 outp outn
XM1 outp outn tail vss sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM9 vctrl outp vctrl {well} sg13_lv_pmos w=20u l=0.5u ng=20 m=1
XM10 vctrl outn vctrl {well}
+ sg13_lv_pmos w=20u l=0.5u ng=20 m=1
.ends
"""


def setup():
    return loop.Setup(195.3125e6, 9, 4, "xtop.xfilter.zero", ())


def test_preset_nets_find_c1_and_a_separate_well():
    assert loop.preset_nets(FILTER + VCO.format(well="vctrl")) == ("xtop.xfilter.zero", ())
    assert loop.preset_nets(FILTER + VCO.format(well="well")) == ("xtop.xfilter.zero", ("xtop.xvco.well",))


@pytest.mark.parametrize("netlist", [
    VCO.format(well="vctrl"),
    FILTER.replace("XC1a zero", "XC1a pump") + VCO.format(well="vctrl"),
    FILTER + VCO.format(well="vctrl").replace("XM9 vctrl outp vctrl vctrl", "XM9 vctrl outp vctrl vdd"),
])
def test_preset_nets_refuse_a_netlist_they_cannot_read(netlist):
    with pytest.raises(SimulationError):
        loop.preset_nets(netlist)


def fake_tank(monkeypatch, frequency_of):
    """Replace the loop runs by a tank whose held frequency is a function of the preset."""
    calls = []

    def simulate(ctx, setup, preset, stop, name, start=None):
        frequency = frequency_of(preset["pump"])
        calls.append((preset["pump"], start is not None))
        rejected = start is not None and abs(frequency - setup.target) > loop.FREQUENCY_TOLERANCE
        return {"frequency": frequency}, rejected

    def hold_figures(ctx, setup, wave, name):
        return {"frequency": wave["frequency"], "settle": 0.0, "drift": 0.0, "vctrl": 0.6,
                "fb": 38.0e-9}

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "hold_figures", hold_figures)
    return calls


class Log:
    def log(self, message):
        print(message)


def test_search_converges_on_a_curved_tank(monkeypatch):
    calls = fake_tank(monkeypatch, lambda v: 6.25e9 + 450e6 * (v - 0.62) - 200e6 * (v - 0.62) ** 2)
    preset = {"pump": 0.65, "vctrl": 0.65, "xtop.xfilter.zero": 0.65}
    shift, held, tries = loop.search(Log(), setup(), preset, 300e6)
    assert abs(held["frequency"] - 6.25e9) < loop.FREQUENCY_TOLERANCE
    assert 0.65 + shift == pytest.approx(0.62, abs=2.5e-3)
    assert tries == len(calls) <= 4
    assert not any(started for _, started in calls)


def test_search_gives_up_with_the_last_error(monkeypatch):
    calls = fake_tank(monkeypatch, lambda v: 6.30e9 + 1e6 * v)
    preset = {"pump": 0.6, "vctrl": 0.6, "xtop.xfilter.zero": 0.6}
    with pytest.raises(MeasurementError, match=r"\+50\.\d\d MHz"):
        loop.search(Log(), setup(), preset, 300e6)
    assert len(calls) <= loop.PRESET_TRIES


def test_search_stops_at_the_end_of_the_control_range(monkeypatch):
    calls = fake_tank(monkeypatch, lambda v: 6.0e9 + 200e6 * v)
    preset = {"pump": 0.9, "vctrl": 0.9, "xtop.xfilter.zero": 0.9}
    with pytest.raises(MeasurementError, match="gave up"):
        loop.search(Log(), setup(), preset, 300e6)
    assert max(v for v, _ in calls) < loop.PRESET_RANGE[1] + loop.PRESET_STEP_LIMIT


def test_first_reference_edge_leads_fb_by_the_step():
    held = {"frequency": 6.25e9, "fb": 44.0e-9}
    aligned = loop.aligned_edge(setup(), held)
    divided = 32 / 6.25e9
    assert (aligned - 44.0e-9) / divided == pytest.approx(round((aligned - 44.0e-9) / divided))
    assert setup().release + loop.FB_FIRST / setup().fref <= aligned
    assert aligned < setup().release + loop.FB_FIRST / setup().fref + divided
    ref_delay, enable_at = loop.start_edges(setup(), aligned, 75e-12)
    assert aligned - (ref_delay + loop.EDGE / 2) == pytest.approx(75e-12)
    assert setup().release < enable_at < ref_delay
