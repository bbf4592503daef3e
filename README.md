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

Every figure below is from the schematic with estimated wire loads; nothing is
drawn yet. The run that made each figure is named beside it.

RESULTS_TABLE

Rows that are not met, and every part that is not built yet, are listed in
`signoff/pending`, which CI prints.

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
| `design/` | one xschem schematic and symbol for each leaf block, the top level `clockgen.spice`, the coil model `coil.lib` |
| `benches/` | one bench script for each block, the loop bench, the behavioural loop deck and the measurement package `benchtools` |
| `signoff/` | the sign-off configuration, its bench entries, the copied limits and `pending` |
| `doc/` | design review, design notes, plots and their script |
| `tests/` | pytest tests of the measurement code |
