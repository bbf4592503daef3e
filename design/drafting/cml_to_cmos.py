"""CML to CMOS converter schematic drafting"""
from schematic import TableSheet, output_folder, write_centred_symbol

L = "0.13u"
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ibias"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out")]


def inverter(name, source, out, wn, wp, note, length=L):
    return [("n", f"MN{name}", dict(w=wn, l=length), dict(d=out, g=source, s="vss", b="vss"), note),
            ("p", f"MP{name}", dict(w=wp, l=length, ng=2 if float(wp[:-1]) >= 2 else 1),
             dict(s="vdd", g=source, d=out, b="vdd"), "P twice N, trip near mid-rail" if note else "")]


devices = [
    ("n", "MNBIAS", dict(w="4u", l="0.5u", ng=2), dict(d="ibias", g="ibias", s="vss", b="vss"), "sinks the 50 uA reference"),
    ("n", "MNTAIL", dict(w="24u", l="0.5u", ng=12), dict(d="tail", g="ibias", s="vss", b="vss"), "x6 mirror, 300 uA tail"),
    ("n", "MNINP", dict(w="8u", l=L, ng=8), dict(d="sn", g="inp", s="tail", b="vss"), "8 um, tail stays saturated at 0.65 V input common mode"),
    ("n", "MNINN", dict(w="8u", l=L, ng=8), dict(d="sp", g="inn", s="tail", b="vss"), "matched to MNINP"),
    ("rppd", "RLP", dict(w="1e-6", l="7.5e-6"), dict(t="vdd", bt="sp"), "2 kOhm load, pole near 2.5 GHz"),
    ("rppd", "RLN", dict(w="1e-6", l="7.5e-6"), dict(t="vdd", bt="sn"), "2 kOhm load"),
    ("cmim", "CCP", dict(w="5e-6", l="5e-6"), dict(t="sp", bt="gp"), "37 fF, eight times the inverter gate"),
    ("cmim", "CCN", dict(w="5e-6", l="5e-6"), dict(t="sn", bt="gn"), "37 fF coupling"),
    ("rppd", "RBP", dict(w="0.5e-6", l="38e-6"), dict(t="trip", bt="gp"), "20 kOhm rppd, corner near 200 MHz, settles in 4 ns at every corner"),
    ("rppd", "RBN", dict(w="0.5e-6", l="38e-6"), dict(t="trip", bt="gn"), "20 kOhm bias feed"),
    ("n", "MNREP", dict(w="0.3u", l=L), dict(d="trip", g="trip", s="vss", b="vss"), "half-size replica sets the trip point"),
    ("p", "MPREP", dict(w="0.6u", l=L), dict(s="vdd", g="trip", d="trip", b="vdd"), "same P/N ratio as the first inverters"),
] + inverter("1P", "gp", "an", "1.2u", "2.4u", "AC-coupled first inverter, twice the second so it slews at ss and -40 C") \
  + inverter("1N", "gn", "ap", "1.2u", "2.4u", "matched to 1P, biased from the same replica") \
  + inverter("2P", "an", "bp", "0.6u", "1.2u", "second inverter restores edges") \
  + inverter("2N", "ap", "bn", "0.6u", "1.2u", "matched to 2P") \
  + inverter("XP", "bp", "bn", "0.6u", "1.2u", "cross pair as strong as 2P, averages the two paths' edges") \
  + inverter("XN", "bn", "bp", "0.6u", "1.2u", "duty cycle then follows the differential crossing") \
  + inverter("OUT", "bn", "out", "1u", "2u", "drives the divider clock and 10 um of wire") \
  + inverter("DUM", "bp", "dummy", "1u", "2u", "dummy, loads bp like OUT loads bn") \
  + [
    ("capa", "Cw_sp", dict(value="2f"), dict(t="sp", bt="vss"), "wire estimate"),
    ("capa", "Cw_sn", dict(value="2f"), dict(t="sn", bt="vss"), "wire estimate"),
    ("capa", "Cw_bp", dict(value="1f"), dict(t="bp", bt="vss"), "wire estimate"),
    ("capa", "Cw_bn", dict(value="1f"), dict(t="bn", bt="vss"), "wire estimate"),
    ("capa", "Cw_out", dict(value="2f"), dict(t="out", bt="vss"), "wire estimate"),
    ("capa", "Cw_dummy", dict(value="2f"), dict(t="dummy", bt="vss"), "wire estimate, as out"),
]

folder = output_folder("cml_to_cmos")
TableSheet.write(folder / "cml_to_cmos.sch", PORTS, devices, "CML to CMOS converter")
write_centred_symbol(folder / "cml_to_cmos.sym",
                     [("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("inp", "in"), ("inn", "in"), ("out", "out")])
