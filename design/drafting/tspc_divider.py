"""TSPC divider schematic drafting"""
from schematic import TableSheet, output_folder, write_centred_symbol

NMOS_W, PMOS_W = "0.3u", "0.5u"
STACK_W = "0.5u"
L = "0.13u"
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("opin", "out")]
DEVICES = [
    ("p", "MP1", dict(w=PMOS_W, l=L), dict(s="vdd", g="q", d="x1", b="vdd"), "stage 1 p-latch, data side"),
    ("p", "MP2", dict(w=PMOS_W, l=L), dict(s="x1", g="clk", d="a", b="vdd"), "clock side of the p-latch"),
    ("n", "MN1", dict(w=NMOS_W, l=L), dict(d="a", g="q", s="vss", b="vss"), "pulls a low while q is high"),
    ("p", "MP3", dict(w=PMOS_W, l=L), dict(s="vdd", g="clk", d="b", b="vdd"), "precharges b with clk low"),
    ("n", "MN2", dict(w=STACK_W, l=L), dict(d="b", g="a", s="x2", b="vss"), "evaluate stack, wide for speed at slow"),
    ("n", "MN3", dict(w=STACK_W, l=L), dict(d="x2", g="clk", s="vss", b="vss"), "evaluate foot"),
    ("p", "MP4", dict(w=PMOS_W, l=L), dict(s="vdd", g="b", d="q", b="vdd"), "drives q high after b falls"),
    ("n", "MN4", dict(w=STACK_W, l=L), dict(d="q", g="clk", s="x3", b="vss"), "stage 3 n-latch clock side"),
    ("n", "MN5", dict(w=STACK_W, l=L), dict(d="x3", g="b", s="vss", b="vss"), "stage 3 n-latch data side"),
    ("p", "MP6", dict(w="1u", l=L), dict(s="vdd", g="q", d="out", b="vdd"), "output inverter, drives next clk and wire"),
    ("n", "MN6", dict(w=STACK_W, l=L), dict(d="out", g="q", s="vss", b="vss"), "output inverter pull-down"),
    ("capa", "Cw_q", dict(value="1f"), dict(t="q", bt="vss"), "wire estimate, feedback to MP1 and MN1"),
    ("capa", "Cw_clk", dict(value="1f"), dict(t="clk", bt="vss"), "wire estimate, clock to four gates"),
    ("capa", "Cw_out", dict(value="2f"), dict(t="out", bt="vss"), "wire estimate, about 10 um to the next stage"),
]

folder = output_folder("tspc_divider")
TableSheet.write(folder / "tspc_divider.sch", PORTS, DEVICES, "TSPC divide-by-two")
write_centred_symbol(folder / "tspc_divider.sym", [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("out", "out")])
