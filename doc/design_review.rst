Design review
=============

The architecture plan was reviewed against the specification before any circuit
was drawn. Each finding below was shown with a failing case worked by hand. The
table gives the fix that the design carries and the test or run that covers it.
A row whose test belongs to a part that is not built yet says so, and the part
stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The original filter (Icp 160 uA, 250 MHz/V, C1 13 pF, R1 16 kOhm, C2 0.9 pF, R3 8 kOhm,
       C3 0.5 pF) crosses over at 2.78 MHz with 48.8 degrees, a 4.9 MHz closed-loop bandwidth.
     - high
     - Filter designed to a 2.8 MHz closed-loop bandwidth with 60 degrees, counting C3 and the
       detector's half-period delay (C1 35 pF, R1 15 kOhm, C2 1.2 pF, R3 80 kOhm, C3 0.12 pF).
     - ``tests/test_model_linear.py`` holds the old filter as a known answer (4.9 MHz, 48.8
       degrees at a 192.1875 MHz reference). Rows ``bandwidth`` and ``phase_margin`` from the bench
       ``model`` at every corner and reference (``signoff run``).
   * - R2
     - A pump current taken from the beta multiplier moves Icp x R1 by x0.61 to x1.76 over
       corners, beyond what a gain trim can absorb.
     - high
     - The pump's unit current is vdd/4, filtered, forced across twice R1 built of the same
       rppd unit, so Icp x R1 follows the supply rather than mobility and sheet resistance.
     - Pump bench prints ``icp_r1_v`` at every corner (``signoff run``, bench pump), and rows
       ``bandwidth`` and ``phase_margin`` from the bench ``model`` at every corner and reference
       (``signoff run``).
   * - R3
     - Counting fvco/64 alone gives a gain error of 16 to 68% within the lock-time budget.
     - high
     - Count refined to sixteenths from the divider levels at the window edges, W = 64 for the
       search and W = 128 for the gain.
     - Logic bench case ``random_sampling`` (random sampling phases and ripple delays on a curved
       table, the logic's gain within 10% of the table's) and row ``lock_time`` from the bench
       ``model`` at every corner (``signoff run``).
   * - R4
     - A one-sided search with a narrow check rejects 27 to 43% of valid references.
     - high
     - Compare the two bracketing bands, check at 0.30 and 0.85 V, try the neighbour once, and
       tune at least two band steps over the window.
     - Oscillator bench (two band steps at every corner) and logic bench case ``band_step``
       (20 references across one band step at the lowest and the highest gain, each locked inside
       the control window).
   * - R5
     - At 150 MHz/V a band spans 1.25 steps, an overlap of 0.20, and 0.12 at slow.
     - medium
     - The varactor covers at least two band steps at every corner.
     - Row ``band_overlap`` at every corner (oscillator bench), and the oscillator bench at the
       crossings (``make crossings``, recorded in the design notes).
   * - R6
     - A loss-of-lock threshold of three counts (79 MHz) misses a loop pinned 10 MHz low.
     - high
     - Back-to-back windows with a running sum of count errors; loss of lock at eight sixteenths.
     - Logic bench case ``band_shift`` (0.5% shift after a lock in mid-window) fails and is
       listed: the loop follows such a shift within the pump's reach, so no slip occurs. Case
       ``band_shift_pinned`` shifts the table until the loop is pinned at the pump's limit and
       expects loss of lock and a relock, which the logic does.
   * - R7
     - A stopped clock freezes the sequencer with no status, and "locked" stays set with no
       reference.
     - medium
     - Every counter wait times out after four windows; a counter-domain watchdog clears lock.
     - Logic bench cases ``dead_oscillator`` (search failed with no count) and
       ``stopped_reference`` (lock cleared while the reference is stopped, then loss of lock and a
       relock).
   * - R8
     - A 100 ps step leaves -11 to -23 ps after 60 cycles, about 58 ps with a 35 ps static
       offset, and a signed figure fails a lone maximum.
     - medium
     - 75 ps step, every filter node preset, magnitude of the mean offset. The whole loop on
       transistors would need well over 30 minutes a corner to settle, so the specification's two
       runs replace it: a settling run with a behavioural oscillator and dividers fitted at the
       corner, run until the model's offset has settled, and ten cycles on transistors alone.
     - Bench ``loop`` in ``signoff run`` at every corner (rows ``lock_typical``,
       ``settle_typical``, ``lock_corners``, ``settle_corners`` from the settling run, and the
       project rows ``transistor_count`` and ``transistor_correction`` from the ten cycles). The
       CPU time of each run is in the design notes.
   * - R9
     - A prescaler whose clock pair sits at the tank's vdd common mode fails near 6.8 GHz at slow,
       while a bench driven at another common mode passes.
     - high
     - Prescaler and output buffer inputs AC-coupled inside their cells (cap_cmim, rppd bias near
       0.7 V), with the coupling parasitics on the tank.
     - Prescaler bench at slow, driven at the tank's common mode through the cell's own coupling
       network and loaded by ``cml_divider``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In lock, fvco/32 and the reference rise together, so the logic samples the divider levels
       while they ripple. A sample caught before fvco/64 toggles is 8 sixteenths out, which is the
       loss-of-lock threshold, and the repeat window lands on the same phase.
     - high
     - The divider domain keeps a unit-distance code of the phase (two Johnson codes, rebuilt on
       the two edges of fvco/8 from the levels read a whole fvco/8 period after they ripple) and
       two counts of fvco/64 periods, of which the sampler uses the one that is still, so any
       sampling instant errs by at most one sixteenth for a ripple of up to 250 ps a stage.
     - Logic bench case ``sampling_sweep`` (sampling delay swept across the measured ripple while
       locked, no false loss of lock) and case ``random_sampling``.
   * - S2
     - A beta-multiplier current gives Icp x R1 of 0.78 at -40 C and 1.33 at 125 C relative to
       27 C, which the gain trim cannot see, so the bandwidth leaves the 2 to 4 MHz window.
     - high
     - The unit current is a filtered fraction of vdd across an rppd matched to R1 (as R2). The
       supply tolerance and the output resistance of the code copies are the remaining error.
     - Pump bench prints ``icp_r1_v`` at every corner: 1.142, 1.257 and 1.413 V at slow, tt and
       fast (``signoff sim signoff/clockgen.toml pump``). Rows ``bandwidth`` and ``phase_margin``
       from the bench ``model``, at every corner and reference, hold the loop with this spread
       (``signoff run``).
   * - S3
     - A bias that needs its full 1 us lets the first search window undercount by 7% at the fast
       corner, so the search keeps the wrong half of the bands and reports failure.
     - medium
     - Bias, oscillator and dividers are simulated from a zero state at every corner, and the
       sequencer's start-up wait is set above the slowest result.
     - Bias bench prints ``start_ns`` from a zero state at every corner (168, 216 and 133 ns at
       tt, slow and fast, ``python3 benches/bias.py``), held by the project's row ``bias_start``.
       The joint zero-state run of bias, oscillator and dividers (``make startup``, recorded in
       the design notes) sets the sequencer's start-up wait, and logic bench case ``slow_start``
       starts the oscillator just inside that wait.
   * - S4
     - The prescaler row is held in a configuration of kind models, which judges the schematic,
       so a prescaler that divides only to 6.5 GHz after extraction would pass.
     - high
     - A configuration of kind analog holds the row on the extracted prescaler, and the loop
       bench uses that netlist.
     - ``signoff/prescaler.toml``, of kind analog, runs DRC, LVS and extraction and the row's
       bench on the extracted prescaler, and ``signoff/clockgen.toml`` simulates the same
       extracted netlist in every bench that uses the prescaler and holds the row at slow on it
       (``signoff run signoff/prescaler.toml``, 0 of 14 points miscounted). The analog
       configuration's bench now holds the drawn prescaler alone (V10).

