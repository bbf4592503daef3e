Design notes
============

Each note records a design failure met while the first cut was built, with its
cause and its fix. Figures name the run that showed them. Hand runs are
``python3 benches/NAME.py --corner CORNER`` from the project's root.

Bias
----

Zero current at power-up
  The second device of the beta multiplier had its drain left open, so the
  core sat at zero current. Its drain now goes to the PMOS gate node.

Negative off current in the bench
  The off current read -0.58 uA (bias bench, an earlier deck) because
  trapezoidal integration rang between the sense source and the idle load. The bench now takes the off current from
  an operating point and uses Gear integration for that run only.

Oscillator
----------

Tank far above the band plan
  The first tank ran at 7.6 to 12.6 GHz (oscillator bench on the first cut,
  tt), because the devices add only about 160 fF a side. A fixed cap_cmim across the tank was added and the bank unit
  was resized.

No start-up at slow with low bias
  With 12 um cross devices and 6 um bank switches the tank died out at slow
  with the bias 35% low. The pair was widened to 28 um and the switches to
  10 um a unit, which holds 263 mV there (oscillator bench, slow).

Bands 150 MHz low with the real loads
  The prescaler and output buffer, with their coupling inside, load the tank
  more than the 25 fF estimate (oscillator bench, tt, with the real cells). The fixed capacitor was cut from 155 to 133 fF
  to re-centre the bands.

xschem exit code 10
  The symbol declared outp and outn as outputs while the schematic used
  inout pins. Both are now inout.

Prescaler and second divider
----------------------------

Tail in triode
  With the clock bias at 0.7 V the tail sat at 0.08 V and the output swing was
  51 mV (prescaler bench on the first cut). The clock pair was widened to 24 um and the clock bias raised to about
  0.9 V, so a clock bias near 0.7 V is too low for a three-high stack at 1.14 V.

Latches held at the balanced point
  A symmetric bench sat at the balanced operating point and never toggled. The
  block benches give the latches an initial condition to shorten their runs.
  At fast the second divider's balanced state later turned out to be stable,
  which noise would not upset (see Start-up from a zero state), so the start
  from balance is now tested by the joint start-up bench.

Weak hold regeneration
  The hold loop gain was about 1.1 (operating-point run of a latch on an
  earlier cut), so the dividers worked only near their self-oscillation
  frequency in the prescaler bench. Smaller PMOS loads, for more swing, and a wider
  hold pair fixed it.

Replica-biased loads
  A replica amplifier on the PMOS load gates pushed the loads towards
  saturation, and the latches stopped regenerating. The load gates went back
  to vss.

False miscount at 6.4 GHz
  Output edges fell exactly on the ends of the counting window and gave 31
  counts (prescaler bench, slow). The window now opens half an input period
  before the first output edge, which the tests check at ratios 1, 2 and 4.

Prescaler layout
----------------

Resistors without EXTBlock
  LVS found no rppd in the first GDS, because Magic writes the kit's rppd
  cells without the EXTBlock layer (111/0). Drawing that layer in the top
  cell did not help, because Magic reads each cell's layers on their own when
  it extracts the GDS. ``layout/extblock.py`` now draws it inside each
  resistor cell, over the body and heads grown by 0.18 um, as Magic's own
  output rule would.

Extracted prescaler ten times the schematic's device count
  Magic writes every finger as a device, 226 of them against the schematic's
  19. With that netlist the oscillator bench took about 45 s a band run at
  tt instead of 12 s (``signoff sim signoff/clockgen.toml osc --corner tt``,
  stopped after four bands). ``make extract`` now extracts the GDS with Magic
  (capacitance only), and ``layout/merge_fingers.py`` merges fingers that
  share model, length, finger width and nets into one device with ng fingers,
  summing widths and junction areas and perimeters. Both configurations
  simulate that netlist (``extracted``), which signoff matches against the
  schematic and Magic's own capacitance.

Ports in Magic's order
  Magic reads the ports back from the GDS in its own order (outp and outn
  before clkp and clkn), while every bench connects the cell by position.
  ``merge_fingers.py`` writes the ports in the schematic's order and stops
  when the names differ.

Extracted prescaler stopped at 6.0 GHz at slow
  The first extraction put 34 fF on each latch output, 14.6 fF of it to the
  other output, and 22 to 28 fF on each steered source (the node between a
  clock pair and its sample or hold pair), against the 1 to 5 fF that the
  schematic estimated. At slow the prescaler bench (hand run of the bench as
  committed before the layout, 502 mV a side) counted 32 cycles up to
  5.9 GHz and 20 to 25 from 6.0 to 6.8 GHz, where the schematic still divided
  at 8.0 GHz (single points at slow, same drive). The same runs at 6.4 GHz
  with parts of the extracted capacitance removed showed what mattered: the
  cell divided without the capacitance on the outputs, without that on the
  steered sources, or without the 46.6 fF that couples the two groups, and
  failed without the capacitance on the tails or the clock gates. Three steps
  followed.

  * Signal rails that stop at their devices and trunks, and a source rail
    between the two drain rails: 24 to 28 fF an output, still failing from
    6.0 GHz.
  * Rails of a row 0.9 um apart, source rail next to the diffusion: 22 to
    26 fF an output and 5.0 to 5.4 fF from each output to a steered source,
    dividing at 6.0 GHz and failing at 6.4 GHz.
  * A third more current at lower load resistance: the mirror diode went from
    2 um to 1.5 um, so the tails run at 32 times the bias, and the PMOS loads
    from 5 um to 6.7 um. With the extracted capacitance kept, the cell then
    divided at 6.8 and 7.2 GHz at slow (single points on the extracted
    netlist with only those sizes changed).

  The prescaler bench at slow then divides over the whole row on the
  extracted layout (0 of 14 points miscounted in ``signoff run
  signoff/prescaler.toml --only spec``). The figures of the drawn cell are in
  the table that follows.

Extracted against schematic
  The schematic column comes from a hand run of the prescaler bench as
  committed before the layout, at slow with sign-off's corner header and the
  final sizes, and the extracted column from ``signoff run
  signoff/prescaler.toml --only spec`` at slow.

  .. list-table::
     :header-rows: 1

     * - Figure at slow
       - Schematic
       - Extracted
     * - points of 5.5 to 6.8 GHz that miscount
       - 0
       - 0
     * - smallest tank swing, the drive (mV a side)
       - 507.0
       - 500.9
     * - input capacitance seen by the tank at 6.15 GHz (fF a side)
       - 52.00
       - 63.44
     * - output swing, least over the sweep (mV)
       - 470
       - 337
     * - supply current of the prescaler (mA)
       - 2.159
       - 2.116

  The extra 11 fF a side on the tank moved the oscillator's bands down by
  40 to 62 MHz at slow (hand runs of the osc bench at slow: 5.5009 to
  6.5337 GHz on the schematic, 5.4612 to 6.4718 GHz extracted), and the least
  band overlap stayed at 0.491 and 0.494. The loop's power was not measured on
  the drawn design in a finished run; the prescaler's own current rose from
  1.730 mA (clean-clone run of commit 2a32e56, slow) to 2.116 mA, about
  0.44 mW at 1.14 V.

Floating nets in the extraction
  Dummy poly and the bodies of the rppd resistors come out of Magic as nets
  that only capacitors reach. With them the oscillator bench at slow read a
  band overlap of 0.242 and the second divider's bench at fast stopped with
  a time step too small (``signoff sim`` runs). ``merge_fingers.py`` now ties
  each such net to vss through 1e15 Ohm, and the hand run of the osc bench at
  slow gives 0.494.

Transient operating point without end at tt
  In the clean-clone CI run of commit 8084e26 the model and loop benches at
  tt never left the divider chain's transient operating point (over 40
  minutes each, so that run was stopped). Merged devices whose drain and
  source came out in name order made the chain's ``op`` take 2 minutes
  instead of 7 s, so ``merge_fingers.py`` now orders and orients the merged
  devices as the schematic does. The chain's transient still did not start
  until its deck took the whole loop's options (rshunt 1e11, itl1 500), with
  which gmin stepping finishes (hand runs of the chain deck at tt).

Divide range and sensitivity
  Beyond the 5.5 to 6.8 GHz row, ``make prescaler-range`` walks out at the
  tank's swing to 4.5 and 2.5 GHz and to 7.5, 9 and 12 GHz, halves the gap to
  the first failure twice, and prints ``range_low_ghz`` and
  ``range_high_ghz``. Only those points are run, so the figures bound the
  range at the tested points, and 2.5 or 12 GHz is the end of the search, not
  an edge. ``sensitivity_mv`` is the smallest drive a side at which all 14
  points divide, from four bisection steps on 5.5 and 6.8 GHz, confirmed at
  every point (five steps on 5.5, 6.2 and 6.8 GHz before CI was cut to 120
  CPU minutes, see below). The figures that follow are from the five-step
  search.

  On the extracted cell the sensitivity is 146.8, 219.1 and 250.2 mV at tt,
  slow and fast (clean-clone CI run of commit 8084e26, stopped before its
  end, and ``signoff run signoff/prescaler.toml --only spec`` for slow),
  against the project row's 205 mV, which is 3 dB under the smallest tank
  swing found, 290.7 mV at ss, 1.14 V, -40 C. At slow the cell fails at
  6.8 GHz at 187.8 mV, so it is limited by speed. At fast and at ff, 1.14 V,
  125 C it is limited near 5.5 GHz, where the latch that the wiring load made
  stronger runs close to its own frequency: at ff, 1.14 V, 125 C it divides
  from 4.5 GHz up at the tank's swing and needs 549.9 mV. The misses are
  listed in ``signoff/pending``.

Crossings
  ``make crossings`` runs each block's shortest bench once at ss, 1.14 V,
  -40 C; ff, 1.14 V, 125 C; and typical transistors with slow and with fast
  passives at 1.2 V, 27 C, with the extracted prescaler, and judges every
  row that uses the bench's figures (``benches/crossings.py``, tables in
  ``build/crossings/``). The run on the drawn design took 8,245 s of CPU over
  40 bench runs, three at a time beside a CI run. Every bench ran, and every
  row held but two at ff, 1.14 V, 125 C: the prescaler's sensitivity
  (549.9 mV against 205) and the second divider's count (6 of 8 points),
  whose bench drives the prescaler at a fixed 350 mV, below that sensitivity.
  Both are listed in ``signoff/pending``. The smallest tank swings were
  290.7 mV at ss, 1.14 V, -40 C and 394.3 mV with slow passives. An earlier
  run of the same target on the schematic prescaler with the first sizes
  (7,102 s of CPU) missed only the sensitivity at ff, 1.14 V, 125 C
  (320.0 mV).

Range on the drawn block alone
  ``signoff/prescaler.toml`` runs ``benches/prescaler_alone.py``, whose decks
  hold the extracted prescaler as their only cell. A differential sine of
  290.7 mV a side drives it through 200 Ohm rppd resistors, with the common
  mode at the supply. That amplitude is the smallest tank swing found at any
  corner or crossing (ss, 1.14 V, -40 C, in the ``make crossings`` run on the
  extracted prescaler recorded with commit c099905). The second divider as
  load and the bias cell are read from their netlists in ``build/netlist`` at
  each run and written flat into the deck as kit devices, so their sizes
  follow the cells. The bias outputs that the bench does not use are sunk by
  diodes. The count is that of the chain bench: 16 settling and 64 counted
  input cycles at 50 steps a cycle, 5.5 to 6.8 GHz in 0.1 GHz steps, two
  points at a time.

  The first version fed both ibias inputs with an ideal current at the bias
  bench's figure (61.13 uA at slow, clean-clone CI run of commit fdb34be).
  It missed 13 of 14 points at slow (hand run and ``signoff sim``, 42 and
  48 s of CPU). An operating point of the chain at slow showed why: the bias
  cell gives the prescaler only 44.2 uA, because its mirror input sits at
  0.99 V, where the bias cell's output device leaves saturation. The bias
  bench reads 61.13 uA into a diode at a lower voltage, and forcing that
  current lifts the input to 1.18 V, above the 1.14 V supply. With the bias
  cell's own devices in the deck the bench at slow printed 0 miscounts, 5.5
  to 6.8 GHz, 2.131 mA of prescaler supply and a least output swing of
  302 mV, both by hand (61 s of CPU) and in ``signoff sim signoff/prescaler.toml
  prescaler --corner slow`` (59 s), on the working tree after commit
  a33adb6. The tail current that the bias cell's headroom leaves at slow is
  part of review item V9.

Dummy poly too close
  Magic's DRC found the mirror diode's end dummy 0.10 um from the first tail
  row's (Gat.b, 0.18 um). The diode moved 0.6 um left.

Metal3 notch between vias
  Vias 0.6 um apart on one trunk, with landings wider than the trunk, left a
  0.2 um notch (M3.b). The via2 landing now keeps to the trunk's width.

Detector and pump, first cut
----------------------------

Pump unbiased
  The ibias port was not on the bias diode. The diode's drain and gate now
  take the ibias net.

Down output stuck high
  Delay nets and driver nets shared names, so two nodes were joined. They
  were renamed.

Double firing with a short reset
  With a small reset RC the detector fired twice for one edge, because the
  reset ended before the master latch had cleared.

Static phase error of 62 ps at tt and 107 ps at slow
  The first cut (108 transistors in the detector, 86 in the pump) lost charge
  at the ends of the control window, where one switch of each pair has little
  gate drive, so the current-source nodes moved and their charge reached the
  output (pump bench, each corner). It was replaced by the second cut below.

Detector and pump, second cut
-----------------------------

Reference amplifier saturated
  With vdd/8 across R1 the amplifier's input common mode starved its pair and
  Icp came out at 40 uA (pump bench, tt). The unit current is now vdd/4 across twice R1, with
  an NMOS pass device.

Dump node stuck for 30 ns
  The operating point left the flip-flops in an arbitrary state. The bench
  holds enable low for the first 0.5 ns, so the run starts from reset.

Up pulse 80 ps wider than down
  The up path had one more gate than the down path (pump bench, tt). Both sides now use the
  same cross-coupled NAND pair.

Dump switches never fully open
  Reset came before the switch gates had finished moving. Reset now starts
  from the switch gate signals themselves, which lengthens the overlap pulse
  to 259 to 495 ps over corners (pump bench) against the 100 to 200 ps the
  plan asked for.

Error rising with the output level
  The dump follower sat 53 mV off the output at slow and 0.85 V (pump bench),
  so the source node moved at each switch change. A complementary follower with wide
  short loads fixed it, and the static phase error is now 17.7, 27.0 and
  19.7 ps at tt, slow and fast (``signoff sim signoff/clockgen.toml pump``).

Static phase error with a slow reference edge
  The pump bench drives ref with 30 ps edges through 100 Ohm. A hand run of
  the bench at slow on commit 9000392, with each reference edge slowed to
  500 ps from rail to rail (300 ps from 20 to 80 %) and centred where the
  30 ps edge crosses half the supply, read 78.3, 96.2 and 98.5 ps at 0.30,
  0.575 and 0.85 V on the control node, against 16.65 ps worst in the same
  run with 30 ps edges (25 and 28 s of CPU). A hand run of the detector
  alone at slow shows why: its inner reference clock (ref_clk, after the two
  input inverters) crosses half the supply 150 ps after the edge's midpoint
  with the 500 ps edge and 62 ps after it with the 30 ps edge. The slow edge
  delays the reference inside the detector by about 88 ps, and the pump's
  balance moves by as much. The rows hold for the bench's edges only, and a
  reference input that sharpens the edge is not built (``signoff/pending``).

Symbol and schematic pin kinds
  xschem stopped with code 10 because the output was an inout pin in the
  schematic and an output in the symbol. The schematic now uses an output pin.

Filter forcing
--------------

Transmission gates too slow
  A transmission gate at 0.6 V has about 800 Ohm for 10 um at slow (DC run of
  one gate), while the
  R1 and C1 tail needs under 40 Ohm of source resistance to settle to 1 mV in
  0.2 us. The switches were moved to the rails, where they get full gate drive.

Off leakage of 4.2 uA at fast and hot
  Single rail switches leaked into the pump node (vforce bench, fast with the
  temperature at 125 C). Stacked switches with the
  middle node pulled to the far rail bring it to about 100 nA at slow (vforce
  bench), which is still about 7 ps of static error at 80 uA. The switches'
  0.9 pF on the pump node was later taken out of C2 (see Filter and control
  node).

Filter sizes against the measured gain
  The first-cut filter assumed 300 MHz/V. The loop bench measured 306 MHz/V
  at band 9 and tt (268 at slow, 357 at fast), so R1 and C1 were kept. The
  forcing switches added 0.9 pF to the 1.2 pF of C2, which by hand moved the
  second pole from about 9 to 5 MHz and cost about 7 degrees of phase margin
  at a 1.7 MHz crossover. C2 and R3 were resized for it (see Filter and
  control node).

Dividers and converter
----------------------

Converter latched at slow and cold
  A half-strength cross pair overpowered the first inverters, which swing only
  0.14 V about their trip point. The first inverters were doubled and the
  cross pair moved to the second stage.

Converter duty of 44% at slow
  Each side was sliced at its own mean, and the second divider's outputs are
  asymmetric there. A cross pair as strong as the second inverters makes each
  edge the average of both paths (cml_to_cmos bench, slow: 49.4%).

Slow coupling at cold
  rhigh bias resistors of about 60 kOhm made the coupling time constant too
  long. They were replaced by 20 kOhm of rppd.

Output buffer swing of 284 mV at slow with low bias
  160 Ohm loads were too small. 200 Ohm loads give 312 mV at 32.5 uA of bias
  (outbuf bench, slow, ``--ibias 32.5``).

