#!/usr/bin/env python3
"""Bias delivery bench"""

import math
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
from benchtools import ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402
import bias  # noqa: E402

TOP = BENCHES.parent / "design" / "clockgen.spice"

# Mid band code and the loop bench's pump trim
BAND = 8
TRIM = 4

# Shunt and iteration limit of the loop bench's transistor run. The direct and gmin-stepped operating
# points fail on the top level, and ngspice reaches it by source stepping.
OPTIONS = "rshunt=1e11 itl1=500"


def joined_lines(text):
    """Lines of a netlist with continuation lines joined and comments dropped."""
    text = re.sub(r"\s*\n\+\s*", " ", text)
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def cell_pins(netlist, name):
    """Pin names of one subcircuit of the netlist in use."""
    for line in joined_lines(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:]]
    raise ngspice.SimulationError(f"the netlist holds no {name} cell")


def top_level(text):
    """Ports and instances of the clockgen subcircuit, each instance as a word list."""
    lines = joined_lines(text)
    heads = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+clockgen\s", line, re.I)]
    if len(heads) != 1:
        raise ngspice.SimulationError(f"{TOP.name} holds {len(heads)} clockgen subcircuits, one expected")
    ports, instances = lines[heads[0]].split()[2:], []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            return [port.lower() for port in ports], instances
        instances.append(line.lower().split())
    raise ngspice.SimulationError(f"the clockgen subcircuit in {TOP.name} has no .ends")


def bias_routes(netlist, instances):
    """For each bias output, its net in the top level and the block instance whose ibias pin it feeds."""
    feeders = [words for words in instances if words[-1] == "bias"]
    if len(feeders) != 1:
        raise ngspice.SimulationError(f"the top level holds {len(feeders)} bias cells, one expected")
    feeder = feeders[0]
    pins = cell_pins(netlist, "bias")
    if len(pins) != len(feeder) - 2:
        raise ngspice.SimulationError(f"{feeder[0]} has {len(feeder) - 2} nets for the bias cell's {len(pins)} pins")
    nets = dict(zip(pins, feeder[1:-1]))

    # Find the single block pin on each output net
    routes = {}
    for name in bias.OUTPUTS:
        net = nets.get(f"ibias_{name}")
        if net is None:
            raise ngspice.SimulationError(f"the bias cell has no pin ibias_{name}")
        sinks = []
        for words in instances:
            if words is feeder:
                continue
            block_pins = cell_pins(netlist, words[-1])
            sinks += [(words[0], block_pins[index]) for index, word in enumerate(words[1:-1])
                      if word == net and index < len(block_pins)]
        if len(sinks) != 1 or sinks[0][1] != "ibias":
            raise ngspice.SimulationError(f"net {net} reaches {sinks}, one ibias pin expected")
        routes[name] = (net, sinks[0][0])
    return feeder[0], routes


def sensed_top(text, feeder, routes):
    """The top level with a 0 V source between each bias output and the block it feeds."""
    lines = joined_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == feeder:
            lookup = {net: f"{net}_out" for net, _ in routes.values()}
            lines[index] = " ".join(lookup.get(word.lower(), word) for word in words)
    sources = [f"vsense_{name} {net}_out {net} 0" for name, (net, _) in routes.items()]
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:ends] + ["* Sense sources of the bias delivery bench"] + sources + lines[ends:]) + "\n"


def diode_deck(includes):
    outputs = " ".join(f"ibias_{name}" for name in bias.OUTPUTS)
    prints = []
    for name in bias.OUTPUTS:
        prints += [f'echo "diode_{name} = $&i(Vsense_{name})"', f'echo "diode_pin_{name} = $&v(ibias_{name})"']
    body = "\n".join(prints)
    return f"""bias outputs into the bias bench's diode loads
{includes}
Vdd vdd 0 {{vdd}}
Venable enable 0 {{vdd}}
Xbias vdd 0 enable {outputs} bias
{bias.loads()}
.control
op
{body}
.endc
.end
"""