Review of the first closed loop
-------------------------------

The landed loop was read as netlists, benches and waveforms, and the oscillator bench was run at
corners that CI does not use. The fixes below are in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The forcing switches add 0.9 pF to the 1.2 pF of C2 on the pump node, which leaves 50 to
       52 degrees at slow after a trim to 3 MHz, before the pump's and detector's delays.
     - high
     - C2 is cut to 0.1 pF, so the pump node holds about 1.04 pF in all (switches, pump output and
       C2). The filter was sized again with the decap of V5 counted in C3.
     - Project row ``pump_node`` (loopfilter bench, every corner) and rows ``phase_margin`` and
       ``bandwidth`` from the bench ``model`` after trim at every corner.
   * - V2
     - The sheets were written by a schematic writer, so an edit in xschem would be lost at its
       next run.
     - medium
     - The writer is deleted and the ``.sch`` sheets are the sources.
     - ``make netlist`` before and after the removal gave identical netlists (``diff -r``, empty).
   * - V3
     - The prescaler row was driven at an assumed 0.35 V.
     - medium
     - The prescaler bench measures the single-ended tank swing of the lowest band, where it is
       least, at both ends of the control window in the same command and drives at it. ``make
       prescaler-range`` checks that no other band swings less. A bench that lacks a cell it needs
       stops with a message.
     - Prescaler bench prints ``drive_mv`` at slow (``signoff run``).
   * - V4
     - The detector's overlap pulse of 259 to 495 ps lets the pump's noise in for up to a tenth
       of each reference period.
     - medium
     - Decided by the jitter estimate by source. The pump contributes 0.26 ps at tt, 0.33 ps at
       slow and 0.18 ps at fast against the oscillator's 0.97 ps at each (overlap 281, 403 and
       201 ps, clean-clone CI run of commit fdb34be), so the pulse is kept. The oscillator's share is mostly the bias cell's flicker
       noise carried into the tail and turned into phase by the tank's pushing.
     - ``jitter_pump_ps`` beside ``jitter_osc_ps`` from the bench ``model`` at every corner
       (hand runs of ``benches/jitter.py`` on the model bench's fits, and ``signoff run``).
   * - V5
     - vctrl carried 80 mV peak to peak at twice the oscillator frequency at tt and 180 mV at ff,
       1.14 V, 125 C, and the oscillator in the loop ran 23 MHz above its bench.
     - high
     - A 0.9 pF cap_cmim decouples the varactor well node beside the varactors, and R3 is cut to
       1 kOhm so that C3 (about 1.1 pF with the decap and the varactors) sits on the same node.
       The ripple fell to 16 mV at tt and 33 mV at ff, 1.14 V, 125 C, and the frequency offset
       against a stiff control voltage to 1.9 and 1.1 MHz (oscillator with the filter's R3 and C3,
       band 8, 0.575 V, hand run recorded in the design notes).
     - The bench ``loop`` prints ``vctrl_ripple_mv``, held by the project row ``vctrl_ripple``,
       and the row ``model_agreement`` compares the model fitted on the block benches with the
       transistors.
   * - V6
     - The loop bench read its offset at the extremum of a slow swing, 60 cycles after a preset
       whose varactor charge had not settled.
     - high
     - The settling run starts from the model's settled state moved onto the settled tank, runs
       as many cycles as the model needs for its mean offset to move less than 1 ps between two
       8-cycle windows, and prints the drift between its last two windows beside the spread. It
       withholds the lock offset, spread and comparison with the pump when the drift is over 2 ps.
       The transistor run starts from the settling run's filter voltages, from a converged DC
       operating point, after a hold that the tank must end within 1 MHz of the target and moving
       less than 0.5 MHz a period.
     - Bench ``loop``: project rows ``lock_drift`` and ``offset_vs_pump`` at every corner
       (``signoff run``). The run at ff, 1.14 V, 125 C is in the design notes.
   * - V7
     - The loop bench hung for over 30 CPU minutes at a 196.6 MHz reference and gave up at ff,
       1.14 V, 125 C.
     - medium
     - The loop starts from the model's settled state, the preset search is a secant search inside
       the one transistor run, every ngspice run is bounded by a count of time points and fails
       with a message, and the DC operating point converges without the transient fallback.
     - The bench ``loop`` at tt with the lowest and the highest reference, run once each (design
       notes).

Review of the calibrated loop and the drawn prescaler
-----------------------------------------------------

The calibrated loop with the drawn prescaler was read as netlists, benches and logs, and its CI was
run on a clean clone. Only V15 is closed so far. Each open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V8
     - At tt and 1.2 V one band falls 117 to 191 MHz from -40 to 125 C, about a band's span over
       the control window, so a loop calibrated cold for 6.25 GHz needs about 1.1 V once hot, past
       the pump's reach, and one calibrated hot needs about 0.05 V once cold.
     - high
     - Open. Less drift at its source, a calibration target that follows temperature, or a slow
       second tuning path.
     - Open: calibrate at one temperature end and move the band table to the other at each process
       corner (model), and once on transistors at the far end.
   * - V9
     - The extracted prescaler's window moves with process and temperature. At ff, 1.14 V, 125 C
       it needs 549.9 mV against a 676.8 mV tank swing. The tails run at 24 to 27 times the diode,
       not 32, and the drawn differential nets differ by 10 to 13% in capacitance.
     - high
     - A replica loop holds each PMOS load at half an rppd reference (259 Ohm at typical). The
       bias pin drives the tails' gates through a low-voltage cascode, at 0.53 to 0.72 V, and
       M_mirror is two of the tails' 1 um fingers in the middle of the tail array, so the tails
       run at 23.5 to 24.2 times it, 20.9 and 21.4 at the hot corners (``make prescaler-window``
       on commit d91a662). The latch pairs are drawn to within 0.8% in wiring capacitance (12% in
       coupling to the other latch, ``layout/net_caps.py`` on the extraction of d91a662), the
       loads in ABBA order. The clock rails (11%) and the hold pairs' centroid are left as drawn. At
       ff, 1.14 V, 125 C the window still lies above the row, because the held loads follow
       rppd's spread, after three recorded attempts (design notes, Window that rppd's spread
       moves).
     - Project rows ``prescaler_margin`` at every corner and ``prescaler_margin_ff_hot`` at ff,
       1.14 V, 125 C hold the sensitivity at half the smallest tank swing, 141.7 mV (283.4 mV
       at ss, 1.14 V, -40 C in ``make crossings`` on commit d91a662, which reran every crossing
       on the new extraction); ``bias_delivery`` holds every block's bias current within 5% of
       the bias bench's. ``make prescaler-window`` and ``make prescaler-mismatch`` record the
       window and ten mismatch samples at the point of least margin. Met at every corner and
       crossing but ff, 1.14 V, 125 C (545.7 mV), which stays in ``signoff/pending`` with the
       window target.
   * - V10
     - The prescaler's analog configuration reports its row as not measured, because the bench
       holds undrawn source and load cells, as signoff's help says it will.
     - medium
     - ``benches/prescaler_alone.py`` holds the extracted prescaler as its only cell, driven at
       290.7 mV a side (the smallest tank swing at any corner or crossing, ``make crossings`` run
       recorded with commit c099905) through 200 Ohm rppd resistors. The second divider as load
       and the bias cell are their netlists' devices written flat into the deck.
     - ``signoff sim signoff/prescaler.toml prescaler --corner slow`` on the working tree after
       a33adb6: ``row prescaler_range, met: 0 points (at most 0) at slow`` with no note of
       undrawn cells. In the clean-clone CI runs of commits bebce4a and 1925c1d
       ``signoff/prescaler.toml`` ended SIGNOFF PASS, and so did their ``--release`` runs.
   * - V11
     - Power and ripple are read while the loop corrects its 75 ps step, and the reference spur is
       never measured in the loop.
     - medium
     - The transistor run releases its filter with no step and runs four-cycle windows, at most
       sixteen, until the mean offset moves less than 1 ps between two. Power, ripple and the
       control voltage's component at the reference, turned into a spur with the oscillator's
       gain, are read there, and only then comes the 75 ps step.
     - Rows ``power`` (tt) and ``vctrl_ripple`` read the settled windows, and the project row
       ``loop_spur`` (at most -42 dBc) holds the loop's spur at every corner: -80.46, -68.90 and
       -78.31 dBc at tt, slow and fast in hand runs of the loop bench (design notes), and
       -80.45, -68.9 and -78.31 dBc in the clean-clone CI run of commit bebce4a, with the
       settled power at tt 13.461 mW.
   * - V12
     - Within a band the oscillator's gain halves over the control window, while bandwidth and
       margin are judged at three lock points and the transistor loop runs at a fixed trim.
     - medium
     - Open. The worst bandwidth and margin over a fine grid of references, and the loop bench at
       the trim the logic chose.
     - Open: the bandwidth and margin rows print the worst and the best over the grid.
   * - V13
     - The model's agreement, scaled to the step, passes a 20 to 40% error in the early loop gain
       (the transistors correct 1.2 to 1.35 times what the model does at the CI corners).
     - medium
     - Open. The early-gain error found, and the forcing cell's off current as a table. One part
       of it is mended: the transistor run's held tank ran about 2 MHz below its target because the
       settled tank run held vctrl stiff. The two corrections now differ by 0.4 and 0.6 points at tt
       and fast, and at slow the transistors still remove 36.8% against the model's 21.0%
       (clean-clone run of commit 669042c).
     - Open: the ratio of the two corrections within 20% at every corner.
   * - V14
     - A stopped reference and a stopped oscillator after lock leave the same status with no
       reason, a relock leaves stale done flags, and the stall flag is read without a
       synchroniser.
     - medium
     - FAIL.loss names every loss of lock (slip, no reference, no count, time-out), every search
       clears the calibration flags, and STATUS reads the stall flag through the watchdog's
       synchroniser while the raw flag still gates the ``locked`` port. The logic bench prints
       its listed misses apart, each with its own row in ``signoff/pending``.
     - Logic bench cases ``loss_slip``, ``loss_no_reference``, ``loss_no_count``,
       ``loss_timeout`` and ``relock_flags`` pass (hand run on the working tree after 2187a1f:
       failures 0, listed_misses 1, design notes), and the flow meets timing with the new
       constraint. In the clean-clone CI run of commit bebce4a ``logic_bench`` printed 0
       failures with band_shift listed apart, and the flow 0.06 ns of setup and 0.10 ns of
       hold slack.
   * - V15
     - A clean-clone ``time bash .ci/run`` took 277 CPU minutes, more than a two-core machine can
       give in CI's 120 minutes.
     - high
     - The prescaler drives from its lowest band, sweeps its row only at slow where the row stands,
       and searches its sensitivity in a bench of its own in four steps that stop at the first miss,
       with its range walk as ``make prescaler-range``. The model measures
       seven bands and fills the rest from the bank's terms (``make band-check`` holds them to every
       band). The loop bench moves its table onto its own settled tank run. Steps follow the edges
       where the figures allow, and the exploratory points of the TSPC bench are ``make
       tspc-beyond``. Every row, corner, sample and fault is kept. The design notes give each
       change with its figures.
     - A clean-clone ``time bash .ci/run`` of commit 669042c took 113.6 CPU minutes and 26.5
       minutes of wall time on 8 cores (README, and each bench in the design notes). Later runs
       of commits 94bacbc and 72dd058, which changed only documents and one unit test, took 107.7
       and 104.5 CPU minutes. With the jitter estimate and the flow, the run of commit bebce4a
       took 109.9 CPU minutes, within the 170 allowed for everything.
   * - V16
     - The model's command line exits 0 when the lock fails (170 and 212 MHz print search_failed).
     - low
     - ``python3 -m model`` exits with status 2 when the loop does not lock, and works in
       ``build/runs/lock/CORNER/FREF`` with the corner that the parameter set names.
     - ``tests/test_model_cli.py`` runs the command line on the nominal test set at references 3%
       beyond its lowest and highest band (171.9 and 219.7 MHz: exit 2, search_failed) and at
       192 MHz (exit 0, locked), and checks the folders of two corners apart (``make test``).


