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
     - Not built yet: the model's linear analysis, its known-answer test with the old filter as
       a 4.9 MHz case, and the rows ``bandwidth`` and ``phase_margin`` at every corner.
   * - R2
     - A pump current taken from the beta multiplier moves Icp x R1 by x0.61 to x1.76 over
       corners, beyond what a gain trim can absorb.
     - high
     - The pump's unit current is vdd/4, filtered, forced across twice R1 built of the same
       rppd unit, so Icp x R1 follows the supply rather than mobility and sheet resistance.
     - Pump bench prints ``icp_r1_v`` at every corner (``signoff run``, bench pump). The model's
       rows are not built yet.
   * - R3
     - Counting fvco/64 alone gives a gain error of 16 to 68% within the lock-time budget.
     - high
     - Count refined to sixteenths from the divider levels at the window edges, W = 64 for the
       search and W = 128 for the gain.
     - Not built yet: the logic bench with random sampling phases, ripple delays and curved gain
       tables, and the row ``lock_time``.
   * - R4
     - A one-sided search with a narrow check rejects 27 to 43% of valid references.
     - high
     - Compare the two bracketing bands, check at 0.30 and 0.85 V, try the neighbour once, and
       tune at least two band steps over the window.
     - Oscillator bench (two band steps at every corner). Not built yet: the logic bench sweep of
       20 references across a band step.
   * - R5
     - At 150 MHz/V a band spans 1.25 steps, an overlap of 0.20, and 0.12 at slow.
     - medium
     - The varactor covers at least two band steps at every corner.
     - Row ``band_overlap`` at every corner (oscillator bench). The crossings run is not built yet.
   * - R6
     - A loss-of-lock threshold of three counts (79 MHz) misses a loop pinned 10 MHz low.
     - high
     - Back-to-back windows with a running sum of count errors; loss of lock at eight sixteenths.
     - Not built yet: the logic bench's 0.5% band-table shift after lock.
   * - R7
     - A stopped clock freezes the sequencer with no status, and "locked" stays set with no
       reference.
     - medium
     - Every counter wait times out after four windows; a counter-domain watchdog clears lock.
     - Not built yet: the logic bench's dead-oscillator and stopped-reference cases.
   * - R8
     - A 100 ps step leaves -11 to -23 ps after 60 cycles, about 58 ps with a 35 ps static
       offset, and a signed figure fails a lone maximum.
     - medium
     - 75 ps step, every filter node preset, about 60 cycles, magnitude of the mean offset.
     - Loop bench (``signoff run``, bench loop), CPU time of each corner in the design notes.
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
     - The divider phase is registered as Gray code in the divider domain before it is sampled,
       so any sampling instant errs by at most one sixteenth.
     - Not built yet: the locked logic test with a swept sampling delay.
   * - S2
     - A beta-multiplier current gives Icp x R1 of 0.78 at -40 C and 1.33 at 125 C relative to
       27 C, which the gain trim cannot see, so the bandwidth leaves the 2 to 4 MHz window.
     - high
     - The unit current is a filtered fraction of vdd across an rppd matched to R1 (as R2). The
       supply tolerance and the output resistance of the code copies are the remaining error.
     - Pump bench prints ``icp_r1_v`` at every corner: 1.142, 1.257 and 1.413 V at slow, tt and
       fast (``signoff sim signoff/clockgen.toml pump``). The bandwidth budget that counts this
       spread belongs to the model, which is not built yet.
   * - S3
     - A bias that needs its full 1 us lets the first search window undercount by 7% at the fast
       corner, so the search keeps the wrong half of the bands and reports failure.
     - medium
     - Bias, oscillator and dividers are simulated from a zero state at every corner, and the
       sequencer's start-up wait is set above the slowest result.
     - Bias bench prints ``start_ns`` from a zero state at every corner (168, 216 and 133 ns at
       tt, slow and fast, ``python3 benches/bias.py``), held by the project's row ``bias_start``.
       Not built yet: the zero-state run of bias, oscillator and dividers together, the
       sequencer wait and the model's start-up delay.
   * - S4
     - The prescaler row is held in a configuration of kind models, which judges the schematic,
       so a prescaler that divides only to 6.5 GHz after extraction would pass.
     - high
     - A configuration of kind analog holds the row on the extracted prescaler, and the loop
       bench uses that netlist.
     - Not built yet: the prescaler layout and its configuration; the row stays pending.