def loop_deck(includes, top_path, ports, routes, vdd):
    """The top level held at the loop's operating point at lock, every bias output sensed."""
    # Park the detector, as the loop bench's operating point does. Enabled in a DC run, it settles
    # with one output latched high, since no edge resets it, where at lock both sit low between edges.
    levels = {"enable_bias": vdd, "enable_vco": vdd, "enable_buf": vdd, "enable_pfd": 0.0, "ref": 0.0,
              "force_low": 0.0, "force_mid": vdd, "force_high": 0.0}

    # Tie band and trim codes
    levels.update({f"band{bit}": vdd * ((BAND >> bit) & 1) for bit in range(4)})
    levels.update({f"trim{bit}": vdd * ((TRIM >> bit) & 1) for bit in range(4)})
    missing = sorted((set(levels) | {"vdd", "vss", "tankp", "tankn", "clkoutp", "clkoutn"}) - set(ports))
    if missing:
        raise ngspice.SimulationError(f"the clockgen subcircuit has no ports {missing}")
    nets = ["0" if port == "vss" else port for port in ports]

    # Read each sense source, each pin and the pump's state
    prints = []
    for name, (net, _) in routes.items():
        prints += [f"let delivered_{name} = i(v.xtop.vsense_{name})",
                   f'echo "delivered_{name} = $&delivered_{name}"',
                   f'echo "pin_{name} = $&v(xtop.{net})"']
    prints += ['echo "node_up = $&v(xtop.up)"', 'echo "node_dn = $&v(xtop.dn)"',
               'echo "node_pump = $&v(pump)"', 'echo "node_vctrl = $&v(vctrl)"']
    lines = [
        "clock synthesiser top level at the loop's operating point",
        includes.rstrip(),
        f".include {top_path}",
        f".options {OPTIONS}",
        "",
        f"vdd vdd 0 {vdd}",
        *(f"v{port} {port} 0 {level:.4f}" for port, level in levels.items()),
        "",
        "* Top level, coil and converter clock input as in the loop bench",
        f"xtop {' '.join(nets)} clockgen",
        "xcoil tankp tankn vdd 0 coil",
        "xload_p clkoutp 0 cap_cmim w=8.13u l=8.13u",
        "xload_n clkoutn 0 cap_cmim w=8.13u l=8.13u",
        "xterm clkoutp clkoutn 0 rppd w=1u l=7.47u",
        "",
        ".control",
        "op",
        *prints,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def op_values(log_text, keys):
    """Values that a deck echoed as 'key = number', one for each key, all finite."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in keys:
            if words[0] in found:
                raise ngspice.SimulationError(f"{words[0]} echoed twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise ngspice.SimulationError(f"unparsed operating point line: {line.strip()}") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise ngspice.SimulationError(f"operating point gives no {', '.join(missing)}")
    bad = [key for key in keys if not math.isfinite(found[key])]
    if bad:
        raise ngspice.SimulationError(f"non-finite {', '.join(bad)}")
    return found


def deviations(diode, delivered):
    """Deviation of each delivered current from its diode-load figure in %, and the worst output."""
    percent = {}
    for name, reference in diode.items():
        if not reference > 0:
            raise ngspice.SimulationError(f"ibias_{name} carries {reference:.4g} A into its diode load")
        percent[name] = (delivered[name] - reference) / reference * 100
    worst = max(percent, key=lambda name: abs(percent[name]))
    return percent, worst


def main():
    context = Context("bias_delivery")
    includes, folder = context.includes(), context.folder
    context.log(f"bias delivery bench at {context.corner or 'sign-off corner'} in {folder}")

    # Check the top level's cells and bias routes
    text = TOP.read_text()
    ports, instances = top_level(text)
    cells = sorted({words[-1] for words in instances})
    absent = [cell for cell in cells if not context.has_cell(cell)]
    if absent:
        raise ngspice.SimulationError(f"the netlist in use holds no {', '.join(absent)}")
    feeder, routes = bias_routes(context.netlist, instances)
    context.log("bias routes: " + ", ".join(f"ibias_{name} -> {block}" for name, (_, block) in routes.items()))

    # Read the bias bench's figure
    context.log("diode loads: operating point")
    log = ngspice.run(diode_deck(includes), folder, name="diode")
    keys = [f"diode_{name}" for name in bias.OUTPUTS] + [f"diode_pin_{name}" for name in bias.OUTPUTS]
    diode_values = op_values(log, keys)

    # Read the currents that the blocks take
    context.log("top level: operating point")
    top_path = folder / "clockgen_sensed.spice"
    top_path.write_text(sensed_top(text, feeder, routes))
    log = ngspice.run(loop_deck(includes, top_path.resolve(), ports, routes, context.vdd), folder, name="delivery")
    keys = ([f"delivered_{name}" for name in bias.OUTPUTS] + [f"pin_{name}" for name in bias.OUTPUTS]
            + ["node_up", "node_dn", "node_pump", "node_vctrl"])
    loop_values = op_values(log, keys)
    context.log(f"top level: pump {loop_values['node_pump']:.4f} V, vctrl {loop_values['node_vctrl']:.4f} V, "
                f"up {loop_values['node_up']:.3f} V, dn {loop_values['node_dn']:.3f} V")
    if max(loop_values["node_up"], loop_values["node_dn"]) > context.vdd / 2:
        raise ngspice.SimulationError("the detector drives the pump at the operating point; the pump is not idle")

    # Compare each output
    diode = {name: diode_values[f"diode_{name}"] for name in bias.OUTPUTS}
    delivered = {name: loop_values[f"delivered_{name}"] for name in bias.OUTPUTS}
    percent, worst = deviations(diode, delivered)
    context.log(f"{'output':<10} {'block':<11} {'diode uA':>9} {'load V':>7} {'delivered uA':>13} {'pin V':>7} "
                f"{'deviation %':>12}")
    for name in bias.OUTPUTS:
        context.log(f"{name:<10} {routes[name][1]:<11} {diode[name] * 1e6:9.2f} "
                    f"{diode_values[f'diode_pin_{name}']:7.4f} {delivered[name] * 1e6:13.2f} "
                    f"{loop_values[f'pin_{name}']:7.4f} {percent[name]:+12.3f}")
    context.log(f"delivery_worst = {worst} ({percent[worst]:+.3f} %)")

    # Report
    print(f"delivery_error_pct = {abs(percent[worst]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"bias delivery bench failed: {error}", file=sys.stderr)
        sys.exit(1)
