# Bias noise through every path into the tank

import re

import numpy as np
import pytest

import jitter
from benchtools.edges import MeasurementError
from test_jitter_measures import noise_names, noise_row, rawfile

CELLS = """\
.subckt vco vdd vss ibias enable vctrl band0 band1 band2 band3 outp outn
XM1 outp outn tail vss sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM2 outn outp tail vss sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM3 tail gate_tail vss vss sg13_lv_nmos w=96u l=0.5u ng=32 m=1
XM4 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XR1 ibias gate_tail vss rhigh w=0.5e-6 l=185e-6 m=1 b=0
XC1 gate_tail vss cap_cmim w=81.6e-6 l=81.6e-6 m=1
XC3 outp bank_p0 cap_cmim w=3.28e-6 l=3.28e-6 m=1
XR2 bank_p0 release0 vss rppd w=0.5e-6 l=40e-6 m=1 b=0
.ends
.subckt prescaler vdd vss ibias clkp clkn outp outn
X0 gate_n clkn cap_cmim l=10u w=10u
X1 gate_p clkp cap_cmim l=10u w=10u
X3 ibias gate_n vss rppd l=19u w=0.5u
X4 ibias gate_p vss rppd l=19u w=0.5u
X5 ibias mirror vss rppd l=12.5u w=0.5u
X44 mirror mirror vss vss sg13_lv_nmos w=1.5u l=0.5u ng=2
X14 master_tail mirror vss vss sg13_lv_nmos w=48u l=0.5u ng=48
X8 slave_tail mirror vss vss sg13_lv_nmos w=48u l=0.5u ng=48
X35 master_sample gate_p master_tail vss sg13_lv_nmos w=24u l=0.13u ng=12
.ends
.subckt outbuf vdd vss ibias enable inp inn outp outn
XMNBIAS ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1
XMNPASS ibias enable ngate vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNOFF ngate enableb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNINV enableb enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPINV enableb enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNTAIL tail ngate vss vss sg13_lv_nmos w=320u l=0.26u ng=80 m=1
XMNP outn gp tail vss sg13_lv_nmos w=20u l=0.13u ng=10 m=1
XRLP vdd outp vss rppd w=4e-6 l=2.8e-6 m=1 b=0
XCCP inp gp cap_cmim w=8e-6 l=8e-6 m=1
XRBP cm gp vss rhigh w=0.5e-6 l=7.5e-6 m=1 b=0
XRBN cm gn vss rhigh w=0.5e-6 l=7.5e-6 m=1 b=0
XMNREF pref ngate vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1
XMPREF pref pref vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XMPCM cm pref vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XMNREP cm cm rep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRREP rep vss vss rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
"""

# Volts that each step moves the sensed nodes and the nodes that the bounds read
MOVED = {"gate": {"xvco.gate_tail": 2.4e-3},
         "prescaler": {"ibias_prescaler": 24e-3, "xprescaler.gate_p": 24e-3},
         "buffer": {"xbuffer.ngate": 4.6e-3, "xbuffer.cm": 14.8e-3, "xbuffer.gp": 14.8e-3},
         "buffer_input": {"xbuffer.ngate": 0.0, "xbuffer.cm": 31e-3, "xbuffer.gp": 31e-3}}


def test_each_load_carries_its_diode_and_the_chain_to_its_sensed_nodes():
    assert jitter.bias_path(CELLS, "prescaler", "ibias", []) == {"x5", "x44"}
    buffer = jitter.bias_path(CELLS, "outbuf", "ibias", ["ngate", "cm"])
    print("buffer's bias path:", ", ".join(sorted(buffer)))
    assert buffer == {"xmnbias", "xmnpass", "xmnoff", "xmninv", "xmpinv", "xmnref", "xmpref", "xmpcm", "xmnrep",
                      "xrrep"}
    with pytest.raises(jitter.ngspice.SimulationError):
        jitter.bias_path(CELLS, "outbuf", "ibias", ["ngate", "common"])
    carried = jitter.carried_devices(CELLS)
    assert carried["xbias"] is None
    assert carried["xvco"] == {"xm4", "xr1", "xc1"}