No operating point for many TSPC stages
  Eight TSPC chains in one deck found no operating point at slow and cold
  (tspc_divider bench at that crossing).
  The benches set rshunt to 1e12, which adds 1 pA a volt to each node.

Loop start-up
-------------

Operating point of the whole loop
  An initial condition on the tank nodes fought the coil's short at DC, and
  the operating point fell back to a transient ramp that ran for over 12
  minutes. The tank and the two CML dividers are now kicked by 20 ps current
  pulses after the operating point. The bench also sets rshunt to 1e12 and
  holds the filter through a 10 Ohm bench switch, with which the operating
  point converges by gmin stepping (about 2,300 iterations at tt).

Preset lost when the operating point failed
  When gmin and source stepping both failed, ngspice's transient operating
  point ignored the initial conditions, and the filter started at 0.559 V
  instead of 0.621 V. The bench now holds the filter nodes from a bench source
  through a switch that opens before the detector is enabled, and it fails
  when the filter does not start within 1 mV of the preset.

Control voltage moved by the varactors
  When the tank starts to oscillate, the varactors' mean charge changes and
  the control node jumped by 30 to 45 mV behind the old 80 kOhm R3 and relaxed
  with a time constant of about 36 ns. Held from a plain initial condition,
  this pulled the oscillator 12 MHz low for the first 50 ns, and after 60
  cycles the offset was still 116 ps (loop bench, tt, first run). The first
  bench held the control node until 6 ns and the pump node until 14 ns. With
  the well decap and a 1 kOhm R3 the node now settles in about 1.2 ns.

Preset against the oscillator as loaded in the loop
  The oscillator bench drives the varactors from a stiff source, while in the
  loop the control node carries the varactors' own ripple. The first bench
  therefore measured the tank in a 14 ns run of the whole loop with the filter
  held and corrected the preset by the measured slope. It hung for over 30
  CPU minutes at a 196.6 MHz reference and gave up at ff, 1.14 V, 125 C, and
  it read its offset before the loop had settled (design review, V6 and V7).

Blocks swapped in stages
  The loop was first closed with every block behavioural, then the filter,
  then the detector, pump and bias were swapped to their cells, and it stayed
  locked at each stage (``python3 benches/loop_swaps.py --corner tt`` on the
  first-cut filter: offset 8.07, 8.26 and 4.95 ps, spread 0.43, 0.35 and
  1.26 ps over the last eight cycles). That development deck has not been run
  again since the filter changed. The oscillator, the dividers and the
  converter were swapped together in the last step, which is the loop bench
  itself, because a behavioural divider driven from the tank needs the same
  start-up and alignment as the whole loop.

Filter and control node
-----------------------

Forcing switches on the pump node
  The forcing cell's switches put about 0.93 pF of junction on the pump node,
  which added to the 1.2 pF of C2 and cost about 7 degrees of phase margin.
  Smaller switches would miss the 200 ns settling of the forced levels, so C2
  was cut to 0.1 pF. The pump node now holds 1.038, 1.076 and 1.006 pF at tt,
  slow and fast (``python3 benches/loopfilter.py --corner CORNER``,
  ``pump_node_pf``), and the project row ``pump_node`` holds it.

Varactor ripple on the control node
  The varactor wells sat on vctrl behind R3 (80 kOhm) with only C3 (0.12 pF)
  beside them, so vctrl carried 92.5 mV peak to peak at twice the tank
  frequency at tt and 186 mV at ff, 1.14 V, 125 C, and the tank ran 5.5 MHz
  below and 14.3 MHz above a stiffly driven tank (hand run of the oscillator
  with the filter's R3 and C3 fed from a source, band 8, 0.575 V, deck not
  kept). A 0.9 pF cap_cmim now decouples the well node beside the varactors,
  and R3 was cut to 1 kOhm so that this decap works as C3. The same hand run
  gives 15.8 and 32.9 mV and offsets of 1.9 and 1.1 MHz. A ripple of 10 mV
  would need about 2 pF on vctrl at tt and 4 pF at ff, 1.14 V, 125 C, which
  the phase margin does not allow with R1 and C1 inside their rows.

Reference spur after the filter change
  With R3 at 1 kOhm the R3-C3 pole moved from about 17 MHz to about 140 MHz
  and no longer filters the reference ripple, so the spur rose from -93 to
  -78 dBc at tt (``python3 benches/spur.py --corner tt`` before the detector
  repair). With the repaired detector the clean-clone sign-off run gives
  -83.57, -84.97 and -82.03 dBc at tt, slow and fast.

Ringing in the forcing bench
  The first settle figures at fast (136.8 ns) came from trapezoidal ringing of
  the pump node by 0.25 mV from one step to the next. The settle deck now uses
  ``xmu=0.49``, which damps it to 20 uV, and reads 34.9, 38.9 and 49.2 ns at
  tt, slow and fast (vforce bench).

Start-up from a zero state
--------------------------

Start-up wait of the logic
  Bias, oscillator and dividers started together from a zero state, with the
  supply ramping in 100 ns, in 172 ns at tt and 248 ns at slow (the
  oscillator is last there), 155.5 ns at fast after the divider repair below,
  and 182 ns at ss, 1.14 V, -40 C (``make startup`` and the same bench with a
  slow and cold header, CPU 667 to 985 s a run). The sequencer waits 200
  logic-clock cycles, about 2.1 us, from enabling the bias, which is eight
  times the slowest start. With no clock the TSPC stages toggle from leakage
  about every 75 ns at fast, so a dead divider shows as a low count, which the
  logic reports as no count.

Second divider held balanced at fast
  The joint zero-state run of bias, oscillator and dividers
  (``python3 benches/startup.py --corner fast``) showed the second divider
  sitting balanced at 7 uV while the prescaler drove it at 3.17 GHz. Its
  clock input is DC-coupled from the prescaler at nearly its own common mode,
  and at ff, 1.26 V, -40 C the prescaler swings only 309 mV a side, so the
  clock switch that should be off still carried 57 uA of the 540 uA tail. That
  kept the holding latch's sample pair active, and its negative feedback
  through the tracking latch cancelled the hold pair's loop gain of 1.62, so
  the balanced state was stable and no noise would have started it. The block
  benches had hidden it, because they start the latches from an initial
  condition. The hold pairs were widened from 12 to 15 um and the sample pairs
  narrowed from 24 to 20 um, which leaves the sample-to-hold ratio at 4:3 in
  this divider (the prescaler keeps 2:1). A disturbance now grows 3.2 to 4
  times a clock period at fast, the divider starts from balance at every
  corner and at both crossings (a hand run of prescaler and divider from their
  operating point, deck not kept), and the zero-state run at fast starts the
  dividers at 155.5 ns. Every 2:1 sizing tried lost either the slow corner's
  top frequency or the fast corner's division with a 0.3 V tank.

Tail gate filter and start-up bypass
------------------------------------

The oscillator's tail gate was filtered by a 40-square rppd into a 600 fF
cap_cmim ahead of the 1 um enable pass, and had no capacitor of its own. The
filter's pole lay above the loop bandwidth, so the bias chain's noise reached
the tail (design review, V17), and the tank's swing pumped the gate through
the tail's gate-drain capacitance, with only the narrow pass to relax it
(V18). The gate is now filtered on itself, after the enable: R1, 600 kOhm of
rhigh, from the bias diode to the gate, and C1, a 10 pF cap_cmim, from the
gate to ground. A self-timed bypass shorts R1 from the enable until a timer
(324 kOhm of rhigh into a 4.6 to 5.1 pF MOS capacitor to the supply) crosses
a NOR gate's threshold. The resistances are from DC runs and the MOS
capacitor from AC runs of the kit's models at each corner (hand runs, decks
not kept). The cell keeps its ports. The sequencer could have
released the bypass instead, but that changes the oscillator's ports in every
deck that places the cell by position, and the timer's release leaves a
microsecond before the first search window at every corner. The pull-down,
the NOR and the MOS capacitor described here were replaced later (section
"Tail gate leak at the hot crossing and the loads' bias filter").

