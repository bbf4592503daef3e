import re

import pytest

from bias_delivery import TOP, top_level
from conftest import ROOT

LOGIC = ROOT / "rtl" / "clockgen_logic.sv"

# Logic ports that leave the IP, not the analog top level
OUTSIDE = {"rst_n", "bus_addr", "bus_wdata", "bus_write", "bus_read", "bus_rdata", "bus_error", "locked"}

# Logic ports whose analog net has another name
ANALOG_NAMES = {"div32": "fb", "div64": "fcount"}

PORT = re.compile(r"^(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?$")


def logic_ports(text):
    """Direction, name and width of each port of clockgen_logic, from its ANSI port list."""
    match = re.search(r"module\s+clockgen_logic\b.*?\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise ValueError("no port list of clockgen_logic")
    ports = []
    for line in match.group(1).splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        port = PORT.match(line)
        if not port:
            raise ValueError(f"unparsed port line: {line}")
        direction, high, name = port.groups()
        ports.append((direction, name, int(high) + 1 if high else 1))
    return ports


def analog_nets(ports):
    """Nets of the analog top level that each logic port on the analog side takes, bit by bit."""
    nets = {}
    for direction, name, width in ports:
        if name in OUTSIDE:
            continue
        base = ANALOG_NAMES.get(name, name)
        bits = [base] if width == 1 else [f"{base}{bit}" for bit in range(width)]
        nets[name] = (direction, bits)
    return nets


def test_logic_port_list_is_read_whole():
    ports = logic_ports(LOGIC.read_text())
    names = [name for _, name, _ in ports]
    assert {"lclk", "div8", "div16", "div32", "div64", "band", "trim"} <= set(names)
    assert OUTSIDE <= set(names)
    with pytest.raises(ValueError, match="unparsed"):
        logic_ports("module clockgen_logic #() (\n  input  logic lclk,\n  inout wire x\n);\n")


def test_analog_top_level_has_a_port_for_every_logic_net():
    ports, instances = top_level(TOP.read_text())
    used = {word for words in instances for word in words[1:-1]}
    missing, unconnected = [], []
    for name, (_, bits) in analog_nets(logic_ports(LOGIC.read_text())).items():
        missing += [f"{name} ({bit})" for bit in bits if bit not in ports]
        unconnected += [f"{name} ({bit})" for bit in bits if bit in ports and bit not in used]
    assert not missing, f"logic nets with no port on the analog top level: {', '.join(missing)}"
    assert not unconnected, f"top-level ports that no block inside drives or takes: {', '.join(unconnected)}"
