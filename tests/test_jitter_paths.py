# Bias noise through every path into the tank

import re
from pathlib import Path

import numpy as np
import pytest

import jitter
from benchtools.edges import MeasurementError
from test_jitter_measures import noise_names, noise_row, rawfile

VCO = """\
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
"""

# The prescaler's cascoded mirror sets its tails, its level node the clock gates and its replica loop the loads
PRESCALER = (Path(__file__).resolve().parent / "cases" / "prescaler_replica.spice").read_text()

# An earlier prescaler, whose gate resistors and diode hang on the bias pin itself
PLAIN_PRESCALER = """\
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
"""

OUTBUF = """\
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

CELLS = VCO + PRESCALER + OUTBUF
MIRROR = {"xm_mirror", "xm_mirror_cascode"}
LEVEL_CHAIN = {"xm_level_sink", "xm_level_diode", "xm_level_source", "xr_level", "xm_level_foot"}
REPLICA_LOOP = {"xr_sense", "xm_sense_diode", "xm_sense_sink", "xm_replica", "xm_sense_replica", "xm_replica_diode",
                "xr_reference", "xm_sense_reference", "xm_replica_copy", "xm_pull", "xr_pull"}


# Volts that each DC step moves the sensed nodes and the nodes that the bounds read
MOVED = {"gate": {"xvco.gate_tail": 2.8e-3},
         "prescaler": {"ibias_prescaler": 8.0e-3, "xprescaler.level": 17.2e-3, "xprescaler.gate_p": 17.2e-3,
                       "xprescaler.gate_n": 17.2e-3, "xprescaler.load_gate": -4.4e-3},
         "buffer": {"xbuffer.ngate": 5.0e-3, "xbuffer.cm": 8.2e-3, "xbuffer.gp": 8.2e-3, "xbuffer.gn": 8.2e-3},
         "buffer_input": {"xbuffer.cm": 23.5e-3, "xbuffer.gp": 23.5e-3, "xbuffer.gn": 23.5e-3},
         "prescaler_level": {"ibias_prescaler": -1.6e-3, "xprescaler.level": 11.1e-3, "xprescaler.gate_p": 11.1e-3,
                             "xprescaler.gate_n": 11.1e-3, "xprescaler.load_gate": 0.9e-3},
         "prescaler_loads": {"xprescaler.load_gate": 9.7e-3}}

# Tank frequency per volt on each sensed node, the others held
SLOPES = {"xvco.gate_tail": -1.16e9, "ibias_prescaler": -217e6, "xprescaler.level": -68e6,
          "xprescaler.load_gate": -181e6, "xbuffer.ngate": -225e6, "xbuffer.cm": -25e6}
BASELINE_HZ = 6.25e9


def test_each_load_carries_its_mirror_input_and_the_chain_to_its_sensed_nodes():
    # Sensed at its pin alone, the prescaler keeps the level node's chain out, since it also biases the clock gates
    assert jitter.bias_path(CELLS, "prescaler", "ibias", []) == MIRROR
    prescaler = jitter.bias_path(CELLS, "prescaler", "ibias", ["level", "load_gate"])
    print("prescaler's bias path:", ", ".join(sorted(prescaler)))
    assert prescaler == MIRROR | LEVEL_CHAIN | REPLICA_LOOP
    assert jitter.bias_path(PLAIN_PRESCALER, "prescaler", "ibias", []) == {"x5", "x44"}

    # Parasitic capacitors of an extracted cell, as C elements, leave the gating nets to their chains
    extracted = PRESCALER.replace(".ends", "C38 level error 0.7041f\nC96 level_mirror load_gate 0.68375f\n.ends")
    assert jitter.bias_path(extracted, "prescaler", "ibias", ["level", "load_gate"]) == prescaler

    # Moved off the level node, the gate resistors leave it to its chain and its capacitor alone
    moved = PRESCALER.replace("XR_gate_p level", "XR_gate_p ibias").replace("XR_gate_n level", "XR_gate_n ibias")
    assert jitter.bias_path(moved, "prescaler", "ibias", []) == MIRROR | LEVEL_CHAIN

    buffer = jitter.bias_path(CELLS, "outbuf", "ibias", ["ngate", "cm"])
    print("buffer's bias path:", ", ".join(sorted(buffer)))
    assert buffer == {"xmnbias", "xmnpass", "xmnoff", "xmninv", "xmpinv", "xmnref", "xmpref", "xmpcm", "xmnrep",
                      "xrrep"}
    with pytest.raises(jitter.ngspice.SimulationError):
        jitter.bias_path(CELLS, "outbuf", "ibias", ["ngate", "common"])
    carried = jitter.carried_devices(CELLS)
    assert carried["xbias"] is None
    assert carried["xvco"] == {"xm4", "xr1", "xc1"}
    assert carried["xprescaler"] == prescaler and carried["xbuffer"] == buffer


def test_the_tails_mirror_the_input_of_a_cascoded_or_a_plain_mirror():
    mirror, tails = jitter.mirror_of(CELLS, "prescaler", "ibias", MIRROR | LEVEL_CHAIN | REPLICA_LOOP)
    print(f"prescaler's tails on {mirror}:", tails)
    assert mirror == "xm_mirror"
    assert tails == pytest.approx({"xmmaster_tail": 24.0, "xmslave_tail": 24.0}, rel=1e-12)
    mirror, tails = jitter.mirror_of(PLAIN_PRESCALER, "prescaler", "ibias", {"x5", "x44"})
    assert mirror == "x44" and tails == pytest.approx({"x14": 32.0, "x8": 32.0}, rel=1e-12)
    buffer = jitter.bias_path(CELLS, "outbuf", "ibias", ["ngate", "cm"])
    mirror, tails = jitter.mirror_of(CELLS, "outbuf", "ibias", buffer)
    assert mirror == "xmnbias" and tails == pytest.approx({"xmntail": 80.0}, rel=1e-12)
    with pytest.raises(jitter.ngspice.SimulationError, match="mirror inputs"):
        jitter.mirror_of(PRESCALER.replace("XM_mirror replica_tail ibias vss", "XM_mirror replica_tail level vss"),
                         "prescaler", "ibias", set())


def change_of(step, slopes, moved=MOVED):
    """The tank's change for one step, from its moves and the pushing per volt on each node."""
    sensed = jitter.SENSED[jitter.STEPS[step][0]]
    return sum(slopes.get(node, 0.0) * volts for node, volts in moved[step].items() if node in sensed)


