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
T {Operating figures in the comments: make prescaler-window on the extracted cell, clocks balanced at the supply} -400 -420 0 0 0.25 0.25 {}
T {Clock coupling and clock bias} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_couple_p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=clkp}
T {about 150 fF, 2.5x the clock gate, bottom plate on the tank side} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C_couple_n model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=clkn}
T {about 150 fF, 2.5x the clock gate, bottom plate on the tank side} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R_gate_p w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=level}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=gate_p}
T {10 kOhm, corner near 100 MHz with the coupling capacitor} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R_gate_n w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=level}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=gate_n}
T {10 kOhm, corner near 100 MHz with the coupling capacitor} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C_level model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l15 lab=level}
C {lab_pin.sym} 2520 30 0 0 {name=l16 lab=vss}
T {holds the clock bias steady against the clock} 2560 40 0 0 0.2 0.2 {}
T {Mirror input} 3000 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=M_mirror l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l21 lab=replica_tail}
C {lab_pin.sym} 2980 260 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 3020 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3020 260 0 1 {name=l24 lab=vss}
T {two of the tails' 1 um fingers, the middle unit of the tail array: tails at 23.5x to 24.2x, 20.9x and 21.4x at slow and ff hot where the clock pairs hold the tails' drains 60 mV lower} 3040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 260 0 0 {name=M_mirror_cascode l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 230 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 3400 260 0 0 {name=l18 lab=level}
C {lab_pin.sym} 3440 290 0 1 {name=l19 lab=replica_tail}
C {lab_pin.sym} 3440 260 0 1 {name=l20 lab=vss}
T {clock pair fingers at the clock pairs' density: M_mirror's drain within 18 mV of the tails' but at the hot corners, and ibias at 0.53 to 0.72 V} 3460 300 0 0 0.2 0.2 {}
T {Clock bias} 3000 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 460 0 0 {name=M_level_sink l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l105 lab=level_mirror}
C {lab_pin.sym} 2980 460 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 3020 490 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3020 460 0 1 {name=l108 lab=vss}
T {half the input current} 3040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 460 0 0 {name=M_level_diode l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 430 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3400 460 0 0 {name=l110 lab=level_mirror}
C {lab_pin.sym} 3440 490 0 1 {name=l111 lab=level_mirror}
C {lab_pin.sym} 3440 460 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 460 0 0 {name=M_level_source l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3820 460 0 0 {name=l114 lab=level_mirror}
C {lab_pin.sym} 3860 490 0 1 {name=l115 lab=level}
C {lab_pin.sym} 3860 460 0 1 {name=l116 lab=vdd}
T {long and wide, so that it stays saturated under the clock bias of 0.83 to 0.97 V} 3880 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4260 460 0 0 {name=R_level w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4260 430 0 0 {name=l117 lab=level}
C {lab_pin.sym} 4260 490 0 0 {name=l118 lab=level_foot}
T {12.5 kOhm: the clock bias 0.22 to 0.31 V over the tails' gate, the tails' drains at 0.13 to 0.25 V} 4300 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 460 0 0 {name=M_level_foot l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 430 0 1 {name=l119 lab=level_foot}
C {lab_pin.sym} 4660 460 0 0 {name=l120 lab=level_foot}
C {lab_pin.sym} 4700 490 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 4700 460 0 1 {name=l122 lab=vss}
T {a tail finger at the tails' density} 4720 500 0 0 0.2 0.2 {}
T {Load replica: half a load held at the resistance of R_reference} 3000 620 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3000 720 0 0 {name=R_sense w=2e-6 l=3.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 690 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3000 750 0 0 {name=l124 lab=sense_top}
T {copy of R_reference, sets the sense gate} 3040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 720 0 0 {name=M_sense_diode l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 690 0 1 {name=l125 lab=sense_top}
C {lab_pin.sym} 3400 720 0 0 {name=l126 lab=sense_gate}
C {lab_pin.sym} 3440 750 0 1 {name=l127 lab=sense_gate}
C {lab_pin.sym} 3440 720 0 1 {name=l128 lab=vdd}
T {1 um long against offset and flicker noise, wide so that the sense gate stays high enough for the sinks} 3460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 720 0 0 {name=M_sense_sink l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 690 0 1 {name=l129 lab=sense_gate}
C {lab_pin.sym} 3820 720 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 3860 750 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3860 720 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 720 0 0 {name=M_replica l=0.13u w=6.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 690 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 4240 720 0 0 {name=l134 lab=load_gate}
C {lab_pin.sym} 4280 750 0 1 {name=l135 lab=replica_drain}
C {lab_pin.sym} 4280 720 0 1 {name=l136 lab=vdd}
T {one unit of a load, half its width} 4300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 720 0 0 {name=M_sense_replica l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 690 0 1 {name=l137 lab=replica_drain}
C {lab_pin.sym} 4660 720 0 0 {name=l138 lab=sense_gate}
C {lab_pin.sym} 4700 750 0 1 {name=l139 lab=replica_sense}
C {lab_pin.sym} 4700 720 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 720 0 0 {name=M_replica_diode l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 690 0 1 {name=l141 lab=replica_sense}
C {lab_pin.sym} 5080 720 0 0 {name=l142 lab=replica_sense}
C {lab_pin.sym} 5120 750 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5120 720 0 1 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 900 0 0 {name=R_reference w=2e-6 l=3.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 870 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3000 930 0 0 {name=l146 lab=reference_drain}
T {519 Ohm at typical, twice the 259 Ohm that each load is held at} 3040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 900 0 0 {name=M_sense_reference l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 870 0 1 {name=l147 lab=reference_drain}
C {lab_pin.sym} 3400 900 0 0 {name=l148 lab=sense_gate}
C {lab_pin.sym} 3440 930 0 1 {name=l149 lab=error}
C {lab_pin.sym} 3440 900 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 900 0 0 {name=M_replica_copy l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 870 0 1 {name=l151 lab=error}
C {lab_pin.sym} 3820 900 0 0 {name=l152 lab=replica_sense}
C {lab_pin.sym} 3860 930 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3860 900 0 1 {name=l154 lab=vss}
T {the replica's current against the resistor's; error rises while the loads are too weak} 3880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4260 900 0 0 {name=C_error model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4260 870 0 0 {name=l155 lab=error}
C {lab_pin.sym} 4260 930 0 0 {name=l156 lab=vss}
T {dominant pole of the replica loop} 4300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 900 0 0 {name=M_pull l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 870 0 1 {name=l157 lab=load_gate}
C {lab_pin.sym} 4660 900 0 0 {name=l158 lab=error}
C {lab_pin.sym} 4700 930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 4700 900 0 1 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 5100 900 0 0 {name=R_pull w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 870 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 5100 930 0 0 {name=l162 lab=load_gate}
T {20 kOhm: the load gate can reach vss} 5140 940 0 0 0.2 0.2 {}
T {Master latch, tracks when clkp is high} 0 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=Mmaster_load_p l=0.13u w=13.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l25 lab=master_q}
C {lab_pin.sym} -20 580 0 0 {name=l26 lab=load_gate}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l28 lab=vdd}
T {four 3.35 um fingers in ABBA order, gate from the replica loop at 0.19 to 0.46 V over the corners and crossings} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 580 0 0 {name=Mmaster_load_n l=0.13u w=13.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l29 lab=master_qb}
C {lab_pin.sym} 400 580 0 0 {name=l30 lab=load_gate}
C {lab_pin.sym} 440 550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 580 0 1 {name=l32 lab=vdd}
T {four 3.35 um fingers in ABBA order, gate from the replica loop at 0.19 to 0.46 V over the corners and crossings} 460 620 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 820 840 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 860 870 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 840 0 1 {name=l60 lab=vss}
T {24 fingers of M_mirror's, 1.19 mA at tt from 50.1 uA, 0.74 to 1.81 mA over the corners and crossings} 880 880 0 0 0.2 0.2 {}
T {Slave latch, tracks when clkn is high} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=Mslave_load_p l=0.13u w=13.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l69 lab=outp}
C {lab_pin.sym} -20 1420 0 0 {name=l70 lab=load_gate}
C {lab_pin.sym} 20 1390 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1420 0 1 {name=l72 lab=vdd}
T {four 3.35 um fingers in ABBA order, gate from the replica loop at 0.19 to 0.46 V over the corners and crossings} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1420 0 0 {name=Mslave_load_n l=0.13u w=13.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1450 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 400 1420 0 0 {name=l74 lab=load_gate}
C {lab_pin.sym} 440 1390 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 440 1420 0 1 {name=l76 lab=vdd}
T {four 3.35 um fingers in ABBA order, gate from the replica loop at 0.19 to 0.46 V over the corners and crossings} 460 1460 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 820 1680 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 860 1710 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 860 1680 0 1 {name=l104 lab=vss}
T {24 fingers of M_mirror's, 1.19 mA at tt from 50.1 uA, 0.74 to 1.81 mA over the corners and crossings} 880 1720 0 0 0.2 0.2 {}