def fake_deck_runs(transfers, flicker=1e-15):
    """An ngspice stand-in that evaluates the deck's sensing sources on each generator's signed transfers.

    transfers maps each generator to its volts on each node of NODES per
    unit of a density that falls as 1/f; every run writes each generator's
    squared sum through the sources that the run's alters leave on.
    """
    def run(text, folder, name):
        sources = dict(re.findall(r"^(esense_\w+) \S+ \S+ (\S+) 0 \S+$", text, re.M))
        gains = {}
        for line in text.splitlines():
            if line.startswith("alter esense_"):
                source, gain = re.match(r"alter (\S+) gain=(\S+)", line).groups()
                gains[source] = float(gain)
            elif line.startswith("noise v("):
                output = re.match(r"noise v\((\S+)\)", line).group(1)
                if output.startswith("sense_"):
                    weights = {sources[source]: gain for source, gain in gains.items()}
                else:
                    weights = {output: 1.0}
            elif line.startswith("write "):
                rows = []
                for frequency in jitter.OFFSETS:
                    columns = {}
                    for device, volts in transfers.items():
                        amplitude = sum(weight * volts.get(node, 0.0) for node, weight in weights.items())
                        columns[device] = {"flicker": amplitude ** 2 * flicker / frequency}
                    rows.append(noise_row(frequency, columns))
                rawfile(folder / line.split()[1], noise_names(columns), rows)
        return ""
    return run


# The loads' diodes, whose shares give their tails' own noise
DIODES = {"onoise_n.xprescaler.x44.nsg13_lv_nmos": {"ibias_prescaler": 4e-4},
          "onoise_n.xbuffer.xmnbias.nsg13_lv_nmos": {"xbuffer.ngate": 3e-4}}


def paths_of(tmp_path, monkeypatch, transfers, slopes):
    monkeypatch.setattr(jitter.ngspice, "run", fake_deck_runs({**DIODES, **transfers}))
    monkeypatch.setattr(jitter.osc, "bias_lines", lambda cells, scale: [])
    monkeypatch.setattr(jitter.osc, "load_lines", lambda cells, loaded: [])
    monkeypatch.setattr(jitter.osc, "pushing",
                        lambda *args: {"hz_per_v": slopes, "moved_v": MOVED})
    ctx = type("Ctx", (), {"vdd": 1.2, "netlist": CELLS, "header_path": tmp_path / "header.spice",
                           "netlist_path": tmp_path / "cells.spice", "includes": lambda self: "* models"})()
    return jitter.bias_paths(ctx, set(), 10, 0.54, tmp_path / "paths")


SLOPES = {"xvco.gate_tail": -1.16e9, "ibias_prescaler": -111e6, "xbuffer.ngate": -225e6, "xbuffer.cm": -25e6}


def diodes(run, slopes):
    """The diodes' own level in a run, each through its load's path alone."""
    scale = 1e-15 / jitter.OFFSETS / jitter.CARRIER ** 2
    prescaler = (slopes["ibias_prescaler"] * 4e-4) ** 2 * scale
    buffer = (slopes["xbuffer.ngate"] * 3e-4) ** 2 * scale
    return {"paths": prescaler + buffer, "prescaler": prescaler, "buffer": buffer, "gate": 0 * scale}[run]


def test_two_equal_coherent_paths_give_four_times_the_power_of_one(tmp_path, monkeypatch):
    # The bias mirror moves the prescaler's pin and the buffer's tail gate alike, with equal pushing per volt
    slopes = dict(SLOPES, **{"xbuffer.ngate": SLOPES["ibias_prescaler"]})
    mirror = {"ibias_prescaler": 1e-3, "xbuffer.ngate": 1e-3}
    result = paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": mirror}, slopes)
    levels = result["levels"]
    print(f"one path {levels['prescaler'][0]:.4g}, both {levels['paths'][0]:.4g} per Hz at 10 kHz")
    levels = {name: value - diodes(name, slopes) for name, value in levels.items()}
    assert levels["buffer"] == pytest.approx(levels["prescaler"], rel=1e-9, abs=0)
    assert levels["paths"] == pytest.approx(4 * levels["prescaler"], rel=1e-9, abs=0)
    expected = (slopes["ibias_prescaler"] * 1e-3 / jitter.CARRIER) ** 2 * 1e-15 / jitter.OFFSETS
    assert levels["prescaler"] == pytest.approx(expected, rel=1e-9, abs=0)

    # Opposite pushing on the buffer leaves a quarter where it cancels half
    slopes["xbuffer.ngate"] = -slopes["ibias_prescaler"] / 2
    levels = paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": mirror}, slopes)["levels"]
    levels = {name: value - diodes(name, slopes) for name, value in levels.items()}
    assert levels["paths"] == pytest.approx(levels["prescaler"] / 4, rel=1e-9, abs=0)