Figures of the model bench's start-up runs, in hand runs on the working tree
after commit 995959b (``python3 benches/model.py --corner C``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole (kHz)
     - Release after the enable (us)
     - Tank per mV on the gate (MHz)
     - Tank inside 1.5 MHz from (ns)
     - Error at the first search window (MHz)
     - Change over the search and gain windows (MHz)
   * - tt
     - 25.4
     - 1.110
     - -1.186
     - 304
     - -0.248
     - 0.206
   * - slow
     - 23.3
     - 1.046
     - -0.665
     - 375
     - -0.165
     - 0.133
   * - fast
     - 32.1
     - 1.016
     - -1.772
     - 229
     - -0.410
     - 0.366

The clean-clone CI run of commit e3d6eed gave the same poles and releases,
0.2488, 0.1658 and 0.4096 MHz at the first search window and 0.2067, 0.1333
and 0.3664 MHz over the search and gain windows at tt, slow and fast, the
rows ``startup_tank_error`` and ``startup_tank_drift``.

The start-up runs take 14 to 15 s of CPU a corner (two kicked runs of 3.2 to
3.5 s each and the tail start of 7.3 to 8.2 s), in the model bench and again
in the loop bench's fit.

The error left at the first search window is the gate's offset from its
operating point, 0.21 to 0.25 mV (the error over the tank's MHz per mV): the
bypass holds the gate at the diode's voltage, and after the release it
relaxes over R1 C1 to its operating point, which differs from the diode's
voltage by R1 times the net leakage into the gate.

What the start-up figures leave out
  The tail start runs with the tank held still by a damping resistor, because
  a transient of the oscillating tank costs about 0.55 s of CPU a ns with its
  loads (the 25 ns start run took 14 s), so 30 us would take hours a corner.
  The tank's frequency per volt comes from the kicked runs, and the gate's
  offset over their 3 ns reads is printed (``kicked_gate_offset_mv``, 0.02 mV
  at most). The oscillating tank's slower pumping of the gate is not in the
  rows. At half the benches' step, where the solver no longer pumps the gate
  (below), the oscillator bench's deck at slow moved it 0.03 mV/us, about 0.3
  nA into C1, which through R1 would settle near 0.2 mV, or 0.13 MHz at slow's
  0.67 MHz/mV (hand run at slow, deck not kept). That is an estimate from 35 ns
  and was not run out over R1 C1.


Drift at slow, before and after
  Before: the tank ran at 6131.48, 6133.72, 6135.73 and 6135.87 MHz at 10, 50,
  200 and 290 ns with the pump node held at 0.6 V, 3.46 MHz from 20 to 200 ns
  (design review, V18). After: a hand run of the oscillator bench's deck at
  slow, band 10, vctrl held at 0.6 V by a source and no bench bypass, 300 ns
  (deck not kept), gives 6082.106, 6082.307, 6082.458, 6082.400 and 6082.357
  MHz at 10, 20, 50, 200 and 290 ns, 0.09 MHz from 20 to 200 ns, with the gate
  0.35 to 0.52 mV above its operating point.

An n-channel bypass alone could not charge C1 at slow
  The first bypass was one 2 um n-channel switch. At slow (ss, 125 C, 1.14 V)
  it has under 0.5 V of gate drive at the 0.66 V gate, and a hand run of the
  cell from its enable with the tank damped (prototype deck, not kept) left
  the gate 34 mV short of the diode at 0.3 us and 4.6 mV short at 2 us. A
  4 um p-channel switch in parallel, its well on the bias diode so that it has
  no body effect, charges it: 0.8 mV short at 0.3 us in the same run.

A MOS capacitor did not filter the gate at twice the tank frequency
  The first C1 was a thick-oxide MOS capacitor (60 by 60 um), chosen because
  the thin-oxide one leaks: 17 nA through a 900 um2 thin-oxide gate at 0.6 V
  and 125 C in the tt models, which through R1 would move the gate by about
  10 mV. The thick one read 4.7 to 8.4 pF over the corners at its bias, and
  in a hand run of the oscillator bench's deck at tt the gate carried 9.5 mV
  peak to peak at twice the tank frequency, against 0.55 mV with a 10 pF
  cap_cmim in its place. The cap_cmim is linear and has no leakage, so it
  replaced the MOS capacitor.

The kicked benches saw the tank start on the gate
  The benches start the tank by a kick at its DC operating point. The step
  that the tank's start couples onto the gate then stays for R1 C1, while in
  the loop the tank starts about 100 ns after the enable with the bypass on
  for a microsecond. The first start-up runs read the gate 0.34 to 0.55 mV
  above its operating point in the oscillator bench's read and were refused.
  A bench switch of 10 Ohm from the gate to the bias diode, opened at 1.2 ns,
  kept 0.38 mV, because gate and diode then share C1 behind the diode's 2 kOhm
  (20 ns). The benches then held the gate through 10 Ohm on a 1 uF store until
  1.5 ns. No bench element touches the gate now: each kicked deck starts it
  below its operating point by the step that a short run of the same deck
  finds, so that it lands there once the tank has started (see "Tail gate
  free in every judged run").

The solver pumped the released gate in long runs
  The whole transistor loop at slow then stopped on its gate check: the gate
  rose steadily, 0.2 mV over 220 ns (1.1 mV/us, about 11 nA into C1), and the
  oscillator bench's deck at slow showed 0.78 mV/us over 80 ns. Removing the
  bypass switches or the pull-down changed nothing, and the diode and the bias
  cell's gate stayed within 5 uV. At half the time step (1.47 ps) the same
  deck moved 0.03 mV/us, and at reltol 1e-4 0.17 mV/us; gear at the bench's
  step drifted like trap (hand runs at slow, decks not kept). The drift is
  ngspice's Newton tolerance on the gate's ripple currents, 0.1% of about
  0.2 mA, and not the circuit. The long runs first kept the gate on the
  store throughout, which hid the solver's error and the circuit alike, so
  the gate check could not fail there. Every run that reads the tank now runs with reltol 1e-4, which holds
  the released gate within 0.25 mV/us, and the gate runs free (see "Tail gate
  free in every judged run").

Reads ended on the tail gate
  R1 C1 is the slowest time constant of the tank (5.0 to 6.8 us over the
  corners), far longer than any bench can hold. Every read of the oscillator
  bench and every level of the model bench's band table ends on the tail
  gate: its mean over the read must lie within 0.15 mV of the operating point
  that the deck's own DC solution gives it, 0.1 to 0.27 MHz of the tank over
  the corners, or the bench stops. Each is one check a read. The loop bench's
  settled tank levels and every four-cycle window of the transistor loop run
  are checked the same way, and there the check shows that the free gate
  stayed on its operating point over the whole run.

A gate window past the data
  When the gate's reads moved onto the project's window mean, which refuses a
  window beyond the waveform, the clean-clone CI run of commit 8a0e13c stopped
  the loop bench at every corner: the settled tank's last level ends at the
  run's stop, which the last sample misses by a rounding. That window now
  ends at the last sample (a hand run of the settled tank at tt then passed).

A tank window past the data at slow
  With the new tail the transistor loop at slow stopped on a tank measure past
  the data (hand run on the working tree after commit 995959b): a window's
  first tank crossing fell 0.16 ns, nearly a tank period, after the window's
  start while the tank ran 70 kHz slow, so the 128th crossing lay beyond the
  pause. A window now reads 126 tank periods (254 over the last two windows),
  one period short of what the window always holds.

Tail gate leak at the hot crossing and the loads' bias filter
--------------------------------------------------------------

At ff, 1.14 V, 125 C the start-up rows failed (design review, V27). The
enable pull-down on the tail gate leaked 3.9 to 4.4 nA into R1, which held
the gate's operating point 2.29 mV under the bias diode, and the gate relaxed
to it over R1 C1 only after the bypass's release: the tank lay 1.735 MHz off
at the first search window and moved 1.671 MHz over the search and gain
windows. The pull-down (M6) now sits on the bias diode, whose 2 kOhm turns
a few nA into microvolts, and the bypass is on whenever the oscillator is
disabled (bypass = not timer, with M43 holding the timer low), so the gate
follows the grounded diode through it. When the cell is enabled, no device
that is off has a voltage across it on the gate, and only the tail's own
gate leaks into R1. This replaces the pull-down, the bypass's gate and the
timer that the previous section describes.

The timer's thin-oxide MOS capacitor (M42, about 400 um2) leaked 106 nA
through M43 whenever the oscillator was disabled at that crossing. A 4.8 pF
cap_cmim to ground (C20) replaces it, and the timer's resistor R20 is now
600 um of rppd (272 to 342 kOhm over the corners and crossings), whose small
temperature coefficient keeps the release 0.87 to 1.33 us after the enable.
The release then comes at least 0.77 us before the first search window, at
2.10 us.

Disabled, the cell sinks the bias cell's whole output into M6, and the tank
supply carries the tail's leakage. Operating points of the oscillator with
its enable low and the bias cell on (hand runs on the working tree after
commit fc01ec7, decks not kept):

.. list-table::
   :header-rows: 1

   * - Corner
     - Current into ibias (uA)
     - Tank supply (uA)
     - Diode (mV)
   * - tt
     - 51.6
     - 0.037
     - 3.2
   * - slow
     - 62.8
     - 0.42
     - 5.4
   * - fast
     - 47.7
     - 0.023
     - 2.5
   * - ff, 1.14 V, 125 C
     - 87.8
     - 4.95
     - 7.1
   * - ss, 1.14 V, -40 C
     - 32.4
     - 0.0007
     - 2.1

The prescaler's clock-gate bias and tails and the output buffer's input
bias and tail move the tank through the loads' input capacitance, and took
their currents from the bias cell unfiltered (design review, V26). In the
bias cell, M11 and M15, which feed ``ibias_prescaler`` and ``ibias_buffer``,
now take their gate (``load_gate``) through R2, 1.2 MOhm of rhigh at tt,
with C1, a 5 pF cap_cmim, to vdd. R2 is fed from ``load_diode``, which a copy
of the core's right branch at twice its width (M16 with R4, into the diode
M17) sets at the core's own gate voltage. A transmission gate (M40, M41)
shorts R2 while the cell is disabled and until a timer like the
oscillator's (R3, C2) releases it, 0.87 to 1.33 us after the enable. The
p side's well is on ``load_diode``, as the oscillator's is on its diode, and
only the gates of M11 and M15 leak into R2, which puts ``load_gate`` 0.04 to
0.36 mV above ``load_diode`` (hand runs on the working tree after commit
44a722a). The copy costs 15.7 to 42.9 uA of supply over the corners and
crossings (25.1 uA at tt), and the filtered outputs give 0.5 to 0.7% less
than the others (``python3 benches/bias.py`` through
``signoff sim signoff/clockgen.toml bias --corner C`` on commit 8dd5aee):

.. list-table::
   :header-rows: 1

   * - Corner
     - Filtered outputs (uA)
     - Other outputs (uA)
     - Start (ns)
     - Load filter pole (kHz)
   * - tt
     - 50.26
     - 50.54
     - 310.5
     - 24.98
   * - slow
     - 60.85
     - 61.13
     - 362.5
     - 23.03
   * - fast
     - 46.45
     - 46.78
     - 254.5
     - 31.53

The start was 168.5, 215.5 and 132.5 ns at tt, slow and fast in the
clean-clone CI run of commit e3d6eed. The filtered outputs now set it,
because they follow the copy's diode through the bypass.

The start-up figures now run the bias cell from its own enable, 162.5 ns (32
periods of the fastest reference) ahead of the oscillator's, as the sequencer
raises them. The tail gate and the prescaler's and buffer's bias pins move
together, and the tank's error is the sum over the three paths of each
offset from its final value times the tank's pushing for that path: per
volt on the tail gate, and per ampere into each load's pin, from the
oscillator bench's kicked runs with a DC step into each pin (``osc.pushing``).
A path without a pushing figure stops the start-up. The final values come
from the deck's DC solution with every enable high, and the load filter's
pole from an AC run of the bias cell. ``python3 benches/model.py
--startup-only`` runs this alone, on band 10; signoff runs it as the bench
``tail_start`` at the two crossings, for the rows ``startup_tank_error_ff_hot``,
``startup_tank_drift_ff_hot``, ``startup_tank_error_ss_cold`` and
``startup_tank_drift_ss_cold``. A search for the band that reaches 6.15 GHz at
0.55 V chose band 8 at ff, 1.14 V, 125 C and band 10 at ss, 1.14 V, -40 C, for
12 s of CPU a run (commit aaf7f7b). On band 8 the ff, 1.14 V, 125 C crossing
gave 0.5374 and 0.5171 MHz, with the tank at -0.815 MHz/mV on the gate. At
tt the tank moved -1.101 MHz/mV on the gate in band 8 (the whole start-up of
the model bench, hand run on commit 3cc0adc), -1.146 in band 9 (commit
aaf7f7b) and -1.206 in band 10 (commit 90e0577).

Figures of the start-up alone on band 10, commit f2268e2, at the corners by
``python3 benches/model.py --startup-only --corner C`` and at the crossings
by ``signoff sim signoff/clockgen.toml tail_start --corner C --at vdd=1.14
--at temp=T``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail pole (kHz)
     - Load pole (kHz)
     - Release (us)
     - Tank per mV on the gate (MHz)
     - Tank per uA, prescaler and buffer (MHz)
     - Gate, prescaler and buffer at the first window (MHz)
     - Error at the first window (MHz)
     - Change over the windows (MHz)
   * - tt
     - 25.4
     - 25.0
     - 1.078
     - -1.205
     - -0.934, -0.444
     - -0.236, +0.027, +0.016
     - 0.1933
     - 0.1608
   * - slow
     - 23.3
     - 23.0
     - 1.332
     - -0.740
     - -0.290, -0.252
     - -0.137, +0.001, +0.006
     - 0.1307
     - 0.1051
   * - fast
     - 32.1
     - 31.5
     - 0.872
     - -1.746
     - -0.814, -0.528
     - -0.377, +0.051, +0.035
     - 0.2902
     - 0.2600
   * - ff, 1.14 V, 125 C
     - 46.6
     - 46.1
     - 0.919
     - -0.854
     - -0.201, -0.160
     - -0.543, -0.001, -0.007
     - 0.5503
     - 0.5296
   * - ss, 1.14 V, -40 C
     - 16.0
     - 15.7
     - 1.265
     - +0.182
     - -1.707, -0.698
     - +0.016, +0.047, +0.021
     - 0.0846
     - 0.0565

The tail gate's share at ff, 1.14 V, 125 C is the tail's own gate leakage:
the gate sits 0.74 mV under the diode there, against 0.03 to 0.16 mV at the
other corners and crossings (operating points, hand runs on the working tree
after commit fc01ec7). The loads' shares stay under 0.06 MHz, because
the bypass holds ``load_gate`` on ``load_diode`` until the release and the
gates' leakage moves it by under 0.4 mV after it.

The ``tail_start`` bench took 25 and 26 s of CPU at the two crossings: 21 s
for the pushing runs, 2.7 to 3.3 s for the tail start and 0.2 to 0.3 s for
the load filter's AC run. The same part of the model bench's start-up takes
24 to 28 s a corner (the pushing runs 20 to 24 s, the tail start 2.9 to
3.1 s), where the two kicked runs and the tail start took 14 to 15 s before,
and the loop bench's fit runs it too. The pushing runs are the oscillator
bench's, a baseline and four steps since commit 3700dd0.

The tail start's largest step is 20 ns, where it was 5 ns. At tt the start-up
gave 0.1916 and 0.1594 MHz at 20 ns and 0.1932 and 0.1608 MHz at 5 ns (hand
runs on the working tree after commit fc01ec7), in 3.4 s of CPU against
about 10.

A pull-down on the diode left the tail on at the hot crossing
  With M6 moved onto the diode at its old 1 um, the bias cell's 88 uA held
  the diode at 82 mV at ff, 1.14 V, 125 C, where the 96 um tail leaked
  24.8 uA (operating point, hand run on the working tree after commit
  fc01ec7). M6 is now 10 um, which holds the diode at 7 mV and the tail's
  leakage under 5 uA.

The load filter's capacitor slowed the bias core's start
  With R2 and C1 fed from the core's gate itself, the bypass hung C1 on a
  node that approaches its operating point from above with little spare
  current. The bias bench's start took 1210 ns at tt with 600 kOhm into
  10 pF, and 878 ns at tt and 1198 ns at slow with 1.2 MOhm into 5 pF, against
  the 1000 ns of ``bias_start``. A smaller capacitor behind a larger resistor
  was not an option, because at a given pole both the gates' leakage through
  R2 and the resistor's own noise above the pole grow with the resistor.
  A first copy branch, one NMOS mirroring M1 at four times its width, gave
  the filtered outputs 1.8% more than the others at tt, 7% more at fast and
  3% less at slow, because its drain sat far from M1's. The copy of M2 and
  R1 holds its drain at the core's gate voltage. (Hand runs of the bias
  bench on the working tree after commit fc01ec7.)

The load filter's p-side bypass leaked from its well
  With the p-side bypass's well on vdd, its drain on ``load_gate`` sat 0.6 V
  under the well and leaked 0.3 nA into R2 at ff, 1.14 V, 125 C, which put
  ``load_gate`` 0.57 mV above ``load_diode`` where the gates alone give
  0.36 mV. The well is now on ``load_diode``. From a zero state its channel
  keeps ``load_gate`` within 0.24 V above ``load_diode``, under the well
  diode's turn-on (hand runs on the working tree after commit 44a722a).

The rhigh timer spread over the crossings
  The timer's 100 um of rhigh released the bypass 0.63 us after the enable
  at ff, 1.14 V, 125 C and 1.79 us at ss, 1.14 V, -40 C, 0.31 us before the
  first search window, because rhigh's resistance rises steeply in the cold.
  600 um of rppd with the same 4.8 pF gives 0.87 to 1.33 us (hand runs of
  the cell with a 50 uA bias, working tree after commit fc01ec7, decks not
  kept).

The tail start ended too soon at ss, 1.14 V, -40 C
  The gate filter's pole is 16.0 kHz there (10.0 us), and the 30 us tail
  start ended 28 us after the release, under the three time constants that
  the figures require, so the start-up stopped. The run now lasts 35 us.

The tank read at 50 steps a cycle
---------------------------------

The oscillator bench and the model bench's band table integrate the tank with
the trapezoidal rule at 2.94 ps, 50 steps a cycle at 6.8 GHz, and read its
frequency about 0.1% low. In the design review (V29) the same held tank at
slow read 6,137.16, 6,141.88 and 6,143.05 MHz at 2.94, 1.47 and 0.735 ps,
and a fit in the square of the step gives 6,143.45 MHz at zero step, 6.3 MHz
above the benches' reading. This is close to the (2 pi f h)\ :sup:`2` / 12
by which the rule's phase error slows an ideal LC tank (h the step). The
band table and the loop take about 50 steps a cycle (the loop bench's tank
runs take 3.2 ps) and share the error, so the band that the search keeps and
the control voltage at lock agree with each other. What the error moves is
the absolute frequency of every band, and with it the ends of the range rows.

``make range-half-step`` runs the oscillator bench as it stands, with its
32 band points (every band at both ends of the control window) and its
low-bias run, at 2.94 ps and at 1.47 ps at each corner, one deck at a time.
It prints the rows range_low, range_high and band_overlap at both steps and
judges them at half the step against the locked limits. Its run on commit
b3984ce gave the figures below and took 922 s of CPU over the six runs
(15.3 minutes of wall time). At 2.94 ps it read every row exactly as the
clean-clone CI run of commit e3d6eed did. The zero-step column takes the
error in the square of the step, so it lies a third of the difference beyond
the half-step read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - At 2.94 ps
     - At 1.47 ps
     - Difference
     - At zero step
   * - tt
     - range_low
     - 5.6413 GHz
     - 5.6449 GHz
     - +3.6 MHz
     - 5.6461 GHz
   * - tt
     - range_high
     - 6.6671 GHz
     - 6.6733 GHz
     - +6.2 MHz
     - 6.6754 GHz
   * - tt
     - band_overlap
     - 0.591
     - 0.590
     - -0.001
     -
   * - slow
     - range_low
     - 5.4633 GHz
     - 5.4665 GHz
     - +3.2 MHz
     - 5.4676 GHz
   * - slow
     - range_high
     - 6.4731 GHz
     - 6.4788 GHz
     - +5.7 MHz
     - 6.4807 GHz
   * - slow
     - band_overlap
     - 0.501
     - 0.501
     - 0.000
     -
   * - fast
     - range_low
     - 5.8128 GHz
     - 5.8167 GHz
     - +3.9 MHz
     - 5.8180 GHz
   * - fast
     - range_high
     - 6.8373 GHz
     - 6.8441 GHz
     - +6.8 MHz
     - 6.8464 GHz
   * - fast
     - band_overlap
     - 0.676
     - 0.676
     - 0.000
     -

Every band read 0.059 to 0.099% higher at half the step, in proportion to the
square of its frequency. The low end of the range moved up by 3.2 to 3.9 MHz
and the high end by 5.7 to 6.8 MHz, and the zero-step estimate lies 4.3 to
5.2 MHz and 7.6 to 9.1 MHz above the bench's reading. The smallest overlap
moved by 0.001 band at most. Every row is met at half the step, the low end
at least 183 MHz under its limit and the high end at least 178 MHz over its
own.

The benches keep 2.94 ps. Half the step doubles the oscillator bench's CPU
time (101 to 199 s at tt, 102 to 200 s at slow and 113 to 207 s at fast in
that run, one deck at a time), and the band table and the loop would only
move together. When you compare the range rows with another simulator or
with silicon, note that their ends read 0.08 to 0.13% below the zero-step
estimate.

Tail gate free in every judged run
----------------------------------

No bench element touches the oscillator's tail gate in a run that a row
reads. Every kicked run starts the gate by an initial condition, and every
run that reads or compares the tank uses the same solver options,
``TANK_OPTIONS`` in ``benches/benchtools/ngspice.py`` (trap with reltol 1e-4).
These are the oscillator bench and the benches that use its deck (prescaler
drive and spur gain), the model bench's staircase, band search, kicked
pushing runs and oscillator start, the jitter bench's kicked deck, and the
loop bench's settled tank and whole transistor loop.

Start of the gate in a kicked run
  In the loop the tank starts about 100 ns after the enable, while the cell's
  bypass ties the gate to the bias diode for about 1 us, so the step that the
  starting tank couples onto the gate through the tail's gate-drain
  capacitance has gone long before the release. A kicked tank starts at its
  DC operating point instead, and the step then stays for the filter's time
  constant (3.4 to 10 us). Each kicked deck therefore solves its DC operating
  point and prints the gate's value there (``tail_gate_op``), runs a short
  transient of its own tank from it, and reads the gate's mean from 1.5 to
  2.5 ns. It then starts the gate by ``.ic`` that far below its operating
  point (``tail_gate_start``, set by ``alterparam`` and ``reset``), so that the
  gate lands on its operating point once the tank has started. A deck of
  several cases takes the step from its middle case. The whole transistor
  loop reads its step from 2.5 to 3.5 ns, because its tank starts from a
  smaller kick. The model bench's oscillator start, which reads no gate,
  empties the cell's timer by ``.ic`` instead, so that the cell's own bypass
  holds the gate through the start as it does in the loop.

  Hand runs of the oscillator bench's deck with the gate started at its
  operating point (on the working tree after commit b59478a, decks not kept)
  gave steps of 0.34 to 0.41 mV at slow, 0.37 to 0.41 mV at tt and 0.40 to
  0.46 mV at fast, over bands 0, 4, 8, 12 and 15 at 0.3 and 0.85 V (tt at
  0.85 V only). At slow, band 10, 0.6 V, a start 0.38 mV below the operating
  point left the gate within 6 uV of it from 0.5 to 5 ns.

Solver options
  The released gate drifts because ngspice's tolerance on its large ripple
  currents pumps it, so the drift falls with reltol. Hand runs of the
  oscillator bench's deck with the gate started below its operating point
  (working tree after commit b59478a, decks not kept), with the drift fitted
  to 5 ns means from 10 ns on, gave:

  .. list-table::
     :header-rows: 1

     * - reltol
       - slow, band 10, 0.6 V, 2.94 ps steps, 100 ns: drift (mV/us), CPU (s), tank (MHz)
       - fast, band 10, 0.55 V, 3.2 ps steps, 65 ns: drift (mV/us), CPU (s), tank (MHz)
     * - 1e-3 (default)
       - 0.78, 59.3, 6083.914
       - 0.29, 36.9, 6423.614
     * - 1e-4
       - 0.17, 66.1, 6083.942
       - 0.145, 39.7, 6423.635
     * - 5e-5
       - not run
       - 0.10, 47.1, 6424.386
     * - 1e-5
       - 0.04, 109.0, 6085.925
       - not run

  A reltol of 1e-4 costs 1.07 to 1.11 times the CPU and moves the tank by
  0.02 to 0.03 MHz, where 5e-5 and 1e-5 move it by 0.75 and 2.0 MHz for 1.28
  and 1.84 times the CPU. The bound is 0.25 mV/us. Over the longest
  transistor run, 0.44 us when all twelve windows run unsettled, it moves the
  gate 0.11 mV, inside the gate check's 0.15 mV. The whole loop drifted 0.08
  to 0.22 mV/us at the three corners (table below), and 0.49 mV/us at ff,
  1.14 V, 125 C, where the bound does not hold (see the last note). The bare
  tank drifts more (1.8 mV/us at the default and 0.26 to 0.30 mV/us at 1e-4
  at slow, 3.2 ps, 60 ns), so the bound is given for the loaded tank that
  every judged run reads.

Known answer
  The loop bench at slow first runs the oscillator bench's deck for 45 ns at
  band 10, 0.6 V and the transistor run's step (3.2 ps), once with
  ``TANK_OPTIONS`` and once with ngspice's defaults, fits the gate's drift
  from 10 ns on, and stops unless the first lies within 0.25 mV/us and the
  second does not. Its hand run on the code of commit 960df14 (``python3
  benches/model.py --loop --corner slow``) printed ``gate_drift_mv_us =
  0.1226`` and ``gate_drift_default_mv_us = 0.9744``, for 36.5 and 32.6 s of
  CPU.

What the gate check proves now
  Each read, each settled tank level and each four-cycle window of the
  transistor run must hold the gate's mean within 0.15 mV of the DC solution
  of the same deck, with nothing but the circuit on the gate. It fails when
  the start is missing (the 0.34 to 0.46 mV step), when the step was read
  too early (the first two failures below) and when the solver pumps the gate
  over a long run (0.78 to 0.97 mV/us at the default options moves it 0.16 to
  0.43 mV over 0.2 to 0.44 us). ``tests/test_tail.py`` lands a stepped node
  of a small deck on its operating point through the same control lines, and
  ``tests/test_loop.py`` refuses a gate read against a moved operating point.

Failures met on the way, each with its cause and fix:

- The first start read the step from 0.5 to 1 ns. In the whole transistor
  loop, whose tank starts from a 40 fC current kick and not from a 50 mV
  initial condition, the swing was still growing then, and the gate landed
  0.096 mV high at tt and 0.075 mV at slow and reached 0.121 and 0.115 mV by
  the end (hand runs of ``python3 benches/model.py --loop``, working tree
  after commit b59478a). The transistor run now reads the step from 2.5 to
  3.5 ns, and at tt the gate then stayed within 0.023 mV.
- ``make loop-crossing`` then stopped again on the staircase of band 10 at
  ff, 1.14 V, 125 C, at -0.167 mV (-0.178 mV with the store). There the step
  is negative (the start lay 0.09 mV above the operating point), the tank
  reaches its swing only after about 1.5 ns and the gate moves a further
  -0.1 mV after 1 ns, and each level of the staircase adds -0.01 to -0.02 mV.
  The kicked decks now read the step from 1.5 to 2.5 ns, and the staircase
  passed at that crossing.
- In the first small deck of the start lines, the control script kept the
  operating point as a vector, which belongs to the plot that was current,
  so the transient that followed lost it. It is now an ngspice variable
  (``set``).
- ``make loop-crossing`` then stopped in the model bench's start-up, on the
  start-up rows' quarter count (design review, V27): the tank lies outside
  1.5 MHz until 2.581 us after the enable, past the first search window at
  2.103 us. That check is not changed here, so the crossing's loop figures
  below come from a hand run of the same command with that one check turned
  into a log line (script kept outside the repository) and the start-up time
  taken as 1 us, which no loop figure uses.

Lock rows with the gate free
  Hand runs of ``python3 benches/model.py --loop --corner C`` on the code of
  commit 960df14, and the crossing as above at a 196.6 MHz reference,
  gave the figures below. Every transistor run settled after five windows,
  and every fb period held 32 tank cycles. The gate's step is its start's
  distance below the operating point, and its drift is the slope over the
  run's four-cycle windows.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - slow
       - fast
       - ff, 1.14 V, 125 C
     * - band
       - 10
       - 13
       - 7
       - 10
     * - settling run: cycles, offset, spread, drift (ps)
       - 86, -2.92, 1.66, 0.64
       - 92, -14.65, 2.07, 0.74
       - 78, -0.49, 1.59, 0.81
       - 111, -3.73, 1.96, 0.89
     * - pump's own balance (ps), its distance from the settling run (ps)
       - +3.92, 6.84
       - -5.73, 8.92
       - +4.32, 4.82
       - +4.71, 8.45
     * - first windows, final offset of the correction (ps)
       - -2.75, -2.64; +2.53
       - -15.97, -15.90; -6.62
       - -0.54, -0.56; +4.46
       - -5.10, -5.13; +3.79
     * - lock offset, spread (ps)
       - 2.94, 1.35
       - -6.64, 1.86
       - 4.70, 1.14
       - 3.78, 1.84
     * - vctrl ripple (mV), reference spur (dBc), power (mW)
       - 11.83, -82.74, 13.459
       - 9.58, -82.59, 12.711
       - 14.75, -81.98, 13.899
       - 28.21, -84.16, 17.753
     * - error corrected in ten cycles, transistors and model (%)
       - 31.8, 29.0
       - 20.0, 21.4
       - 41.8, 39.2
       - 21.8, 24.7
     * - model's difference from the settling and transistor runs (%)
       - 8.86, 1.60
       - 6.45, 2.34
       - 10.67, 1.58
       - 20.31, 6.65
     * - gate: step (mV), worst window (mV), drift (mV/us)
       - 0.436, 0.023, 0.11
       - 0.404, 0.046, 0.22
       - 0.491, 0.014, 0.08
       - -0.171, 0.082, 0.49
     * - settled tank's gate (mV)
       - 0.007
       - 0.010
       - 0.003
       - 0.035
     * - transistor run, whole bench (CPU, s)
       - 470, 826
       - 495, 927
       - 480, 832
       - 529, 905

  Against the clean-clone CI run of commit e3d6eed, with the gate on the
  store, the lock offset moved from 3.82, 5.7 and 5.71 ps to 2.94, 6.64 and
  4.70 ps, and the spread, ripple, spur, correction and agreement by at most
  0.09 ps, 0.02 mV, 0.58 dB, 0.3 points and 0.03 points. At ff, 1.14 V, 125 C
  the ripple (28.21 mV) stays over the 25 mV of its project row, as listed in
  ``signoff/pending``, and the model's difference from the settling run
  (20.31%) lies over the 20% of its row there (18.69% in the run of commit
  c099905, see "Loop bench in two runs").

The released gate at ff, 1.14 V, 125 C
  At that crossing reltol 1e-4 does not hold the bound. The drift deck of the
  known answer drifted 0.538 mV/us there and 0.129 mV/us with reltol 1e-5
  (42.0 s of CPU at 1e-4, hand runs on the code of commit 960df14),
  and the whole loop 0.49 mV/us. Its run settled after five windows with the
  gate 0.082 mV off; a run of all twelve windows would leave the 0.15 mV, and
  its gate check would stop it. The crossing is not in CI, and reltol 1e-5
  everywhere would cost about 1.5 to 1.8 times the CPU of every tank run.

CPU time
  Hand runs on this host while other work shared it, so that a single run
  varies by up to a third (the model bench's divider chain deck, which this
  change does not touch, took 14.4 and 18.8 s in the two model runs below).
  Before is commit b59478a, after is the code of commit 960df14;
  each cell is the bench's ``cpu_s``.

  .. list-table::
     :header-rows: 1

     * - Bench and corner
       - Before (s)
       - After (s)
     * - osc, tt
       - 109
       - 121
     * - osc, slow
       - 117
       - 146
     * - osc, fast
       - 135
       - 142
     * - model, tt
       - 392
       - 435
     * - loop (``model.py --loop``), tt
       - 733
       - 826
     * - loop, slow (after: with the known answer)
       - 863
       - 927
     * - loop, fast
       - 767
       - 832

  The transistor run took 407, 502 and 439 s before and 470, 494 and 480 s
  after at tt, slow and fast, and the jitter bench's kicked deck 168.5 and
  176.9 s at tt. Each kicked deck spends about 2 s more on its DC solution,
  two resets and the short run (0.18 s a reset in a hand run of the
  oscillator deck), the known answer takes 61 to 69 s at slow, and reltol
  1e-4 costs about 1.1 times the CPU of a tank run. The loop bench grew by
  222 s over the three corners and the oscillator bench by 48 s. With the
  model bench's 43 s at tt taken for each of its six runs in CI (three
  corners and the fault's rerun), CI grows by about 9 CPU minutes.

Crossings with the free tail gate and the filtered loads
--------------------------------------------------------

``make crossings JOBS=2`` ran on the extracted prescaler of commit 3c8273d,
beside a CI run, and took 2,246 s of CPU over 44 bench runs. Every row held
at ss, 1.14 V, -40 C and with slow and with fast passives. At ff, 1.14 V,
125 C the prescaler's sensitivity read 546.4 mV against its row (549.9 mV in
the run of commit c099905) and the second divider's bench, which drives the
prescaler at a fixed 350 mV a side, miscounted at 6 of 8 points, as before.

The oscillator bench stopped at ff, 1.14 V, 125 C on its gate check: band 0
at 0.3 V read the tail gate +0.186 mV from its operating point, over the
0.15 mV allowed. Every case of that deck starts the gate below its
operating point by the step that a short run of its middle case reads, and
at that crossing the step varies with the band more than at the corners
(section "Tail gate free in every judged run"). The range rows were not read
there. A start run for every case would cost about 3 s of CPU a case, about
100 s an oscillator run, so the miss is listed in ``signoff/pending``
instead.

The smallest tank swing is now 282.9 mV a side, at ss, 1.14 V, -40 C (the
prescaler bench's drive of band 0 at 0.3 V, 283 mV in the oscillator bench),
against 290.7 mV in the run of commit c099905. The drawn prescaler's own
bench now drives it at 282.9 mV, and the project row
``prescaler_sensitivity``, 3 dB under that swing, is tightened from 205 to
200 mV. The swings with slow and with fast passives read 390.8 and 545.9 mV.

``make loop-crossing`` on commit 3c8273d (the loop bench at ff, 1.14 V,
125 C with a 196.6 MHz reference) ran through its start-up, which now holds
the quarter count there, and its transistor run settled after five windows
with the tail gate free (largest window offset 0.028 mV). It read a lock
offset of 3.72 ps with a spread of 1.79 ps, a reference spur of -84.05 dBc,
17.8 mW, 32 tank cycles in every fb period and 21.6% of the step corrected
(24.5% in the model). The control-node ripple, 28.44 mV, stays over the
25 mV of ``vctrl_ripple``, and the model's agreement, 20.63%, now lies over
the 20% of ``model_agreement`` (18.69% in the run of commit c099905). Both are
listed in ``signoff/pending``. The run took 938 s of CPU.

The pump bench's divider phase under new mismatch draws
  The clean-clone CI run of commit 3c8273d stopped the pump bench at mismatch
  samples 6 at tt and 12 at slow: in the second and third charge runs fb came
  half a reference period after the edges that the free-running run had
  found, so its measures fell outside the run. Each transient's operating
  point picks either phase of the two TSPC stages ahead of fb, and the bias
  cell's new devices changed every later device's mismatch draw, so other
  samples met it. Both decks now start those stages by ``.ic`` in one state.
  Hand runs of the failing samples' decks then passed (tt sample 6: 24.955 ps;
  slow sample 12: 22.045 ps), and the nominal tt run read 16.938 ps against
  17.123 ps in that CI run.

Prescaler window and margin
---------------------------

The prescaler's loads are now held at a resistance rather than left with
their gates at vss. A replica loop compares half a load (M_replica, one unit
of the loads' 3.35 um fingers) with R_reference, an rppd of 519 Ohm at
typical, at the same small current from the bias pin. Source followers on
one sense gate (M_sense_diode, M_sense_replica, M_sense_reference) put the
replica's drain and R_reference's foot at the drop across R_sense, an NMOS
mirror (M_replica_diode, M_replica_copy) compares the two currents on
``error``, which C_error integrates, and M_pull against R_pull sets
``load_gate`` for the replica and all four loads. Each load is then held at
259 Ohm at typical and follows rppd's sheet resistance, not the tail current
or the PMOS corner. The bias pin now drives the tails' gates itself, M_mirror
(two of the tails' 1 um fingers, the middle unit of the tail array) sinks it
under a low-voltage cascode, and a branch at half the pin's current sets the
clock bias ``level`` 12.5 kOhm above a tail finger's gate.

Bias current at the bias cell's headroom
  The old mirror input sat at 0.99 V at slow, where the bias cell's output
  device leaves saturation, so the prescaler took 44.2 uA where the bias
  bench reads 61.13 uA into a diode. The pin now sits at 0.53 to 0.72 V over
  the corners and crossings (``make prescaler-window`` on commit d91a662).
  ``benches/bias_delivery.py`` solves the top level's operating point with the
  pump idle and the filter forced to mid and compares each bias output's
  current into its block's pin with the same output into the bias bench's
  diode load. By hand on the working tree before commit d298c6a, the largest
  deviation was 0.610% at tt, 1.082% at slow and 0.470% at fast, and the
  prescaler's -0.397%, -1.004% and -0.317% (4, 14 and 6 s of CPU, source
  stepping finds the top level's operating point). The row ``bias_delivery``
  holds every output within 5% at every corner.

Earlier replica on the load gates
  The first replica amplifier on the load gates pushed the loads towards
  saturation, and the latches stopped regenerating (Replica-biased loads,
  above). A replica that holds only the swing would also leave the loads'
  resistance moving with the tail current. The present loop holds
  the resistance of a replica biased at the sense drop (26 mV at tt), and
  ``load_gate`` stays at 0.19 to 0.46 V over the corners and crossings,
  which keeps the loads in triode at the full swing.

Sense followers with a systematic offset
  With the sense followers 0.13 um long, their different drain voltages
  (the sense gate, the mirror's diode and ``error``) gave an offset that held
  the loads 2 to 9% away from R_reference's value, by a different amount at
  each corner: lengthening the three to 1 um moved the latch's balanced
  common mode by -13 mV at tt, -6 at slow and -15 at fast (operating points
  of the chain on the extraction of commit d298c6a with the three lengths
  edited, by hand). Under mismatch the same devices moved the window by more
  than the row's width. At ss, 1.14 V, -40 C and 6.8 GHz, ten samples with
  seeds 1 to 10 from 284.4 mV on commit d298c6a (``benches/prescaler_mismatch.py``
  by hand, five steps, 991 s of CPU) read 8.9 to 133.3 mV where the nominal
  cell's whole-row search needs 88.9 mV (``make crossings`` on that commit,
  stopped before its end), and sample 9's transient found no initial point (timestep
  too small at ``replica_tail``), so the run failed there. The followers are
  now 1 um long, and R_reference and R_sense went from 3.87 to 3.72 um to put
  the window back in the row's middle (exploration runs of the chain's
  sensitivity at 5.5, 6.15 and 6.8 GHz on the edited extraction, 3.65 um
  leaving tt at 38, 15 and 15 mV and slow at 90, 22 and 45 mV).

Tails short of their ratio at the hot corners
  The tails run at 23.5 to 24.2 times M_mirror but at slow and at ff, 1.14 V,
  125 C, where they run at 20.9 and 21.4 times it. There the clock pairs at
  the clock bias leave the tails' drains 60 mV under M_mirror's, which the
  cascode holds at a clock finger's gate drop under ``level``. The sizing
  comments give the measured ratio, and the lower tail current there is part
  of what the window run below measures.

Window that rppd's spread moves
  ``make prescaler-window`` runs the extracted cell's sensitivity at five
  points of the row, each bisected from 480 mV a side to 7.5 mV, at every
  corner and crossing. Its target is the least sensitivity at one of the
  three inner points, 5.825 to 6.475 GHz, so that the window's centre lies
  inside the row with at most 0.65 GHz between the corners. On commit
  d91a662 (2,621 s of CPU, three at a time):

  .. list-table::
     :header-rows: 1

     * - Condition
       - 5.5 GHz (mV)
       - 5.825
       - 6.15
       - 6.475
       - 6.8
       - Least at (GHz)
     * - tt
       - 22.5
       - 15.0
       - 7.5
       - 22.5
       - 37.5
       - 6.15
     * - slow
       - 75.0
       - 45.0
       - 22.5
       - 30.0
       - 67.5
       - 6.15
     * - fast
       - 22.5
       - 15.0
       - 7.5
       - 15.0
       - 22.5
       - 6.15
     * - ss, 1.14 V, -40 C
       - 37.5
       - 30.0
       - 15.0
       - 7.5
       - 30.0
       - 6.475
     * - ff, 1.14 V, 125 C
       - over 480
       - 480.0
       - 420.0
       - 367.5
       - 315.0
       - 6.8 or beyond
     * - tt, slow passives
       - 15.0
       - 37.5
       - 52.5
       - 67.5
       - 97.5
       - 5.5 or below
     * - tt, fast passives
       - 75.0
       - 67.5
       - 52.5
       - 37.5
       - 22.5
       - 6.8 or beyond

  The target holds at every corner and at ss, 1.14 V, -40 C. It misses with
  slow passives, whose window lies low, and with fast passives and at ff,
  1.14 V, 125 C, whose windows lie high, so it stays in ``signoff/pending``.
  Every point but those at ff, 1.14 V, 125 C needs less than 100 mV. There the bias cell gives 84.5 uA
  against 60.3 uA at slow and 31.2 uA at ss, 1.14 V, -40 C, and the held
  loads follow rppd's fast corner (234 against 286 Ohm/sq at its slow one).
  Three attempts with R_reference and R_sense drawn longer, on the extraction
  of commit d298c6a with their lengths edited (sensitivity at 5.5, 6.15 and
  6.8 GHz by hand, each bisected from 480 mV in six steps):

  .. list-table::
     :header-rows: 1

     * - R_reference at typical
       - ff, 1.14 V, 125 C (mV)
       - slow (mV)
     * - 538 Ohm (3.87 um, commit d298c6a)
       - over 480, 442, 337
       - 68, 8, 82
     * - 585 Ohm (4.23 um)
       - 248, 180, 105
       - 45, 128, 232
     * - 633 Ohm (4.6 um)
       - 143, 8, 120
       - 172, 262, 420

  A held resistance 6% higher moves the window by more than the row's
  width, so slow wants about 11% less drawn resistance than ff, 1.14 V,
  125 C, where rppd alone moves 20% between them in the other direction. A
  reference with half rppd's spread, or a tail current that falls with the
  faster transistors, would be needed. Neither is built, so
  ``prescaler_margin_ff_hot`` stays in ``signoff/pending`` with 545.7 mV
  against 141.7 mV (``make crossings`` on commit d91a662). At that crossing
  the tank swings 671.7 mV, so the cell still divides at its own drive, with
  1.8 dB of margin.

Margin rows and the crossings
  ``make crossings`` on commit d91a662 (3,395 s of CPU over 48 bench
  runs, three at a time beside the window run) found the smallest tank swing
  at 283.4 mV a side at ss, 1.14 V, -40 C (394.3 mV with slow passives, 544.8
  mV with fast ones, 671.7 mV at ff, 1.14 V, 125 C). The project row
  ``prescaler_margin`` holds the sensitivity at half of it, 141.7 mV, at every
  corner, and ``prescaler_margin_ff_hot`` at ff, 1.14 V, 125 C through the
  row's ``corners`` and ``at`` keys. The sensitivity read 35.4 mV at ss,
  1.14 V, -40 C, 98.6 and 102.2 mV with slow and fast passives, and 545.7 mV
  at ff, 1.14 V, 125 C. Every other row held at every crossing but, at ff,
  1.14 V, 125 C, the second divider's count (6 of 8 points, its bench drives
  the prescaler at 350 mV, under that sensitivity) and the oscillator's
  range rows, which its gate check stopped as before (+0.185 mV against
  0.15 mV). ``bias_delivery`` read 0.672, 1.137, 0.574 and 0.661% at the four
  crossings. ``make loop-crossing`` was not run on the new prescaler.

