"""Charge pump schematic drafting"""
from schematic import GridSheet, output_folder, write_symbol

DEFAULTS = dict(
    unit_l=9.46,            # R1 segment, rppd w=1u
    div_l=58.1,             # divider segment, 15 kOhm
    nu_w=4.0, nu_l=4.0,     # code copy finger, 5 uA
    pn_w=4.0, pn_l=2.0,     # NMOS source finger, 10 uA at code 4 in the output
    pp_w=4.0, pp_l=1.0,     # PMOS source finger
    mir_p_w=4.0, mir_p_l=1.0,
    swn_w=1.5, swp_w=8.0,
    amp_w=4.0, amp_l=0.5, load_w=2.0, load_l=1.0,
    c_ref=4.0, dtail_w=8.0, epair_w=8.0, eload_w=8.0, eload_l=0.5, dload_w=8.0, dload_l=0.5, dpair_w=8.0, dpair_l=0.5, c_rep=2.0, c_dump=1.0, c_va=0.5,
)

folder, sizes = output_folder("chargepump", DEFAULTS)


def side_for(capacitance):
    """Square cap_cmim side in um for a capacitance in pF at 1.5 fF/um2."""
    return (capacitance * 1000 / 1.5) ** 0.5


sheet = GridSheet("Current-steering charge pump", columns=8)
sheet.ports([("inout", "vdd"), ("inout", "vss"), ("inout", "ibias"), ("in", "up"), ("in", "upb"), ("in", "dn"),
             ("in", "dnb"), ("in", "trim0"), ("in", "trim1"), ("in", "trim2"), ("in", "trim3"), ("out", "out")])

sheet.section("Amplifier tails from the 50 uA bias")
sheet.add("nmos", "MB0", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}, "sinks the 50 uA bias", w=10, l=1, ng=2)
sheet.add("nmos", "MB1", {"d": "tref", "g": "ibias", "s": "vss", "b": "vss"}, "5 uA tail, reference amplifier", w=1, l=1)
sheet.add("nmos", "MB2", {"d": "tk", "g": "ibias", "s": "vss", "b": "vss"}, "10 uA tail, matching amplifier", w=4, l=2)
sheet.add("nmos", "MB3", {"d": "td", "g": "ibias", "s": "vss", "b": "vss"}, "dump follower tail, low output resistance", w=sizes["dtail_w"], l=2)

sheet.section("Reference at vdd/4 below vdd, filtered to vdd")
divider_unit = dict(w=1.0, l=sizes["div_l"])
sheet.add("rppd", "RT0", {"p": "vdd", "m": "dt1"}, "two units of eight, 15 kOhm each", **divider_unit)
sheet.add("rppd", "RT1", {"p": "dt1", "m": "vtap"}, "", **divider_unit)
for index in range(6):
    bottom = "vss" if index == 5 else f"dv{index + 1}"
    top = "vtap" if index == 0 else f"dv{index}"
    sheet.add("rppd", f"RB{index}", {"p": top, "m": bottom}, "divider unit, 15 kOhm", **divider_unit)
sheet.add("rppd", "RF0", {"p": "vtap", "m": "vf1"}, "filter, about 41 kOhm with the divider", **divider_unit)
sheet.add("rppd", "RF1", {"p": "vf1", "m": "vref"}, "filter unit", **divider_unit)
side = side_for(sizes["c_ref"])
sheet.add("cmim", "CREF", {"p": "vdd", "m": "vref"}, f"{sizes['c_ref']:g} pF to vdd, so fast supply steps cancel across the unit", w=side, l=side)

sheet.section("Unit current of 10 uA from vdd/4 across twelve R1 segments (twice R1)")
for index in range(12):
    top = "vdd" if index == 0 else f"xr{index}"
    bottom = "xref" if index == 11 else f"xr{index + 1}"
    sheet.add("rppd", f"RU{index}", {"p": top, "m": bottom}, "R1 segment, 2.5 kOhm", w=1.0, l=sizes["unit_l"])
sheet.add("nmos", "MA1", {"d": "va1", "g": "xref", "s": "tref", "b": "vss"}, "NMOS pair, inputs near 0.9 V", w=sizes["amp_w"], l=sizes["amp_l"])
sheet.add("nmos", "MA2", {"d": "vgate", "g": "vref", "s": "tref", "b": "vss"}, "matches MA1", w=sizes["amp_w"], l=sizes["amp_l"])
sheet.add("pmos", "MA3", {"s": "vdd", "g": "va1", "d": "va1", "b": "vdd"}, "wide load, low Vsg keeps the pair saturated", w=8, l=0.5)
sheet.add("pmos", "MA4", {"s": "vdd", "g": "va1", "d": "vgate", "b": "vdd"}, "matches MA3", w=8, l=0.5)
side = side_for(sizes["c_va"])
sheet.add("cmim", "CA", {"p": "vgate", "m": "vdd"}, f"{sizes['c_va']:g} pF dominant pole", w=side, l=side)
sheet.add("nmos", "MPASS", {"d": "xref", "g": "vgate", "s": "nunit", "b": "vss"}, "pass device, gate near 0.8 V", w=2, l=1)
sheet.add("nmos", "MNU", {"d": "nunit", "g": "nunit", "s": "vss", "b": "vss"}, "unit diode, two 5 uA fingers", w=2 * sizes["nu_w"], l=sizes["nu_l"], ng=2)