Review of the complete specification
------------------------------------

Commit 1b7cc2a was read as netlists, benches, RTL and firmware, with small ``.noise``, held-tank
and cocotb runs beside them, and its CI was run on a clean clone. Each open item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V17
     - Below the carrier the jitter estimate kept only the generators named flicker and carried
       them as a power law past the tail gate filter's pole, so it left out the bias chain's
       channel, gate and resistor noise, which reaches the tail on the same path (tt: 1.010 ps
       reported, about 1.55 ps with them).
     - high
     - Every generator of the held-node deck is read at ten points a decade from 10 kHz to
       100 MHz and integrated as simulated, except the coil's and the bank resistors', whose
       noise the held nodes make up there (design notes). The tail path's share is printed
       beside the oscillator's, the pump's and the filter's. The circuit fix is V18's: the tail
       gate's filter now has its pole at 23 to 32 kHz, about a hundredth of the loop bandwidth.
     - ``jitter_ps`` and ``jitter_tail_ps`` from the bench ``model`` at every corner. Before the
       fix, 1.6438, 1.6205 and 1.6880 ps (tail path 1.6146, 1.5759 and 1.6736 ps) at tt, slow and
       fast in the clean-clone CI run of commit 2efe063. After it, 0.3412, 0.4059 and 0.2727 ps
       (tail path 0.1429, 0.1406 and 0.1558 ps) in the clean-clone CI run of commit e3d6eed,
       under the 1.5 ps row and the 1.2 ps stretch row.
       ``tests/test_model_noise.py`` integrates a drift rate behind a pole against its closed
       form, and ``tests/test_jitter_measures.py`` gives the tank's parts from written noise files
       and refuses a missing point or one off the grid (``make test``).
   * - V18
     - The tail gate has no capacitor of its own and its filter sits before the narrow enable pass,
       so the tank drifts 3.46 MHz at slow from 20 to 200 ns after start with vctrl held, and the
       whole transistor loop at slow does not settle within its bound (V19).
     - high
     - The gate's filter sits on the gate after the enable: 600 kOhm of rhigh from the bias diode
       and a 10 pF cap_cmim, its pole at 25.4, 23.3 and 32.1 kHz at tt, slow and fast. A
       self-timed bypass, a transmission gate across R1, shorts it from the enable until a timer of
       rhigh into a MOS capacitor releases it 1.02 to 1.11 us later, a microsecond before the
       first search window, with no change of ports. The model bench runs the tail gate from the
       enable through the release for three time constants and holds the tank's error at the
       first search window and its change over the search and gain windows to a quarter count in
       the rows ``startup_tank_error`` and ``startup_tank_drift``; the tail start feeds
       ``startup_s``. Every read of the oscillator and model benches ends on the tail gate against
       its operating point, and the loop bench's long runs hold the gate on a bench store
       (design notes).
     - The drift at slow: 3.46 MHz from 20 to 200 ns before, 0.09 MHz after (hand run of the
       oscillator bench's deck, design notes). The start-up rows: 0.2488, 0.1658 and 0.4096 MHz
       at the first search window and 0.2067, 0.1333 and 0.3664 MHz over the windows, and the
       whole transistor loop settled at every corner after 5 windows: lock offset 3.82, 5.7 and
       5.71 ps, spread 1.26, 1.8 and 1.09 ps, at tt, slow and fast, in the clean-clone CI run of
       commit e3d6eed. ``tests/test_tail.py`` reads the
       start-up's figures from a written gate and refuses a short run, a late release and a gate
       outside the quarter count; ``tests/test_block_measures.py`` refuses an oscillator read
       whose gate left its operating point (``make test``).
   * - V19
     - The transistor run stops when two successive four-cycle means differ by less than 1 ps,
       which accepts an offset up to about 25 ps from its final value, and the lock rows read
       the settling run with its behavioural oscillator.
     - medium
     - After two four-cycle windows the run holds C1 and the pump node for one cycle at the
       equilibrium that the second window's stored charge (over the static run's pump current)
       and tank error point to, and moves the reference onto the final offset. It is settled
       once window means 16 cycles apart agree within 1 ps, the tank lies within 0.1 MHz of its
       target over the last eight periods and within 0.05 MHz of the window before, at most
       twelve windows after the correction. Offsets and tank periods are read as trig and targ
       spans and printed to twelve digits, and every window is checked against the waveform.
       The lock rows read the settled transistor run; an unsettled run prints
       ``transistor_settled = 0``, ``settled_windows`` and the last window's offset and withholds
       the lock figures.
     - Loop bench at every corner (``signoff/clockgen.toml``); ``tests/test_loop.py`` reads a
       window of ideal sources 1 us into a run to 0.01 ps and 2 kHz, refuses a window with no
       fb edge, and checks the settle test, the residue and the run's log against its readings.
       In the clean-clone CI run of commit 2efe063 tt settled at 2.8 ps and fast at 5.33 ps, while
       slow did not settle within the bound, for V18's drift (last window -21.43 ps). With V18's
       fix every corner settled after 5 windows in the clean-clone CI run of commit e3d6eed
       (V18).
   * - V20
     - The datasheet printed "not run" beside the stretch rows' figures, because a stretch row
       has no verdict in the report.
     - low
     - A stretch row reads met or missed against its own limit at every corner it holds, and
       says that it gates nothing, in the datasheet and the README's results table.
     - ``tests/test_results_table.py`` and ``tests/test_datasheet.py`` with values on both sides
       of the limit in either order (``make test``).
   * - V21
     - A reference stop of 20 to 120 ns during CHECK_HIGH sets GAIN 79 to 241 and trim 2 or 0,
       where the undisturbed run sets GAIN 55 and trim 4, and a stop in CHECK_LOW or the search
       leaves band 5 at 0.79 V, with no flag.
     - medium
     - Open. A window that the reference pauses in is retried, the gain is accepted only when it
       repeats, and the mid count must lie between the low and the high.
     - Open: logic bench cases with stops of 20, 40 and 120 ns in the search and both checks.
   * - V22
     - With every window retried to its time-out the search takes 3,772 logic cycles from the
       start write, against the bring-up's ``SEARCH_CYCLES`` of 3,744 polls, and ``LOCK_CYCLES``
       leaves out the trim cycle and the request latency.
     - low
     - Open. Both limits derived from the sequencer's settle and window lengths and its time-out.
     - Open: the C against the RTL with every window retried.
   * - V23
     - The out-of-range verdict checks only ``search_failed``, so a failure reported as NO_COUNT
       or TIMEOUT would pass.
     - low
     - Open. The verdict compares ``FAIL.reason``, as the loss cases compare the loss code.
     - Open: the logic bench's out-of-range case.
   * - V24
     - Over ten cycles the agreement row passes any loop gain from about half to twice the
       model's (the linear loop at tt with its gain scaled by 0.5 to 2.0 differs by 7.0 to 21.8%
       of the step).
     - medium
     - Open. The ratio of the transistors' correction to the model's, which follows the loop
       gain almost one for one, held within 20%.
     - Open: a project row for the ratio at every corner and at ff, 1.14 V, 125 C.
   * - V25
     - The results table and the datasheet gave "schematic" for every row, the model's and those
       whose benches hold the extracted prescaler among them.
     - low
     - Each row names its source from the bench that makes its figure and the cells that the
       bench holds: the model, the RTL, the routed logic, the schematic, the schematic with the
       extracted prescaler, or the drawn prescaler alone, and each loop row names its run.
     - ``tests/test_results_table.py`` holds the table's source of every row of
       ``signoff/clockgen.toml`` against its bench's cells (``make test``).