Mismatch at the point of least margin
  ``make prescaler-mismatch`` runs the sensitivity over ten samples, seeds 1
  to 10, at ff, 1.14 V, 125 C and 5.5 GHz, searched down from that
  crossing's 671.7 mV in four steps. On commit d91a662 (with ``JOBS=2``) every
  sample divided from 671.7 mV and the sensitivity read 293.9 to 629.7 mV,
  mean 520.6 mV with a standard deviation of 93.2 mV, against 545.7 mV
  nominal in the crossing's own bench. Each sample runs its own operating
  point first and the bench stops unless every draw moves it. The run took
  627 s of CPU. Note that the kit's resistor mismatch draws its number of standard
  deviations with ``gauss(1, 1, ...)``, whose mean is 1, not 0: over seeds 1
  to 40 (operating points of the source resistor alone with the kit's mismatch
  sections, by hand while ``benches/prescaler_mismatch.py`` was written) the
  bench's 2 um source rppd moved by +0.77 sigma on average (+0.66%), and
  sign-off's own mismatch samples carry the same bias.

CPU of the new runs
  In CI, ``bias_delivery`` adds one operating point a corner (4, 14 and 6 s
  of CPU at tt, slow and fast by hand, 3 to 7 s at the crossings) and
  ``prescaler_margin_ff_hot`` one run of the sensitivity bench at ff, 1.14 V,
  125 C (229 s in ``make crossings`` on commit d91a662). The jitter bench's
  steps on ``level`` and ``load_gate`` add one run of about 38 s at each corner
  on the extracted cell. Outside CI, ``make prescaler-window`` took 2,621 s,
  ``make crossings`` 3,395 s and ``make prescaler-mismatch`` 627 s on commit
  d91a662.