sheet.section("Code sum of 5 uA x (4 + code) into the first PMOS diode")
sheet.add("nmos", "MC4", {"d": "vbp0", "g": "nunit", "s": "vss", "b": "vss"}, "four fingers, the fixed 4", w=4 * sizes["nu_w"], l=sizes["nu_l"], ng=4)
for bit in range(4):
    fingers = 2 ** bit
    sheet.add("nmos", f"MC{bit}", {"d": f"c{bit}", "g": "nunit", "s": "vss", "b": "vss"}, f"{fingers} finger(s), trim{bit}", w=fingers * sizes["nu_w"], l=sizes["nu_l"], ng=fingers)
    sheet.add("nmos", f"MS{bit}", {"d": "vbp0", "g": f"trim{bit}", "s": f"c{bit}", "b": "vss"}, "series switch, dc only", w=1, l=0.13)
sheet.add("pmos", "MP0", {"s": "vdd", "g": "vbp0", "d": "vbp0", "b": "vdd"}, "carries Icp/2", w=4 * sizes["mir_p_w"], l=sizes["mir_p_l"], ng=4)
sheet.add("pmos", "MP1", {"s": "vdd", "g": "vbp0", "d": "vbn", "b": "vdd"}, "copy into the NMOS diode", w=4 * sizes["mir_p_w"], l=sizes["mir_p_l"], ng=4)
sheet.add("nmos", "MN0", {"d": "vbn", "g": "vbn", "s": "vss", "b": "vss"}, "NMOS diode, Icp/2", w=4 * sizes["pn_w"], l=sizes["pn_l"], ng=4)
sheet.add("nmos", "MN1", {"d": "vbp", "g": "vbn", "s": "vss", "b": "vss"}, "feeds the PMOS diode, Icp/2", w=4 * sizes["pn_w"], l=sizes["pn_l"], ng=4)
sheet.add("pmos", "MPD", {"s": "vdd", "g": "vbp", "d": "vbp", "b": "vdd"}, "PMOS diode, trimmed by the matching amplifier", w=4 * sizes["pp_w"], l=sizes["pp_l"], ng=4)

sheet.section("Replica branch at half scale and matching amplifier")
sheet.add("pmos", "MRP", {"s": "vdd", "g": "vbp", "d": "rps", "b": "vdd"}, "half the up source", w=4 * sizes["pp_w"], l=sizes["pp_l"], ng=4)
sheet.add("pmos", "MRSP", {"s": "rps", "g": "vss", "d": "rep", "b": "vdd"}, "on switch, half size", w=sizes["swp_w"] / 2, l=0.13)
sheet.add("nmos", "MRSN", {"d": "rep", "g": "vdd", "s": "rns", "b": "vss"}, "on switch, half size", w=sizes["swn_w"] / 2, l=0.13)
sheet.add("nmos", "MRN", {"d": "rns", "g": "vbn", "s": "vss", "b": "vss"}, "half the dn source", w=4 * sizes["pn_w"], l=sizes["pn_l"], ng=4)
side = side_for(sizes["c_rep"])
sheet.add("cmim", "CREP", {"p": "rep", "m": "vss"}, f"{sizes['c_rep']:g} pF dominant pole of the matching loop", w=side, l=side)
sheet.add("nmos", "MK1", {"d": "k1", "g": "rep", "s": "tk", "b": "vss"}, "rep above out raises vbp", w=sizes["amp_w"], l=sizes["amp_l"])
sheet.add("nmos", "MK2", {"d": "vbp", "g": "out", "s": "tk", "b": "vss"}, "matches MK1", w=sizes["amp_w"], l=sizes["amp_l"])
sheet.add("pmos", "MK3", {"s": "vdd", "g": "k1", "d": "k1", "b": "vdd"}, "mirror load", w=sizes["load_w"], l=sizes["load_l"])
sheet.add("pmos", "MK4", {"s": "vdd", "g": "k1", "d": "vbp", "b": "vdd"}, "injects the correction into vbp", w=sizes["load_w"], l=sizes["load_l"])