def inner_log(text, moved):
    """The log that the inner deck would print: each case's gate point and start, and each operating point."""
    steps, read, log = {}, {}, []
    for line in text.splitlines():
        if line.startswith("alter idc_"):
            step, size = re.match(r"alter idc_(\S+) dc=(\S+)", line).groups()
            steps[step] = float(size)
        elif line.startswith("let dc_"):
            value, node = re.match(r"let (\S+) = v\((\S+)\)", line).groups()
            read[value] = node
        elif line.startswith("print dc_"):
            value = line.split()[1]
            level = 0.5 + sum(moved[step].get(read[value], 0.0) for step, size in steps.items() if size != 0)
            log.append(f"{value} = {level:.15e}")
        elif line.startswith("wrdata "):
            log += ["tail_gate_op = 4.1e-01", "tail_gate_start = 4.0e-01"]
    return "\n".join(log) + "\n"


def fake_deck_runs(transfers, flicker=1e-15, moved=MOVED):
    """An ngspice stand-in that evaluates the deck's sensing sources on each generator's signed transfers.

    transfers maps each generator to its volts on each node per unit of a
    density that falls as 1/f; every run writes each generator's squared sum
    through the sources that the run's alters leave on. The inner deck's run
    prints its gate points and its operating points at 0.5 V, moved by the
    step that the alters leave on.
    """
    def run(text, folder, name):
        if name == "inner":
            return inner_log(text, moved)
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


