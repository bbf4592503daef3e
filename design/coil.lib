* Tank coil model
* Centre-tapped 2 nH differential coil, Q = 10 at 6.15 GHz. It is not drawn
* in any cell, so every bench and the loop include it from here.
.subckt coil outp outn ct vss

* Halves, 1 nH each, series loss for Q = 10 at 6.15 GHz
L_p outp half_p 1n
R_p half_p ct 3.864
L_n outn half_n 1n
R_n half_n ct 3.864

* Oxide to the resistive substrate at each end
C_ox_p outp sub_p 20f
R_sub_p sub_p vss 500
C_ox_n outn sub_n 20f
R_sub_n sub_n vss 500
.ends coil
