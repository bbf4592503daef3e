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
T {CML divide-by-two prescaler} -400 -480 0 0 0.5 0.5 {}
T {Clock coupling and bias} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_couple_p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=clkp}
T {about 150 fF, 2.5x the clock gate, bottom plate on the tank side} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C_couple_n model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=clkn}
T {about 150 fF, 2.5x the clock gate, bottom plate on the tank side} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R_gate_p w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=gate_p}
T {10 kOhm, corner near 100 MHz with the coupling capacitor} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R_gate_n w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=gate_n}
T {10 kOhm, corner near 100 MHz with the coupling capacitor} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R_level w=0.5e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=mirror}
T {6.5 kOhm, lifts the clock bias to about 0.9 V so the tail keeps 0.2 V} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C_level model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 420 290 0 0 {name=l16 lab=vss}
T {holds the clock bias steady against the clock} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M_diode l=0.5u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 1660 260 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1700 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l24 lab=vss}
T {sinks the 50 uA bias; 1.5 um sets the tails at 32x} 1720 300 0 0 0.2 0.2 {}
T {Master latch, tracks when clkp is high} 0 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=Mmaster_load_p l=0.13u w=6.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l25 lab=master_q}
C {lab_pin.sym} -20 580 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l28 lab=vdd}
T {triode load, gate at vss, sized with the tails for the extracted wiring load} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 580 0 0 {name=Mmaster_load_n l=0.13u w=6.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l29 lab=master_qb}
C {lab_pin.sym} 400 580 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 440 550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 580 0 1 {name=l32 lab=vdd}
T {triode load, gate at vss, sized with the tails for the extracted wiring load} 460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 580 0 0 {name=Mmaster_sample_p l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l33 lab=master_qb}
C {lab_pin.sym} 820 580 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 860 610 0 1 {name=l35 lab=master_sample}
C {lab_pin.sym} 860 580 0 1 {name=l36 lab=vss}
T {sample pair, twice the hold pair W/L, steers the full tail} 880 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 580 0 0 {name=Mmaster_sample_n l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l37 lab=master_q}
C {lab_pin.sym} 1240 580 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1280 610 0 1 {name=l39 lab=master_sample}
C {lab_pin.sym} 1280 580 0 1 {name=l40 lab=vss}
T {sample pair, twice the hold pair W/L, steers the full tail} 1300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 580 0 0 {name=Mmaster_hold_p l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l41 lab=master_qb}
C {lab_pin.sym} 1660 580 0 0 {name=l42 lab=master_q}
C {lab_pin.sym} 1700 610 0 1 {name=l43 lab=master_hold}
C {lab_pin.sym} 1700 580 0 1 {name=l44 lab=vss}
T {hold pair, half the sample W/L, regenerates within a half period at 6.8 GHz} 1720 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 580 0 0 {name=Mmaster_hold_n l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l45 lab=master_q}
C {lab_pin.sym} 2080 580 0 0 {name=l46 lab=master_qb}
C {lab_pin.sym} 2120 610 0 1 {name=l47 lab=master_hold}
C {lab_pin.sym} 2120 580 0 1 {name=l48 lab=vss}
T {hold pair, half the sample W/L, regenerates within a half period at 6.8 GHz} 2140 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Mmaster_clock_p l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=master_sample}
C {lab_pin.sym} -20 840 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=master_tail}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=vss}
T {clock switch at 25 uA/um, full tail with 0.3 V peak drive} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=Mmaster_clock_n l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l53 lab=master_hold}
C {lab_pin.sym} 400 840 0 0 {name=l54 lab=gate_n}
C {lab_pin.sym} 440 870 0 1 {name=l55 lab=master_tail}
C {lab_pin.sym} 440 840 0 1 {name=l56 lab=vss}
T {clock switch at 25 uA/um, full tail with 0.3 V peak drive} 460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=Mmaster_tail l=0.5u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l57 lab=master_tail}
C {lab_pin.sym} 820 840 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 860 870 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 840 0 1 {name=l60 lab=vss}
T {32x the diode, 1.6 mA tail} 880 880 0 0 0.2 0.2 {}
T {Slave latch, tracks when clkn is high} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=Mslave_load_p l=0.13u w=6.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l69 lab=outp}
C {lab_pin.sym} -20 1420 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 1390 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1420 0 1 {name=l72 lab=vdd}
T {triode load, gate at vss, sized with the tails for the extracted wiring load} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1420 0 0 {name=Mslave_load_n l=0.13u w=6.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1450 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 400 1420 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 440 1390 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 440 1420 0 1 {name=l76 lab=vdd}
T {triode load, gate at vss, sized with the tails for the extracted wiring load} 460 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1420 0 0 {name=Mslave_sample_p l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 820 1420 0 0 {name=l78 lab=master_q}
C {lab_pin.sym} 860 1450 0 1 {name=l79 lab=slave_sample}
C {lab_pin.sym} 860 1420 0 1 {name=l80 lab=vss}
T {sample pair, twice the hold pair W/L, steers the full tail} 880 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1420 0 0 {name=Mslave_sample_n l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1390 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1240 1420 0 0 {name=l82 lab=master_qb}
C {lab_pin.sym} 1280 1450 0 1 {name=l83 lab=slave_sample}
C {lab_pin.sym} 1280 1420 0 1 {name=l84 lab=vss}
T {sample pair, twice the hold pair W/L, steers the full tail} 1300 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1420 0 0 {name=Mslave_hold_p l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1660 1420 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 1700 1450 0 1 {name=l87 lab=slave_hold}
C {lab_pin.sym} 1700 1420 0 1 {name=l88 lab=vss}
T {hold pair, half the sample W/L, regenerates within a half period at 6.8 GHz} 1720 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1420 0 0 {name=Mslave_hold_n l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1390 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 2080 1420 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 2120 1450 0 1 {name=l91 lab=slave_hold}
C {lab_pin.sym} 2120 1420 0 1 {name=l92 lab=vss}
T {hold pair, half the sample W/L, regenerates within a half period at 6.8 GHz} 2140 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=Mslave_clock_p l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l93 lab=slave_sample}
C {lab_pin.sym} -20 1680 0 0 {name=l94 lab=gate_n}
C {lab_pin.sym} 20 1710 0 1 {name=l95 lab=slave_tail}
C {lab_pin.sym} 20 1680 0 1 {name=l96 lab=vss}
T {clock switch at 25 uA/um, full tail with 0.3 V peak drive} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1680 0 0 {name=Mslave_clock_n l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1650 0 1 {name=l97 lab=slave_hold}
C {lab_pin.sym} 400 1680 0 0 {name=l98 lab=gate_p}
C {lab_pin.sym} 440 1710 0 1 {name=l99 lab=slave_tail}
C {lab_pin.sym} 440 1680 0 1 {name=l100 lab=vss}
T {clock switch at 25 uA/um, full tail with 0.3 V peak drive} 460 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1680 0 0 {name=Mslave_tail l=0.5u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1650 0 1 {name=l101 lab=slave_tail}
C {lab_pin.sym} 820 1680 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 860 1710 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 860 1680 0 1 {name=l104 lab=vss}
T {32x the diode, 1.6 mA tail} 880 1720 0 0 0.2 0.2 {}
