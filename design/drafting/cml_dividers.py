"""CML divide-by-two schematic drafting"""
import json
from pathlib import Path

from schematic import HEADER, SYMBOL_HEADER, PORT_SYMBOLS, output_folder, save

OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "two": {"P": (0, -30), "M": (0, 30)},
}


class Sheet:
    """Devices placed six to a row in the order they are added."""

    def __init__(self):
        self.lines = list(HEADER)
        self.count = 0
        self.x = 0
        self.y = 0
        self.column = 0

    def next_label(self):
        self.count += 1
        return f"l{self.count}"

    def place(self):
        x, y = self.x, self.y
        self.column += 1
        if self.column == 6:
            self.column = 0
            self.x = 0
            self.y += 260
        else:
            self.x += 420
        return x, y

    def new_row(self, step):
        self.column = 0
        self.x = 0
        self.y += step

    def label(self, x, y, net, flip=False):
        rotation = "0 1" if flip else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {{name={self.next_label()} lab={net}}}")

    def device(self, symbol, kind, attributes, pins, note):
        x, y = self.place()
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in pins.items():
            dx, dy = OFFSETS[kind][pin]
            self.label(x + dx, y + dy, net, flip=dx > 0)
        self.lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    def nmos(self, name, w, l, ng, d, g, s, note, b="vss"):
        self.device("sg13g2_pr/sg13_lv_nmos.sym", "nmos",
                    f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X",
                    {"D": d, "G": g, "S": s, "B": b}, note)

    def pmos(self, name, w, l, ng, d, g, s, note, b="vdd"):
        self.device("sg13g2_pr/sg13_lv_pmos.sym", "pmos",
                    f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X",
                    {"D": d, "G": g, "S": s, "B": b}, note)

    def rppd(self, name, w, l, top, bottom, note):
        self.device("sg13g2_pr/rppd.sym", "two",
                    f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1",
                    {"P": top, "M": bottom}, note)

    def cmim(self, name, w, l, top, bottom, note):
        self.device("sg13g2_pr/cap_cmim.sym", "two",
                    f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X",
                    {"P": top, "M": bottom}, note)

    def wire(self, net, value, note="wire estimate"):
        self.device("capa.sym", "two",
                    f"name=Cw_{net} m=1 value={value} footprint=1206 device=\"wire load\"",
                    {"P": net, "M": "vss"}, note)

    def ports(self, ports):
        for index, (direction, net) in enumerate(ports):
            self.lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -400 {-400 + 20 * index} 0 0 {{name=p{index} lab={net}}}")

    def text(self, body, x, y, size=0.3):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def latch(sheet, prefix, sizes, d, d_bar, clock, clock_bar, q, q_bar, tail_gate, label, wire_q):
    """One CML D-latch that tracks d while clock is high and holds while clock_bar is high."""
    tail = f"{prefix}_tail"
    sample = f"{prefix}_sample"
    hold = f"{prefix}_hold"
    sheet.text(label, sheet.x, sheet.y - 60, 0.4)
    sheet.pmos(f"M{prefix}_load_p", sizes["load_w"], sizes["load_l"], sizes["load_ng"], q, "vss", "vdd", sizes["load_note"])
    sheet.pmos(f"M{prefix}_load_n", sizes["load_w"], sizes["load_l"], sizes["load_ng"], q_bar, "vss", "vdd", sizes["load_note"])
    sheet.nmos(f"M{prefix}_sample_p", sizes["sample_w"], sizes["pair_l"], sizes["sample_ng"], q_bar, d, sample, sizes["sample_note"])
    sheet.nmos(f"M{prefix}_sample_n", sizes["sample_w"], sizes["pair_l"], sizes["sample_ng"], q, d_bar, sample, sizes["sample_note"])
    sheet.nmos(f"M{prefix}_hold_p", sizes["hold_w"], sizes["pair_l"], sizes["hold_ng"], q_bar, q, hold, sizes["hold_note"])
    sheet.nmos(f"M{prefix}_hold_n", sizes["hold_w"], sizes["pair_l"], sizes["hold_ng"], q, q_bar, hold, sizes["hold_note"])
    sheet.nmos(f"M{prefix}_clock_p", sizes["clock_w"], sizes["clock_l"], sizes["clock_ng"], sample, clock, tail, sizes["clock_note"])
    sheet.nmos(f"M{prefix}_clock_n", sizes["clock_w"], sizes["clock_l"], sizes["clock_ng"], hold, clock_bar, tail, sizes["clock_note"])
    sheet.nmos(f"M{prefix}_tail", sizes["tail_w"], sizes["tail_l"], sizes["tail_ng"], tail, tail_gate, "vss", sizes["tail_note"])
    sheet.wire(q, wire_q, "wire estimate, latch output to its loads")
    sheet.wire(q_bar, wire_q, "wire estimate, latch output to its loads")
    sheet.wire(sample, "1f", "wire estimate")
    sheet.wire(hold, "1f", "wire estimate")

    # Start the next latch on a fresh row
    if sheet.column:
        sheet.new_row(320)
    else:
        sheet.y += 60


