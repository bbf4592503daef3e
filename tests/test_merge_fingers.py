"""Finger merging of the extracted prescaler"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

EXTRACTED = """* extracted
.subckt cell out in vss vdd
X1 out in mid vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.4u w=2u l=0.13u
X2 mid in out vss sg13_lv_nmos ad=0.5p pd=3.4u as=0.4p ps=2.4u w=2u l=0.13u
X3 out in mid vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.4u w=2u l=0.13u
X4 out vss vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u
X5 in out vss rppd l=10u w=0.5u
C0 out vss 1.5f
.ends
"""


def test_fingers_merge_with_junctions_summed_on_their_own_side():
    lines, fingers, devices = merge_fingers.merge(EXTRACTED.splitlines())
    assert (fingers, devices) == (4, 2)
    nmos = next(line for line in lines if "sg13_lv_nmos" in line).split()
    assert nmos[1:5] == ["mid", "in", "out", "vss"]
    fields = dict(item.split("=") for item in nmos[6:])
    assert fields["w"] == "6u" and fields["ng"] == "3" and fields["l"] == "0.13u"
    # mid is the source of X1 and X3 and the drain of X2
    assert fields["ad"] == "1.7p" and fields["as"] == "1.2p"
    assert fields["pd"] == "12.2u" and fields["ps"] == "7.2u"
    assert any(line.startswith("X5 ") for line in lines)
    assert any(line.startswith("C0 ") for line in lines)


def test_ports_take_the_schematic_order():
    lines, _, _ = merge_fingers.merge(EXTRACTED.splitlines())
    lines = merge_fingers.reorder_ports(lines, [".subckt cell vdd vss in out"])
    assert ".subckt cell vdd vss in out" in lines


def test_port_sets_that_differ_fail():
    lines, _, _ = merge_fingers.merge(EXTRACTED.splitlines())
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.reorder_ports(lines, [".subckt cell vdd vss in outb"])


def test_a_device_without_junctions_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt cell a b", "X1 a b a b sg13_lv_nmos w=1u l=0.13u", ".ends"])


def test_nets_that_only_capacitors_reach_are_tied_to_vss():
    lines = [".subckt cell a vss", "X1 a a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.1p as=0.1p pd=1u ps=1u",
             "C0 dummy a 1f", "C1 a vss 2f", ".ends"]
    tied, count = merge_fingers.tie_floating(lines)
    assert count == 1
    assert "Rfloat0 dummy vss 1e15" in tied
    assert tied[-1] == ".ends"


def test_devices_take_the_schematic_order_and_orientation():
    lines, _, _ = merge_fingers.merge(EXTRACTED.splitlines())
    schematic = [".subckt cell out in vss vdd",
                 "XM2 out vss vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1",
                 "XM1 out in mid vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1", ".ends"]
    ordered = merge_fingers.follow_schematic(lines, schematic)
    devices = [line for line in ordered if "sg13_lv" in line]
    assert devices[0].split()[5] == "sg13_lv_pmos"
    nmos = devices[1].split()
    assert nmos[1:4] == ["out", "in", "mid"]
    fields = dict(item.split("=") for item in nmos[6:])
    # out is now the drain, so the areas follow it
    assert fields["ad"] == "1.2p" and fields["as"] == "1.7p"


def test_a_device_missing_from_the_schematic_fails():
    lines, _, _ = merge_fingers.merge(EXTRACTED.splitlines())
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.follow_schematic(lines, [".subckt cell out in vss vdd", ".ends"])


def test_drop_small_keeps_capacitors_from_a_hundredth_of_a_femtofarad():
    lines = [".subckt cell a b vss", "C1 a b 0", "C2 a vss 0.00348f", "C3 a b 0.01f", "C4 b vss 2.5f", ".ends"]
    kept, dropped, lost = merge_fingers.drop_small(lines)
    assert kept == [".subckt cell a b vss", "C3 a b 0.01f", "C4 b vss 2.5f", ".ends"]
    assert dropped == 2
    assert lost == pytest.approx(0.00348e-15)