CI over its ceiling with the new extraction
  The clean-clone CI run of commit 8d47aed took 192.0 CPU minutes (190 min
  20.6 s user, 1 min 39.0 s system) and 50.2 minutes on 8 cores, over the 170
  minutes allowed. Every deck that holds the extracted prescaler had slowed
  with its new devices and nets: the model bench took 694 to 710 s a corner
  against 423 to 440 s in the run of commit 4e81036, its fault's rerun as
  much again, and the sensitivity bench 235 to 254 s against 161 to 168 s.
  A third of Magic's capacitor lines were under 0.01 fF, most on resistor
  bodies and dummy poly. ``layout/merge_fingers.py`` now drops them, at most
  0.082 fF from any one net. By hand on that run's decks, the model bench's
  settled tank run at tt took 41.7 s instead of 56.1 s and moved the tank by
  100 kHz, and a prescaler chain transient at 6.15 GHz took 8.4 s instead of
  11.5 s with its outputs within 0.1 mV.

  The same run stopped the loop bench at slow on its own agreement check:
  the tank frequency that the run measured over its first window after the
  release differed by 11.8 kHz from the waveform's, over the 10 kHz that the
  bench allows, while every later window and two-window reading agreed
  within 1.5 kHz (read again from that run's waveform and log). The
  clean-clone CI run of commit db6e839 stopped there on the same check
  (0.011 MHz), while tt and fast met every loop row in both runs. The check
  is kept as it stands, and the loop rows at slow are listed in
  ``signoff/pending`` as not measured.

Jitter from the replica loop
  The replica loop's noise now leads the jitter estimate. The model bench by
  hand at tt on the working tree of commit d91a662 read 1.0563 ps (675 s of
  CPU), with 0.9873 ps from the prescaler's bias path alone, against 0.3918
  and 0.1127 ps in the clean-clone CI run of commit 4e81036. At 100 kHz
  the mirror of the replica loop leads it (M_replica_copy 20%, M_replica_diode
  18%), then M_sense_reference (11%). The jitter bench now senses the
  prescaler's path on its pin, on ``level`` and on ``load_gate`` (-298.3,
  -68.7 and -186.5 MHz/V with the other two held) and counts the 18 devices
  of the mirror input, the clock bias branch and the replica loop, and bounds
  the gate resistors and the tails' own noise, 0.0236 ps together. The
  estimate is under the 1.5 ps row and the 1.2 ps stretch at tt. A larger
  sense drop or an RC on the loads' gates under the loop's bandwidth would
  cut it, and neither is built.

Pairs drawn alike
  The first draw of the new floorplan gave master_q and master_qb 23.99 and
  27.06 fF of wiring capacitance, and outp and outn 27.22 and 24.36 fF, with
  couplings to the other latch of 2.82 against 3.86 fF, because in every row
  the same net of a pair took the rail next to the ground tap and the
  cross-coupling tracks gave one net two neighbours of the other latch. The
  sample rows now run their rails in the hold rows' order reversed, and the
  two latches' pairs take the middle tracks (``python3 layout/net_caps.py
  build/layout/prescaler_magic.spice`` on commit d91a662):

  .. list-table::
     :header-rows: 1

     * - Net
       - Wiring (fF)
       - To the other latch (fF)
     * - master_q, master_qb
       - 26.56, 26.52
       - 2.75, 3.11
     * - outp, outn
       - 25.10, 25.31
       - 3.12, 2.74
     * - gate_p, gate_n
       - 15.95, 14.20
       - 2.44, 2.32

  The clock rails still differ by 11%, because they run straight across both
  latches and swapping them in one latch would need a crossing, and the hold
  pairs remain interdigitated (three units each, which one row cannot put on
  one centroid). The loads are in ABBA order. The cell grew to 79.52 by
  80.21 um, 6,378 um2, from 2,591 um2, with the bias devices in a column left
  of the latches and the passives left of that.

Slave loads' gate rail open
  The first draw joined the two load rows' gate rails only up to each latch's
  edge, because a rail reaches out only to its net's trunks, so the slave
  loads' gates floated (``merge_fingers.py`` found no extracted load at
  ``outp``). The join now spans from the master row's rail to the slave's.

Ground vias under the capacitors
  The via stacks from C_level's and C_error's bottom plates down to the
  ground bus left metal2 under its minimum area (M2.d). Each now has a metal2
  pad.

Model and logic
---------------

Linear analysis of the first cut
  The model's linear analysis reproduces the design review's failing filter
  (4.9 MHz and 48.8 degrees at a 192.1875 MHz reference), but gives 2.86 MHz
  and 60.9 degrees for the first cut where the plan quoted 2.78 MHz and 61.5
  degrees. No single detector delay gives both quoted figures, so the
  definition was kept and the quoted pair stays in
  ``tests/test_model_linear.py`` as an expected failure.

Band table from ground
  The model starts from an empty filter, so its oscillator ran below the first
  band table (0.25 V) before the control node had risen, and lock from reset
  stopped at two references at tt. The model bench now measures down to 0 V.
  The table stops at 0.90 V, because the tank frequency peaks near 1.05 V and
  falls beyond it.

Pump current frozen during long pulses
  The model took the pump current at the pump voltage at the start of each
  pulse. With the reference stopped, one pulse lasts microseconds, and vctrl
  ran to -0.3 V. Pulses over 0.5 ns now refresh the current at least every
  nanosecond.

Phase capture against the measured ripple
  The first phase capture read the divider levels on the falling edge of
  fvco/8, half a period after they ripple. The model bench measured the ripple
  at 139, 149 and 119 ps a stage at tt and 201, 220 and 189 ps at slow, so at
  6.8 GHz the levels were still moving at the falling edge, and a test of the
  capture with random sampling instants (a scratch testbench, not kept in the
  project) found errors of up to nine sixteenths. The levels are now read on the rising edge of fvco/8, a whole
  period after they moved, and the same test passes with 80 to 250 ps a stage
  from 5.5 to 6.8 GHz.

Band table read before the tank settled
  The staircase of the model bench holds each control voltage for 2 ns, while
  the swing and the tail bias take tens of nanoseconds to settle after the
  tank starts. In the two-run loop bench the settled tank needed 3 to 9 mV more
  than the model at the three corners and 31 mV more at ff, 1.14 V, 125 C,
  where the table ran 7.2 MHz high. The offset hardly depends on the band
  (1.21, 1.27 and 1.23 MHz at tt in bands 9, 5 and 10), so the model bench
  now holds the band nearest the target at 0.55 V for 48 ns, reads the settled
  frequency and moves every band by the difference. That took -1.22 to
  -2.34 MHz at the three corners (``python3 benches/model.py --corner CORNER``,
  541 to 553 s of CPU, about 100 s more than before), and the loop bench's
  settled tank then needed 0.4 mV less than the model at tt and 0.5 mV less
  at ff, 1.14 V, 125 C (``python3 benches/model.py --loop``).

cocotb rebuilt numpy in every run
  With PYTHONDONTWRITEBYTECODE set, cocotb's assertion rewriting recompiled
  numpy and scipy inside every simulation, which cost 3 to 4 s of CPU each.
  The runner sets ``COCOTB_REWRITE_ASSERTION_FILES`` empty.

Band-table shift inside the pump's reach
  The logic bench case that shifts the band table by 0.5% after a lock in
  mid-window expects loss of lock, but the loop follows such a shift within
  the pump's reach (vctrl moves by about 0.1 V), so no slip occurs and the
  case fails. It stays in as a listed miss. A second case shifts the table
  until the loop is pinned at the pump's limit, which is the failing case of
  the design review, and the logic flags loss of lock and relocks there.

Detector and pump, driven as in the loop
----------------------------------------

Static phase error of 59 ps at slow with the loop's drive
  Once the pump bench took its bias from the bias cell and drove the detector
  as the loop does (ref through about 100 Ohm with 30 ps edges, fb from the
  loop's own TSPC stages), the static error read 44.6, 59.0 and 38.2 ps at tt,
  slow and fast (``python3 benches/pump.py --corner CORNER``), against 17.7,
  27.0 and 19.7 ps with the old drive of equal edges. The fb edge leaves the
  TSPC stage with a 73 ps rise, so the detector's flip-flop fired 21 ps after
  the ref one, and at 0.30 V the dn dump switch turned on 118 ps before the dn
  output switch turned off at reset, which let the dump follower's 14 mV offset
  steer the dn current. Skewed input inverter pairs now meet the ref and fb
  edges (a stronger, low-threshold first NMOS on fb), and the dn latch is built
  like the up latch with a two-inverter buffer on dnb, so each dump switch
  moves one stage after its output switch. The same bench gives 17.1, 16.7,
  14.3 and 15.5 ps at tt, slow, fast and ff, 1.14 V, 125 C, and 10.2 to
  20.5 ps at slow with mismatch seeds 1 to 4. The overlap pulse is 221 to
  428 ps, shorter than before but still above the plan's 100 to 200 ps.

No operating point for some mismatch samples
  With the new detector two of the tt mismatch samples found no operating
  point in the pump bench, because the TSPC stages' dynamic nodes have no DC
  path. The pump bench raises itl1 and retries once with rshunt, and the
  divider-chain and detector decks of the model bench set gmin to 1e-11.

Transistor loop from the model's settled state
----------------------------------------------

Tank still moving after the operating point
  With every filter node held, the tank rose about 7 MHz over some 70 ns after
  the operating point at tt (first rework of the loop bench, a 120 ns hold).
  The cause was found later (see the two-run loop bench below): the whole
  loop's DC operating point had failed, and ngspice started from its transient
  operating point, which leaves the oscillator's tail, its gate filter and the
  coupling networks unsettled. The bench
  then held the filter nodes for 60 ns, checked that the tank moved less than
  0.5 MHz over the last held period, and corrected the preset with a secant
  search of at most five held runs. The model's band table was read after
  2 ns at each level of a staircase, before the tank had settled, so its
  preset missed by 2.8 to 6.1 MHz and the search always took a second run.
  The model bench now moves its table to a settled point, as the note on the
  band table under Model and logic describes.

Offset at slow far from the pump's balance
  At slow the first reworked run settled towards -74.9 ps, where the pump bench
  balances at -25.6 ps and the model at -22 ps (``python3 benches/loop.py
  --corner slow`` with a 60 ns hold and 64 cycles). The oscillator kept
  speeding up for tens of nanoseconds after the release as its bias settled,
  so the loop sat 9.1 mV below C1's node, and that 543 nA through R1 accounts
  for about -38 ps. The same mechanism shows in the model error of 25 to 72%.
  The bias was unsettled because the whole loop's DC operating point had
  failed (see the transient operating point under the two-run loop bench),
  and it no longer fails.

Transient operating point without bound
  At tt with 187.5 and 196.875 MHz references the whole loop's operating point
  failed, and ngspice fell back to its transient operating point of 10 us,
  which the bench's count of time points does not bound. Both runs were stopped
  after 14.6 and 20.5 CPU minutes. The loop, pump and spur decks now bound the
  transient operating point to 2 ns with ``optran``.

Loop bench in two runs
----------------------

Whole loop over 30 minutes a corner
  The previous loop bench ran the whole loop on transistors for 48 reference
  cycles after a 60 ns hold and up to five held preset runs. In the
  clean-clone sign-off run of that bench it took 1,905 and 1,955 s of CPU at tt
  and slow for the loop alone (2,234 and 2,159 s with the fit), and after 48
  cycles the mean offset still moved 3.5 and 8.6 ps between the last two
  windows, because the step response has a tail of about a hundred cycles set
  by R1 and C1. Running until settled would pass 30 minutes a corner on the
  slower machine, so the bench now makes the two runs that the specification
  allows in its place.

  The settling run keeps the bias cell, detector, pump, filter, forcing cell and
  the last two TSPC stages on transistors, with the counter and logic-clock
  stages as loads. The oscillator and the dividers up to div8 are behavioural.
  The excess phase over 32 times the reference is integrated on a 1 F node from
  the tank frequency against vctrl, and div8 leaves through 100 Ohm with 30 ps
  edges, as the pump bench drives it. The varactor load measured by the model
  bench sits on vctrl. The oscillator is fitted at the corner to a settled tank
  run of the chosen band with its real loads (48 ns at the model's settled
  control voltage, then 8 ns each at 30 mV below it and 30 and 60 mV above),
  through a cubic over those four points. The run starts from the model's
  settled state moved onto that cubic, with the first reference edge 75 ps ahead of fb, and lasts as
  many cycles as the model needs for its mean offset to move less than 1 ps
  between two 8-cycle windows (65 to 89 cycles at the three corners).

  The second run is the whole loop on transistors alone, preset from the
  settling run's filter voltages over its last eight cycles. It holds the
  filter for 40 ns while the tank settles, corrects the held pump and C1
  nodes until the held tank runs within 1 MHz of the target, then releases
  the loop with the reference 75 ps ahead of the settling run's offset and runs
  ten reference cycles. It prints the tank cycles counted in every fb period
  (project row ``transistor_count``) and the share of the phase error removed
  after ten cycles (project row ``transistor_correction``), beside the ripple
  on vctrl and the supply power. The model's agreement is the larger of its
  differences from the two runs.

Transient operating point of the whole loop
  In the first hand runs of the two-run bench (``python3 benches/loop.py
  --corner CORNER --params`` with the fits of the clean-clone sign-off run), the
  held tank at fast fell from +14.6 to -0.9 MHz over the 40 ns hold and kept
  falling after the release, so the ten cycles on transistors removed 7.3% of
  the phase error where the model removed 38.4% (model error 31.9%). The log
  showed that gmin and source stepping had failed at tt and fast, and that
  ngspice had started from its 2 ns transient operating point. The transistor
  run now sets gmin to 1e-11, itl1 to 500 and rshunt to 1e11 (10 pS a node,
  about 6 pA at the pump node), with which the DC operating point converged at
  all three corners (operating-point decks of the same netlist, not kept). The
  next runs removed 29.9% at tt and 40.4% at fast, against the model's 27.5 and
  38.4%, and differed from the model by at most 3.9 and 2.7% of the step. The
  hold now also stops the run when the tank moved more than 0.5 MHz between
  the last two held periods.

Held tank 2 MHz below the settled tank run
  With the DC operating point, the held tank in the same hand runs ran 2.1, 1.8
  and 2.2 MHz below the settled tank run at the same control voltage at tt, slow and fast, so every
  corner needed a second held run of the whole loop. The secant search now runs
  inside the one ngspice run. It pauses before the release, shifts the pump
  and C1 holds by the step, moves their release three reference periods on,
  and resumes. With two periods the check above stopped every corner, because
  the tank was still moving 0.5 to 0.7 MHz from the step over the following
  period.

  The cause was the settled tank run itself, which held vctrl on a stiff
  source, while in the loop vctrl sits behind R3 and C3 and carries the
  ripple at twice the tank frequency. With the level set on the pump node of
  a loopfilter cell, band 10 at tt settled 1.57 MHz lower (6,248.31 against
  6,249.88 MHz at 0.5359 V, hand runs of the tank deck). The held tank then
  came within 0.42 MHz of the target at the first hold, so the transistor run
  needs no second one, and at tt it removed 29.4% of the error against the
  model's 28.8% (36.7% against 29.1% before), with the model 2.33% of the
  step apart instead of 8.25% (``python3 benches/model.py --loop --corner
  tt``). The model bench's settled tank uses the same deck.

Two-run figures at the three corners
  The hand runs of the finished bench with the same fits (``python3
  benches/loop.py --corner CORNER --params``, one run each) gave the figures
  below, and the clean-clone sign-off run of commit e371a81 printed the same
  values with less CPU time (see the table that follows). The settling run's
  tail keeps the slow corner 12 ps from the pump's balance, where the model's
  own step response is still 11 ps from its settled offset after the same 65
  cycles.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - slow
       - fast
     * - settling run: cycles, CPU
       - 89, 338 s
       - 65, 270 s
       - 79, 307 s
     * - settled offset, spread, drift (ps)
       - -1.73, 1.54, 0.68
       - -12.45, 1.63, 0.42
       - -0.24, 1.43, 0.85
     * - pump's balance at the settled pump voltage (ps)
       - +5.89
       - -0.51
       - +5.18
     * - transistor run: held tank at release (MHz), CPU
       - +0.36, 466 s
       - +0.57, 494 s
       - +0.27, 481 s
     * - tank cycles per fb period
       - 32 in all ten
       - 32 in all ten
       - 32 in all ten
     * - error removed in ten cycles, transistors and model (%)
       - 33.7, 27.5
       - 33.0, 20.3
       - 43.1, 38.4
     * - largest difference from the model, settling and transistor runs (%)
       - 10.88, 6.63
       - 12.52, 13.62
       - 11.30, 4.26
     * - vctrl ripple (mV), power (mW)
       - 13.95, 12.72
       - 12.10, 12.31
       - 16.66, 13.13
     * - whole bench without the fit (CPU)
       - 1,005 s
       - 962 s
       - 984 s

  The held tank's remaining error (0.3 to 0.6 MHz fast) moves fb about 0.5 ps
  earlier each cycle, which accounts for most of the gap between the
  transistors' correction and the model's at slow.

Settled tank points below the loop's control voltage
  The first settled tank runs took the model's control voltage and 30 mV
  either side. At ff, 1.14 V, 125 C with a 196.6 MHz reference the model's band
  table ran 7.2 MHz above the settled tank, so the target needed 31 mV more
  than the model and the settling run would have left the measured points.
  The loop has needed a higher control voltage than the model in every case
  run (3 to 31 mV), so the run now adds a fourth level 60 mV above the model's
  and fits a cubic through the four points. The bench stops with a message
  when the settling run takes vctrl outside the points.

Loop bench at the ends of the reference range
  The two-run bench with its own fit ran once at tt with the lowest and the
  highest reference, before the model's band table was moved to the settled
  tank (``python3 benches/model.py --loop --corner tt --fref
  187.5e6`` and ``--fref 196.875e6``, 1,227 and 1,212 s of CPU while other
  runs shared the machine), in bands 5 and 10. The settling runs took 89 and
  87 cycles and settled at -3.44 and -2.46 ps with 1.77 and 1.61 ps of spread
  and 0.75 and 0.89 ps of drift, 7.96 and 7.22 ps from the pump's balance. On
  transistors the held tanks were 0.32 and 0.36 MHz off after one correction,
  every fb period held 32 tank cycles, and ten cycles removed 34.8 and 35.6%
  of the error (model 27.4 and 28.4%). The model stayed within 8.74 and 9.15%
  of the step. The ripple was 17.87 and 13.97 mV and the power 12.68 and
  12.73 mW. The previous bench had withheld its offsets in the same two cases,
  because they still drifted 3.9 and 3.5 ps after 48 cycles.

Loop at ff, 1.14 V, 125 C
  The two-run bench with its own fit ran at this crossing with a 196.6 MHz
  reference, the review's failing case (``python3 benches/model.py --loop
  --fref 196.6e6`` with a crossing header), once before and once after the
  model's band table was moved to the settled tank (1,301 and 1,133 s of
  CPU). The second run, in band 9, took 129 settling cycles and settled at
  -1.46 ps with 2.14 ps of spread and 0.90 ps of drift, 9.81 ps from the
  detector and pump's own balance at the same pump voltage (+8.35 ps). On
  transistors every fb period held 32 tank cycles, and ten cycles removed
  13.9% of the error against the model's 21.4%. The control-node ripple was
  29.1 mV, over the 25 mV that the project row holds at the three corners,
  and the power 17.2 mW. The model differed from the settling run by 26.0% of
  the step, over the 20% that the corners hold. The first run, whose model
  table ran 7.2 MHz high there, gave 27.9%, so the table was not the cause.
  The model undershoots to -21 ps near cycle 60 where the settling run stays
  within 2 ps of zero, so the model's loop is less damped than the settling
  run at this crossing. The cause is not found. The crossings are run again
  once the drawn prescaler loads the tank.

  The fast hot crossing was run again on the drawn prescaler, with the
  review's 196.6 MHz reference (``make loop-crossing``, the loop bench of
  commit c099905, 992 s of CPU). In band 10 the settling run took 112 cycles
  and settled at -4.39 ps with 2.01 ps of spread and 0.88 ps of drift,
  8.76 ps from the detector and pump's own balance (+4.37 ps). The model
  differed from it by 18.69% of the step, inside the 20% that the corners
  hold. On transistors every fb period held 32 tank cycles, and ten cycles
  removed 19.8% of the error against the model's 24.5%, 5.84% of the step
  apart. The control-node ripple was 32.23 mV, over the 25 mV of the project
  row, and stands in ``signoff/pending``. The power was 17.85 mW.