Review of the tail gate's filter
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V26
     - The prescaler's clock-gate bias and the output buffer's input bias and tail came from the
       bias cell without a filter. At tt, band 10, a 3 uA step into ``ibias_prescaler`` moved the
       tank by -2.45 MHz and into ``ibias_buffer`` by about -1.65 MHz, and the bias cell puts
       18.9 and 23.7 pA/rtHz into those pins at 1 MHz. The estimate held the tank nodes at DC
       and could not see the path: counted, it brings the tt jitter from 0.34 ps to 0.60 to
       0.78 ps.
     - high
     - The bias cell's copy branch (M16, R4, M17) feeds a diode whose gate reaches the
       prescaler's and buffer's mirrors through 1.2 MOhm of rhigh and 5 pF to vdd, a pole of
       15.7 to 46.1 kHz over the corners and crossings, with a self-timed bypass that settles it
       by the first search window. The oscillator bench measures each load's pushing per bias pin
       from small DC steps in kicked runs (``osc.pushing``), and the jitter estimate carries each
       generator of the shared bias cell through the tail gate, the prescaler's bias and the
       buffer's bias with its sign, adds the paths before squaring, and prints each path's share.
     - Rows ``jitter`` and ``jitter_stretch`` with ``jitter_bias_paths_ps``,
       ``jitter_tail_ps``, ``jitter_prescaler_bias_ps`` and ``jitter_buffer_bias_ps`` at every
       corner: 0.3918, 0.4299 and 0.3217 ps at tt, slow and fast, the bias paths 0.2311, 0.1898 and 0.2219 ps within it (tail gate 0.1390, 0.1420 and 0.1513 ps, prescaler's bias 0.1127, 0.0499 and 0.0803 ps, buffer's bias 0.1199, 0.1000 and 0.1179 ps), in the clean-clone CI run of commit 98db06e. Before the filter, with the paths counted: 0.8565, 0.5441 and 0.6964 ps
       (hand runs, design notes). ``tests/test_jitter_paths.py`` gives four times the power for
       two equal coherent paths and refuses a missing pushing figure; the start-up rows run with
       every filtered bias moving (V27) (``make test``, ``signoff run``).
   * - V27
     - At ff, 1.14 V, 125 C the enable pull-down M6 leaked 3.9 to 4.4 nA and the tail's gate
       oxide 0.9 nA into the tail gate filter's resistor, which held the gate 2.29 mV under the
       diode: the tank lay -1.735 MHz off at the first search window and moved 1.671 MHz over
       the windows, against 1.5 MHz for both rows. The timer's thin-oxide MOS capacitor leaked
       106 nA whenever the oscillator was disabled there.
     - high
     - M6 pulls the bias diode down instead of the gate, and the bypass is on whenever the cell
       is disabled, so no device that is off has a voltage across it on the gate. The timer is
       600 um of rppd into a 4.8 pF cap_cmim (C20), which releases the bypass 0.87 to 1.33 us
       after the enable; the disabled cell sinks the bias cell's output, 47.7 to 87.8 uA over
       the corners and that crossing (design notes). A start-up bench of its own
       (``tail_start``) holds both start-up rows at ff, 1.14 V, 125 C and at ss, 1.14 V, -40 C.
     - Rows ``startup_tank_error_ff_hot``, ``startup_tank_drift_ff_hot``,
       ``startup_tank_error_ss_cold`` and ``startup_tank_drift_ss_cold`` (``corners`` and ``at``
       keys): 0.5483 and 0.5277 MHz at ff, 1.14 V, 125 C and 0.0847 and 0.0566 MHz at ss, 1.14 V, -40 C, against 1.5 MHz, in the clean-clone CI run of commit 98db06e. ``tests/test_tail.py`` (``make test``).
   * - V28
     - Every long run held the tail gate through 10 Ohm on 1 uF, so the gate check could not
       fail; the pumping that the store hid was the solver's (+0.823 mV/us at the bench's
       2.94 ps step). The loop bench's transistor run also held C1, the pump node, vctrl and the
       varactor wells on bench switches until the held tank ran on target, and C1 and the pump
       node once more at the equilibrium.
     - medium
     - The tail gate starts by an initial condition below its operating point by the step that
       a short run of the same deck reads, with no store, and every run that reads the tank uses
       ``method=trap reltol=1e-4``, which holds the released gate within 0.25 mV/us; a kicked
       tank at slow must drift within that bound with these options and beyond it with
       ngspice's defaults. The transistor run now starts C1's node, the pump node, vctrl and the
       wells at the settling run's control voltage by ``.ic`` alone, parks the detector while the
       tank starts, places the reference on the pump's balance and runs windows until it has
       settled, at most twenty; four attempts at two runs each were unsettled at slow within
       twelve windows (design notes, "Lock runs started by initial conditions").
     - Loop bench at every corner with the tail gate free and the run started by initial
       conditions alone: lock offset 2.21, 6.42 and 2.86 ps with spreads of 1.44, 1.74 and
       1.44 ps at tt, slow and fast, settled after six, fourteen and five windows, the gate
       within 0.0245, 0.0822 and 0.0097 mV of its operating point, in the clean-clone CI run of
       commit 4e81036 (2.94, 6.71 and 4.69 ps with the held start in that of commit 98db06e).
       ``gate_drift_mv_us`` against ``gate_drift_default_mv_us`` at slow: 0.1282 against
       0.9678 mV/us, in the clean-clone CI run of commit 4e81036. ``make loop-crossing`` and
       ``make crossings`` ran through once on commit 3c8273d, and ``make loop-crossing`` again
       on commit 4e81036 with the start by initial conditions (design notes, ``signoff/pending``
       row ``crossings_ff_hot``). ``tests/test_loop.py`` checks that no element of the
       transistor deck touches a net that the run starts by ``.ic``.
   * - V29
     - The same held tank read 6137.16, 6141.88 and 6143.05 MHz at 2.94, 1.47 and 0.735 ps,
       about 0.1% under the 6143.45 MHz that a fit in the square of the step gives at zero
       step, and the design notes did not say so.
     - low
     - The error is stated in the design notes ("The tank read at 50 steps a cycle"), and
       ``make range-half-step`` runs the oscillator bench's range rows at the step and at half
       of it at each corner.
     - ``make range-half-step`` on commit b3984ce: the range rows' ends rose by 3.2 to 3.9 MHz
       (low end) and 5.7 to 6.8 MHz (high end) at half the step, and every row held (922 s of
       CPU, design notes). ``tests/test_range_half_step.py`` (``make test``).
   * - V30
     - ``vco.sch`` named C20 for the timer's capacitor, which was M42, put the release a
       microsecond before the first search window, said M42 leaked nA, and gave the tail gate
       filter's pole as 23 to 32 kHz; the design notes called the tail gate filter's 600 kOhm
       "the filter's own R1".
     - low
     - Comments rewritten from measured figures: the timer's capacitor is now C20, a cap_cmim;
       the release comes 0.87 to 1.33 us after the enable, at least 0.77 us before the first
       search window; the pole is 16.0 to 46.6 kHz and the time constant 3.4 to 10 us over the
       corners and crossings; the note names the tail gate filter's 600 kOhm.
     - The model bench prints ``tail_pole_khz`` and ``startup_release_us`` at every corner and
       both crossings: 16.0 to 46.6 kHz and 0.87 to 1.33 us over tt, slow, fast and the two crossings, in the clean-clone CI run of commit 98db06e.

Review of the top level's ports and reference
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The analog top level lacked div8 and div16 ports, which the logic takes.
     - high
     - Both are ports of clockgen, loaded in the loop bench as the routed logic loads them.
     - ``tests/test_top_ports.py`` (``make test``), loop bench (``signoff run``).
   * - T2
     - Reference edges of 300 ps (20 to 80 %) put the static phase error at 98.5 ps at slow.
     - medium
     - Open. The datasheet states the 30 ps edges that the rows hold for.
     - Pump bench by hand at slow (design notes).
