* Behavioural loop, development deck
* Oscillator, divider, detector and pump as equations around the first-cut
* filter. It checks the filter and the preset scheme before transistors are
* swapped in; it is not a sign-off bench. Run: cd build/runs/lead && ngspice -b
* ../../../benches/loop_behavioural.sp

.param vdd=1.2 fref=195.3125e6 ndiv=32 kvco=300e6 vstart=0.575
.param f0={ndiv*fref} icp=80e-6 step_ps=75
.param c1=35p r1=15k c2=1.2p r3=80k c3=0.12p

* Reference, 75 ps ahead of the divided oscillator
vref ref 0 pulse(0 {vdd} {0.5/fref - step_ps*1e-12} 30p 30p {0.5/fref - 30p} {1/fref})

* Oscillator phase in cycles; the divided clock is its 32nd subharmonic
cphase phase 0 1
bphase 0 phase i = {f0} + {kvco}*(v(vctrl) - {vstart})
bfb fb 0 v = {vdd}/2 * (1 + tanh(40*sin(2*pi*(v(phase)/{ndiv} - 0.5) + 1e-9)))
.ic v(phase)=0

* Tri-state detector with a 150 ps reset
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup one refd NULL rst upd NULL dff
adn one fbd NULL rst dnd NULL dff
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
aone one pullup
.model pullup d_pullup(load=0)
aand [upd dnd] rst and150
.model and150 d_and(rise_delay=150p fall_delay=150p)
ahigh [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* Pump
bpump 0 pump i = {icp}*(v(up) - v(dn))

* Third-order filter
c1 pump mid {c1} ic={vstart}
r1 mid 0 {r1}
c2 pump 0 {c2} ic={vstart}
r3 pump vctrl {r3}
c3 vctrl 0 {c3} ic={vstart}

.options method=trap
.control
set num_threads=1
tran 20p 330n 0 20p uic
linearize ref fb vctrl
wrdata loop_behavioural.dat v(ref) v(fb) v(vctrl)
.endc
.end