def fake_tank(monkeypatch, slopes, moved=MOVED, error=1e3):
    """Pushing runs and kicked reads of a tank that moves by the pushing per volt times each step's moves."""
    # The pin's figure alone takes in what the pin step moves the inner nodes by, as the pushing runs read it
    def pushing(*args):
        figures = {"hz_per_v": {node: slopes[node] for path in jitter.PATHS for node in jitter.osc.PUSH_NODES[path]
                                if node in slopes},
                   "changes_hz": {step: change_of(step, slopes, moved) for step in jitter.osc.PUSH_STEPS}}
        pin = moved["prescaler"]["ibias_prescaler"]
        figures["hz_per_v"]["ibias_prescaler"] = figures["changes_hz"]["prescaler"] / pin
        return figures

    def fitted_frequency(path, settle):
        step = Path(path).stem
        return BASELINE_HZ + (0.0 if step == "baseline" else change_of(step, slopes, moved)), error

    monkeypatch.setattr(jitter.osc, "pushing", pushing)
    monkeypatch.setattr(jitter.osc, "measure", lambda *args: {})
    monkeypatch.setattr(jitter.osc, "fitted_frequency", fitted_frequency)


def context(tmp_path):
    return type("Ctx", (), {"vdd": 1.2, "netlist": CELLS, "header_path": tmp_path / "header.spice",
                            "netlist_path": tmp_path / "cells.spice", "includes": lambda self: "* models"})()


# The loads' mirror inputs, whose shares give their tails' own noise
MIRRORS = {"onoise_n.xprescaler.xm_mirror.nsg13_lv_nmos": {"ibias_prescaler": 4e-4},
           "onoise_n.xbuffer.xmnbias.nsg13_lv_nmos": {"xbuffer.ngate": 3e-4}}


def paths_of(tmp_path, monkeypatch, transfers, slopes, moved=MOVED):
    monkeypatch.setattr(jitter.ngspice, "run", fake_deck_runs({**MIRRORS, **transfers}, moved=moved))
    monkeypatch.setattr(jitter.osc, "bias_lines", lambda cells, scale: [])
    monkeypatch.setattr(jitter.osc, "load_lines", lambda cells, loaded: [])
    fake_tank(monkeypatch, slopes, moved)
    return jitter.bias_paths(context(tmp_path), set(), 10, 0.54, tmp_path / "paths")


def mirrors(run, slopes):
    """The mirror inputs' own level in a run, each through its load's path alone."""
    scale = 1e-15 / jitter.OFFSETS / jitter.CARRIER ** 2
    prescaler = (slopes["ibias_prescaler"] * 4e-4) ** 2 * scale
    buffer = (slopes["xbuffer.ngate"] * 3e-4) ** 2 * scale
    return {"paths": prescaler + buffer, "prescaler": prescaler, "buffer": buffer, "gate": 0 * scale}[run]


def test_the_inner_steps_give_the_prescaler_pushing_on_each_sensed_node(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter.ngspice, "run", lambda text, folder, name: inner_log(text, MOVED))
    monkeypatch.setattr(jitter.osc, "bias_lines", lambda cells, scale: [])
    monkeypatch.setattr(jitter.osc, "load_lines", lambda cells, loaded: [])
    fake_tank(monkeypatch, SLOPES)
    deck = jitter.inner_deck(context(tmp_path), set(), 10, 0.54, {"baseline.txt": None, "prescaler_level.txt":
                                                                  "prescaler_level"})
    assert "idc_prescaler_loads 0 xprescaler.load_gate dc 0" in deck and "\nop\n" in deck
    assert deck.index("print dc_0_0") < deck.index("tran ")

    # The pin step from the pushing runs and the inner steps together separate the three nodes
    push = jitter.osc.pushing()
    result = jitter.inner_pushing(context(tmp_path), set(), 10, 0.54, tmp_path / "inner", push)
    print("prescaler's pushing per volt:", {node: f"{value / 1e6:.2f} MHz/V" for node, value in
                                            result["hz_per_v"].items()})
    for node in jitter.SENSED["prescaler"]:
        assert result["hz_per_v"][node] == pytest.approx(SLOPES[node], rel=1e-9)
    assert result["moved_v"]["prescaler_loads"]["xprescaler.load_gate"] == pytest.approx(9.7e-3, rel=1e-9)

    # A step that the read cannot resolve fails, and so do steps that cannot tell the nodes apart
    fake_tank(monkeypatch, dict(SLOPES, **{"xprescaler.load_gate": 1e3}), error=1e3)
    with pytest.raises(MeasurementError, match="load_gate"):
        jitter.inner_pushing(context(tmp_path), set(), 10, 0.54, tmp_path / "inner", push)
    moved = dict(MOVED, prescaler_loads=dict(MOVED["prescaler"]))
    monkeypatch.setattr(jitter.ngspice, "run", lambda text, folder, name: inner_log(text, moved))
    fake_tank(monkeypatch, SLOPES, moved)
    with pytest.raises(MeasurementError, match="cannot tell"):
        jitter.inner_pushing(context(tmp_path), set(), 10, 0.54, tmp_path / "inner", jitter.osc.pushing())


