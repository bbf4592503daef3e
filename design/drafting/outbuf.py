"""Output buffer schematic drafting"""
from schematic import TableSheet, output_folder, write_centred_symbol

L = "0.13u"
BIAS_L = "0.26u"
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ibias"), ("ipin", "enable"),
         ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn")]
DEVICES = [
    ("n", "MNBIAS", dict(w="4u", l=BIAS_L, ng=1), dict(d="ibias", g="ibias", s="vss", b="vss"), "sinks the 50 uA reference"),
    ("n", "MNPASS", dict(w="1u", l=L), dict(d="ibias", g="enable", s="ngate", b="vss"), "passes the mirror gate while enabled"),
    ("n", "MNOFF", dict(w="1u", l=L), dict(d="ngate", g="enableb", s="vss", b="vss"), "grounds the mirror gate when disabled"),
    ("n", "MNINV", dict(w="0.5u", l=L), dict(d="enableb", g="enable", s="vss", b="vss"), "enable inverter"),
    ("p", "MPINV", dict(w="1u", l=L), dict(s="vdd", g="enable", d="enableb", b="vdd"), "enable inverter"),
    ("n", "MNTAIL", dict(w="320u", l=BIAS_L, ng=80), dict(d="tail", g="ngate", s="vss", b="vss"), "x80 mirror, 4 mA tail at tt"),
    ("n", "MNP", dict(w="20u", l=L, ng=10), dict(d="outn", g="gp", s="tail", b="vss"), "20 um, 27 fF a side on the tank, switches fully at 0.3 V swing"),
    ("n", "MNN", dict(w="20u", l=L, ng=10), dict(d="outp", g="gn", s="tail", b="vss"), "matched to MNP"),
    ("rppd", "RLP", dict(w="4e-6", l="2.8e-6"), dict(t="vdd", bt="outp"), "200 Ohm, 0.3 V differential peak at 2.6 mA"),
    ("rppd", "RLN", dict(w="4e-6", l="2.8e-6"), dict(t="vdd", bt="outn"), "200 Ohm load"),
    ("cmim", "CCP", dict(w="8e-6", l="8e-6"), dict(t="inp", bt="gp"), "100 fF, four times the pair gate"),
    ("cmim", "CCN", dict(w="8e-6", l="8e-6"), dict(t="inn", bt="gn"), "about 100 fF coupling"),
    ("rhigh", "RBP", dict(w="0.5e-6", l="7.5e-6"), dict(t="cm", bt="gp"), "about 25 kOhm, high-pass corner near 65 MHz"),
    ("rhigh", "RBN", dict(w="0.5e-6", l="7.5e-6"), dict(t="cm", bt="gn"), "about 25 kOhm bias feed"),
    ("n", "MNREF", dict(w="4u", l=BIAS_L, ng=1), dict(d="pref", g="ngate", s="vss", b="vss"), "copies 50 uA into the PMOS mirror"),
    ("p", "MPREF", dict(w="4u", l=BIAS_L, ng=2), dict(s="vdd", g="pref", d="pref", b="vdd"), "PMOS mirror diode"),
    ("p", "MPCM", dict(w="4u", l=BIAS_L, ng=2), dict(s="vdd", g="pref", d="cm", b="vdd"), "sources 50 uA into the replica"),
    ("n", "MNREP", dict(w="0.5u", l=L), dict(d="cm", g="cm", s="rep", b="vss"), "1/40 of one pair device at 1/40 of its current"),
    ("rppd", "RREP", dict(w="0.5e-6", l="10e-6"), dict(t="rep", bt="vss"), "5 kOhm, holds the tail near 0.25 V"),
    ("capa", "Cw_outp", dict(value="5f"), dict(t="outp", bt="vss"), "wire estimate, 25 um to the converter"),
    ("capa", "Cw_outn", dict(value="5f"), dict(t="outn", bt="vss"), "wire estimate"),
    ("capa", "Cw_gp", dict(value="2f"), dict(t="gp", bt="vss"), "wire estimate"),
    ("capa", "Cw_gn", dict(value="2f"), dict(t="gn", bt="vss"), "wire estimate"),
    ("capa", "Cw_tail", dict(value="3f"), dict(t="tail", bt="vss"), "wire estimate"),
]

folder = output_folder("outbuf")
TableSheet.write(folder / "outbuf.sch", PORTS, DEVICES, "Output buffer")
write_centred_symbol(folder / "outbuf.sym",
                     [("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("enable", "in"), ("inp", "in"),
                      ("inn", "in"), ("outp", "out"), ("outn", "out")])
