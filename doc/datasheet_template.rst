Clock synthesiser 6.0 to 6.3 GHz, IHP SG13G2
=============================================

The clockgen IP is an integer-N LC clock synthesiser for IHP SG13G2 at 1.2 V.
It multiplies a 187.5 to 196.875 MHz reference by 32 and delivers a
differential 6.0 to 6.3 GHz clock to a data converter's clock input, from
-40 to 125 C at 1.2 V within 5%. It calibrates itself from reset: on-chip
logic searches the oscillator band, measures the oscillator gain, trims the
charge pump to hold the loop bandwidth, and reports lock through a small
register block.

Every figure below comes from the run named here: {{run}}. Verdicts of that
run: {{verdicts}}.

Block diagram
-------------

::

    ref --> pfd --> chargepump --> loopfilter --> vco (+ coil) --+--> outbuf --> clkoutp, clkoutn
     |       ^          ^ trim          ^ vforce        ^ band      |
     |       |          |               |               |           v
     |       +-- tspc <- tspc <- tspc <- cml_to_cmos <- cml_divider <- prescaler
     |          (/2)    (/2)    (/2)                     (/2)           (/2)
     |            +--> tspc (/2) --> logic: phase capture, band search, trim, lock detect
     +--> tspc (/2) = logic clock (lclk)
                  bias (beta multiplier) feeds every analog block

The oscillator is an NMOS cross-coupled pair on a 2 nH centre-tapped coil,
tuned coarsely by a 4-bit MIM bank and finely by PMOS varactors on vctrl. Its
tail gate is filtered by 600 kOhm into 10 pF, a pole of 16.0 to 46.6 kHz over the
corners and crossings, about a hundredth of the loop bandwidth. A self-timed
bypass shorts the filter while the oscillator is disabled and for 0.87 to 1.33 us
after ``enable_vco``, so that the tail settles before the band search. The
bias cell filters the prescaler's and the output buffer's bias the same way,
because their input capacitance moves the tank with their bias current: a
pole of 15.7 to 46.1 kHz, with a bypass that releases about 1 us after
``enable_bias`` (start-up runs of the model and tail_start benches, {{run}}).
The prescaler is a CML master-slave divide-by-two with PMOS loads, its sample pair
at twice the W/L of its hold pair. A replica loop holds each load at 259 Ohm at
typical, half an rppd reference, so that its window does not follow the bias
current, and the bias pin drives the tails' gates through a low-voltage cascode
that keeps the bias cell's output in saturation. A second CML divider, a CML-to-CMOS
converter and three TSPC stages complete the divide-by-32 into a tri-state
phase-frequency detector. The pump steers a current of nominally 10 uA times (4 + trim)
into a third-order filter of rppd resistors and MIM capacitors. During
calibration the forcing cell holds the pump node at 0.30, 0.60 or 0.85 V.

Operation
---------

After reset the logic waits for the bias and the oscillator to start, then
searches the band with the filter forced to 0.60 V, counting the divided
oscillator against the logic clock in sixteenths of a period. It keeps the
nearer of the two bands that bracket the target, measures the count at the
forced low and high levels, and sets the pump trim from that gain, which
holds the loop bandwidth and phase margin across bands and corners. It then releases the filter, enables the
detector and asserts ``locked`` when the count error stays within two
sixteenths over four windows. A slip of eight sixteenths clears ``locked``.
With ``auto_relock`` set the search starts again. A band chosen near -40 C does
not hold lock near 125 C, so after such a rise the loop loses lock and searches
again only when auto_relock is set.

The C bring-up routine in ``sw/`` runs this sequence from software: it resets
and enables the logic, starts the search, waits for the band and the trim,
waits for lock with a time-out counted in register polls, and returns an
error code for a failed search, a missing oscillator count, a time-out or a
refused register access.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V within 5%, ground
   * - ref
     - input
     - reference clock, 187.5 to 196.875 MHz, CMOS levels. The static phase error rows
       hold for reference edges of 30 ps through 100 Ohm, as the pump bench drives ref. A
       slower edge adds to the static phase error, and an edge of about 300 ps fails the
       limit at the slow corner (Performance).
   * - clkoutp, clkoutn
     - output
     - differential clock to the converter's clock input (100 fF a side, 2 kOhm across)
   * - rst_n
     - input
     - reset of the logic, active low
   * - bus_addr[7:0], bus_wdata[7:0], bus_write, bus_read
     - input
     - register bus, sampled on lclk
   * - bus_rdata[7:0], bus_error
     - output
     - read data and refused access
   * - locked
     - output
     - lock indicator, as STATUS.locked
   * - lclk
     - output
     - logic clock, the reference divided by two