def test_only_carried_devices_count_and_the_others_are_bounded(tmp_path, monkeypatch):
    transfers = {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"xvco.gate_tail": 2e-4, "ibias_prescaler": 1e-3,
                                                      "xbuffer.ngate": 5e-4, "xbuffer.cm": 8e-4,
                                                      "xbuffer.gp": 8e-4, "xbuffer.gn": 8e-4},
                 "onoise_n.xbuffer.xmpcm.nsg13_lv_pmos": {"xbuffer.cm": 3e-4, "xbuffer.gp": 3e-4,
                                                          "xbuffer.gn": 3e-4},
                 "onoise_n.xvco.xm3.nsg13_lv_nmos": {"xvco.gate_tail": 1e-6},
                 "onoise_r.xbuffer.xrbp.nr1": {"xbuffer.gp": 2e-5},
                 "onoise_n.xbuffer.xmntail.nsg13_lv_nmos": {"xbuffer.tail": 1e-5}}
    result = paths_of(tmp_path, monkeypatch, transfers, SLOPES)
    scale = 1e-15 / jitter.OFFSETS / jitter.CARRIER ** 2

    # The mirror through every path with its sign, the common-mode chain through the buffer's input alone
    mirror = (SLOPES["xvco.gate_tail"] * 2e-4 + SLOPES["ibias_prescaler"] * 1e-3
              + SLOPES["xbuffer.ngate"] * 5e-4 + SLOPES["xbuffer.cm"] * 8e-4)
    chain = SLOPES["xbuffer.cm"] * 3e-4
    assert result["levels"]["paths"] - diodes("paths", SLOPES) == pytest.approx((mirror ** 2 + chain ** 2) * scale,
                                                                               rel=1e-9, abs=0)
    assert result["levels"]["gate"] == pytest.approx((SLOPES["xvco.gate_tail"] * 2e-4) ** 2 * scale, rel=1e-9, abs=0)
    assert result["outside"] == pytest.approx((SLOPES["xvco.gate_tail"] * 1e-6) ** 2 * scale, rel=1e-9, abs=0)

    # The bias resistor of one input gate counts at half the pushing of both, outside the estimate
    inputs = SLOPES["xbuffer.cm"]
    assert result["bounds"]["buffer"]["inputs"] == pytest.approx((inputs * 2e-5 / 2) ** 2 * scale, rel=1e-9, abs=0)

    # The tails' own noise is their diode's share over the sum of their mirror ratios
    assert result["bounds"]["buffer"]["tails"] == pytest.approx(diodes("buffer", SLOPES) / 80, rel=1e-9, abs=0)
    assert result["bounds"]["prescaler"]["tails"] == pytest.approx(diodes("prescaler", SLOPES) / 64, rel=1e-9, abs=0)
    assert not np.any(result["bounds"]["prescaler"]["inputs"])


def test_a_missing_pushing_figure_fails(tmp_path, monkeypatch):
    slopes = {node: value for node, value in SLOPES.items() if node != "xbuffer.cm"}
    with pytest.raises(MeasurementError, match="xbuffer.cm"):
        paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"ibias_prescaler": 1e-3}}, slopes)
    with pytest.raises(MeasurementError, match="xvco.gate_tail"):
        paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"ibias_prescaler": 1e-3}},
                 dict(SLOPES, **{"xvco.gate_tail": float("nan")}))
