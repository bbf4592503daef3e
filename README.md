# crosspair-lc-clockgen

An integer-N LC clock synthesiser for IHP SG13G2 at 1.2 V. It multiplies a
187.5 to 196.875 MHz reference by 32 to clock a data converter at 6.0 to
6.3 GHz, from -40 to 125 C. The oscillator is an NMOS cross-coupled LC pair
with PMOS varactors and a 4-bit MIM band bank. The feedback divider starts with
a CML divide-by-two whose PMOS loads replace resistors and whose sample pair has
twice the W/L of its hold pair.

```
 ref --> pfd --> chargepump --> loopfilter --> vco (+ coil) --+--> outbuf --> converter clock input
  |       ^          ^ trim          ^ vforce       ^ band      |
  |       |          |               |              |           v
  |       +-- tspc <- tspc <- tspc <- cml_to_cmos <- cml_divider <- prescaler
  |          (/2)    (/2)    (/2)                     (/2)           (/2)
  |            +--> tspc (/2) --> frequency counter
  +--> tspc (/2) = logic clock
                 bias (beta multiplier) feeds every analog block
```

## Results

Every figure comes from the schematics with estimated wire loads, because no
block is drawn yet. The model, the logic and the flow are not built, so their
rows (jitter, bandwidth, phase margin, lock time, model agreement, logic bench,
reset test, slack and routing) have no figure yet. The rows from bias_start
down are the project's own, and the others are the specification's.

Made by `doc/plots/results_table.py` from `signoff run signoff/clockgen.toml, in .ci/run on a clean clone`. A range is the least and greatest of the mismatch samples, and a blank cell is a corner that the row does not cover.

| Row | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|
| range_low | 5.6664 | 5.4839 | 5.8399 | GHz | schematic |
| range_high | 6.7146 | 6.5097 | 6.8883 | GHz | schematic |
| band_overlap | 0.583 | 0.491 | 0.671 | band | schematic |
| prescaler_range |  | 0 |  | points | schematic |
| ref_spur | -93.4 | -95.78 | -90.47 | dBc | schematic |
| ref_spur_stretch | -93.4 | -95.78 | -90.47 | dBc | schematic |
| static_error | 17.726 | 27.044 | 19.685 | ps | schematic |
| static_error_mismatch | 16.509 to 31.578 | 25.644 to 43.702 | 15.185 to 20.273 | ps | schematic |
| power | 12.688 |  |  | mW | schematic |
| lock_typical | 23.19 |  |  | ps | schematic |
| settle_typical | 3.26 |  |  | ps | schematic |
| lock_corners | 23.19 | 32.52 | 12.64 | ps | schematic |
| settle_corners | 3.26 | 5.03 | 3.71 | ps | schematic |
| bias_start | 168.5 | 215.5 | 132.5 | ns | schematic |
| vforce_settle | 81.49 | 102.02 | 67.77 | ns | schematic |
| divider_count | 0 | 0 | 0 | points | schematic |
| converter_duty | 49.99 | 49.43 | 50.08 | % | schematic |
| tspc_count | 0 | 0 | 0 | points | schematic |
| buffer_swing | 424.2 | 397.5 | 418.5 | mV | schematic |
| filter_r1 | 15.0013 | 16.7493 | 13.4439 | kOhm | schematic |
| filter_c1 | 35.0671 | 38.5806 | 31.5606 | pF | schematic |

The loop rows come from `benches/loop.py` (lock_typical, settle_typical,
lock_corners, settle_corners and power). The same bench by hand
(`python3 benches/loop.py --corner tt`) gave the same figures and the lock
transient below.

Rows that are not met, and every part that is not built yet, are listed in
`signoff/pending`, which CI prints.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## Loop bench

The loop bench (`benches/loop.py`) runs the whole loop on transistors at one
corner, with the coil model and the converter clock input model. It finds the
band and control voltage for 6.25 GHz (reference 195.3125 MHz) on the
oscillator bench, then runs the loop for 14 ns with the filter held at that
voltage from a bench source, so that the varactors' charge settles while the
oscillator starts. It corrects the voltage until the tank runs within 1 MHz of
6.25 GHz in the loop itself. The control node is let go at 6 ns and the pump
node at 14 ns, and the detector is enabled half a reference period before the
first reference edge, which leads a divided-clock edge by 75 ps. The loop then
runs 60 reference cycles with `method=trap` and a 3.2 ps maximum step (50 a
cycle). It prints `lock_offset_ps` (magnitude of the mean offset of the last
8 cycles), `lock_wander_ps` (their spread) and `power_mw` (supply power over
the same cycles). A corner took 727 to 797 s of CPU in the hand runs that the
design notes record.

## Sign-off

The project needs the `signoff` command on the PATH. `signoff run
signoff/clockgen.toml` runs every bench at the specification's corners and
holds each figure to the locked limits in `signoff/clockgen.limits.toml`. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, so the design is not signed off.

## Building and testing

You need ngspice 45, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`, and
Python 3.11 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic in `design/` to `build/netlist/` |
| `make test` | runs the pytest tests of the measurement code (the test command) |
| `make bench BENCH=osc CORNER=slow` | runs one bench at one corner through `signoff sim` |
| `make signoff` | runs the whole sign-off, as CI does |
| `make plots` | redraws the datasheet plots from hand runs of the osc and loop benches |
| `bash .ci/run` | installs the packages, builds, tests and signs off, as CI does |

A command bench also runs by hand, for example `python3 benches/loop.py
--corner tt`, and then works in `build/runs/loop/tt/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one xschem schematic and symbol for each leaf block, generated by its script in `design/drafting/`, the top level `clockgen.spice` and the coil model `coil.lib` |
| `benches/` | one bench script for each block, the loop bench, the staged behavioural loop (`loop_swaps.py`) and the measurement package `benchtools` |
| `signoff/` | the sign-off configuration, its bench entries, the copied limits and `pending` |
| `doc/` | design review, design notes, plots and their script |
| `tests/` | pytest tests of the measurement code |
