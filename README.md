# crosspair-lc-clockgen

An integer-N LC clock synthesiser for IHP SG13G2 at 1.2 V. It multiplies a
187.5 to 196.875 MHz reference by 32 to clock a data converter at 6.0 to
6.3 GHz, from -40 to 125 C. The oscillator is an NMOS cross-coupled LC pair
with PMOS varactors and a 4-bit MIM band bank. The feedback divider starts with
a CML divide-by-two whose PMOS loads replace resistors and whose sample pair has
twice the W/L of its hold pair. Logic clocked at half the reference starts the
loop, searches the band, measures the oscillator gain, trims the pump current
and reports lock.

```
 ref --> pfd --> chargepump --> loopfilter --> vco (+ coil) --+--> outbuf --> converter clock input
  |       ^          ^ trim          ^ vforce       ^ band      |
  |       |          |               |              |           v
  |       +-- tspc <- tspc <- tspc <- cml_to_cmos <- cml_divider <- prescaler
  |          (/2)    (/2)    (/2)                     (/2)           (/2)
  |            +--> tspc (/2) --> phase capture --+
  +--> tspc (/2) = logic clock --> sequencer, band search, trim, lock detect, registers
                 bias (beta multiplier) feeds every analog block
```

## Quick start

On a fresh machine with ngspice 45, xschem, Icarus Verilog 13, Verilator and
the IHP SG13G2 PDK under `$PDK_ROOT`, two commands run the main job and the
tests. Each one installs the Python packages of `requirements.txt` when they
are missing and says which tool or kit is missing.

| Command | What it does |
|---|---|
| `make run` | fits the model at tt from the block benches, locks it from reset under the logic at three references, then fits it again and makes the loop bench's two runs from the model's settled state (13.5 CPU minutes at tt in the clean-clone run of 1925c1d) |
| `make test` | runs the pytest tests of the model, the measurement code and the cocotb helpers |

`make run CORNER=slow` runs the same at another corner. The model also runs
alone at any reference, from a parameter set that a bench wrote
(`python3 -m model --params build/runs/model/tt/params.json --fref 190e6`), and
prints the band, the trim and the lock time, or the failure status. It works in
`build/runs/lock/CORNER/FREF` (the corner that the parameter set names), and
exits with status 2 when the loop does not lock.

## Results

The table is from a clean-clone CI run, which simulated the prescaler from its
extracted layout and every other block from its schematic with estimated wire
loads. The column "Source" names where each row comes from: the model fitted
to the block benches at the same corner, the RTL, the routed logic, or a
transistor bench of the schematics, with the extracted prescaler where the
bench holds it. The loop bench's rows also name their run. The jitter is an
estimate from the oscillator's impulse sensitivity function and the `.noise`
of every generator of oscillator, pump and filter, shaped by the model's loop
with the reference taken as noiseless. A stretch row reads met or missed
against its own limit and gates nothing. The specification's rows come first,
and the project's own follow from bias_start. The crossings are in the design
notes, each with the run that made it. The datasheet (`doc/datasheet.rst`)
gives the same rows with their limits, power by block and area.

Made by `doc/plots/results_table.py` from `signoff run signoff/clockgen.toml, in .ci/run on a clean clone of commit 3a6545b`. A range is the least and greatest of the mismatch samples, a blank cell is a corner that the row does not cover, and "not given" is a corner where the bench withheld the figure. bandwidth is the closed-loop -3 dB frequency, and phase_margin is read at the open-loop unity-gain crossover.

