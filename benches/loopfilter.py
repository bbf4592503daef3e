#!/usr/bin/env python3
"""Loop filter impedance bench"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

CHECK_FREQUENCIES = (1e6, 10e6)
LEVEL = 0.6
NODE_FREQUENCY = 1e6
NEIGHBOURS = ("vforce", "chargepump", "vco", "bias")


def filter_devices(netlist):
    """Kit resistors and capacitors of the loopfilter cell, as (name, nets, model, size text)."""
    body = re.search(r"(?ims)^\.subckt\s+loopfilter\s+(.*?)^\.ends", netlist.read_text())
    if not body:
        raise ngspice.SimulationError("no loopfilter subcircuit in the netlist")
    devices = []
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) > 3 and words[0].upper().startswith("X") and "rppd" in words:
            devices.append((words[0], words[1:3], "rppd", " ".join(words[words.index("rppd") + 1:])))
        elif len(words) > 3 and words[0].upper().startswith("X") and words[3] == "cap_cmim":
            devices.append((words[0], words[1:3], "cap_cmim", " ".join(words[4:])))
    if not devices:
        raise ngspice.SimulationError("the loopfilter cell holds no kit resistor or capacitor")
    return devices


def element_deck(includes, devices):
    """Measure each lone kit device: resistors at DC, capacitors at 1 MHz."""
    lines, prints = [], []
    for name, _, model, size in devices:
        if model == "rppd":
            lines.append(f"I{name} 0 n{name} dc 1u")
            lines.append(f"{name} n{name} 0 0 rppd {size}")
            prints.append(f'echo "value_{name} = $&v(n{name})"')
        else:
            lines.append(f"V{name} n{name} 0 dc {LEVEL} ac 1")
            lines.append(f"{name} n{name} 0 cap_cmim {size}")
    resistors = "\n".join(prints)
    capacitors = "\n".join(f'let susceptance_{d[0]} = imag(i(V{d[0]}))\necho "value_{d[0]} = $&susceptance_{d[0]}"'
                           for d in devices if d[2] == "cap_cmim")
    return f"""loop filter elements alone
{includes}
{chr(10).join(lines)}
.control
op
{resistors}
ac lin 1 1meg 1meg
{capacitors}
.endc
.end
"""


def sweep_deck(includes):
    return f"""loop filter driven at the pump node
{includes}
Vdrive pump 0 dc {LEVEL} ac 1
Xfilter 0 pump vctrl loopfilter
.control
ac dec 20 10k 100meg
set wr_singlescale
wrdata sweep.txt real(i(Vdrive)) imag(i(Vdrive)) real(v(vctrl)) imag(v(vctrl))
.endc
.end
"""


def node_cell(netlist):
    """A copy of the loopfilter cell without R1 and C1, named loopfilter_nodes."""
    body = re.search(r"(?ims)^\.subckt\s+loopfilter\s+.*?^\.ends", netlist.read_text())
    if not body:
        raise ngspice.SimulationError("no loopfilter subcircuit in the netlist")
    branch = {name for name, nets, model, _ in filter_devices(netlist)
              if "vctrl" not in nets and (model == "rppd" or "pump" not in nets)}
    lines = [line for line in body.group(0).splitlines() if not line.split() or line.split()[0] not in branch]
    lines[0] = re.sub(r"(?i)^\.subckt\s+loopfilter\b", ".subckt loopfilter_nodes", lines[0])
    return "\n".join(lines) + "\n"


def node_deck(includes, cell_text):
    """Pump node and control node capacitance with the cells that sit on them in the loop.

    Both nodes are driven by the same AC voltage, so R3 carries no AC current
    and each source sees only its own node. R1 and C1 are left out of the
    filter copy because C1 through R1 reads as about 3 pF at 1 MHz.
    """
    return f"""pump node and control node capacitance
{includes}
{cell_text}
Vdd vdd 0 {{vdd}}

* bias cell, unused outputs on diode loads
Xbias vdd 0 vdd ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer bias
XMsink_prescaler ibias_prescaler ibias_prescaler 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMsink_divider ibias_divider ibias_divider 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMsink_converter ibias_converter ibias_converter 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMsink_buffer ibias_buffer ibias_buffer 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* filter without R1 and C1, forcing released, pump switches off at the default code
Vpump pump 0 dc {LEVEL} ac 1
Vctrl vctrl 0 dc {LEVEL} ac 1
Xfilter 0 pump vctrl loopfilter_nodes
Xforce vdd 0 0 0 0 pump vforce
Vupb upb 0 {{vdd}}
Vdnb dnb 0 {{vdd}}
Vtrim2 trim2 0 {{vdd}}
Xpump vdd 0 ibias_pump 0 upb 0 dnb 0 0 trim2 0 pump chargepump

* oscillator at its operating point, band 8, coil to vdd
Vband3 band3 0 {{vdd}}
Xcoil outp outn vdd 0 coil
Xvco vdd 0 ibias_vco vdd vctrl 0 0 0 band3 outp outn vco
.control
ac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}
let pump_c = -imag(i(Vpump)) / (2 * pi * {NODE_FREQUENCY:g})
let control_c = -imag(i(Vctrl)) / (2 * pi * {NODE_FREQUENCY:g})
echo "node_pump = $&pump_c"
echo "node_vctrl = $&control_c"
.endc
.end
"""


def node_values(log):
    """Pump node and control node capacitance in F from the node run's log."""
    found = dict(re.findall(r"(?m)^node_(pump|vctrl) = (\S+)$", log))
    values = {}
    for key in ("pump", "vctrl"):
        if key not in found:
            raise ngspice.SimulationError(f"the node run printed no {key} capacitance")
        value = float(found[key])
        if not np.isfinite(value) or value <= 0:
            raise ngspice.SimulationError(f"the {key} node measures {found[key]} F")
        values[key] = value
    return values