Jitter estimate
---------------

ngspice has no periodic noise analysis, so the random jitter is an estimate
built in ``benches/jitter.py`` and ``model/noise.py``. One transient of the
oscillator at the lock point for 6.25 GHz, with the extracted prescaler and
its second divider and the output buffer with the converter input as loads,
carries 24 kicks of 10 fC at 200 steps a cycle. Each kick's time shift is
read against the crossings extrapolated from before it. A run without kicks
at tt agreed with that reading within about 10 fs after every kick, once the
first kick moved from 4 to 6 ns. A doubled kick checks that the shift stays
linear in the charge. ``.noise`` at 16 bias points over a quiet cycle, with the
tank nodes held, gives the noise current into the tank, weighted by both
nodes' ISFs together and into each node alone.

The ISF's harmonics take the noise that lies near the carrier and its
multiples, so that part is read at the carrier, where the coil does not
short the held nodes. The ISF's mean takes the noise at the offset itself.
That part is read at ten points a decade from 10 kHz to 100 MHz from every
generator, and each device's own signed mean over the cycle is squared and
summed, so the simulated shape, poles included, is integrated as it is. Each
device's mean at the carrier is taken out of the carrier reading, because
its offset reading now stands in for it (4.4 to 7.3% of the carrier reading
in the runs below). The pump's noise comes from ``.noise`` with up and dn
both on. Its flicker is weighted by the square of the overlap's share of a
reference period, the mean of the gating window, and every other generator
by the share itself. The filter's part comes from ``.noise`` at vctrl of the
filter, the idle pump, the released forcing cell and the bias cell. Each
source is shaped by its closed-loop transfer from the model at the lock point
and integrated from 10 kHz to 100 MHz.

Generators left out, and why:

* Below the carrier, the coil's series and substrate resistors and the
  band bank's rppd resistors. Their noise is a voltage in a branch of a few
  ohms. The held nodes turn it into a current of that voltage over the
  branch's resistance into the node, while in the running tank it circulates
  in the coil or the bank branch and moves the node only by the noise
  voltage. Their part at the carrier, where they set the tank's loss, stays.
* In the filter's run, the stopped oscillator and its coil, whose running
  noise the oscillator's part holds.
* The dividers' noise, which reaches the detector as the reference's would,
  and the correlation of the pump's and the oscillator's noise through the
  shared bias cell.
* The swing of the prescaler's and buffer's inputs during ``.noise``, where
  they sit at their DC bias.

The pump's generators other than flicker include the bias chain's slow
thermal noise, which the gating passes only as its mean, so weighting them by
the share itself overstates the pump's part a little.

Missed generators below the carrier
  The first estimate kept only the generators named flicker below the
  carrier, read at 10 kHz, 100 kHz and 1 MHz, and carried that line as a
  power law onto every offset. It dropped the channel, gate and resistor
  noise of the bias cell's mirror, the bias resistor, the oscillator's tail
  diode and its gate resistor, which reach the tail on the same path as
  their flicker, below the tail gate filter's pole near 4 to 5 MHz. The
  power law also ran past that pole, where the simulated flicker falls away.
  It gave 1.010, 1.037 and 0.991 ps at tt, slow and fast in the clean-clone
  CI run of commit fdb34be, with a flicker corner of 114 to 221 MHz. With
  every generator read at ten points a decade, the flicker corner lies at
  7.9 to 19.7 MHz and the estimate misses the specification's 1.5 ps at
  every corner. The bias chain and the tail path bring nearly all of the
  oscillator's part, so the fix lies in the circuit: the tail gate's filter
  below the loop bandwidth (review item V18), made since; see below.

Hand runs of the model bench on the working tree after commit 1b7cc2a
(``python3 benches/model.py --corner C``, the tt corner and the other two in
their own folders) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lock point for the estimate (band, trim, vctrl)
     - 10, 3, 0.5409 V
     - 13, 4, 0.5324 V
     - 6, 3, 0.7006 V
   * - jitter estimate (ps)
     - 1.6429
     - 1.6183
     - 1.6877
   * - oscillator (ps)
     - 1.6159
     - 1.5761
     - 1.6750
   * - of it, the tail path and the bias cell (ps)
     - 1.6138
     - 1.5737
     - 1.6734
   * - pump (ps)
     - 0.2639
     - 0.3324
     - 0.1816
   * - filter and its idle loads (ps)
     - 0.1353
     - 0.1550
     - 0.0986
   * - flicker corner of the free-running tank (MHz)
     - 15.5
     - 7.88
     - 19.7
   * - tail pushing, kicked run and through the ISF (MHz/mA)
     - -58.2, 58.0
     - -47.5, 50.7
     - -64.5, 65.4
   * - model bench CPU (s)
     - 307
     - 300
     - 319

At 100 kHz the bias cell's PMOS mirror (``xbias.xm4`` and ``xbias.xm3``)
gives 73 to 75% of the tank's low-frequency noise and the oscillator's tail
diode 8 to 11%. The free-running tank reads -86.6 dBc/Hz at 1 MHz at tt, of which
-113.7 dBc/Hz is the white part. The ``.noise`` runs of the tank took 8.9 s
of CPU at tt in a rerun of the estimate on the model bench's kicked run
there, against 5.3 s with three flicker frequencies in the model bench run
at tt before the change (both on the working tree after commit 1b7cc2a),
because each of the 96 analyses spends most of its time on its operating
point.

With the tail gate's filter below the loop
  Review item V18's fix put the tail gate's pole at 23 to 32 kHz (design
  notes, tail gate filter and start-up bypass). The clean-clone CI run of
  commit e3d6eed gave 0.3412, 0.4059 and 0.2727 ps, the row ``jitter``. Hand
  runs of the model bench
  on the working tree after commit 995959b (``python3 benches/model.py
  --corner C``) gave 0.3410, 0.4059 and 0.2728 ps at tt, slow and fast, of
  which the oscillator 0.1666, 0.1670 and 0.1734 ps with its tail path
  0.1426, 0.1405 and 0.1558 ps, the pump 0.2647, 0.3351 and 0.1848 ps and the
  filter with its idle loads 0.1357, 0.1565 and 0.1007 ps. The free-running
  tank reads -108.8, -110.0 and -107.7 dBc/Hz at 1 MHz, against -86.6 dBc/Hz at
  tt before, its flicker corner 0.85, 0.70 and 1.12 MHz. At 100 kHz the bias
  cell's mirror still leads the tank's low-frequency noise (36 to 43%), with
  the tail gate filter's 600 kOhm next (24 to 33%). The pump is now the largest share at
  tt and slow.

In the clean-clone CI run of commit 2d9419c the estimate was 1.6429, 1.6199
and 1.6781 ps at tt, slow and fast, with the oscillator at 1.6159, 1.5777 and
1.6653 ps, its tail path and the bias cell at 1.6137, 1.5753 and 1.6636 ps,
the pump at 0.2639, 0.3324 and 0.1816 ps and the filter with its idle loads
at 0.1353, 0.1550 and 0.0986 ps. The model bench took 301, 300 and 304 s of
CPU there.

The kicked transient first held vctrl with a source, unlike the loop, where
vctrl sits behind R3 and C3 and rides at twice the tank frequency. It now
sets vctrl on the pump node of a loopfilter cell, as the loop bench's tank run
does, while the ``.noise`` runs still hold it with a source, because the
filter's resistors are a source of their own. A hand run at tt on the same
fit then put the tank at 6.2566 GHz against 6.2582 GHz.

Settling the whole transistor loop
----------------------------------

The transistor run once stopped when two successive four-cycle means differed
by less than 1 ps, which accepts an offset up to about 25 ps from its final
value while the filter's R1 C1 tail lasts about 100 cycles. It now starts again
at its own equilibrium: after two four-cycle windows, the charge that the
second window stored on C1, C2 and C3, over the pump current that the static
run measures on transistors, gives the offset at which the pump stores none,
and the tank's frequency error gives the pump level that runs it on target.
C1 and the pump node are held at that level, the reference is moved onto that
offset, and the run goes on in windows until it has settled (window means 16
cycles apart within 1 ps, the tank within 0.1 MHz of its target over the last
eight periods and within 0.05 MHz of the window before), at most twelve
windows. The lock rows read it.

Failures met on the way, each with its cause and fix:

- Commit 4b94fbd drew the change first. A hand run at slow showed the
  correction working as drawn (the windows before it at -15.99 and -21.22 ps
  with the tank 1.43 and 1.77 MHz fast, the level moved 5.5 mV down, the first
  window after it at -0.50 ps against -0.13 ps predicted), but its Python check
  refused the run, because ``echo`` gives six digits and the tank's frequency
  then only to 10 kHz. Readings are now given with ``print`` under
  ``set numdgt=12``.
- The next runs were refused 0.015 to 0.028 MHz apart, because the waveform's
  windows began one tank period away from the run's own. The run now prints
  the crossing its window starts on, and the check starts on the crossing
  within 1 ps of it. A window of 128 periods from two periods earlier had
  stopped the runs on a measure past the data, so a window reads 127 periods
  from its first crossing (255 for the last eight reference periods). Within a
  reference period the tank swings only by the control node's component at
  the reference frequency (83.84 uV, or 30 kHz at 363 MHz/V, at tt in the
  clean-clone CI run of commit 2efe063), so the
  missing period moves the reading by well under 1 kHz.
- A measure of absolute time late in the run keeps about seven digits (0.1 ps
  at 1 us), so each offset and each tank window is read as one ``trig`` and
  ``targ`` span, on an unloaded difference node ``tank_diff`` for the tank.
  ``tests/test_loop.py`` reads a window of ideal sources 1 us into a run to
  0.01 ps and 2 kHz.
- The charge was first turned into an offset with the model's pump current.
  It now uses the static run's slope on transistors (89.3 uA at tt, 72.2 uA
  at slow and 111.8 uA at fast in the hand runs below).
- The hold after the correction lasted three reference cycles; one is enough
  for vctrl to follow the pump node through R3 (R3 C3 is 1.18 ns in the fit
  of the hand run at tt below, under a quarter of a 5.12 ns cycle), and saves two cycles at every
  corner.
- After the change, the transistor runs at tt and fast stopped on their end
  check, 0.07 ps short of the end they had printed: the run's stop passes
  through ngspice's text substitution (``$&``), which keeps six digits. The
  end check now allows that rounding (5 parts in a million). Those two runs
  were then read again from their own logs and waveforms with the Python part
  of the bench, without a new simulation.

- The clean-clone CI run of commit 1ff1135 lost the loop bench at fast after
  29 s: one of the model fit's two band runs, which share a folder and start
  in parallel threads, read ``.spiceinit`` while the other was rewriting it,
  so ngspice loaded no compact model ("Unknown model type psp103va"). The file
  is now left alone when it already holds the same text, and a new one is
  written beside it and moved into place, so a run sees the old file or the
  new one, whole. ``tests/test_spiceinit.py`` reads the file while four
  threads write it over a stale one; it fails on the earlier writer. The
  prescaler bench had met the same race and gave each point its own folder.

Hand runs (``python3 benches/loop.py --corner C --params F/params.json``, on
the fits of ``benches/model.py --loop`` on the working tree after commit
366f481):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow
     - fast
   * - first windows (ps), tank off (MHz)
     - -2.71, -2.74; -0.065, +0.086
     - -15.99, -21.22; +1.431, +1.778
     - -0.53, -0.61; -0.009, +0.018
   * - final offset of the correction (ps)
     - +3.47
     - -1.46
     - +5.72
   * - windows after it, settled
     - 7, yes
     - 12, no
     - 5, yes
   * - lock offset, spread (ps)
     - 2.80, 1.36
     - not given (last window -21.44)
     - 5.33, 1.42
   * - transistor run CPU (s)
     - 412
     - 601
     - 355

At slow the offset rings on after the correction, -1.65 to -21.57 ps and back
to -21.44 ps, with the tank 0.4 to 0.9 MHz fast and then 0.11 MHz slow: the
tail gate's drift (review item V18) moves the equilibrium while the run is
held, so no single correction finds it. A hand run allowed sixteen windows
(917 s of CPU for the bench) did not settle either: its last four windows read
-20.93, -20.29, -19.99 and -19.96 ps, 1.48 ps from the window 16 cycles
before, so the bound stays at twelve, the lock rows at slow stand in
``signoff/pending`` with the last window's offset, and V18's fix is the cure.
The 75 ps step still follows an unsettled run, so that the count of tank
cycles per fb period is read at every corner. The share corrected and the
model's difference on the step were at first given there too (22.5% and
5.06% at slow in the clean-clone CI run of commit 2efe063), although both are
read against the offset before the step, which was still moving. The bench
now withholds them, and the model's agreement over both runs, when the run
did not settle, and ``signoff/pending`` lists them.
The earlier bench, in the same conditions, stopped after ten windows at
-51.15 ps (464 s of CPU in the transistor run). The clean-clone CI run of
commit 2efe063 repeated the hand runs to within 0.1 ps: tt settled after
seven windows at 2.8 ps with a 1.36 ps spread, fast after five at 5.33 ps
with 1.42 ps, and slow ran its twelve windows unsettled to -21.43 ps.
With the tail gate filtered below the loop (review item V18), the clean-clone
CI run of commit e3d6eed settled every corner after five windows: 3.82, 5.7
and 5.71 ps with spreads of 1.26, 1.8 and 1.09 ps at tt, slow and fast.

