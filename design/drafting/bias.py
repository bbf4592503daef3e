"""Bias generator schematic drafting"""
from schematic import PlacedSheet, output_folder, write_symbol

OUTPUTS = ["ibias_vco", "ibias_prescaler", "ibias_divider", "ibias_converter", "ibias_pump", "ibias_buffer"]

folder = output_folder("bias")
sheet = PlacedSheet()
sheet.pins([("inout", "vdd"), ("inout", "vss"), ("in", "enable")] + [("out", net) for net in OUTPUTS])
sheet.text("Beta multiplier on rppd, 12.5 uA core, six 4x PMOS output mirrors", -600, -700, 0.4)

# Core
sheet.mos("nmos", "M1", 0, 0, "ngate", "ngate", "vss", "vss", "2u", "2u", 1,
          "K=1 side, W/L 1 sets Vov near 0.2 V, 2 um for matching")
sheet.mos("nmos", "M2", 300, 0, "pgate", "ngate", "source", "vss", "8u", "2u", 4,
          "K=4, four fingers of M1")
sheet.rppd("R1", 320, 150, "source", "vss", "1u", "40.5u",
           "40.5 sq, 10.5 kOhm: 12.5 uA core at tt")
sheet.mos("pmos", "M3", 0, -200, "ngate", "pgate", "vdd", "vdd", "4u", "1u", 2,
          "unit PMOS, W/L 4, 12.5 uA")
sheet.mos("pmos", "M4", 300, -200, "pgate", "pgate", "vdd", "vdd", "4u", "1u", 2,
          "diode, same unit as M3")

# Output mirrors
for index, net in enumerate(OUTPUTS):
    sheet.mos("pmos", f"M{10 + index}", 700 + 300 * index, -200, net, "pgate", "vdd", "vdd", "16u", "1u", 8,
              "4x unit: 50 uA into the load diode")

# Start-up
sheet.mos("pmos", "M20", 0, 400, "kick", "enable_n", "vdd", "vdd", "0.15u", "10u", 1,
          "weak pull-up, about 0.3 uA")
sheet.mos("nmos", "M21", 300, 400, "kick", "ngate", "vss", "vss", "1u", "0.5u", 1,
          "clears kick once ngate rises")
sheet.mos("nmos", "M22", 600, 400, "pgate", "kick", "vss", "vss", "0.3u", "0.5u", 1,
          "pulls pgate low from the zero state")
sheet.mos("nmos", "M23", 900, 400, "kick", "enable_n", "vss", "vss", "0.3u", "0.13u", 1,
          "holds start-up off when disabled")

# Enable
sheet.mos("pmos", "M30", 0, 700, "enable_n", "enable", "vdd", "vdd", "0.6u", "0.13u", 1, "enable inverter")
sheet.mos("nmos", "M31", 0, 900, "enable_n", "enable", "vss", "vss", "0.3u", "0.13u", 1, "enable inverter")
sheet.mos("pmos", "M32", 300, 700, "pgate", "enable", "vdd", "vdd", "0.5u", "0.13u", 1,
          "disable: pgate to vdd")
sheet.mos("nmos", "M33", 300, 900, "ngate", "enable_n", "vss", "vss", "0.5u", "0.13u", 1,
          "disable: ngate to vss")

sheet.write(folder / "bias.sch")
write_symbol(folder / "bias.sym", [("vdd", "inout"), ("vss", "inout"), ("enable", "in")],
             [(net, "out") for net in OUTPUTS])