Between the analog top level and the logic the nets are the enables
(enable_bias, enable_vco, enable_pfd, enable_buf), band[3:0], trim[3:0],
force_low, force_mid, force_high, the logic clock lclk and the divided clocks
div8, div16, div32 and div64, which the analog top level names div8, div16, fb
and fcount.

Registers
---------

The register map is generated by ``doc/plots/datasheet.py`` from the one
register description, ``rtl/registers.toml``, from which ``rtl/regs_gen.py``
also generates the SystemVerilog package, the C header and the Python map.
A write to an address that does not exist, to a read-only field, or of a value
outside a field's range is refused: nothing changes and STATUS.bus_error is
set.

{{registers}}

Performance
-----------

Each row gives the least and greatest figure at each corner (tt: typical,
1.2 V, 27 C; slow: ss, 1.14 V, 125 C; fast: ff, 1.26 V, -40 C), over the
mismatch samples where a row has them. The column "From" names the source of
each row. *model* means the time-domain model fitted at that corner to the
block benches. *schematic* means a transistor bench of the schematics with
estimated wire loads, and *schematic, extracted prescaler* the same with the
prescaler from its extracted layout. The loop bench's rows name their run:
the *transistor run* is the whole loop on transistors, and the *settling run*
keeps the bias, detector, pump, filter and last TSPC stages on transistors
with a behavioural oscillator and dividers fitted to the settled tank.
*extracted layout* means the drawn prescaler's own configuration, *RTL* the
logic bench and *routed logic* the stock flow. A blank cell is a corner that
the row does not cover. The random jitter is an estimate from the oscillator's impulse
sensitivity function and the device noise of ``.noise`` runs, shaped by the
model's loop transfer functions with the reference taken as noiseless. The
generators of the bias chain and of each load's bias reach the tank through
the tail gate and through the prescaler's and buffer's input capacitance. Each
is carried through every such path by the tank's measured pushing per volt on
the path's sensed nodes, with its sign, before squaring.

``bandwidth`` is the closed-loop -3 dB frequency, and ``phase_margin`` is read at
the open-loop unity-gain crossover.

{{spec_rows}}

The static phase error rows (``static_error`` and ``static_error_mismatch``) hold
for reference edges of 30 ps through 100 Ohm, as the pump bench drives ref. A
slower edge adds to the static phase error, and an edge of about 300 ps fails the
limit at the slow corner (98.5 ps at 0.85 V on the control node, from a hand run of
the pump bench on commit 9000392, design notes).

Stretch goals, read met or missed against their own limits, which gate nothing:

{{stretch_rows}}

The project's own rows, held beside the specification's:

{{own_rows}}

Power
-----

Power by block, from a supply meter on each block of the whole loop on
transistors at tt (loop bench), read over eight reference cycles once the
mean offset moved less than 1 ps between two four-cycle windows, before the
run applies its 75 ps phase step. The logic is not in that run.

{{power}}

Area
----

The prescaler is drawn and the logic is routed, so their areas are as drawn.
Every other block is an estimate from its devices: the summed footprint of
its transistors, MIM capacitors and resistors, scaled by {{layout_factor}},
the ratio of the drawn prescaler to its own schematic's footprint. The coil is
not drawn. Its area is estimated for an octagonal coil of two 10 um turns at
2 um spacing with 25 um of clearance, sized to 2 nH by the modified Wheeler
formula (Mohan et al., Simple accurate expressions for planar spiral
inductances, IEEE Journal of Solid-State Circuits, 1999). The routed logic
measures {{logic_area}}.

{{area}}

Plots
-----

.. figure:: tuning_curves.png

   Oscillator bands against vctrl at each corner (oscillator bench, schematic).

.. figure:: lock_transient.png

   Lock transient of the loop bench at tt, model against transistors.

.. figure:: phase_noise.png

   Phase noise by source at 6.25 GHz at tt, an estimate (model bench).

.. figure:: prescaler_layout.png

   Layout of the prescaler.

Open items
----------

Rows that the run did not meet, and parts not built, each with its reason as
the project's pending list gives it:

{{open}}
