"""VCO schematic drafting"""
import math

from schematic import output_folder, save

DEFAULTS = dict(wx=28, ngx=14, wt=96, ngt=32, wd=2, ngd=1, lt=0.5,
                wv=20, ngv=20, lv=0.5, cu=16.7, wsu=10, ngsu=4, cd=133, rbl=40)
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"

folder, sizes = output_folder("vco", DEFAULTS)
lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def text(x, y, words):
    if words:
        lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def mos(kind, name, x, y, d, g, s, b, w, l, ng, note):
    symbol, model = (NMOS, "sg13_lv_nmos") if kind == "n" else (PMOS, "sg13_lv_pmos")
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X}}")
    top, bottom = (d, s) if kind == "n" else (s, d)
    label(x + 20, y - 30, top)
    label(x - 20, y, g)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, b)
    text(x + 40, y + 10, note)


def side_for(capacitance):
    """Square cap_cmim side in um for a capacitance in fF (1.5 fF/um2, 0.04 fF/um edge)."""
    area, perimeter = 1.5, 0.04 * 4
    return (-perimeter + math.sqrt(perimeter * perimeter + 4 * area * capacitance)) / (2 * area)


def cmim(name, x, y, top, bottom, capacitance, note):
    side = round(side_for(capacitance), 2)
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    text(x + 30, y + 10, note)


def rppd(name, x, y, top, bottom, length, note):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w=0.5e-6 l={length}e-6 model=rppd body=vss spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    text(x + 30, y + 10, note)


def wire(name, x, y, net, value, note):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")
    label(x, y - 30, net)
    label(x, y + 30, "vss")
    text(x + 30, y + 10, note)