Lock runs started by initial conditions
---------------------------------------

Until this change the transistor run held C1, the pump node, vctrl and the
varactor wells on 10 Ohm bench switches from sources while the tank started
and a secant search brought the held tank onto its target, and held C1 and
the pump node once more for one reference cycle at the equilibrium after
the first two windows. Those were bench elements on nodes inside blocks in
the run that the lock rows read (design review, V28).

Four attempts made two runs of the whole loop, each started by ``.ic``
alone, with the detector parked and the forcing cell off while the tank
started, the parked tank read over the last two reference periods before
the release, and the reference then placed on the parked fb edges. The
first run started from the settling run's filter voltages, searched its
parked tank onto the target within 1 MHz by starting again with every net
shifted by a secant step, took two four-cycle windows and read the
equilibrium and the final offset from them, as the held run did. The lock
run started from that equilibrium with the reference on the final offset.
Hand runs of ``python3 benches/loop.py --corner C`` (with ``--params`` of
the same corner's fit after the first) on a working tree branched from
commit 0eac86e, not merged:

- The parked tank ran 0.98 MHz fast at tt and 1.32 MHz fast at slow at the
  settling run's levels, where the held tank runs 0.36 and 0.57 MHz fast.
  The starting tank lifts vctrl and the pump node within its first few ns,
  as the varactors' mean charge follows the growing swing: +5.5 and +5.3 mV
  at 5 ns in the first run at slow, which R1 then spreads onto C1 (the pump
  node still 2.1 mV over C1 at 38 ns; a time constant of about 37 ns from
  two runs). At slow the first run needed a second start.
- First attempt: the lock run searched its parked tank as the first run
  does. At slow the search moved every net, C1 with them, 3.2 mV under the
  equilibrium, and the lock run did not settle in twelve windows (offsets
  -9.17 to +5.76 ps, the tank -0.78 to +0.05 MHz off; 883 s of CPU for the
  two runs).
- Second attempt: every net started at the equilibrium with no search. tt
  settled after six windows (lock offset 1.53 ps, spread 1.34 ps, 487 s of
  CPU for both runs). At slow the lock run was unsettled: offsets -10.44 to
  -12.56 and then -7.10 ps after twelve windows, the tank +0.667 to
  -0.074 MHz off (948 s).
- Third attempt: each net started below the equilibrium by its own lift,
  read over 4 to 6 ns of the first run (+0.01 mV on C1, +5.32 mV on the pump
  node, +5.43 mV on vctrl). At slow the lock run was unsettled again:
  offsets -9.96 to -6.23 ps, the tank +0.208 to -0.053 MHz off (865 s).
- Fourth attempt: the lock run parked for 160 ns with every net started
  below the equilibrium by the charge that the first run's park gained,
  shared over the filter's whole capacitance (+0.477 mV). At slow the lock
  run was unsettled again: offsets -9.03 to -6.10 ps, the tank +0.260 to
  -0.047 MHz off after twelve windows (992 s for both runs).

The fourth attempt's waveform at slow, read afresh, gave the cause. Over the
160 ns park the pump node sat 1.23 mV over C1 (530.49 against 529.26 mV at
155 ns), and C1 rose by about 2 uV/ns: with the detector parked, about
73 nA (1.23 mV over R1's 16.75 kOhm; the fit gives the forcing cell's off
current at slow as 0.10 uA) flows through R1 into C1, where in lock the
pump carries it. In the settled windows of the
same run C1, the pump node and vctrl met at 529.21 mV with the tank
0.048 MHz slow, which puts the loop's own equilibrium near 529.5 mV, against
the 529.22 mV that the first run read: the first run's estimate was close,
but the park both moved C1 and left the pump node and vctrl 1.2 mV over it,
so every start left the slow mode that C1's error excites. That mode decays
by about a fifth a four-cycle window at slow (window means -7.17, -6.80,
-6.50, -6.27 and -6.10 ps at the end of the fourth attempt), so a bound of
twelve windows could not see it out from any of these starts, while the
first run cost 250 s of CPU there and gained nothing that a start at the
settling run's level does not.

Fifth attempt, now the bench: one run of the whole loop. C1's node, the
pump node, vctrl and the wells all start at the settling run's control
voltage by ``.ic``, the detector is parked for the 40 ns that the held run
parked too, and the reference is placed on the pump's balance from the
static run, the offset at which the pump stores no charge, which lay within
1.2 ps of the held run's settled offsets at every corner in the clean-clone
CI run of commit 6d60750 (+4.08, -5.75 and +4.51 ps against +2.93, -6.62
and +4.69 ps). The windows run until the settle test holds, at most twenty
(80 cycles). Hand runs of ``python3 benches/loop.py --corner C --params``
with the fits of the clean-clone CI run of commit 6d60750, on the working
tree of this change:

- tt: parked tank +0.590 MHz off, settled after six windows (+3.74 to
  +2.26 ps), lock offset 2.21 ps, spread 1.44 ps, ripple 11.86 mV,
  -82.38 dBc, 13.463 mW, correction 28.4% against the model's 29.1%;
  362 s of CPU for the transistor run.
- slow: parked tank +0.940 MHz off, settled after fourteen windows (-7.95,
  down to -10.31, then up to -6.35 ps), lock offset 6.42 ps, spread
  1.74 ps, ripple 9.60 mV, -82.86 dBc, 12.735 mW, correction 23.8% against
  21.4%, the tail gate within 0.082 mV of its operating point; 661 s.
- fast: parked tank +0.660 MHz off, settled after five windows, lock offset
  2.86 ps, spread 1.44 ps, ripple 14.79 mV, -81.03 dBc, 13.894 mW,
  correction 38.8% against 39.2%; 314 s.

The held run took 384, 408 and 403 s in the clean-clone CI run of commit
6d60750, so the change adds about 2.4 CPU minutes over the three corners.
The clean-clone CI run of commit 4e81036, with its own fits, gave the same
window counts and figures to the printed digit (lock offset 2.21, 6.42 and
2.86 ps, spread 1.44, 1.74 and 1.44 ps); its transistor runs took 500, 801
and 441 s on a host that ``make loop-crossing`` shared for its first
16 minutes (CPU table below). Alone on the host, in the clean-clone CI run
of commit 22ed362 (the same code), they took 346, 629 and 329 s against
the held run's 384, 408 and 403 s in that of commit 6d60750, about 1.8 CPU
minutes more over the three corners, and the whole CI took 127.2 CPU
minutes.
At slow the first hand run of this change stopped in its tenth window on
"tank measure failed": each window starts where the last one paused, a time
point lies there, and ngspice interpolated the tank's first crossing at
229.5761 ns, at that pause and just ahead of the window's start, which the
window's check refused as a failed measure. A crossing up to one time step before the start is now
taken as the window's own (``window_lines``), and the run went through.

``make loop-crossing`` on commit 4e81036 (ff, 1.14 V, 125 C, 196.6 MHz
reference) ran the new start through once: settled after six windows, lock
offset 0.90 ps, spread 1.79 ps, -81.5 dBc, 17.799 mW, correction 24.6%, and
the same two misses as with the held start, the control-node ripple at
28.42 mV against 25 mV and the model's agreement at 20.58% against 20%
(28.44 mV and 20.63% in that of commit 3c8273d); 870 s of CPU with its fit.

The same attempts found a fault of the spur bench: the clean-clone CI run of
commit 0eac86e lost the reference spur row at every corner, because its spur
run put fb half a period late (-1,276.47 ps at tt against +3.76 ps placed).
The pump bench's runs have started their TSPC stages in one state since
commit 2503f8a, but the spur run, which places the reference on the fb edges
that those runs found, did not. The start line now sits in the drive lines
that every deck of both benches shares, and ``tests/test_spur.py`` checks
that the spur run holds it. A hand run at tt after the change gave
-83.52 dBc with fb 3.55 ps behind ref against 3.76 ps placed.

Supply meters in the transistor run
-----------------------------------

The loop bench's transistor run now feeds each block of the top level, and
the coil's centre tap, through its own 0 V source in a copy of the top level
that the bench writes into its work folder. At tt (hand run of the loop
bench after the change, 13.462 mW in all, as before) the oscillator and its
coil took 3.048 mW, the output buffer 4.418, the prescaler 3.228, the second
divider 1.306, the converter 0.511, the five TSPC stages 0.046, the detector
0.099, the pump 0.414, the bias cell 0.392 and the forcing cell nothing, with
no power outside the meters.

C bring-up
----------

The same C runs on the controller model through a ctypes shim and on the
RTL through cocotb. The controller model first read the divider position at
the edge it was taken, and its gain count came out one lower than the RTL's
at two of three references, which changed the trim at 192.1875 MHz. It now
uses the position from two clock edges back, as the RTL's synchronisers
deliver it, and in hand runs of ``benches/bringup.py`` on the model bench's
fit at tt it gives the RTL's bands (5, 8, 11), trims
(4, 3, 3) and gains (56, 59, 62) at the three references. A run on the model
takes 2 to 3 s of CPU with its imports. The three cases on the RTL (normal
bring-up, a reference beyond the range, refused writes) take 13 s.

Logic in the stock flow
-----------------------

``flow/run.sh`` runs the kit's stock OpenROAD flow on the logic, with Yosys
reading the SystemVerilog through its built-in ``read_slang`` (the flow's
``SYNTH_HDL_FRONTEND = slang``), the slow and fast Liberty corners, a 5%
derate and clocks on lclk (10.158 ns), div8 (1.17 ns, the tank at 6.84 GHz)
and div64. div16 and div32 clock no register.

At the slow corner three paths missed by 0.18 ns: div64, arriving 0.75 ns
after div8 at the end of the divider's ripple, passed two clock-tree buffers
and the Johnson decode into ``rise_code``, and the slow flop's setup of about
0.29 ns left no room for the decode. A register ``levels`` now samples the
divider levels on div8 with no gate ahead of it, and ``rise_code`` takes the
code of the count one step beyond them on the next edge. The levels step
exactly once between the two edges, so ``rise_code`` holds the same value at
every edge as before. An Icarus comparison of the old and new module gave the
same code at every div8 edge and the same position except the first sample
after reset, and the logic bench gave the same verdicts.

The hold repair first reached for ``dlygate4sd3`` (0.55 ns at the slow
corner) on the div16 and div32 inputs, which breaks setup within the div8
period, and it gave up with no hold margin. The two larger delay gates are
now left out. The synchronisers' first stages are held to half a div8 period
from the fine and coarse codes, where the 400 ps that the RTL's comment gave
could not be met at the slow corner (clock to output and setup alone take
0.45 to 0.53 ns). The stall flag then gated ``locked`` and the STATUS read
with no synchroniser, so the SDC bounded its paths to one lclk period. The
STATUS read now goes through a synchroniser (see "Loss of lock, search flags
and the stall flag").

A hand run of the bench ``flow`` (``python3 benches/flow.py``) gave a setup
slack of 0.05 ns, a hold slack of 0.09 ns, no routing violation, 62,615 um2
of cells in a 155,298 um2 core, for 339 s of CPU and 205 s of wall time on
two threads. The first configuration took 14.9 CPU minutes. Mapping for area
and padding the cells in placement brought it to about 5.7.

Settled power, ripple and reference spur on transistors
-------------------------------------------------------

The transistor run read power, power by block and the control-node ripple
over the last eight of its ten cycles, while the loop corrected its 75 ps
step, and the reference spur was only known from the pump bench. The run now
releases its filter with the first reference edge on the settling run's
offset and no step, and runs on in windows of four reference cycles, at most
sixteen. Its control script pairs each reference edge with its fb edge,
compares each window's mean offset with the one before, and stops once the
two differ by less than 1 ps. Power, power by block, the ripple and the
control voltage's component at the reference frequency are read over the
eight whole reference periods of the last two windows. The component is a
one-bin DFT on the simulator's own time points, so that the ripple at twice
the tank frequency does not fold into the bin. The spur follows from it with
the settled tank's gain at the lock point, by the narrow-band FM formula of
the pump bench. Only then does the run move the reference 75 ps earlier, and
the ten cycles after that give the count, the correction and the model
comparison as before. The correction is taken against the last window's mean
offset. When the windows run out first, the bench prints
``transistor_settled = 0`` and no power, ripple or spur, so those rows fail as
missing. The project row ``loop_spur`` holds the spur to -42 dBc at every
corner, beside the pump bench's ``ref_spur``.

The pump bench's spur now reads its tone through the same function, over its
last whole periods, in place of its own uniform resampling of 64 points a
period, so the project has one way of reading a tone. Hand runs of
``benches/spur.py`` on the working tree after commit 0aa290a gave -83.66,
-85.02 and -82.10 dBc at tt, slow and fast (51, 80 and 72 s of CPU), against
-83.65, -85.02 and -82.11 dBc in the clean-clone CI run of commit bebce4a.

The first version allowed eight windows. At slow the mean offset still moved
2.44 ps between the last two, so the run gave no figures. The held tank had
been accepted 0.74 MHz fast, but it kept speeding up after the release: at a
fixed vctrl, through the settled tank's 322 MHz/V, it gained 3.0 MHz from 21
to 205 ns of the run, against 0.19 and 0.10 MHz at tt and fast. With sixteen
windows allowed, slow settled after ten.

Runs of ``python3 benches/model.py --loop --corner C`` on the working tree
after commits d9a1270 (tt), 6638770 (fast) and, with sixteen windows and the
slow fit of the eight-window run (``benches/loop.py --params``), after
6638770 (slow):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - windows run
     - 2
     - 10
     - 2
   * - settled offset (ps)
     - -2.74
     - -51.15
     - -0.61
   * - power (mW)
     - 13.461
     - 12.744
     - 13.901
   * - vctrl ripple (mV)
     - 12.93
     - 11.36
     - 15.58
   * - vctrl at the reference (uV)
     - 102.0
     - 435.2
     - 117.5
   * - reference spur in the loop (dBc)
     - -80.46
     - -68.90
     - -78.31
   * - correction, transistors and model (%)
     - 29.9 and 28.9
     - 20.1 and 21.1
     - 39.1 and 38.9
   * - model error after the step (%)
     - 2.85
     - 10.99
     - 1.46
   * - transistor run CPU (s)
     - 195
     - 582
     - 191

At tt the settled power splits into oscillator and coil 3.049, buffer
4.418, prescaler 3.228, divider 1.306, converter 0.511, TSPC stages 0.046,
detector 0.099, pump 0.412, forcing cell 0.000 and bias 0.392 mW, with
nothing outside the meters.

At slow the transistor loop settles 51 ps early, where the settling run
settles at -14.33 ps and the detector and pump balance at -5.60 ps at the
same pump voltage (slope 72.5 uA). The difference is a net charge of about
3.3 fC a cycle, some 640 nA drawn from the filter that the settling run's
behavioural oscillator does not draw. It has not been traced; the
varactors' and the forcing switches' leakage at 125 C are the candidates. The pump then fires a net pulse
each cycle, which is why the spur at slow lies 16 dB above the pump bench's
-85.02 dBc (clean-clone CI run of commit fdb34be). No row holds the settled
offset at slow; the drift of the leakage with voltage is part of review item
V13.

Band choice at a band edge from run to run
------------------------------------------

In the clean-clone CI runs of commits bebce4a and 1925c1d the model bench at
tt fitted the same table to the last printed digit but one (the bank's terms
missed the measured bands by 0.245 and 0.244 MHz at most). At 196.875 MHz the
logic chose band 10 at 0.694 V in the first run and band 11 at 0.526 V in the
second, both with trim 3, so the bandwidth went from 2.42 to 3.11 MHz and the
phase margin from 60.4 to 58.4 degrees, because the oscillator's gain at the
low end of band 11 is 377 MHz/V against 290 at the top of band 10. Both meet
the rows (2 to 4 MHz, at least 50 degrees). The lock time at 192.1875 MHz,
with the same band and trim, went from 11.119 to 10.786 us. The reference
lies near the edge between bands 10 and 11 for the band search, where a
change in the fit's last digits moves the choice. The cause of that
run-to-run spread has not been looked into. It is the case that review item V12 names: the bandwidth after trim depends
on where in the band the loop settles, and a grid of references is not run
yet.

Loss of lock, search flags and the stall flag
---------------------------------------------

A stopped reference and a stopped oscillator after lock both left STATUS at
0x16 with STATE LOST and FAIL 0, so you could not tell them apart. Only a
start cleared the done flags, so a search begun by an automatic relock or
after a stall kept search_done and trim_done, and a relock that failed on a
dead oscillator read 0x3E. The bus read the div64-domain stall flag through
the ``locked`` gate with no synchroniser.

The sequencer now names every loss of lock in FAIL.loss (bits 6:4: slip, no
reference, no count, time-out). The code is set in the cycle that clears
``locked`` and stays readable in LOST and through an automatic relock, until
the next loss or a start. Causes of the same cycle are named in the order no
reference, time-out, no count, slip. A lock window that counts under a quarter
of its target now drops lock as no count, where before only the slip
threshold judged it. ``begin_search``, which every path into a search passes,
clears search_done, search_failed, trim_done, no_count, timeout and
FAIL.reason. STATUS.locked reads the sequencer's lock gated by the output of
the watchdog's two-flop synchroniser into lclk, and the ``locked`` port is
still gated by the raw flag, so it drops while lclk is stopped. The SDC holds
only the path from the flag to the ``locked`` port to one lclk period, and
the path into the synchroniser falls under the 1 ns bound of the other
watchdog crossings.

After a stop longer than the watchdog limit of 16 div64 cycles, the stall
event reaches the sequencer one lclk cycle ahead of any lock window that
spans the stop, because the divider position passes one register more on its
way. A stop shorter than that limit is not seen by the watchdog, and the
window that spans it names the loss, normally as a slip.

The logic bench closes each case around the nominal test set at
192.1875 MHz. The loss cases run with automatic relock off and check that
``locked`` falls and stays low, STATE reads LOST, STATUS has lost_lock set,
and FAIL reads the expected loss code over the bus.

.. list-table::
   :header-rows: 1

   * - Case
     - Event after lock
     - Result
   * - loss_slip
     - band table shifted 3% down, beyond the pump's reach
     - STATUS 0x16, LOST, loss slip
   * - loss_no_reference
     - reference stopped for 2 us, once anywhere and once with three cycles
       of a window left
     - STATUS 0x16, LOST, loss no reference, both times
   * - loss_no_count
     - oscillator stopped as a lock window begins
     - STATUS 0x16, LOST, loss no count
   * - loss_timeout
     - div64 held low, lclk sampling 3.5 sixteenths late
     - STATUS 0x16, LOST, loss time-out
   * - relock_flags
     - the 3% shift, then the oscillator stopped as a window begins, with
       automatic relock
     - 0x02 in SEARCH at each loss, 0x17 LOCKED with loss slip after the
       shift, 0x2A FAILED with reason and loss no count on the dead oscillator

The oscillator is stopped as a window begins, because a window that the stop
cuts short still counts more than a quarter of its target and reads as a
slip. The model gives a window time-out only through a divider stage that
stops toggling. A scan over the 16 sampling delays with div64 held at either
level gave time-out at 3, 4, 11 and 12 sixteenths, and a slip or no count at
the others. div64 lies beyond the feedback tap, so the model's loop stays
locked while it is held. Two broken copies of the logic, one whose
``begin_search`` left the flags alone and one with the stall event two cycles
late, failed ``relock_flags`` (0x16 in SEARCH) and the second stopped
reference (named slip).

The bench prints ``failures`` over the cases that are not listed misses and
``listed_misses`` apart. A case is listed by a row ``logic_case_NAME`` in
``signoff/pending``. A listed case that passes, or a listed name that is no
case, counts in ``failures`` with a log line saying its row must go, and the
bench stops before any simulation when a ``logic_case_`` row has no name or
reason, or comes twice.

Hand runs on the working tree after commit 2187a1f: the whole logic bench
(18 cases in 22 simulations) printed failures = 0, listed_misses = 1
(band_shift) and reset_unknowns = 0 for 130 s of CPU. The planted fault's
command (``--case random_sampling --case sampling_sweep --require-pass``) on
a copy with ``tests/faults/logic_coarse_select.patch`` printed "logic bench:
2 cases failed" (14 s), and 0 failures without the patch. The patch applied
with no change to its context. ``python3 benches/flow.py`` on a copy of
``rtl/`` and ``flow/`` gave a setup slack of 0.06 ns, a hold slack of
0.10 ns, no routing violation and 62,992 um2 of cells in a 155,298 um2 core,
for 472 s of CPU. In an OpenSTA query of that routed database the stall flag
reached two endpoints: the ``locked`` port with 4.55 ns of slack against its
one-period bound, and the synchroniser with 0.49 ns against 1 ns.

CI within 120 CPU minutes
-------------------------

A clean-clone ``time bash .ci/run`` of commit c099905 took 277 CPU minutes.
The prescaler bench, the model's fit and the loop's two runs took most of it.
The changes below brought it under 120 without dropping a row, corner,
mismatch sample or fault, and without easing a limit. Each figure comes from
a hand run of the named bench (``python3 benches/NAME.py --corner CORNER``)
on this machine while other runs shared it, so CPU times vary by about a
fifth between runs.

Prescaler drive from the lowest band
  The prescaler bench ran all 16 bands at both ends of the control window to
  find the smallest tank swing, which cost more than its 14 points. The
  swing is least in band 0 at 0.30 V, where the tank has the most capacitance
  and so the least parallel resistance (469.7 mV at tt in the oscillator
  bench, 500.9 mV at slow in the prescaler bench, against up to 582 and
  630 mV), so the bench now runs band 0 at both ends of the window.
  ``make prescaler-range`` runs every band beside it at each corner and fails
  when another band swings less. Its run on the final benches (1,810 s of
  CPU) found band 0 the least at every corner, 472.3, 500.5 and 472.2 mV a
  side at tt, slow and fast. At the tank's swing the prescaler divided from
  2.5 GHz, the end of the walk, up to 10.5, 7.5 and 12.0 GHz (the last the
  end of the walk), with the sensitivity at 147.6, 219.0 and 265.6 mV.

Prescaler range walk and sensitivity search
  The walk beyond 5.5 to 6.8 GHz is exploratory and moved to ``make
  prescaler-range`` (``--walk``). The sensitivity bisection takes four steps
  instead of five, so it is known to a sixteenth of the tank's swing (29 to
  31 mV), which is inside the 3 dB between the project row and the smallest
  swing. It bisects on 5.5 and 6.8 GHz alone, because a divider's
  sensitivity rises on either side of its own frequency and the middle probe
  never failed (clean-clone CI run of commit e76bf13, every corner), and its
  confirm over the 14 points stops at the first pair that misses. The row
  and the search are now two benches of the same script. The bench
  ``prescaler`` sweeps the 14 points at the tank's swing (``--row-only``), and
  sign-off runs it at slow alone, where its row stands (in both
  configurations until the drawn-alone bench below replaced it in
  ``signoff/prescaler.toml``). The bench ``sensitivity`` searches the drive
  (``--sensitivity-only``) at every corner, without the sweep at the tank's
  swing, which it runs only as its last candidate. Fifty steps a cycle
  replace sixty, as in the other frequency benches. At slow the counts at 6.8 GHz with 187.7, 203.6 and
  218.9 mV and at 5.5 GHz with 218.9 mV were the same with either. With the
  drive from band 0 and the four-step search alone, the bench at slow went
  from 835 to 488 s of CPU, with the sensitivity at 218.9 mV (219.1 mV
  before).

Model band table from seven bands
  The model ran all 16 bands over six control voltages. It now runs bands 0,
  1, 2, 4, 7, 8 and 15, every bit alone and both sides of the top bit's step,
  and fills the rest from the bank's terms: at each control voltage
  1/f\ :sup:`2` is a constant, one term for each bit and one in the code
  squared, fitted by least squares, and the bench stops when the terms miss a
  measured band by more than 2 MHz. On the full table of a tt run the
  largest error at the other nine bands was 0.71 MHz, where the bits alone
  missed by up to 14.9 MHz. ``make band-check`` runs every band at each
  corner against the terms. Its run on the final benches found 0.766, 0.588
  and 0.754 MHz at most at tt, slow and fast, with the measured bands
  0.245, 0.305 and 0.197 MHz off the terms (the tt corner run again by hand
  with the same command after the staircase change below). Dropping a
  control voltage instead cost 1.5 to 3.9 MHz and up to 11% of the gain at
  the dropped points, so all six stay.

Steps of the tank benches
  The oscillator bench and the model's staircase took 2 ps steps, 80 a cycle
  at 6.25 GHz. They now take 2.94 ps, 50 a cycle at 6.8 GHz. On two bands at
  tt the frequency moved from 5,638.3 to 5,635.8 MHz and from 6,667.0 to
  6,662.6 MHz, for 0.64 of the CPU time. The oscillator bench's rows moved
  from 5.6383 to 5.6358 GHz, 6.6670 to 6.6626 GHz and 0.586 to 0.586, and
  the bench from 350 to 254 s. The kicked tank starts at full swing (2.05 V
  differential from 0.5 ns on, 1.98 V at 40 ns in the model's settled tank
  run at tt), so each oscillator run now settles 2 ns before it measures,
  not 3, and the model's staircase holds its first level 1 ns before the
  window, not 2. The oscillator bench then read 5.6355 GHz, 6.6617 GHz and
  0.587 for 160 s at tt. It now measures over 3 ns, at least 15 cycles,
  instead of 4 ns, and read 5.4589 GHz, 6.4676 GHz and 0.494 for 183 s at
  slow. The model bench went from 469 to 280 s at tt with seven bands and
  the shorter steps, its bandwidths 2.5228, 2.7183 and 2.4716 MHz becoming
  2.5337, 2.7152 and 2.4544 MHz.

Detector and static runs with growing steps
  The model's detector run held 5 ps steps. With the pump bench's 2 ps steps
  growing to 20 ps and its 0.1 fC charge tolerance the overlap at tt read
  281.28 ps against 280.77 ps, for 22.7 s of CPU against 33.0 s. Without the
  tolerance it read 283.78 ps. The loop bench's static run changed the same
  way, and its balance at tt moved from +4.03 to +3.82 ps for 47 s of CPU
  against 75 s.

Loop bench on its own settled tank
  The loop bench's fit ran a 48 ns settled tank at 0.55 V for the model's
  table, and then its own tank run at the model's lock point. It now skips
  the first and moves the table by the second: the settled tank of the
  chosen band at the model's control voltage against the table there
  (+2.26 MHz at fast). Its band search reads 1.5 ns of each band, for half
  the CPU time, because it only places a band against the target. The tank
  run now sets vctrl through a loopfilter cell, so the transistor run's first
  hold lands on the target and needs no second (see Held tank 2 MHz below
  the settled tank run): at tt the transistor run took 204 s of CPU against
  306 s, and the whole bench 605 s against 850 s.

Spur and TSPC benches
  The spur bench ran 30 reference cycles in lock and read the tone over the
  last ten. At tt the tone over cycles 3 to 12 was 77.968 uV against
  77.840 uV over cycles 21 to 30, so 15 cycles are run (a run of 20 cycles
  took 109 s against 150 s and read -83.70 against -83.69 dBc). The TSPC
  bench's points from 2.5 to 5 GHz are beyond its row and moved to ``make
  tspc-beyond``. Its high and start runs take 5 ps steps, 100 a cycle at
  2 GHz, and its low run 20 ps, 59 a cycle at 0.85 GHz (96 s down to 47 s at
  tt before the low run changed). ``make tspc-beyond`` found the stage
  dividing up to 5.0 GHz at tt and fast, the end of its points, and to
  3.5 GHz at slow, where it miscounted at 4.0 and 5.0 GHz.

Tried and kept as they were
  A settling run of the loop with its step growing to 25 and 40 ps between
  edges took 100 and 78 s of CPU against 151 s, but its offsets spread over
  5.16 and 20.21 ps against 1.64 ps, so it keeps 10 ps steps. The pump
  bench's charge runs without the 0.1 fC tolerance took 0.57 of the time but
  read -0.80 and -2.15 fC against -1.00 and -3.20 fC at tt, and with 40 ps
  steps they took as long, so they stay. KLU against the default solver gave
  no steady difference on one band run (5.4 to 7.7 s for the same run).

Clean-clone runs on the way
  Three clean-clone ``time bash .ci/run`` runs on 8 cores measured the cuts
  as they were made, before the one that the table below comes from. Commit e76bf13 took 117.4 CPU minutes (1,228 s of wall
  time), commit 412763b 133.9 (1,371 s) and commit adc2dd7 122.4 (1,280 s),
  all with every simulation that signoff could start at once. The later
  commits did less work, yet the same runs took more CPU time: the model
  bench's chain run took 22.0, 26.8 and 32.8 s in the three, the same deck
  each time. The host is shared, and a simulation costs more CPU time the more
  run beside it and the busier the host is. One 6 s oscillator run took 5.6
  to 6.0 s alone, 6.3 to 7.3 s with seven others at two different times, and
  7.6 s with fifteen. The two later runs missed the budget. CI now runs half
  as many simulations at once as there are cores, at least two, which is
  what a two-core machine runs, and the drawn prescaler's configuration on
  one beside it.

CPU time of each bench
  Every bench prints ``cpu_s`` (user and system time of the bench and of
  every simulation it waited for), and each ngspice run logs its own. The
  table below is from the clean-clone run of commit e3d6eed, with the
  oscillator's tail gate filtered below the loop and the model bench's
  start-up runs. Its whole ``.ci/run`` took 135.7 CPU minutes, against 112.3
  for commit 2efe063, on a slower host: benches that the change does not
  touch took 1.1 to 1.4 times their CPU in the run of 2efe063 (the second
  divider 62 to 64 s against 50 to 56 s, the drawn prescaler alone 89 s
  against 63 s, the flow 576 s against 491 s). The benches add up to 8,038 s
  of it, against 6,645 s, and the rest went to the build, the tests, DRC, LVS
  and signoff itself. The start-up's new ngspice runs (two kicked runs and the
  tail start in each fit) took 177 s over the nine fits of the model and loop
  benches and the pump fault's rerun of the model bench; in a hand run on a
  quiet host they took 14 to 15 s a fit. The loop bench took 737, 770 and
  723 s at tt, slow and fast (671, 860 and 602 s for commit 2efe063), its
  transistor runs 418, 442 and 420 s, and every corner settled after five
  windows, where slow ran its twelve unsettled before. The model bench took
  449, 437 and 433 s (303, 298 and 303 s). The prescaler's two layout faults
  are judged by LVS, which prints no CPU time.