| Row | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| range_low | 5.6412 | 5.4657 | 5.8112 | GHz | schematic, extracted prescaler |
| range_high | 6.669 | 6.4756 | 6.8317 | GHz | schematic, extracted prescaler |
| band_overlap | 0.59 | 0.502 | 0.674 | band | schematic, extracted prescaler |
| prescaler_range |  | 0 |  | points | schematic, extracted prescaler |
| jitter | 1.0551 | 0.6133 | 0.885 | ps | model, estimate |
| jitter_stretch (stretch: met, gates nothing) | 1.0551 | 0.6133 | 0.885 | ps | model, estimate |
| bandwidth | 2.4941 to 3.0622 | 2.4356 to 2.8986 | 2.5484 to 2.9959 | MHz | model |
| phase_margin | 58.54 to 60.23 | 57.72 to 59.6 | 59.5 to 60.13 | deg | model |
| lock_time | 10.53 to 11.397 | 10.53 to 11.397 | 10.855 to 11.397 | us | model |
| ref_spur | -83.51 | -84.91 | -82.04 | dBc | schematic, extracted prescaler |
| ref_spur_stretch (stretch: met, gates nothing) | -83.51 | -84.91 | -82.04 | dBc | schematic, extracted prescaler |
| static_error | 16.938 | 16.651 | 14.206 | ps | schematic |
| static_error_mismatch | 12.036 to 31.988 | 12.765 to 32.213 | 8.895 to 26.569 | ps | schematic |
| power | 13.626 |  |  | mW | schematic, extracted prescaler (transistor run) |
| lock_typical | 2.07 |  |  | ps | schematic, extracted prescaler (transistor run) |
| settle_typical | 1.49 |  |  | ps | schematic, extracted prescaler (transistor run) |
| lock_corners | 2.07 | 6.67 | 3.69 | ps | schematic, extracted prescaler (transistor run) |
| settle_corners | 1.49 | 1.74 | 1.42 | ps | schematic, extracted prescaler (transistor run) |
| model_agreement | 7.59 | 6.63 | 11.15 | % | model against both loop runs |
| logic_bench | 0 |  |  | tests | RTL |
| logic_reset | 0 |  |  | outputs | RTL |
| flow_setup | 0.06 |  |  | ns | routed logic |
| flow_hold | 0.1 |  |  | ns | routed logic |
| flow_drc | 0 |  |  | violations | routed logic |
| bias_start | 310.5 | 362.5 | 254.5 | ns | schematic |
| startup_tank_error | 0.1642 | 0.1196 | 0.1883 | MHz | schematic, extracted prescaler (start-up runs) |
| startup_tank_drift | 0.1366 | 0.0962 | 0.1688 | MHz | schematic, extracted prescaler (start-up runs) |
| startup_tank_error_ff_hot (at 1.14 V, 125 C) |  |  | 0.5437 | MHz | schematic, extracted prescaler (start-up runs) |
| startup_tank_drift_ff_hot (at 1.14 V, 125 C) |  |  | 0.5232 | MHz | schematic, extracted prescaler (start-up runs) |
| startup_tank_error_ss_cold (at 1.14 V, -40 C) |  | 0.0749 |  | MHz | schematic, extracted prescaler (start-up runs) |
| startup_tank_drift_ss_cold (at 1.14 V, -40 C) |  | 0.0501 |  | MHz | schematic, extracted prescaler (start-up runs) |
| vforce_settle | 34.94 | 38.91 | 49.19 | ns | schematic |
| divider_count | 0 | 0 | 0 | points | schematic, extracted prescaler |
| converter_duty | 49.99 | 49.47 | 50.07 | % | schematic |
| tspc_count | 0 | 0 | 0 | points | schematic |
| buffer_swing | 423.4 | 397.2 | 417.4 | mV | schematic |
| filter_r1 | 15.0014 | 16.7494 | 13.444 | kOhm | schematic |
| filter_c1 | 35.0671 | 38.5806 | 31.5605 | pF | schematic |
| pump_node | 1.0376 | 1.0763 | 1.0055 | pF | schematic |
| control_node | 1.1091 | 1.2123 | 1.0096 | pF | schematic |
| lock_drift | 0.79 | 0.75 | 0.65 | ps | schematic, behavioural oscillator and dividers (settling run) |
| offset_vs_pump | 7.21 | 8.29 | 5.09 | ps | schematic, behavioural oscillator and dividers (settling run) |
| vctrl_ripple | 12.13 | 9.5 | 15.11 | mV | schematic, extracted prescaler (transistor run) |
| loop_spur | -82.38 | -82.79 | -81.82 | dBc | schematic, extracted prescaler (transistor run) |
| transistor_count | 0 | 0 | 0 | periods | schematic, extracted prescaler (transistor run) |
| transistor_correction | 28.3 | 23.9 | 38.1 | % | schematic, extracted prescaler (transistor run) |
| prescaler_sensitivity | 57.7 | 90.5 | 29.2 | mV | schematic, extracted prescaler |
| prescaler_margin | 57.7 | 90.5 | 29.2 | mV | schematic, extracted prescaler |
| prescaler_margin_ff_hot (at 1.14 V, 125 C) |  |  | 545.8 | mV | schematic, extracted prescaler |
| bias_delivery | 0.61 | 1.082 | 0.47 | % | schematic, extracted prescaler |
| bringup | 0 | 0 | 0 | runs | model |