def divider(folder, name, sizes, coupled):
    sheet = Sheet()
    sheet.ports([("inout", "vdd"), ("inout", "vss"), ("inout", "ibias"), ("in", "clkp"), ("in", "clkn"),
                 ("out", "outp"), ("out", "outn")])
    sheet.text(sizes["title"], -400, -480, 0.5)

    # Couple the prescaler clock from the tank and bias it from ibias
    if coupled:
        clock_p, clock_n = "gate_p", "gate_n"
        sheet.text("Clock coupling and bias", sheet.x, sheet.y - 60, 0.4)
        sheet.cmim("C_couple_p", sizes["couple_w"], sizes["couple_l"], clock_p, "clkp", sizes["couple_note"])
        sheet.cmim("C_couple_n", sizes["couple_w"], sizes["couple_l"], clock_n, "clkn", sizes["couple_note"])
        sheet.wire("clkp", sizes["bottom_plate"], "bottom plate estimate of the coupling capacitor, on the tank side")
        sheet.wire("clkn", sizes["bottom_plate"], "bottom plate estimate of the coupling capacitor, on the tank side")
        sheet.rppd("R_gate_p", sizes["gate_r_w"], sizes["gate_r_l"], "ibias", clock_p, sizes["gate_r_note"])
        sheet.rppd("R_gate_n", sizes["gate_r_w"], sizes["gate_r_l"], "ibias", clock_n, sizes["gate_r_note"])
        sheet.rppd("R_level", sizes["level_w"], sizes["level_l"], "ibias", "mirror", sizes["level_note"])
        sheet.cmim("C_level", sizes["decouple_w"], sizes["decouple_l"], "ibias", "vss", sizes["decouple_note"])
        sheet.wire(clock_p, "2f", "wire estimate, coupling capacitor to clock pair")
        sheet.wire(clock_n, "2f", "wire estimate, coupling capacitor to clock pair")
        diode_drain = "mirror"
    else:
        clock_p, clock_n = "clkp", "clkn"
        diode_drain = "ibias"
        sheet.text("Bias", sheet.x, sheet.y - 60, 0.4)
    sheet.nmos("M_diode", sizes["diode_w"], sizes["tail_l"], sizes["diode_ng"], diode_drain, diode_drain, "vss", sizes["diode_note"])
    sheet.new_row(320)

    # Master and slave latches
    latch(sheet, "master", sizes, "outn", "outp", clock_p, clock_n, "master_q", "master_qb", diode_drain,
          "Master latch, tracks when clkp is high", sizes["wire_q"])
    latch(sheet, "slave", sizes, "master_q", "master_qb", clock_n, clock_p, "outp", "outn", diode_drain,
          "Slave latch, tracks when clkn is high", sizes["wire_out"])
    save(folder / f"{name}.sch", sheet.lines)
    write_symbol(folder, name)


def write_symbol(folder, name):
    pins = [("vdd", "inout", "left"), ("vss", "inout", "left"), ("ibias", "inout", "left"),
            ("clkp", "in", "left"), ("clkn", "in", "left"), ("outp", "out", "right"), ("outn", "out", "right")]
    lines = SYMBOL_HEADER + ["L 4 -80 -90 80 -90 {}", "L 4 80 -90 80 90 {}", "L 4 80 90 -80 90 {}",
                             "L 4 -80 90 -80 -90 {}", "T {@symname} -60 -120 0 0 0.3 0.3 {}",
                             "T {@name} -60 95 0 0 0.2 0.2 {}"]
    left = 0
    right = 0
    for pin, direction, side in pins:
        if side == "left":
            y = -70 + 30 * left
            left += 1
            lines += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={pin} dir={direction}}}",
                      f"L 4 -100 {y} -80 {y} {{}}", f"T {{{pin}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
        else:
            y = -30 + 30 * right
            right += 1
            lines += [f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={pin} dir={direction}}}",
                      f"L 4 80 {y} 100 {y} {{}}", f"T {{{pin}}} 75 {y - 6} 0 1 0.2 0.2 {{}}"]
    save(folder / f"{name}.sym", lines)


folder = output_folder("prescaler and cml_divider")
blocks = json.loads((Path(__file__).parent / "cml_dividers.json").read_text())
for block, sizes in blocks.items():
    divider(folder, block, sizes, coupled=(block == "prescaler"))