sheet.section("Dump follower with complementary pairs, holds dump at out from 0.30 to 0.85 V")
sheet.add("nmos", "MD1", {"d": "d1", "g": "out", "s": "td", "b": "vss"}, "NMOS half, high end of the window", w=sizes["dpair_w"], l=sizes["dpair_l"])
sheet.add("nmos", "MD2", {"d": "dump", "g": "dump", "s": "td", "b": "vss"}, "unity-gain feedback", w=sizes["dpair_w"], l=sizes["dpair_l"])
sheet.add("pmos", "MD3", {"s": "vdd", "g": "d1", "d": "d1", "b": "vdd"}, "mirror load", w=sizes["dload_w"], l=sizes["dload_l"])
sheet.add("pmos", "MD4", {"s": "vdd", "g": "d1", "d": "dump", "b": "vdd"}, "wide and short, keeps MD1 saturated at 0.85 V and 1.14 V", w=sizes["dload_w"], l=sizes["dload_l"])
sheet.add("nmos", "MB4", {"d": "pb", "g": "ibias", "s": "vss", "b": "vss"}, "10 uA into the PMOS bias diode", w=2, l=1)
sheet.add("pmos", "MB5", {"s": "vdd", "g": "pb", "d": "pb", "b": "vdd"}, "PMOS bias diode", w=4, l=1)
sheet.add("pmos", "MB6", {"s": "vdd", "g": "pb", "d": "tp", "b": "vdd"}, "20 uA tail, PMOS half of the follower", w=8, l=1)
sheet.add("pmos", "ME1", {"s": "tp", "g": "out", "d": "e1", "b": "vdd"}, "PMOS half carries the low end of the window", w=sizes["epair_w"], l=0.5)
sheet.add("pmos", "ME2", {"s": "tp", "g": "dump", "d": "dump", "b": "vdd"}, "unity-gain feedback", w=sizes["epair_w"], l=0.5)
sheet.add("nmos", "ME3", {"d": "e1", "g": "e1", "s": "vss", "b": "vss"}, "mirror load", w=sizes["eload_w"], l=sizes["eload_l"])
sheet.add("nmos", "ME4", {"d": "dump", "g": "e1", "s": "vss", "b": "vss"}, "wide and short, low Vgs near 0.30 V", w=sizes["eload_w"], l=sizes["eload_l"])
side = side_for(sizes["c_dump"])
sheet.add("cmim", "CDUMP", {"p": "dump", "m": "vss"}, f"{sizes['c_dump']:g} pF holds dump through one-sided pulses", w=side, l=side)

sheet.section("Output sources and steering switches")
sheet.add("pmos", "MUP", {"s": "vdd", "g": "vbp", "d": "sup", "b": "vdd"}, "up source, Icp", w=8 * sizes["pp_w"], l=sizes["pp_l"], ng=8)
sheet.add("nmos", "MDN", {"d": "sdn", "g": "vbn", "s": "vss", "b": "vss"}, "dn source, Icp", w=8 * sizes["pn_w"], l=sizes["pn_l"], ng=8)
sheet.add("pmos", "MSU", {"s": "sup", "g": "upb", "d": "out", "b": "vdd"}, "up to out", w=sizes["swp_w"], l=0.13, ng=2)
sheet.add("pmos", "MSUD", {"s": "sup", "g": "up", "d": "dump", "b": "vdd"}, "up to dump", w=sizes["swp_w"], l=0.13, ng=2)
sheet.add("nmos", "MSD", {"d": "out", "g": "dn", "s": "sdn", "b": "vss"}, "dn from out", w=sizes["swn_w"], l=0.13, ng=2)
sheet.add("nmos", "MSDD", {"d": "dump", "g": "dnb", "s": "sdn", "b": "vss"}, "dn from dump", w=sizes["swn_w"], l=0.13, ng=2)
sheet.add("capa", "Cw_sup", {"p": "sup", "m": "vss"}, "wire estimate", value="3f")
sheet.add("capa", "Cw_sdn", {"p": "sdn", "m": "vss"}, "wire estimate", value="3f")
sheet.add("capa", "Cw_dump", {"p": "dump", "m": "vss"}, "wire estimate", value="3f")
sheet.add("capa", "Cw_out", {"p": "out", "m": "vss"}, "wire estimate", value="5f")

sheet.write(folder / "chargepump.sch")
write_symbol(folder / "chargepump.sym", [("vdd", "inout"), ("vss", "inout"), ("ibias", "inout"), ("up", "in"), ("upb", "in"),
              ("dn", "in"), ("dnb", "in"), ("trim0", "in"), ("trim1", "in"), ("trim2", "in"), ("trim3", "in")],
             [("out", "out")])