The static phase error rows hold for reference edges of 30 ps through 100 Ohm,
as the pump bench drives ref. A slower edge adds to the static phase error, and
an edge of about 300 ps fails the limit at the slow corner (design notes).

In that run the whole transistor loop settled after six, fourteen and five
windows at tt, slow and fast, started by initial conditions alone with no
bench switch, source or capacitor on any node of the loop, and with the
routed logic's input loads on div8 and div16. The loop ran with the
oscillator's tail gate filtered below the loop and free of any bench store,
and the prescaler's and buffer's bias filtered too (design review, V18 and
V26 to V28). The start-up rows hold the tank within a quarter count
(1.5 MHz) at the first search window and over the search and gain windows at
every corner and at ff, 1.14 V, 125 C and ss, 1.14 V, -40 C.

The loop rows come from the loop bench's two runs. No bench switch, source
or capacitor holds a node of the loop in either. The whole loop on
transistors starts C1, the pump node, vctrl and the varactor wells at the
settling run's control voltage by initial conditions, parks the detector
while the tank starts, reads the parked tank, and then places the reference
on the pump's balance (the offset at which the static run's pump stores no
charge) ahead of the parked fb edges and enables the detector.
The run is settled once the mean offsets of windows 16 cycles apart agree
within 1 ps, the tank lies within 0.1 MHz of its target over the last eight
periods and within 0.05 MHz of the window before, at most twenty windows (80
cycles) after the release; the slow mode that the start leaves decays by
about a fifth a window at slow. The lock offset and spread, the power, the
ripple and the reference spur (from the control voltage's component at the
reference frequency and the oscillator's gain) are read over the last eight
settled cycles, and are not given when the windows run out first; the bench
then prints `transistor_settled = 0`, `settled_windows` and the last window's
offset, `settled_offset_ps`. The count of tank cycles per fb period and the
share of the phase error corrected are read on the ten cycles after a 75 ps
step that follows; the share, and the model's agreement, which compares the
model with those ten cycles too, are given only when the run settled, because
both are read against the offset before the step. The drift and the comparison with the pump's own balance
are read on the settling run, which keeps the detector, pump, filter and
bias on transistors with a behavioural oscillator and dividers fitted at the
corner.
The model's agreement is the larger of its differences from the two runs.

Rows that are not met, and every part that is not built yet, are listed in
`signoff/pending`, which CI prints.

The lock transient below is drawn by `doc/plots/make_plots.py` from the loop
bench's work folder at tt in the same clean-clone run.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## Logic

The logic (`rtl/`) runs on the reference divided by two. After start-up it
searches the band at the forced mid level with windows of 64 logic cycles,
keeps the nearer of the two bracketing bands, checks it at the forced low and
high levels with windows of 128 cycles, tries the neighbouring band once when
the target lies outside, and sets the pump trim from the measured gain through
a table. It then releases the filter, enables the detector and declares lock
when the running sum of window count errors stays within two sixteenths over
four windows. A slip of eight sixteenths clears lock, and with automatic
relock the search starts again. Counts are taken in sixteenths of a divided
period from a unit-distance phase code kept in the divider domain, so a sample
taken while the dividers ripple errs by one sixteenth at most.

| Address | Register | Contents |
|---|---|---|
| 0x00 | CTRL | enable, start, auto_relock, band_override, trim_override |
| 0x01 | STATUS | locked, lost_lock (write 1 to clear), search_done, search_failed, trim_done, no_count, timeout, bus_error; the calibration flags clear when a search begins |
| 0x02 | STATE | sequencer state |
| 0x03 | BAND | band override in, band in use out |
| 0x04 | TRIM | trim override in, trim in use out |
| 0x05, 0x06 | COUNT_LO, COUNT_HI | last window count in sixteenths |
| 0x07 | FAIL | reason of a failed search (bits 2:0) and reason of the last loss of lock (bits 6:4: slip, no reference, no count, time-out) |
| 0x08 | GAIN | count difference between the high and low forced levels |

`rtl/registers.toml` is the one register description. `rtl/regs_gen.py`
generates `rtl/clockgen_regs_pkg.sv`, `sw/clockgen_regs.h` and
`model/registers.py` from it, and `make regs` checks that the committed views
match. `make lint` runs Verilator with `-Wall`.

## Benches

| Bench | What it runs |
|---|---|
| `model` | measures every block at the corner (band table of seven bands with the rest from the bank's terms, pump currents against output voltage and trim code, leakage, detector overlap, divider delay and ripple, filter, forcing cell, start-up), fits the model, and prints the start-up's figures: the bias cell starts from its enable 32 reference periods before the oscillator's, and the oscillator's tail gate and the prescaler's and buffer's filtered bias currents run through both start-up bypasses' releases for three of each filter's time constants with the tank held still; the tank's frequency per unit on the gate and on each load's pin comes from kicked runs with small DC steps (`osc.pushing`), and the sum of each path's offset times its pushing gives `startup_error_mhz` (the tank's error at the first search window, with each path's share in `startup_gate_mhz`, `startup_prescaler_mhz` and `startup_buffer_mhz`), `startup_drift_mhz` (its change over the search and gain windows), `startup_release_us`, `load_release_us`, `tail_pole_khz`, `load_pole_khz` and `kicked_gate_offset_mv` (the gate's offset over those runs' reads); it then locks it from reset under the logic in Icarus and cocotb at 187.5, 192.1875 and 196.875 MHz; prints `bw_mhz`, `pm_deg` and `lock_us` for each reference; runs the C bring-up on the controller model at those references and at references 3% beyond the band range, where it must end in the search-failed code, and prints `bringup_failures`; locks at 195.3125 MHz and prints the random jitter estimate at 6.25 GHz, `jitter_ps`, with the share of the oscillator (`jitter_osc_ps`), of the bias paths into the tank within it, each generator of the bias chain and of each load's bias carried through the tail gate, the prescaler's bias and the buffer's bias with its sign before squaring (`jitter_bias_paths_ps`, and each path alone in `jitter_tail_ps`, `jitter_prescaler_bias_ps` and `jitter_buffer_bias_ps`), of the pump and of the filter with its idle loads |
| `tail_start` | the model bench's start-up alone on band 10 at 0.6 V, with no fit (`benches/model.py --startup-only`), which holds the start-up rows at ff, 1.14 V, 125 C and at ss, 1.14 V, -40 C |
| `loop` | the same fit over the two bands around 6.25 GHz, with the table moved onto a settled tank run of the chosen band at the model's lock point, then two runs. The settling run keeps the bias, detector, pump, filter, forcing cell and last TSPC stages on transistors with a behavioural oscillator and dividers fitted to the settled tank, and runs from the model's settled state after a 75 ps phase error until the model says the offset has settled. The whole loop on transistors follows with no bench element on any node of the loop, and with the routed logic's input loads on div8 and div16: it starts C1, the pump node, vctrl and the varactor wells at the settling run's control voltage by initial conditions and the oscillator's tail gate by one below its operating point by the step that a short run of the same deck finds, parks the detector while the tank starts, places the reference on the pump's balance, runs windows until it has settled (at most twenty), then takes the same 75 ps error for ten cycles. Prints the settling run's offset, spread and drift and the pump's own balance (settling run), `settled_windows`, `transistor_settled`, the last window's offset, and, once settled, the lock offset and spread, the power, power by block, control-node ripple and reference spur of the last eight cycles, the tank cycles per fb period and the share of the error corrected after the step (transistor run), the tail gate's largest window offset from its DC operating point (`transistor_gate_offset_mv`, at most 0.15 mV), and the largest cycle-by-cycle difference from the model over both. At slow it first runs a kicked tank at the transistor run's step for 45 ns with the tank runs' solver options and with ngspice's defaults, and stops unless the released gate drifts within 0.25 mV/us with the first and not with the second (`gate_drift_mv_us`, `gate_drift_default_mv_us`) |
| `logic` | the cocotb cases that close the logic around the model on committed test parameter sets in `tests/cases/`, among them the C bring-up driving the register bus cycle by cycle (a normal bring-up, a reference beyond the range and refused writes), the loss of lock for each reason and the flags after an automatic relock, and the Icarus reset test; prints `failures` over the cases that `signoff/pending` does not list as misses (rows `logic_case_NAME`), `listed_misses` and `reset_unknowns` |
| `flow` | runs the logic through the kit's stock OpenROAD flow (`flow/run.sh`) and prints `setup_slack_ns`, `hold_slack_ns`, `route_violations` and `area_um2` from the flow's own reports |
| `prescaler` | in `signoff/clockgen.toml`, sweeps the prescaler from 5.5 to 6.8 GHz at the smallest tank swing of band 0 at the corner, with the second divider, converter and TSPC stage as its load, and prints `miscounts` |
| `prescaler` (drawn alone) | in `signoff/prescaler.toml`, `benches/prescaler_alone.py` sweeps the same 14 points with the extracted prescaler as the deck's only cell: driven at 282.9 mV a side, the smallest tank swing found at any corner or crossing (ss, 1.14 V, -40 C in `make crossings` on commit 3c8273d), through 200 Ohm rppd resistors, and fed and loaded by the bias cell's and the second divider's devices written flat into the deck from their netlists; prints `miscounts` |
| `sensitivity` | the same script with `--sensitivity-only`: the smallest drive at which all 14 points divide, from a four-step bisection on the row's ends confirmed at every point |
| `bias_delivery` | the top level's operating point with the pump idle and the filter forced to mid, against the bias cell into the bias bench's diode loads: each bias output's current into its block's `ibias` pin and its deviation, and `delivery_error_pct`, the largest |
| `osc`, `pump`, `spur` and the block benches | as in `signoff/benches/` |

A command bench also runs by hand, for example `python3 benches/model.py
--corner tt`, and then works in `build/runs/model/tt/`.

## Sign-off

The project needs the `signoff` command on the PATH. `signoff run
signoff/clockgen.toml` runs every bench at the specification's corners and
holds each figure to the locked limits in `signoff/clockgen.limits.toml`. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, so the design is not signed off.
`signoff run signoff/prescaler.toml` judges the drawn prescaler alone: DRC in
the kit's KLayout deck, LVS, extraction and the locked row of
`signoff/prescaler.limits.toml` on the extracted cell, which is the only cell
its bench holds. Both configurations simulate the extracted prescaler in every
bench that uses it.

The design is not released. `signoff run --release` was last run on the clean
clone of commit 1925c1d and not again since. In the clean-clone CI run of
commit 3a6545b `signoff/clockgen.toml` ended SIGNOFF OPEN: its one listed row
is `prescaler_margin_ff_hot` (545.8 mV at ff, 1.14 V, 125 C against 141.7),
and a release, which allows nothing open, would fail on it.
`signoff/prescaler.toml` ended SIGNOFF PASS.

Beside those rows, `signoff/pending` holds the project's own open items: the
logic bench's listed miss band_shift, the prescaler's window target, the
misses at the fast hot crossing, review items V8, V12, V13 and V21 to V24,
the crossings' nominal seed, the prescaler's inner nodes in the start-up
estimate, the logic's loads that fb, fcount and lclk lack in the loop bench,
the static phase error with a slow reference edge, the history of the loop
bench's tank agreement check at slow, and the CI's CPU time over its
ceiling. No row carries `out_of_reach`: the prescaler's margin at ff, 1.14 V,
125 C has three recorded attempts, but the analysis in the design notes
points at fixes that are not built (a reference with less spread than rppd,
or a tail current that falls with faster transistors).

CI has 120 minutes of wall time and must fit a two-core machine, which gives
at most 240 CPU minutes in them; the ceiling for the whole `.ci/run` is 170
CPU minutes. A clean-clone `time bash .ci/run` of commit 3a6545b, with div8
and div16 on the top level's ports, took 171.0 CPU minutes (169 min 21.3 s
user, 1 min 40.2 s system) and 44.3 minutes of wall time on 8 cores, alone on
the host, over the ceiling, and ended SIGNOFF OPEN for `signoff/clockgen.toml`
on its listed row and SIGNOFF PASS for `signoff/prescaler.toml`, with exit
status 0; the results table, the datasheet, the plots and the design notes'
CPU table come from it. The run of commit f4c1307, with the same code, took
171.1 CPU minutes and ended SIGNOFF FAIL only on the nine pending rows of the
loop rows at slow, which it measured and met. Benches that the change does not
touch ran slower than in the run of db6e839, and the ceiling stands in
`signoff/pending` (design notes). A clean-clone `time bash .ci/run` of commit db6e839, with the
redrawn prescaler, took 157.5 CPU minutes (155 min 50.4 s user, 1 min 40.4 s
system) and 41.8 minutes of wall time on 8 cores, alone on the host. A
clean-clone `time bash .ci/run` of commit 964b2ac, which keeps that
code and adds the documents and two of the project's own pending rows, took
149.6 CPU minutes (148 min 0.8 s user, 1 min 33.3 s system) and 40.3 minutes
of wall time on 8 cores, alone on the host, and ended SIGNOFF OPEN for
`signoff/clockgen.toml` on the same listed rows and SIGNOFF PASS for
`signoff/prescaler.toml`, with exit status 0. The run of commit 8d47aed, before the extracted prescaler's
smallest capacitors were dropped, took 192.0 CPU minutes (190 min 20.6 s user,
1 min 39.0 s system), over the ceiling (design notes). A clean-clone `time bash .ci/run` of commit 22ed362, which keeps
the code of 4e81036 and adds its documents, took 127.2 CPU minutes (125 min
53.0 s user, 1 min 19.6 s system) and 35.4 minutes of wall time on 8 cores,
alone on the host, and ended with the same verdicts and loop figures as the
run of 4e81036 below. A clean-clone `time bash .ci/run` of commit 4e81036, whose
transistor loop starts by initial conditions alone, took 156.0 CPU minutes
(154 min 17.6 s user, 1 min 40.5 s system) and 42.5 minutes of wall time on 8
cores, with `make loop-crossing` running beside it for its first 16 minutes,
which left decks that the change does not touch 1.2 to 1.4 times slower than
in the run of 6d60750 (design notes); it ended SIGNOFF OPEN for
`signoff/clockgen.toml` (spec 45 of 46: the listed `prescaler_sensitivity`,
212.3 mV at slow and 260.3 mV at fast against 200) and SIGNOFF PASS for
`signoff/prescaler.toml`, and the results table, the datasheet, the plots and
the design notes' CPU table come from it. A clean-clone `time bash .ci/run`
of commit 98db06e, with the
loads' bias filter, the tail gate free in every run that reads the tank and
the start-up bench at both crossings, took 122.1 CPU minutes (120 min 50.8 s
user, 1 min 15.6 s system) and 31.7 minutes of wall time on 8 cores, and
ended SIGNOFF OPEN for `signoff/clockgen.toml` (spec 45 of 46: the listed
`prescaler_sensitivity`, 212.3 mV at slow and 260.3 mV at fast against 200)
and SIGNOFF PASS for `signoff/prescaler.toml`; the results table, the
datasheet, the plots and the design notes' CPU table came from that run. A
clean-clone `time bash .ci/run` of commit e3d6eed, with the
oscillator's tail gate filtered below the loop and the model bench's start-up
runs, took 135.7 CPU minutes (134 min 6.0 s user, 1 min 34.6 s system) and
35.4 minutes of wall time on 8 cores, and ended SIGNOFF OPEN for
`signoff/clockgen.toml` (spec 41 of 42: the listed `prescaler_sensitivity`)
and SIGNOFF PASS for `signoff/prescaler.toml`. The host ran slower than in
the run of 2efe063: benches that this change does not touch took 1.1 to 1.4
times their CPU there (the second divider 62 to 64 s against 50 to 56 s, the
pump's mismatch samples 219 to 330 s against 194 to 248 s, the drawn
prescaler alone 89 s against 63 s, the flow 576 s against 491 s). The start-up's new ngspice runs took 177 s of CPU over the
nine fits (model and loop benches and the pump fault's rerun of the model
bench at each corner), and the loop bench at slow fell from 860 to 770 s, its
transistor run now settling after five windows. A
clean-clone `time bash .ci/run` of commit e699942 took 120.4
CPU minutes (119 min 1.3 s user, 1 min 25.3 s system) and 32.8 minutes of
wall time on 8 cores, with the same verdicts as the run of 2efe063 below. A clean-clone `time bash .ci/run` of commit 2efe063, with the
whole transistor loop settled at its own equilibrium, took 112.3 CPU minutes
(110 min 59.6 s user, 1 min 19.5 s system) and 31.0 minutes of wall time on 8
cores, and ended SIGNOFF OPEN for `signoff/clockgen.toml` (spec 34 of 40: the
listed `jitter` at 1.6205 to 1.688 ps, `prescaler_sensitivity`, and the
transistor loop's `lock_corners`, `settle_corners`, `vctrl_ripple` and
`loop_spur`, not given at slow, where the run did not settle) and SIGNOFF PASS
for `signoff/prescaler.toml`. The run of the commit before it, 1ff1135, took 131.0 CPU minutes and 37.8 minutes on a
busier host, and failed: the loop bench stopped at fast on a `.spiceinit` read
while another run rewrote it (design notes). A clean-clone `time bash .ci/run`
of commit 2d9419c, with the jitter estimate from every generator and the
earlier transistor run, took 115.2 CPU minutes and 32.0 minutes of wall time,
and one of commit 1925c1d 109.1 CPU minutes and 28.8 minutes, with four
simulations at once. Commit fdb34be, before the settled windows of the
transistor run, the loss-of-lock cases and the drawn prescaler's bench alone,
took 100.4 CPU minutes and 26.2 minutes. Commits bebce4a and 0aa290a, with
them, took 109.9 and 121.7 CPU minutes, and commit 669042c, before the jitter
estimate, the C bring-up and the flow, 113.6 CPU minutes and 26.5 minutes,
all on the same 8 cores. The same CI on this host has varied by about a
sixth from run to run, and by more in the run of e3d6eed, with the load that
other work puts on the host, and the design notes give each bench's CPU time
at each corner from the run of e3d6eed.

## Layout

The prescaler is the one drawn block. `layout/prescaler.tcl` is a Magic script
that paints its transistors finger by finger on shared diffusion strips,
places the kit's rppd and cap_cmim generators for the clock coupling and bias
network, and wires the rows with metal2 rails and metal3 trunks. Each pair is
interdigitated on one strip in an ABBA order (the hold pairs ABAB), every
device has one orientation, and each row ends in a poly dummy. The two tails
are split into four rows of twelve units in alternating ABBA and BAAB order
around one centroid. Ports are labelled on metal in the top cell.

`make layout` runs the script in `build/layout/` and adds the EXTBlock layer
that Magic leaves out of its GDS (`layout/extblock.py`). `make extract`
extracts the GDS with Magic, capacitance only, and merges parallel fingers
into the schematic's devices (`layout/merge_fingers.py`), which both
configurations simulate. The picture below is drawn from the built GDS by
`$PYTHON_EXE doc/plots/layout_plot.py --gds build/layout/prescaler.gds --cell
prescaler --out doc/prescaler_layout.png`.

| Cell | Width | Height | Area |
|---|---|---|---|
| prescaler | 79.52 um | 80.21 um | 6,378 um2 |

![Prescaler layout](doc/prescaler_layout.png)

## Building and testing

| Command | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic in `design/` to `build/netlist/` |
| `make layout` | draws the prescaler in Magic and writes `build/layout/prescaler.gds` |
| `make extract` | extracts the prescaler to `build/extracted/prescaler_merged.spice` |
| `make crossings` | runs each block's shortest bench at the crossings with the extracted prescaler (outside CI) |
| `make loop-crossing` | runs the loop bench at ff, 1.14 V, 125 C with a 196.6 MHz reference (outside CI) |
| `make prescaler-range` | walks the prescaler's range beyond its row and checks the lowest band's tank swing against every band, at each corner (outside CI) |
| `make prescaler-window` | runs the drawn prescaler's operating point (tail ratio, drains, clock bias, load gate) and its sensitivity at five points from 5.5 to 6.8 GHz, each bisected from 480 mV to 7.5 mV, at every corner and crossing, and prints the frequency of least sensitivity (outside CI) |
| `make prescaler-mismatch` | runs the drawn prescaler's sensitivity over ten mismatch samples with seeds 1 to 10 at the point of least margin, ff, 1.14 V, 125 C at 5.5 GHz from that crossing's tank swing; `CONDITION`, `FREQUENCIES`, `SAMPLES` and `START_MV` move it (outside CI) |
| `make band-check` | runs every band of the model's table against the bank's terms that fill it, at each corner (outside CI) |
| `make tspc-beyond` | clocks a TSPC stage up to 5 GHz at each corner (outside CI) |
| `make range-half-step` | runs the oscillator bench at its 2.94 ps step and at half of it at each corner, one deck at a time, prints the range rows at both steps with their difference, and judges them at half the step against the locked limits (outside CI) |
| `make test` | runs the pytest tests (the test command) |
| `make lint` | checks the generated register views and lints the logic |
| `make sw` | builds the C bring-up as `build/sw/libclockgen_bringup.so` with `-Wall -Wextra -Werror` |
| `make flow` | runs the logic through the stock OpenROAD flow in `build/flow/` |
| `make logic` | runs the logic bench and the reset test |
| `make run` | the model bench and the loop bench's two runs at one corner |
| `make bench BENCH=osc CORNER=slow` | runs one bench at one corner through `signoff sim` |
| `make startup` | runs bias, oscillator and dividers together from a zero state at every corner (outside CI) |
| `make signoff` | runs the whole sign-off, as CI does |
| `make plots` | redraws the tuning curves and the lock transient from hand runs of the osc bench and of `make run` (`--osc-root` and `--loop-folder` name other runs, `--run` the run in the titles) |
| `python3 doc/plots/datasheet.py --signoff DIR --run TEXT` | writes `doc/datasheet.rst` from `doc/datasheet_template.rst` and a sign-off run's folder |
| `bash .ci/run` | installs the packages, builds, tests and signs off, as CI does |

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one xschem schematic and symbol for each leaf block, the top level `clockgen.spice` and the coil model `coil.lib` |
| `layout/` | the prescaler's Magic script, its extraction script and the two GDS and netlist fixes |
| `benches/` | one bench script for each block, the model and loop bench, the logic bench, the staged behavioural loop (`loop_swaps.py`) and the measurement package `benchtools` |
| `model/` | the edge-by-edge loop model, its linear analysis and noise shaping, the register-level controller model and the command line |
| `rtl/` | the logic in SystemVerilog and the register description with its generator |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| `tb/` | the cocotb stand-in of the analog loop, the logic cases and the Icarus reset test |
| `sw/` | the C bring-up routine and the generated register header |
| `signoff/` | the sign-off configuration, its bench entries, the copied limits and `pending` |
| `doc/` | datasheet and its template, design review, design notes, plots and their scripts |
| `tests/` | pytest tests, test parameter sets in `tests/cases/` and planted faults in `tests/faults/` |
