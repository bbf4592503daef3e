"""Phase-frequency detector schematic drafting"""
from schematic import GridSheet, output_folder, write_symbol

DEFAULTS = dict(wp=1.5, fn=2.0, rn=1.5, rp=3.0, gn=2.0, gp=4.0, gnand_n=2.0, gnand_p=1.5, rst_l=0.13, inv_n=1.5, inv_p=3.0,
                buf_n=1.0, buf_p=2.0, dnb_n=2.0, dnb_p=1.5)

folder, sizes = output_folder("pfd", DEFAULTS)

sheet = GridSheet("Tri-state phase-frequency detector", columns=8)
sheet.ports([("inout", "vdd"), ("inout", "vss"), ("in", "enable"), ("in", "ref"), ("in", "fb"),
             ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb")])


def flop(side, clock, label):
    x, qb, a, b = f"x{side}", f"qb{side}", f"a{side}", f"b{side}"
    sheet.section(f"{label} flip-flop, data tied high and cleared by rst")
    sheet.add("pmos", f"MP1{side.upper()}", {"s": "vdd", "g": "rst", "d": a, "b": "vdd"}, "precharge of x, off during reset", w=sizes["wp"], l=0.13)
    sheet.add("pmos", f"MP2{side.upper()}", {"s": a, "g": clock, "d": x, "b": "vdd"}, "x rises only while the clock is low", w=sizes["wp"], l=0.13)
    sheet.add("nmos", f"MN1{side.upper()}", {"d": x, "g": "rst", "s": "vss", "b": "vss"}, "reset pulls x low", w=sizes["rn"], l=0.13)
    sheet.add("pmos", f"MP3{side.upper()}", {"s": "vdd", "g": x, "d": qb, "b": "vdd"}, "x low holds qb high", w=sizes["rp"], l=0.13)
    sheet.add("nmos", f"MN2{side.upper()}", {"d": qb, "g": clock, "s": b, "b": "vss"}, "clock edge pulls qb low", w=sizes["fn"], l=0.13)
    sheet.add("nmos", f"MN3{side.upper()}", {"d": b, "g": x, "s": "vss", "b": "vss"}, "in series with MN2", w=sizes["fn"], l=0.13)
    sheet.add("capa", f"Cw_{qb}", {"p": qb, "m": "vss"}, "wire estimate", value="1f")


flop("u", "ref", "ref")
flop("d", "fb", "fb")

sheet.section("Reset once both dump switches are open, or while enable is low")
sheet.add("pmos", "MPR1", {"s": "vdd", "g": "ubb", "d": "rm", "b": "vdd"}, "OAI21 on ubb and dnb, so reset waits for the last switch", w=sizes["gp"], l=sizes["rst_l"])
sheet.add("pmos", "MPR2", {"s": "rm", "g": "dnb", "d": "rst", "b": "vdd"}, "series pair, wide for a fast rst rise", w=sizes["gp"], l=sizes["rst_l"])
sheet.add("pmos", "MPR3", {"s": "vdd", "g": "enable", "d": "rst", "b": "vdd"}, "enable low holds reset", w=0.5, l=0.13)
sheet.add("nmos", "MNR1", {"d": "rst", "g": "ubb", "s": "rn", "b": "vss"}, "ends rst when either side clears", w=sizes["gn"], l=sizes["rst_l"])
sheet.add("nmos", "MNR2", {"d": "rst", "g": "dnb", "s": "rn", "b": "vss"}, "matches MNR1", w=sizes["gn"], l=sizes["rst_l"])
sheet.add("nmos", "MNR3", {"d": "rn", "g": "enable", "s": "vss", "b": "vss"}, "double width, in series", w=sizes["gn"] * 2, l=0.13)
sheet.add("capa", "Cw_rst", {"p": "rst", "m": "vss"}, "wire estimate", value="2f")

sheet.section("Up drive, a cross-coupled NAND pair and inverters to the PMOS switches")
sheet.nand2("UA", "qbu", "ubb", "ua", wn=sizes["gnand_n"], wp=sizes["gnand_p"], note="ua rises before ubb falls, and the reverse")
sheet.nand2("UB", "xu", "ua", "ubb", wn=sizes["gnand_n"], wp=sizes["gnand_p"], note="released by xu")
sheet.inv("UI", "ua", "upb", wn=sizes["inv_n"], wp=sizes["inv_p"], note="upb, out switch of the up source")
sheet.inv("UJ", "ubb", "up", wn=sizes["inv_n"], wp=sizes["inv_p"], note="up, dump switch of the up source")
sheet.add("capa", "Cw_up", {"p": "up", "m": "vss"}, "wire estimate", value="3f")
sheet.add("capa", "Cw_upb", {"p": "upb", "m": "vss"}, "wire estimate", value="3f")

sheet.section("Dn drive, a cross-coupled NAND pair with dn buffered so that no NAND input couples into it")
sheet.nand2("DA", "qbd", "dnb", "da", wn=sizes["gnand_n"], wp=sizes["gnand_p"], note="da rises before dnb falls, and the reverse")
sheet.inv("DI", "da", "dm", wn=sizes["buf_n"], wp=sizes["buf_p"], note="first buffer stage, light load")
sheet.inv("DJ", "dm", "dn", wn=sizes["inv_n"], wp=sizes["inv_p"], note="dn, out switch of the dn source")
sheet.nand2("DB", "xd", "dn", "dnb", wn=sizes["dnb_n"], wp=sizes["dnb_p"], note="dnb, dump switch of the dn source, falls only after dn is high")
sheet.add("capa", "Cw_dn", {"p": "dn", "m": "vss"}, "wire estimate", value="3f")
sheet.add("capa", "Cw_dnb", {"p": "dnb", "m": "vss"}, "wire estimate", value="3f")

sheet.write(folder / "pfd.sch")
write_symbol(folder / "pfd.sym", [("vdd", "inout"), ("vss", "inout"), ("enable", "in"), ("ref", "in"), ("fb", "in")],
             [("up", "out"), ("upb", "out"), ("dn", "out"), ("dnb", "out")])
