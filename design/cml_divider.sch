v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clkp}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=clkn}
C {opin.sym} -400 -300 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p6 lab=outn}
T {CML divide-by-two} -400 -480 0 0 0.5 0.5 {}
T {The prescaler's output common mode equals the latch common mode, so the off clock switch keeps about a tenth of the tail at ff, -40 C.
With a hold pair of half the sample W/L that leak holds both latches balanced, and the divider does not start without a kick.} 0 -440 0 0 0.2 0.2 {}
T {Bias} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_diode l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sinks the 50 uA bias, 25 uA/um like the tails} 40 40 0 0 0.2 0.2 {}
T {Master latch, tracks when clkp is high} 0 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mmaster_load_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l5 lab=master_q}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l8 lab=vdd}
T {triode load, gate at vss, sized for regeneration at the fast corner} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=Mmaster_load_n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l9 lab=master_qb}
C {lab_pin.sym} 400 320 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 440 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 440 320 0 1 {name=l12 lab=vdd}
T {triode load, gate at vss, sized for regeneration at the fast corner} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=Mmaster_sample_p l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l13 lab=master_qb}
C {lab_pin.sym} 820 320 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 860 350 0 1 {name=l15 lab=master_sample}
C {lab_pin.sym} 860 320 0 1 {name=l16 lab=vss}
T {sample pair, narrowed from 24u to keep 3.4 GHz at the slow corner with the wider hold pair} 880 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=Mmaster_sample_n l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l17 lab=master_q}
C {lab_pin.sym} 1240 320 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1280 350 0 1 {name=l19 lab=master_sample}
C {lab_pin.sym} 1280 320 0 1 {name=l20 lab=vss}
T {sample pair, narrowed from 24u to keep 3.4 GHz at the slow corner with the wider hold pair} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=Mmaster_hold_p l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l21 lab=master_qb}
C {lab_pin.sym} 1660 320 0 0 {name=l22 lab=master_q}
C {lab_pin.sym} 1700 350 0 1 {name=l23 lab=master_hold}
C {lab_pin.sym} 1700 320 0 1 {name=l24 lab=vss}
T {hold pair, 3/4 of the sample W/L rather than the prescaler's 1/2, so the balanced state regenerates at ff, -40 C} 1720 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=Mmaster_hold_n l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l25 lab=master_q}
C {lab_pin.sym} 2080 320 0 0 {name=l26 lab=master_qb}
C {lab_pin.sym} 2120 350 0 1 {name=l27 lab=master_hold}
C {lab_pin.sym} 2120 320 0 1 {name=l28 lab=vss}
T {hold pair, 3/4 of the sample W/L rather than the prescaler's 1/2, so the balanced state regenerates at ff, -40 C} 2140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Mmaster_clock_p l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l29 lab=master_sample}
C {lab_pin.sym} -20 580 0 0 {name=l30 lab=clkp}
C {lab_pin.sym} 20 610 0 1 {name=l31 lab=master_tail}
C {lab_pin.sym} 20 580 0 1 {name=l32 lab=vss}
T {clock switch, DC-coupled from the prescaler output} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 580 0 0 {name=Mmaster_clock_n l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l33 lab=master_hold}
C {lab_pin.sym} 400 580 0 0 {name=l34 lab=clkn}
C {lab_pin.sym} 440 610 0 1 {name=l35 lab=master_tail}
C {lab_pin.sym} 440 580 0 1 {name=l36 lab=vss}
T {clock switch, DC-coupled from the prescaler output} 460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 580 0 0 {name=Mmaster_tail l=0.5u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l37 lab=master_tail}
C {lab_pin.sym} 820 580 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 860 610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 580 0 1 {name=l40 lab=vss}
T {12x the diode, 0.6 mA tail} 880 620 0 0 0.2 0.2 {}
C {capa.sym} 1260 580 0 0 {name=Cw_master_q m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 550 0 0 {name=l41 lab=master_q}
C {lab_pin.sym} 1260 610 0 0 {name=l42 lab=vss}
T {wire estimate, latch output to its loads} 1300 620 0 0 0.2 0.2 {}
C {capa.sym} 1680 580 0 0 {name=Cw_master_qb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 550 0 0 {name=l43 lab=master_qb}
C {lab_pin.sym} 1680 610 0 0 {name=l44 lab=vss}
T {wire estimate, latch output to its loads} 1720 620 0 0 0.2 0.2 {}
C {capa.sym} 2100 580 0 0 {name=Cw_master_sample m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 550 0 0 {name=l45 lab=master_sample}
C {lab_pin.sym} 2100 610 0 0 {name=l46 lab=vss}
T {wire estimate} 2140 620 0 0 0.2 0.2 {}
C {capa.sym} 0 840 0 0 {name=Cw_master_hold m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 810 0 0 {name=l47 lab=master_hold}
C {lab_pin.sym} 0 870 0 0 {name=l48 lab=vss}
T {wire estimate} 40 880 0 0 0.2 0.2 {}
T {Slave latch, tracks when clkn is high} 0 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=Mslave_load_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l49 lab=outp}
C {lab_pin.sym} -20 1160 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1160 0 1 {name=l52 lab=vdd}
T {triode load, gate at vss, sized for regeneration at the fast corner} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1160 0 0 {name=Mslave_load_n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1190 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 400 1160 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 440 1130 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 1160 0 1 {name=l56 lab=vdd}
T {triode load, gate at vss, sized for regeneration at the fast corner} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=Mslave_sample_p l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 820 1160 0 0 {name=l58 lab=master_q}
C {lab_pin.sym} 860 1190 0 1 {name=l59 lab=slave_sample}
C {lab_pin.sym} 860 1160 0 1 {name=l60 lab=vss}
T {sample pair, narrowed from 24u to keep 3.4 GHz at the slow corner with the wider hold pair} 880 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1160 0 0 {name=Mslave_sample_n l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1240 1160 0 0 {name=l62 lab=master_qb}
C {lab_pin.sym} 1280 1190 0 1 {name=l63 lab=slave_sample}
C {lab_pin.sym} 1280 1160 0 1 {name=l64 lab=vss}
T {sample pair, narrowed from 24u to keep 3.4 GHz at the slow corner with the wider hold pair} 1300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1160 0 0 {name=Mslave_hold_p l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1660 1160 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 1700 1190 0 1 {name=l67 lab=slave_hold}
C {lab_pin.sym} 1700 1160 0 1 {name=l68 lab=vss}
T {hold pair, 3/4 of the sample W/L rather than the prescaler's 1/2, so the balanced state regenerates at ff, -40 C} 1720 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1160 0 0 {name=Mslave_hold_n l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 2080 1160 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 2120 1190 0 1 {name=l71 lab=slave_hold}
C {lab_pin.sym} 2120 1160 0 1 {name=l72 lab=vss}
T {hold pair, 3/4 of the sample W/L rather than the prescaler's 1/2, so the balanced state regenerates at ff, -40 C} 2140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=Mslave_clock_p l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l73 lab=slave_sample}
C {lab_pin.sym} -20 1420 0 0 {name=l74 lab=clkn}
C {lab_pin.sym} 20 1450 0 1 {name=l75 lab=slave_tail}
C {lab_pin.sym} 20 1420 0 1 {name=l76 lab=vss}
T {clock switch, DC-coupled from the prescaler output} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1420 0 0 {name=Mslave_clock_n l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1390 0 1 {name=l77 lab=slave_hold}
C {lab_pin.sym} 400 1420 0 0 {name=l78 lab=clkp}
C {lab_pin.sym} 440 1450 0 1 {name=l79 lab=slave_tail}
C {lab_pin.sym} 440 1420 0 1 {name=l80 lab=vss}
T {clock switch, DC-coupled from the prescaler output} 460 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1420 0 0 {name=Mslave_tail l=0.5u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l81 lab=slave_tail}
C {lab_pin.sym} 820 1420 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 860 1450 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 1420 0 1 {name=l84 lab=vss}
T {12x the diode, 0.6 mA tail} 880 1460 0 0 0.2 0.2 {}
C {capa.sym} 1260 1420 0 0 {name=Cw_outp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1390 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 1260 1450 0 0 {name=l86 lab=vss}
T {wire estimate, latch output to its loads} 1300 1460 0 0 0.2 0.2 {}
C {capa.sym} 1680 1420 0 0 {name=Cw_outn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1390 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 1680 1450 0 0 {name=l88 lab=vss}
T {wire estimate, latch output to its loads} 1720 1460 0 0 0.2 0.2 {}
C {capa.sym} 2100 1420 0 0 {name=Cw_slave_sample m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1390 0 0 {name=l89 lab=slave_sample}
C {lab_pin.sym} 2100 1450 0 0 {name=l90 lab=vss}
T {wire estimate} 2140 1460 0 0 0.2 0.2 {}
C {capa.sym} 0 1680 0 0 {name=Cw_slave_hold m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1650 0 0 {name=l91 lab=slave_hold}
C {lab_pin.sym} 0 1710 0 0 {name=l92 lab=vss}
T {wire estimate} 40 1720 0 0 0.2 0.2 {}
