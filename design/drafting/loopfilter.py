"""Loop filter schematic drafting"""
from schematic import PlacedSheet, output_folder, write_symbol

folder = output_folder("loopfilter")
sheet = PlacedSheet()
sheet.pins([("inout", "vss"), ("inout", "pump"), ("inout", "vctrl")])
sheet.text("Third-order passive loop filter on rppd and cap_cmim", -600, -700, 0.4)
sheet.text("Every MIM has its bottom plate on vss, so its plate parasitic is shorted.", -600, -660, 0.3)

# Build R1 from unit segments
nodes = ["pump"] + [f"series{index}" for index in range(1, 6)] + ["zero"]
for index in range(6):
    sheet.rppd(f"R1{chr(ord('a') + index)}", 200 * index, 0, nodes[index], nodes[index + 1], "1u", "9.46u",
               "R1 unit, 2.5 kOhm, six in series, copied by the pump reference")

# Build C1 from parallel units
for index in range(8):
    sheet.cmim(f"C1{chr(ord('a') + index)}", 200 * index, 300, "zero", "vss", "54u", "54u",
               "C1 unit, 4.38 pF, eight in parallel")

# Place C2 and the third-order pole
sheet.cmim("C2", 0, 600, "pump", "vss", "28.2u", "28.2u", "C2 1.2 pF")
sheet.rppd("R3", 300, 600, "pump", "vctrl", "0.5u", "157.2u",
           "R3 80 kOhm, minimum width to keep its own capacitance small")
sheet.cmim("C3", 600, 600, "vctrl", "vss", "8.6u", "8.6u", "C3 0.112 pF, R3 adds about 8 fF of its own")

sheet.write(folder / "loopfilter.sch")
write_symbol(folder / "loopfilter.sym", [("vss", "inout"), ("pump", "inout")], [("vctrl", "inout")])
