#!/usr/bin/env python3
"""Behavioural loop with blocks swapped to transistors"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import edges, ngspice  # noqa: E402
from benchtools.context import Context  # noqa: E402

FREF = 195.3125e6
NDIV = 32
STEP = 75e-12
CYCLES = 60
LAST = 8
KVCO = 306e6
VSTART = 0.6
STAGES = {
    0: "every block behavioural, filter of ideal parts",
    1: "loopfilter cell",
    2: "loopfilter, pfd, chargepump and bias cells",
}

BEHAVIOURAL_OSCILLATOR = """
* Oscillator and divider as a phase in cycles; fb is its 32nd subharmonic
cphase phase 0 1
bphase 0 phase i = {ndiv*fref} + {kvco}*(v(vctrl) - {vstart})
bfb fb_src 0 v = {vdd}/2 * (1 + tanh(40*sin(2*pi*(v(phase)/{ndiv} - 0.5) + 1e-9)))
rfb fb_src fb 100
.ic v(phase)=0
"""

BEHAVIOURAL_DETECTOR = """
* Tri-state detector with a 150 ps reset and an ideal pump
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup one refd NULL rst upd NULL dff
adn one fbd NULL rst dnd NULL dff
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
aone one pullup
.model pullup d_pullup(load=0)
aand [upd dnd] rst and150
.model and150 d_and(rise_delay=150p fall_delay=150p)
aout [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
bpump 0 pump i = 80e-6*(v(up) - v(dn))
"""

TRANSISTOR_DETECTOR = """
* Detector, pump and bias cells, default trim code 4
xbias vdd 0 vdd ibias_vco ibias_prescaler ibias_divider ibias_converter ibias_pump ibias_buffer bias
xpfd vdd 0 vdd ref fb up upb dn dnb pfd
xpump vdd 0 ibias_pump up upb dn dnb 0 0 vdd 0 pump chargepump
"""

IDEAL_FILTER = """
* First-cut filter of ideal parts
c1 pump zero 35p
r1 zero 0 15k
c2 pump 0 1.2p
r3 pump vctrl 80k
c3 vctrl 0 0.12p
"""

CELL_FILTER = """
* Loop filter cell
xfilter 0 pump vctrl loopfilter
"""

PRESET = """
* Hold the filter at the start value until the first edges
vpreset preset 0 {vstart}
spreset preset pump hold 0 preset_switch
vhold hold 0 pwl(0 1 1n 1 1.001n 0)
.model preset_switch sw(vt=0.5 vh=0 ron=10 roff=1e11)
"""


def deck(ctx, stage):
    vdd = ctx.vdd
    lines = [f"* loop with blocks swapped to transistors, stage {stage}",
             ctx.includes(),
             f".param vdd={vdd} fref={FREF} ndiv={NDIV} kvco={KVCO} vstart={VSTART}",
             ".options method=trap rshunt=1e12",
             f"vdd vdd 0 {vdd}",
             f"vref ref_src 0 pulse(0 {vdd} {0.5 / FREF - STEP:.6e} 30p 30p {0.5 / FREF - 30e-12:.6e} {1 / FREF:.6e})",
             "rref ref_src ref 100",
             BEHAVIOURAL_OSCILLATOR,
             TRANSISTOR_DETECTOR if stage >= 2 else BEHAVIOURAL_DETECTOR,
             CELL_FILTER if stage >= 1 else IDEAL_FILTER,
             PRESET,
             ".control",
             "save v(ref) v(fb) v(vctrl)",
             f"tran 5p {(CYCLES + 1) / FREF:.6e} 0 5p",
             "set wr_singlescale",
             "wrdata swap.dat v(ref) v(fb) v(vctrl)",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="loop with blocks swapped to transistors")
    parser.add_argument("--stage", type=int, choices=sorted(STAGES), action="append",
                        help="stage to run (default: every stage)")
    ctx = Context("loop_swaps", parser=parser)
    for stage in ctx.args.stage or sorted(STAGES):
        folder = ctx.folder / f"stage{stage}"
        ctx.log(f"stage {stage}: {STAGES[stage]}")
        ngspice.run(deck(ctx, stage), folder, "swap")
        wave = ngspice.read_wrdata(folder / "swap.dat", ("ref", "fb", "vctrl"))
        ref = edges.crossings(wave["time"], wave["ref"], ctx.vdd / 2)
        fb = edges.crossings(wave["time"], wave["fb"], ctx.vdd / 2)
        offsets = edges.pair_offsets(ref, fb, 1 / FREF)
        offset, wander = edges.settled_offset(offsets, LAST)
        print(f"stage{stage}_offset_ps = {offset * 1e12:.2f}")
        print(f"stage{stage}_wander_ps = {wander * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasurementError) as error:
        print(f"loop swaps failed: {error}", file=sys.stderr)
        sys.exit(1)
