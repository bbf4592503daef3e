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
  The off current read -0.58 uA because trapezoidal integration rang between
  the sense source and the idle load. The bench now takes the off current from
  an operating point and uses Gear integration for that run only.

Oscillator
----------

Tank far above the band plan
  The first tank ran at 7.6 to 12.6 GHz, because the devices add only about
  160 fF a side. A fixed cap_cmim across the tank was added and the bank unit
  was resized.

No start-up at slow with low bias
  With 12 um cross devices and 6 um bank switches the tank died out at slow
  with the bias 35% low. The pair was widened to 28 um and the switches to
  10 um a unit, which holds 263 mV there (oscillator bench, slow).

Bands 150 MHz low with the real loads
  The prescaler and output buffer, with their coupling inside, load the tank
  more than the 25 fF estimate. The fixed capacitor was cut from 155 to 133 fF
  to re-centre the bands.

xschem exit code 10
  The symbol declared outp and outn as outputs while the schematic used
  inout pins. Both are now inout.

Prescaler and second divider
----------------------------

Tail in triode
  With the clock bias at 0.7 V the tail sat at 0.08 V and the output swing was
  51 mV. The clock pair was widened to 24 um and the clock bias raised to about
  0.9 V, so a clock bias near 0.7 V is too low for a three-high stack at 1.14 V.

Latches held at the balanced point
  A symmetric bench sat at the balanced operating point and never toggled. The
  benches now give the latches an initial condition, as noise would.

Weak hold regeneration
  The hold loop gain was about 1.1, so the dividers worked only near their
  self-oscillation frequency. Smaller PMOS loads, for more swing, and a wider
  hold pair fixed it.

Replica-biased loads
  A replica amplifier on the PMOS load gates pushed the loads towards
  saturation, and the latches stopped regenerating. The load gates went back
  to vss.

False miscount at 6.4 GHz
  Output edges fell exactly on the ends of the counting window and gave 31
  counts. The window now opens one input period before the first output edge.

Detector and pump
-----------------

Pump unbiased
  The ibias port was not on the bias diode. The diode's drain and gate now
  take the ibias net.

Down output stuck high
  Delay nets and driver nets shared names, so two nodes were joined. They
  were renamed.

Overlap pulse of 560 ps
  The latch drove the output drivers directly through small gates. The latch
  was buffered, the reset gates upsized and two delay inverters removed.

Double firing with a short reset
  With a small reset RC the detector fired twice for one edge, because the
  reset ended before the master latch had cleared. A 2 kOhm reset resistor
  keeps about 70 ps of margin at tt.

Charge lost at switch turn-on
  About -2.4 fC a cycle was lost while both switches of a pair were partly
  off. Widened and narrowed drive pulses fixed the middle of the control
  window but not its ends.

Control voltage preset and time step
  The oscillator frequency depends on the time step by several MHz at 3 ps
  with trapezoidal integration. The loop bench therefore tunes the oscillator
  at its own maximum step of 3.2 ps before it presets the control voltage.

Loop start-up
-------------

Operating point of the whole loop
  An initial condition on the tank nodes fought the coil's short at DC, and
  the operating point fell back to a transient ramp that ran for over 12
  minutes. The tank and the two CML dividers are now kicked by 20 ps current
  pulses after a plain operating point, which converges in about 10 s.
