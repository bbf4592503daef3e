"""Calibration force schematic drafting"""
import json
from pathlib import Path

from schematic import PlacedSheet, output_folder, write_symbol

# Per level: top and bottom rppd lengths, PMOS and NMOS switch fingers of 10 um, and the leg notes
SIZES = json.loads((Path(__file__).parent / "vforce.json").read_text())

folder = output_folder("vforce")
sheet = PlacedSheet()
sheet.pins([("inout", "vdd"), ("inout", "vss"), ("in", "low"), ("in", "mid"), ("in", "high"), ("inout", "node")])
sheet.text("Calibration force: one switched rppd divider per level, switches at the rails", -600, -700, 0.4)
sheet.text("Each rail switch is a stacked pair whose middle is pulled to the far rail when off, which cuts the off leakage into node about 40 times at fast and hot.", -600, -600, 0.3)
sheet.text("The R1 C1 tail of the filter needs under 40 Ohm of source resistance for 1 mV in 0.2 us,", -600, -660, 0.3)
sheet.text("and a transmission gate at 0.6 V is far weaker than a switch with full gate drive at a rail.", -600, -630, 0.3)

for row, level in enumerate(("low", "mid", "high")):
    y = 700 * row
    top, bottom, pmos_fingers, nmos_fingers = SIZES[level]["l"] + SIZES[level]["ng"]
    note_top, note_bottom = SIZES[level]["notes"]
    pmos_width, nmos_width = f"{10 * pmos_fingers}u", f"{10 * nmos_fingers}u"

    # Divider leg with stacked rail switches
    sheet.mos("pmos", f"Mtop_{level}", 0, y, f"header_{level}", f"{level}_n", "vdd", "vdd", pmos_width, "0.13u",
              pmos_fingers, "rail switch, two in series, together a fifth of the leg like the NMOS pair")
    sheet.mos("pmos", f"Mtop_inner_{level}", 0, y + 100, f"upper_{level}", f"{level}_n", f"header_{level}", "vdd",
              pmos_width, "0.13u", pmos_fingers, "inner switch, reverse gate drive when off")
    sheet.mos("nmos", f"Mbleed_top_{level}", 300, y + 50, f"header_{level}", f"{level}_n", "vss", "vss", "0.3u", "0.13u", 1,
              "off: pulls the stack middle to vss")
    sheet.rppd(f"Rtop_{level}", 20, y + 200, f"upper_{level}", "node", "20u", top, note_top)
    sheet.rppd(f"Rbottom_{level}", 20, y + 300, "node", f"lower_{level}", "20u", bottom, note_bottom)
    sheet.mos("nmos", f"Mbottom_inner_{level}", 0, y + 400, f"lower_{level}", f"{level}_on", f"footer_{level}", "vss",
              nmos_width, "0.13u", nmos_fingers, "inner switch, reverse gate drive when off")
    sheet.mos("nmos", f"Mbottom_{level}", 0, y + 500, f"footer_{level}", f"{level}_on", "vss", "vss", nmos_width, "0.13u",
              nmos_fingers, "rail switch")
    sheet.mos("pmos", f"Mbleed_bottom_{level}", 300, y + 450, f"footer_{level}", f"{level}_on", "vdd", "vdd", "0.6u",
              "0.13u", 1, "off: pulls the stack middle to vdd")

    # Select buffers
    sheet.mos("pmos", f"Minv_p_{level}", 600, y, f"{level}_n", level, "vdd", "vdd", "16u", "0.13u", 8,
              "drives the PMOS rail switches in a few ns")
    sheet.mos("nmos", f"Minv_n_{level}", 600, y + 100, f"{level}_n", level, "vss", "vss", "8u", "0.13u", 4, "")
    sheet.mos("pmos", f"Mbuf_p_{level}", 900, y, f"{level}_on", f"{level}_n", "vdd", "vdd", "8u", "0.13u", 4,
              "drives the NMOS rail switches")
    sheet.mos("nmos", f"Mbuf_n_{level}", 900, y + 100, f"{level}_on", f"{level}_n", "vss", "vss", "4u", "0.13u", 2, "")

sheet.write(folder / "vforce.sch")
write_symbol(folder / "vforce.sym", [("vdd", "inout"), ("vss", "inout"), ("low", "in"), ("mid", "in"), ("high", "in")],
             [("node", "inout")])