# Ports in the plan's order
for index, (symbol, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ibias"),
                                       ("ipin", "enable"), ("ipin", "vctrl"), ("ipin", "band0"),
                                       ("ipin", "band1"), ("ipin", "band2"), ("ipin", "band3"),
                                       ("iopin", "outp"), ("iopin", "outn")]):
    lines.append(f"C {{{symbol}.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

text(-400, -700, "Cross-coupled NMOS LC core, tank at vdd through the external coil")

# Cross pair and tail
mos("n", "M1", 0, 0, "outp", "outn", "tail", "vss", sizes["wx"], 0.13, sizes["ngx"],
    "gm 9.4 mS at 1.2 mA, about 3x the tank loss, and sustains at slow with the bias 35% low")
mos("n", "M2", 400, 0, "outn", "outp", "tail", "vss", sizes["wx"], 0.13, sizes["ngx"],
    "matches M1")
ratio = round(sizes["wt"] / sizes["wd"])
mos("n", "M3", 200, 200, "tail", "gate_tail", "vss", "vss", sizes["wt"], sizes["lt"], sizes["ngt"],
    f"{ratio} x M4, {ratio * 0.05:.2f} mA tail; long L for output resistance")
mos("n", "M4", -400, 200, "ibias", "ibias", "vss", "vss", sizes["wd"], sizes["lt"], sizes["ngd"],
    "diode for the 50 uA bias")
wire("Cw_tail", 300, 350, "tail", "5f", "wire estimate")

# Mirror filter and enable
rppd("R1", -200, 150, "ibias", "gate_filter", 20, "10 kOhm with C1, pole near 25 MHz to quiet the tail")
cmim("C1", -200, 300, "gate_filter", "vss", 600, "600 fF")
mos("n", "M5", -50, 400, "gate_filter", "enable", "gate_tail", "vss", 1, 0.13, 1,
    "passes the mirror gate when enabled")
mos("n", "M6", -50, 550, "gate_tail", "enable_b", "vss", "vss", 1, 0.13, 1,
    "holds the tail off when disabled")
mos("p", "M7", -400, 400, "enable_b", "enable", "vdd", "vdd", 1, 0.13, 1, "enable inverter")
mos("n", "M8", -400, 550, "enable_b", "enable", "vss", "vss", 0.5, 0.13, 1, "")

# Varactors
mos("p", "M9", 700, 0, "vctrl", "outp", "vctrl", "vctrl", sizes["wv"], sizes["lv"], sizes["ngv"],
    "source, drain and well on vctrl, 2.4 band steps over 0.30 to 0.85 V at tt")
mos("p", "M10", 1000, 0, "vctrl", "outn", "vctrl", "vctrl", sizes["wv"], sizes["lv"], sizes["ngv"], "matches M9")

# Fixed tank capacitance
cmim("C2", 1300, 0, "outp", "outn", sizes["cd"], f"{sizes['cd']:.0f} fF across the tank, sets the span with the prescaler and buffer loads")
wire("Cw_outp", 1500, 0, "outp", "10f", "wire estimate, 50 um to the coil")
wire("Cw_outn", 1700, 0, "outn", "10f", "wire estimate, 50 um to the coil")

# Band bank
text(0, 700, "Band bank: a set bit opens its switch, so a higher code gives a higher frequency")
for bit in range(4):
    weight = 2 ** bit
    x0 = 1400 * bit
    y0 = 900
    mos("p", f"M{11 + 8 * bit}", x0, y0, f"switch{bit}", f"band{bit}", "vdd", "vdd", 1, 0.13, 1, "inverter")
    mos("n", f"M{12 + 8 * bit}", x0, y0 + 150, f"switch{bit}", f"band{bit}", "vss", "vss", 0.5, 0.13, 1, "")
    mos("p", f"M{13 + 8 * bit}", x0 + 300, y0, f"release{bit}", f"switch{bit}", "vdd", "vdd", 1, 0.13, 1,
        "drives the bank bias resistors")
    mos("n", f"M{14 + 8 * bit}", x0 + 300, y0 + 150, f"release{bit}", f"switch{bit}", "vss", "vss", 0.5, 0.13, 1, "")
    cmim(f"C{3 + 2 * bit}", x0 + 600, y0, "outp", f"bank_p{bit}", sizes["cu"] * weight, f"{sizes['cu'] * weight:.0f} fF")
    cmim(f"C{4 + 2 * bit}", x0 + 800, y0, "outn", f"bank_n{bit}", sizes["cu"] * weight, f"{sizes['cu'] * weight:.0f} fF")
    mos("n", f"M{15 + 8 * bit}", x0 + 600, y0 + 200, f"bank_p{bit}", f"switch{bit}", f"bank_n{bit}", "vss",
        sizes["wsu"] * weight, 0.13, sizes["ngsu"] * weight, f"{65 / weight:.0f} Ohm on, branch Q near 45 at 6.1 GHz")
    rppd(f"R{2 + 2 * bit}", x0 + 1000, y0, f"bank_p{bit}", f"release{bit}", sizes["rbl"],
         "21 kOhm, holds the open switch reverse biased")
    rppd(f"R{3 + 2 * bit}", x0 + 1200, y0, f"bank_n{bit}", f"release{bit}", sizes["rbl"], "")

save(folder / "vco.sch", lines)

# Symbol, band pins on the left and the tank on the right
pins = [("vdd", "inout"), ("vss", "inout"), ("ibias", "inout"), ("enable", "in"), ("vctrl", "in"),
        ("band0", "in"), ("band1", "in"), ("band2", "in"), ("band3", "in"), ("outp", "inout"), ("outn", "inout")]
symbol = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
          'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
          "L 4 -80 -170 80 -170 {}", "L 4 80 -170 80 170 {}", "L 4 80 170 -80 170 {}", "L 4 -80 170 -80 -170 {}",
          "T {@symname} -60 -200 0 0 0.3 0.3 {}", "T {@name} -60 175 0 0 0.2 0.2 {}"]
for index, (name, direction) in enumerate(pins[:9]):
    y = -150 + 30 * index
    symbol += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir={direction}}}",
               f"L 4 -100 {y} -80 {y} {{}}", f"T {{{name}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
for index, (name, direction) in enumerate(pins[9:]):
    y = -30 + 30 * index
    symbol += [f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={name} dir={direction}}}",
               f"L 4 80 {y} 100 {y} {{}}", f"T {{{name}}} 75 {y - 6} 0 1 0.2 0.2 {{}}"]
save(folder / "vco.sym", symbol)