The clean-clone CI run of commit 98db06e, with the loads' bias filter, the
oscillator's pushing runs, the jitter's bias paths, the tail gate free under
``reltol=1e-4`` in every run that reads the tank, and the start-up bench at
both crossings, took 122.1 CPU minutes (120 min 50.8 s user, 1 min 15.6 s
system) and 31.7 minutes of wall time on 8 cores, alone on the host. Its
benches add up to the total in the table below; the start-up bench took 24 s
at each crossing. The clean-clone CI run of commit 3c8273d, which had
``make crossings`` and ``make loop-crossing`` running beside it, took 138.5
CPU minutes.

The clean-clone CI run of commit 4e81036, whose transistor run starts by
initial conditions alone, took 156.0 CPU minutes (154 min 17.6 s user,
1 min 40.5 s system) and 42.5 minutes of wall time on 8 cores, with
``make loop-crossing`` (870 s of CPU) running beside it for its first
16 minutes. Decks that the change does not touch took 1.2 to 1.4 times
their CPU in the run of commit 6d60750 (the loop bench's tank run 59.5 to
64.0 s against 47.6 to 50.8 s, its settling run 152.8 to 173.8 s against
109.8 to 136.2 s, the model bench 421 to 440 s against 384 to 400 s). The
transistor runs took 500, 801 and 441 s at tt, slow and fast against 384,
408 and 403 s; over the settling run of the same bench, the ratio that the
host's load leaves out, they took 3.3, 4.6 and 2.9 times against 3.1, 3.0
and 3.7 times, where slow now runs fourteen windows. The table below comes
from that run.

The clean-clone CI run of commit db6e839, with the extracted prescaler's
capacitors under 0.01 fF dropped, took 157.5 CPU minutes (155 min 50.4 s
user, 1 min 40.4 s system) and 41.8 minutes on 8 cores, alone on the host,
and its benches 9,336 s.

The clean-clone CI run of commit 3a6545b, with div8 and div16 on the top
level's ports and the logic's loads on them in the loop bench, took 171.0
CPU minutes (169 min 21.3 s user, 1 min 40.2 s system) and 44.3 minutes on
8 cores, alone on the host, over the 170-minute ceiling, and its benches
10,132 s. That of commit f4c1307, with the same code, took 171.1 CPU minutes.
The change adds two capacitors to one deck. Benches that it does not touch
took 0.85 to 1.29 times their CPU in the run of db6e839, most of them over
1.1 (the model bench 555 to 566 s against 473 to 486 s, the oscillator bench
195 to 206 s against 152 to 160 s, the drawn prescaler alone 122 s against
96 s), while the loop bench took 853, 1,292 and 811 s against 787, 1,223
and 755 s (1.07 times). No cheaper run has made room yet, and the ceiling
stands in ``signoff/pending``. The table below
comes from the run of 3a6545b.

Made by ``doc/plots/cpu_table.py`` from signoff run signoff/clockgen.toml, in .ci/run on a clean clone of commit 3a6545b. Each cell is the ``cpu_s`` that
the bench printed (user and system time of the bench and its simulations, in s).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - clockgen: bias
     - 4
     - 3
     - 4
   * - clockgen: bias_delivery
     - 3
     - 5
     - 4
   * - clockgen: cml_divider
     - 78
     - 79
     - 99
   * - clockgen: cml_to_cmos
     - 21
     - 25
     - 20
   * - clockgen: flow
     - 532
     -
     -
   * - clockgen: logic
     - 130
     -
     -
   * - clockgen: loop
     - 853
     - 1,292
     - 811
   * - clockgen: loopfilter
     - 2
     - 1
     - 1
   * - clockgen: model
     - 555
     - 560
     - 566
   * - clockgen: osc
     - 195
     - 206
     - 202
   * - clockgen: outbuf
     - 7
     - 7
     - 7
   * - clockgen: prescaler
     -
     - 168
     -
   * - clockgen: pump
     - 21
     - 22
     - 25
   * - clockgen: pump, 12 mismatch samples (sum)
     - 328
     - 370
     - 311
   * - clockgen: sensitivity
     - 180
     - 175
     - 185
   * - clockgen: sensitivity (1.14 V, 125 C)
     -
     -
     - 192
   * - clockgen: spur
     - 57
     - 70
     - 68
   * - clockgen: tail_start (1.14 V, 125 C)
     -
     -
     - 35
   * - clockgen: tail_start (1.14 V, -40 C)
     -
     - 31
     -
   * - clockgen: tspc_divider
     - 18
     - 17
     - 18
   * - clockgen: vforce
     - 8
     - 7
     - 10
   * - clockgen: fault pump_trim_bits_swapped, model
     - 479
     - 488
     - 442
   * - clockgen: fault logic_coarse_select, its command
     - 13
     -
     -
   * - prescaler: prescaler
     -
     - 122
     -
   * - all bench runs above
     - 10,132 in all
     -
     -