def ideal(frequency, r1, c1, c2, r3, c3):
    """Pump impedance and control-voltage transimpedance of the ideal network."""
    s = 2j * np.pi * np.asarray(frequency)
    branch3 = r3 + 1 / (s * c3)
    pump = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / branch3)
    return pump, pump / (s * c3 * branch3)


def kit_values(log, devices):
    """Sum the lone device values into R1, C1, C2, R3 and C3."""
    found = dict(re.findall(r"(?m)^value_(\S+) = (\S+)", log))
    values = {"r1": 0.0, "c1": 0.0, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    for name, nets, model, _ in devices:
        if name not in found:
            raise ngspice.SimulationError(f"no value for {name}")
        number = float(found[name])
        if not np.isfinite(number):
            raise ngspice.SimulationError(f"{name} measures {found[name]}")
        if model == "rppd":
            values["r3" if "vctrl" in nets else "r1"] += number / 1e-6
        else:
            key = "c2" if "pump" in nets else "c3" if "vctrl" in nets else "c1"
            values[key] += abs(number) / (2 * np.pi * 1e6)
    if min(values.values()) <= 0:
        raise ngspice.SimulationError(f"an element of the filter is missing: {values}")
    return values


def main():
    context = Context("loopfilter")
    includes, netlist, folder = context.includes(), context.netlist_path, context.folder
    print(f"loopfilter bench at {context.corner or 'sign-off corner'} in {folder}", file=sys.stderr)
    missing = [name for name in ("loopfilter", *NEIGHBOURS) if not context.has_cell(name)]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks the cells {', '.join(missing)}")

    # measure the lone kit devices
    devices = filter_devices(netlist)
    log = ngspice.run(element_deck(includes, devices), folder, name="elements")
    kit = kit_values(log, devices)
    print("  kit values: " + ", ".join(f"{k} {v:.4g}" for k, v in kit.items()), file=sys.stderr)

    # sweep the cell
    ngspice.run(sweep_deck(includes), folder, name="sweep")
    data = ngspice.read_wrdata(folder / "sweep.txt", ["ire", "iim", "vre", "vim"])
    frequency = data["time"]
    current = -(data["ire"] + 1j * data["iim"])
    if frequency.size < 50 or not np.all(np.isfinite(current)) or np.any(current == 0):
        raise ngspice.SimulationError("garbled sweep")
    pump = 1 / current
    control = (data["vre"] + 1j * data["vim"]) / current

    # fit the network to the sweep
    start = np.log([kit[k] for k in ("r1", "c1", "c2", "r3", "c3")])

    def residual(logs):
        model_pump, model_control = ideal(frequency, *np.exp(logs))
        errors = np.concatenate([model_pump / pump - 1, model_control / control - 1])
        return np.concatenate([errors.real, errors.imag])

    fit = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ngspice.SimulationError("the impedance fit did not converge")
    r1, c1, c2, r3, c3 = np.exp(fit.x)
    print(f"  fitted: R1 {r1:.1f}, C1 {c1:.4g}, C2 {c2:.4g}, R3 {r3:.1f}, C3 {c3:.4g}", file=sys.stderr)

    # compare the cell with the ideal network of kit values
    worst = {}
    for frequency_point in CHECK_FREQUENCIES:
        model_pump, model_control = ideal(frequency_point, *(kit[k] for k in ("r1", "c1", "c2", "r3", "c3")))
        cell_pump = np.interp(np.log(frequency_point), np.log(frequency), pump.real) \
            + 1j * np.interp(np.log(frequency_point), np.log(frequency), pump.imag)
        cell_control = np.interp(np.log(frequency_point), np.log(frequency), control.real) \
            + 1j * np.interp(np.log(frequency_point), np.log(frequency), control.imag)
        error_pump = abs(cell_pump / model_pump - 1) * 100
        error_control = abs(cell_control / model_control - 1) * 100
        worst[frequency_point] = max(error_pump, error_control)
        print(f"  {frequency_point / 1e6:g} MHz: |Z| {abs(cell_pump) / 1e3:.3f} kOhm (ideal {abs(model_pump) / 1e3:.3f}), "
              f"vctrl {abs(cell_control) / 1e3:.3f} kOhm (ideal {abs(model_control) / 1e3:.3f})", file=sys.stderr)

    # measure both nodes with their neighbours
    nodes = node_values(ngspice.run(node_deck(includes, node_cell(netlist)), folder, name="nodes"))
    print(f"  pump node {nodes['pump'] * 1e12:.4f} pF, vctrl {nodes['vctrl'] * 1e12:.4f} pF "
          f"at {NODE_FREQUENCY / 1e6:g} MHz", file=sys.stderr)

    # report
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"r3_kohm = {r3 / 1e3:.4f}")
    print(f"filter_c3_pf = {c3 * 1e12:.4f}")
    print(f"pump_node_pf = {nodes['pump'] * 1e12:.4f}")
    print(f"c3_pf = {nodes['vctrl'] * 1e12:.4f}")
    print(f"kit_r1_kohm = {kit['r1'] / 1e3:.4f}")
    print(f"kit_c1_pf = {kit['c1'] * 1e12:.4f}")
    print(f"z1mhz_error_pct = {worst[1e6]:.3f}")
    print(f"z10mhz_error_pct = {worst[10e6]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"loopfilter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