def test_two_equal_coherent_paths_give_four_times_the_power_of_one(tmp_path, monkeypatch):
    # The bias mirror moves the prescaler's pin and the buffer's tail gate alike, with equal pushing per volt
    slopes = dict(SLOPES, **{"xbuffer.ngate": SLOPES["ibias_prescaler"]})
    mirror = {"ibias_prescaler": 1e-3, "xbuffer.ngate": 1e-3}
    result = paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": mirror}, slopes)
    levels = result["levels"]
    print(f"one path {levels['prescaler'][0]:.4g}, both {levels['paths'][0]:.4g} per Hz at 10 kHz")
    levels = {name: value - mirrors(name, slopes) for name, value in levels.items()}
    assert levels["buffer"] == pytest.approx(levels["prescaler"], rel=1e-9, abs=0)
    assert levels["paths"] == pytest.approx(4 * levels["prescaler"], rel=1e-9, abs=0)
    expected = (slopes["ibias_prescaler"] * 1e-3 / jitter.CARRIER) ** 2 * 1e-15 / jitter.OFFSETS
    assert levels["prescaler"] == pytest.approx(expected, rel=1e-9, abs=0)

    # Opposite pushing on the buffer leaves a quarter where it cancels half
    slopes["xbuffer.ngate"] = -slopes["ibias_prescaler"] / 2
    levels = paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": mirror}, slopes)["levels"]
    levels = {name: value - mirrors(name, slopes) for name, value in levels.items()}
    assert levels["paths"] == pytest.approx(levels["prescaler"] / 4, rel=1e-9, abs=0)


def test_only_carried_devices_count_and_the_others_are_bounded(tmp_path, monkeypatch):
    transfers = {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"xvco.gate_tail": 2e-4, "ibias_prescaler": 1e-3,
                                                      "xprescaler.level": 2e-3, "xprescaler.gate_p": 2e-3,
                                                      "xprescaler.gate_n": 2e-3, "xprescaler.load_gate": -5e-4,
                                                      "xbuffer.ngate": 5e-4, "xbuffer.cm": 8e-4,
                                                      "xbuffer.gp": 8e-4, "xbuffer.gn": 8e-4},
                 "onoise_n.xbuffer.xmpcm.nsg13_lv_pmos": {"xbuffer.cm": 3e-4, "xbuffer.gp": 3e-4,
                                                          "xbuffer.gn": 3e-4},
                 "onoise_n.xvco.xm3.nsg13_lv_nmos": {"xvco.gate_tail": 1e-6},
                 "onoise_r.xbuffer.xrbp.nr1": {"xbuffer.gp": 2e-5},
                 "onoise_n.xbuffer.xmntail.nsg13_lv_nmos": {"xbuffer.tail": 1e-5},
                 "onoise_n.xprescaler.xm_level_source.nsg13_lv_pmos": {"ibias_prescaler": -1e-5,
                                                                       "xprescaler.level": 6e-4,
                                                                       "xprescaler.gate_p": 6e-4,
                                                                       "xprescaler.gate_n": 6e-4},
                 "onoise_n.xprescaler.xm_sense_reference.nsg13_lv_pmos": {"xprescaler.load_gate": 3e-4},
                 "onoise_r.xprescaler.xr_gate_p.nr1": {"xprescaler.gate_p": 4e-5}}
    result = paths_of(tmp_path, monkeypatch, transfers, SLOPES)
    scale = 1e-15 / jitter.OFFSETS / jitter.CARRIER ** 2

    # The mirror through every sensed node with its sign, the clock bias and the replica loop through their own
    mirror = (SLOPES["xvco.gate_tail"] * 2e-4 + SLOPES["ibias_prescaler"] * 1e-3 + SLOPES["xprescaler.level"] * 2e-3
              - SLOPES["xprescaler.load_gate"] * 5e-4 + SLOPES["xbuffer.ngate"] * 5e-4 + SLOPES["xbuffer.cm"] * 8e-4)
    level = SLOPES["xprescaler.level"] * 6e-4 - SLOPES["ibias_prescaler"] * 1e-5
    replica = SLOPES["xprescaler.load_gate"] * 3e-4
    chain = SLOPES["xbuffer.cm"] * 3e-4
    expected = (mirror ** 2 + level ** 2 + replica ** 2 + chain ** 2) * scale
    assert result["levels"]["paths"] - mirrors("paths", SLOPES) == pytest.approx(expected, rel=1e-9, abs=0)
    assert result["levels"]["gate"] == pytest.approx((SLOPES["xvco.gate_tail"] * 2e-4) ** 2 * scale, rel=1e-9, abs=0)
    assert result["outside"] == pytest.approx((SLOPES["xvco.gate_tail"] * 1e-6) ** 2 * scale, rel=1e-9, abs=0)
    assert result["hz_per_v"]["xprescaler.load_gate"] == pytest.approx(SLOPES["xprescaler.load_gate"], rel=1e-9)

    # The bias resistor of one input gate counts at half the pushing of both, outside the estimate
    inputs = SLOPES["xbuffer.cm"]
    assert result["bounds"]["buffer"]["inputs"] == pytest.approx((inputs * 2e-5 / 2) ** 2 * scale, rel=1e-9, abs=0)
    inputs = SLOPES["xprescaler.level"]
    assert result["bounds"]["prescaler"]["inputs"] == pytest.approx((inputs * 4e-5 / 2) ** 2 * scale, rel=1e-6, abs=0)
    bounded = result["bounded"]["prescaler"]["inputs"]
    print("prescaler's inputs bound:", bounded)
    assert list(bounded["leaders_at_100khz"]) == ["onoise_r.xprescaler.xr_gate_p.nr1"]
    assert bounded["through"] == "xprescaler.level" and bounded["moves_v_per_v"] == pytest.approx(1.0, rel=1e-9)

    # The tails' own noise is their mirror input's share over the sum of their mirror ratios
    assert result["bounds"]["buffer"]["tails"] == pytest.approx(mirrors("buffer", SLOPES) / 80, rel=1e-9, abs=0)
    assert result["bounds"]["prescaler"]["tails"] == pytest.approx(mirrors("prescaler", SLOPES) / 48, rel=1e-9, abs=0)
    assert result["bounded"]["prescaler"]["tails"]["tails"] == ["xmmaster_tail", "xmslave_tail"]


def test_a_bounded_node_that_its_sensed_node_does_not_move_fails(tmp_path, monkeypatch):
    moved = {step: dict(nodes) for step, nodes in MOVED.items()}
    for step in ("prescaler", "prescaler_level"):
        moved[step]["xprescaler.gate_p"] = 0.0
    with pytest.raises(MeasurementError, match="gate_p"):
        paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"ibias_prescaler": 1e-3}}, SLOPES,
                 moved)


def test_a_missing_pushing_figure_fails(tmp_path, monkeypatch):
    slopes = {node: value for node, value in SLOPES.items() if node != "xbuffer.cm"}
    with pytest.raises(MeasurementError, match="xbuffer.cm"):
        paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"ibias_prescaler": 1e-3}}, slopes)
    with pytest.raises(MeasurementError, match="xvco.gate_tail"):
        paths_of(tmp_path, monkeypatch, {"onoise_n.xbias.xm4.nsg13_lv_pmos": {"ibias_prescaler": 1e-3}},
                 dict(SLOPES, **{"xvco.gate_tail": float("nan")}))
