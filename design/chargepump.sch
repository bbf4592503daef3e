v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump} -400 80 0 0 0.5 0.5 {}
C {iopin.sym} -400 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 230 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 260 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 290 0 0 {name=p4 lab=up}
C {ipin.sym} -400 320 0 0 {name=p5 lab=upb}
C {ipin.sym} -400 350 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 380 0 0 {name=p7 lab=dnb}
C {ipin.sym} -400 410 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 440 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 470 0 0 {name=p10 lab=trim2}
C {ipin.sym} -400 500 0 0 {name=p11 lab=trim3}
C {iopin.sym} -400 530 0 0 {name=p12 lab=out}
T {amplifier bias from ibias} -40 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {sinks the 50 uA bias, Vgs near 0.5 V} -30 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MB1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=t1n}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {15 uA tail, dump follower} 230 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB2 l=2.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=t2n}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {2 uA tail, slow matching loop} 490 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {10 uA into the PMOS bias diode} 750 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MB4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vdd}
T {PMOS bias diode} 1010 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MB5 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=t1p}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vdd}
T {15 uA tail, dump follower} 1270 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MB6 l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=t2p}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
T {2 uA tail, slow matching loop} 1530 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MB7 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=t3p}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vdd}
T {4 uA tail, V-to-I first stage} 1790 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vgate}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {10 uA load, V-to-I second stage} -30 445 0 0 0.15 0.15 {}
T {vdd/8 reference, rppd divider and cap_cmim filter} -40 510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RT0 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=dv1}
T {divider unit, 15 kOhm} -30 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=RT1 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l39 lab=dv1}
C {lab_pin.sym} 260 630 0 0 {name=l40 lab=dv2}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RT2 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l41 lab=dv2}
C {lab_pin.sym} 520 630 0 0 {name=l42 lab=dv3}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RT3 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l43 lab=dv3}
C {lab_pin.sym} 780 630 0 0 {name=l44 lab=dv4}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=RT4 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l45 lab=dv4}
C {lab_pin.sym} 1040 630 0 0 {name=l46 lab=dv5}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RT5 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l47 lab=dv5}
C {lab_pin.sym} 1300 630 0 0 {name=l48 lab=dv6}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RT6 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l49 lab=dv6}
C {lab_pin.sym} 1560 630 0 0 {name=l50 lab=vtap}
C {sg13g2_pr/rppd.sym} 1820 600 0 0 {name=RB0 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=l51 lab=vtap}
C {lab_pin.sym} 1820 630 0 0 {name=l52 lab=vss}
T {one unit of eight sets vdd/8} 1790 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RF0 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l53 lab=vtap}
C {lab_pin.sym} 0 830 0 0 {name=l54 lab=vf1}
T {filter, 43 kOhm with the divider} -30 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RF1 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l55 lab=vf1}
C {lab_pin.sym} 260 830 0 0 {name=l56 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CREF model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 520 830 0 0 {name=l58 lab=vss}
T {4 pF, pole near 1 MHz keeps supply noise off Icp} 490 845 0 0 0.15 0.15 {}
T {V-to-I: vref forced across one 15 kOhm unit, two-stage amplifier} -40 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l59 lab=t3p}
C {lab_pin.sym} -20 1000 0 0 {name=l60 lab=xref}
C {lab_pin.sym} 20 1030 0 0 {name=l61 lab=va1}
C {lab_pin.sym} 20 1000 0 0 {name=l62 lab=vdd}
T {PMOS pair, input near 0.15 V} -30 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l63 lab=t3p}
C {lab_pin.sym} 240 1000 0 0 {name=l64 lab=vref}
C {lab_pin.sym} 280 1030 0 0 {name=l65 lab=va2}
C {lab_pin.sym} 280 1000 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MA3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l67 lab=va1}
C {lab_pin.sym} 500 1000 0 0 {name=l68 lab=va1}
C {lab_pin.sym} 540 1030 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l70 lab=vss}
T {mirror load} 490 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MA4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l71 lab=va2}
C {lab_pin.sym} 760 1000 0 0 {name=l72 lab=va1}
C {lab_pin.sym} 800 1030 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MA5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l75 lab=vgate}
C {lab_pin.sym} 1020 1000 0 0 {name=l76 lab=va2}
C {lab_pin.sym} 1060 1030 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l78 lab=vss}
T {second stage, lifts the pass gate above the pair} 1010 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CM model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l79 lab=vgate}
C {lab_pin.sym} 1300 1030 0 0 {name=l80 lab=va2}
T {0.5 pF Miller compensation} 1270 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MPASS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l81 lab=pref}
C {lab_pin.sym} 1540 1000 0 0 {name=l82 lab=vgate}
C {lab_pin.sym} 1580 1030 0 0 {name=l83 lab=xref}
C {lab_pin.sym} 1580 1000 0 0 {name=l84 lab=vss}
T {source follower pass device} 1530 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=RREF0 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l85 lab=xref}
C {lab_pin.sym} 1820 1030 0 0 {name=l86 lab=xr1}
T {six 2.5 kOhm segments, the loop filter's R1 unit, so Icp x R1 holds} 1790 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RREF1 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l87 lab=xr1}
C {lab_pin.sym} 0 1230 0 0 {name=l88 lab=xr2}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RREF2 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l89 lab=xr2}
C {lab_pin.sym} 260 1230 0 0 {name=l90 lab=xr3}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RREF3 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l91 lab=xr3}
C {lab_pin.sym} 520 1230 0 0 {name=l92 lab=xr4}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RREF4 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l93 lab=xr4}
C {lab_pin.sym} 780 1230 0 0 {name=l94 lab=xr5}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RREF5 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l95 lab=xr5}
C {lab_pin.sym} 1040 1230 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MPREF l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l98 lab=pref}
C {lab_pin.sym} 1320 1230 0 0 {name=l99 lab=pref}
C {lab_pin.sym} 1320 1200 0 0 {name=l100 lab=vdd}
T {unit diode} 1270 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MPCOPY l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l102 lab=pref}
C {lab_pin.sym} 1580 1230 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=vdd}
T {unit copy into the NMOS diode} 1530 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MNDIODE l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 1800 1200 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1840 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1840 1200 0 0 {name=l108 lab=vss}
T {NMOS unit diode, sets vbn} 1790 1245 0 0 0.15 0.15 {}
T {up bias: unit diode with the matching loop's correction} -40 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNFEED l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 20 1430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l112 lab=vss}
T {unit current into the PMOS diode} -30 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MPDIODE l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 280 1430 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 280 1400 0 0 {name=l116 lab=vdd}
T {PMOS unit diode, low impedance vbp} 230 1445 0 0 0.15 0.15 {}
T {replica branch, held at out by the matching loop} -40 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MRP l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 20 1630 0 0 {name=l119 lab=rps}
C {lab_pin.sym} 20 1600 0 0 {name=l120 lab=vdd}
T {unit source} -30 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=MRSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l121 lab=rps}
C {lab_pin.sym} 240 1600 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 280 1630 0 0 {name=l123 lab=rep}
C {lab_pin.sym} 280 1600 0 0 {name=l124 lab=vdd}
T {on switch, 1/8 of the main one} 230 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MRSN l=0.13u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l125 lab=rep}
C {lab_pin.sym} 500 1600 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 540 1630 0 0 {name=l127 lab=rns}
C {lab_pin.sym} 540 1600 0 0 {name=l128 lab=vss}
T {on switch, 1/8 of the main one} 490 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MRN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l129 lab=rns}
C {lab_pin.sym} 760 1600 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 800 1630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l132 lab=vss}
T {unit sink} 750 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=CREP model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l133 lab=rep}
C {lab_pin.sym} 1040 1630 0 0 {name=l134 lab=vss}
T {2 pF dominant pole of the matching loop} 1010 1645 0 0 0.15 0.15 {}
T {dump follower, rail-to-rail input} -40 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MFN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l135 lab=fx}
C {lab_pin.sym} -20 1800 0 0 {name=l136 lab=out}
C {lab_pin.sym} 20 1830 0 0 {name=l137 lab=t1n}
C {lab_pin.sym} 20 1800 0 0 {name=l138 lab=vss}
T {NMOS pair for the upper window} -30 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MFN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l139 lab=dump}
C {lab_pin.sym} 240 1800 0 0 {name=l140 lab=dump}
C {lab_pin.sym} 280 1830 0 0 {name=l141 lab=t1n}
C {lab_pin.sym} 280 1800 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MFP3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 500 1800 0 0 {name=l144 lab=fx}
C {lab_pin.sym} 540 1830 0 0 {name=l145 lab=fx}
C {lab_pin.sym} 540 1800 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MFP4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 760 1800 0 0 {name=l148 lab=fx}
C {lab_pin.sym} 800 1830 0 0 {name=l149 lab=dump}
C {lab_pin.sym} 800 1800 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MFP1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l151 lab=t1p}
C {lab_pin.sym} 1020 1800 0 0 {name=l152 lab=out}
C {lab_pin.sym} 1060 1830 0 0 {name=l153 lab=fy}
C {lab_pin.sym} 1060 1800 0 0 {name=l154 lab=vdd}
T {PMOS pair for the lower window} 1010 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MFP2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l155 lab=t1p}
C {lab_pin.sym} 1280 1800 0 0 {name=l156 lab=dump}
C {lab_pin.sym} 1320 1830 0 0 {name=l157 lab=dump}
C {lab_pin.sym} 1320 1800 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MFN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l159 lab=fy}
C {lab_pin.sym} 1540 1800 0 0 {name=l160 lab=fy}
C {lab_pin.sym} 1580 1830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MFN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l163 lab=dump}
C {lab_pin.sym} 1800 1800 0 0 {name=l164 lab=fy}
C {lab_pin.sym} 1840 1830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1840 1800 0 0 {name=l166 lab=vss}
T {matching amplifier, current into vbp} -40 1910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MKN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l167 lab=kx}
C {lab_pin.sym} -20 2000 0 0 {name=l168 lab=rep}
C {lab_pin.sym} 20 2030 0 0 {name=l169 lab=t2n}
C {lab_pin.sym} 20 2000 0 0 {name=l170 lab=vss}
T {NMOS pair for the upper window} -30 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=MKN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l171 lab=vbp}
C {lab_pin.sym} 240 2000 0 0 {name=l172 lab=out}
C {lab_pin.sym} 280 2030 0 0 {name=l173 lab=t2n}
C {lab_pin.sym} 280 2000 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MKP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 500 2000 0 0 {name=l176 lab=kx}
C {lab_pin.sym} 540 2030 0 0 {name=l177 lab=kx}
C {lab_pin.sym} 540 2000 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=MKP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 760 2000 0 0 {name=l180 lab=kx}
C {lab_pin.sym} 800 2030 0 0 {name=l181 lab=vbp}
C {lab_pin.sym} 800 2000 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=MKP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l183 lab=t2p}
C {lab_pin.sym} 1020 2000 0 0 {name=l184 lab=rep}
C {lab_pin.sym} 1060 2030 0 0 {name=l185 lab=ky}
C {lab_pin.sym} 1060 2000 0 0 {name=l186 lab=vdd}
T {PMOS pair for the lower window} 1010 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MKP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l187 lab=t2p}
C {lab_pin.sym} 1280 2000 0 0 {name=l188 lab=out}
C {lab_pin.sym} 1320 2030 0 0 {name=l189 lab=vbp}
C {lab_pin.sym} 1320 2000 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MKN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l191 lab=ky}
C {lab_pin.sym} 1540 2000 0 0 {name=l192 lab=ky}
C {lab_pin.sym} 1580 2030 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2000 0 0 {name=MKN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l195 lab=vbp}
C {lab_pin.sym} 1800 2000 0 0 {name=l196 lab=ky}
C {lab_pin.sym} 1840 2030 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1840 2000 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CDUMP model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l199 lab=dump}
C {lab_pin.sym} 0 2230 0 0 {name=l200 lab=vss}
T {1 pF holds dump during one-sided pulses} -30 2245 0 0 0.15 0.15 {}
T {current banks: four units always on, trim adds 1, 2, 4, 8 units} -40 2310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPBASE l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l202 lab=vbp}
C {lab_pin.sym} 20 2430 0 0 {name=l203 lab=sup}
C {lab_pin.sym} 20 2400 0 0 {name=l204 lab=vdd}
T {4 units, 40 uA} -30 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MNBASE l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l205 lab=sdn}
C {lab_pin.sym} 240 2400 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 280 2430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l208 lab=vss}
T {4 units, 40 uA} 230 2445 0 0 0.15 0.15 {}
T {trim0: 1 unit(s) each side, switched at the gates} -40 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=trim0}
C {lab_pin.sym} 20 2630 0 0 {name=l211 lab=trimb0}
C {lab_pin.sym} 20 2600 0 0 {name=l212 lab=vdd}
T {local trim inverter} -30 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l213 lab=trimb0}
C {lab_pin.sym} 240 2600 0 0 {name=l214 lab=trim0}
C {lab_pin.sym} 280 2630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MPU0 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 500 2600 0 0 {name=l218 lab=gp0}
C {lab_pin.sym} 540 2630 0 0 {name=l219 lab=sup}
C {lab_pin.sym} 540 2600 0 0 {name=l220 lab=vdd}
T {1 unit(s)} 490 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=MNGP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l221 lab=vbp}
C {lab_pin.sym} 760 2600 0 0 {name=l222 lab=trim0}
C {lab_pin.sym} 800 2630 0 0 {name=l223 lab=gp0}
C {lab_pin.sym} 800 2600 0 0 {name=l224 lab=vss}
T {passes vbp when trimmed in} 750 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MPGP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l225 lab=vbp}
C {lab_pin.sym} 1020 2600 0 0 {name=l226 lab=trimb0}
C {lab_pin.sym} 1060 2630 0 0 {name=l227 lab=gp0}
C {lab_pin.sym} 1060 2600 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=MPOFF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1280 2600 0 0 {name=l230 lab=trim0}
C {lab_pin.sym} 1320 2630 0 0 {name=l231 lab=gp0}
C {lab_pin.sym} 1320 2600 0 0 {name=l232 lab=vdd}
T {parks the gate at vdd} 1270 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=MNU0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l233 lab=sdn}
C {lab_pin.sym} 1540 2600 0 0 {name=l234 lab=gn0}
C {lab_pin.sym} 1580 2630 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1580 2600 0 0 {name=l236 lab=vss}
T {1 unit(s)} 1530 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=MNGN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 1800 2600 0 0 {name=l238 lab=trim0}
C {lab_pin.sym} 1840 2630 0 0 {name=l239 lab=gn0}
C {lab_pin.sym} 1840 2600 0 0 {name=l240 lab=vss}
T {passes vbn when trimmed in} 1790 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPGN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l241 lab=vbn}
C {lab_pin.sym} -20 2800 0 0 {name=l242 lab=trimb0}
C {lab_pin.sym} 20 2830 0 0 {name=l243 lab=gn0}
C {lab_pin.sym} 20 2800 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=MNOFF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l245 lab=gn0}
C {lab_pin.sym} 240 2800 0 0 {name=l246 lab=trimb0}
C {lab_pin.sym} 280 2830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l248 lab=vss}
T {parks the gate at vss} 230 2845 0 0 0.15 0.15 {}
T {trim1: 2 unit(s) each side, switched at the gates} -40 2910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l250 lab=trim1}
C {lab_pin.sym} 20 3030 0 0 {name=l251 lab=trimb1}
C {lab_pin.sym} 20 3000 0 0 {name=l252 lab=vdd}
T {local trim inverter} -30 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3000 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2970 0 0 {name=l253 lab=trimb1}
C {lab_pin.sym} 240 3000 0 0 {name=l254 lab=trim1}
C {lab_pin.sym} 280 3030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MPU1 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 500 3000 0 0 {name=l258 lab=gp1}
C {lab_pin.sym} 540 3030 0 0 {name=l259 lab=sup}
C {lab_pin.sym} 540 3000 0 0 {name=l260 lab=vdd}
T {2 unit(s)} 490 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3000 0 0 {name=MNGP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l261 lab=vbp}
C {lab_pin.sym} 760 3000 0 0 {name=l262 lab=trim1}
C {lab_pin.sym} 800 3030 0 0 {name=l263 lab=gp1}
C {lab_pin.sym} 800 3000 0 0 {name=l264 lab=vss}
T {passes vbp when trimmed in} 750 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3000 0 0 {name=MPGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=l265 lab=vbp}
C {lab_pin.sym} 1020 3000 0 0 {name=l266 lab=trimb1}
C {lab_pin.sym} 1060 3030 0 0 {name=l267 lab=gp1}
C {lab_pin.sym} 1060 3000 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3000 0 0 {name=MPOFF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 1280 3000 0 0 {name=l270 lab=trim1}
C {lab_pin.sym} 1320 3030 0 0 {name=l271 lab=gp1}
C {lab_pin.sym} 1320 3000 0 0 {name=l272 lab=vdd}
T {parks the gate at vdd} 1270 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=MNU1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 0 {name=l273 lab=sdn}
C {lab_pin.sym} 1540 3000 0 0 {name=l274 lab=gn1}
C {lab_pin.sym} 1580 3030 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1580 3000 0 0 {name=l276 lab=vss}
T {2 unit(s)} 1530 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3000 0 0 {name=MNGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2970 0 0 {name=l277 lab=vbn}
C {lab_pin.sym} 1800 3000 0 0 {name=l278 lab=trim1}
C {lab_pin.sym} 1840 3030 0 0 {name=l279 lab=gn1}
C {lab_pin.sym} 1840 3000 0 0 {name=l280 lab=vss}
T {passes vbn when trimmed in} 1790 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l281 lab=vbn}
C {lab_pin.sym} -20 3200 0 0 {name=l282 lab=trimb1}
C {lab_pin.sym} 20 3230 0 0 {name=l283 lab=gn1}
C {lab_pin.sym} 20 3200 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3200 0 0 {name=MNOFF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3170 0 0 {name=l285 lab=gn1}
C {lab_pin.sym} 240 3200 0 0 {name=l286 lab=trimb1}
C {lab_pin.sym} 280 3230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 280 3200 0 0 {name=l288 lab=vss}
T {parks the gate at vss} 230 3245 0 0 0.15 0.15 {}
T {trim2: 4 unit(s) each side, switched at the gates} -40 3310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l290 lab=trim2}
C {lab_pin.sym} 20 3430 0 0 {name=l291 lab=trimb2}
C {lab_pin.sym} 20 3400 0 0 {name=l292 lab=vdd}
T {local trim inverter} -30 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3400 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3370 0 0 {name=l293 lab=trimb2}
C {lab_pin.sym} 240 3400 0 0 {name=l294 lab=trim2}
C {lab_pin.sym} 280 3430 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 280 3400 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3400 0 0 {name=MPU2 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 500 3400 0 0 {name=l298 lab=gp2}
C {lab_pin.sym} 540 3430 0 0 {name=l299 lab=sup}
C {lab_pin.sym} 540 3400 0 0 {name=l300 lab=vdd}
T {4 unit(s)} 490 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3400 0 0 {name=MNGP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3370 0 0 {name=l301 lab=vbp}
C {lab_pin.sym} 760 3400 0 0 {name=l302 lab=trim2}
C {lab_pin.sym} 800 3430 0 0 {name=l303 lab=gp2}
C {lab_pin.sym} 800 3400 0 0 {name=l304 lab=vss}
T {passes vbp when trimmed in} 750 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3400 0 0 {name=MPGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 0 {name=l305 lab=vbp}
C {lab_pin.sym} 1020 3400 0 0 {name=l306 lab=trimb2}
C {lab_pin.sym} 1060 3430 0 0 {name=l307 lab=gp2}
C {lab_pin.sym} 1060 3400 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3400 0 0 {name=MPOFF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3370 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1280 3400 0 0 {name=l310 lab=trim2}
C {lab_pin.sym} 1320 3430 0 0 {name=l311 lab=gp2}
C {lab_pin.sym} 1320 3400 0 0 {name=l312 lab=vdd}
T {parks the gate at vdd} 1270 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3400 0 0 {name=MNU2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3370 0 0 {name=l313 lab=sdn}
C {lab_pin.sym} 1540 3400 0 0 {name=l314 lab=gn2}
C {lab_pin.sym} 1580 3430 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1580 3400 0 0 {name=l316 lab=vss}
T {4 unit(s)} 1530 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3400 0 0 {name=MNGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3370 0 0 {name=l317 lab=vbn}
C {lab_pin.sym} 1800 3400 0 0 {name=l318 lab=trim2}
C {lab_pin.sym} 1840 3430 0 0 {name=l319 lab=gn2}
C {lab_pin.sym} 1840 3400 0 0 {name=l320 lab=vss}
T {passes vbn when trimmed in} 1790 3445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPGN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l321 lab=vbn}
C {lab_pin.sym} -20 3600 0 0 {name=l322 lab=trimb2}
C {lab_pin.sym} 20 3630 0 0 {name=l323 lab=gn2}
C {lab_pin.sym} 20 3600 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3600 0 0 {name=MNOFF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3570 0 0 {name=l325 lab=gn2}
C {lab_pin.sym} 240 3600 0 0 {name=l326 lab=trimb2}
C {lab_pin.sym} 280 3630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 280 3600 0 0 {name=l328 lab=vss}
T {parks the gate at vss} 230 3645 0 0 0.15 0.15 {}
T {trim3: 8 unit(s) each side, switched at the gates} -40 3710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l330 lab=trim3}
C {lab_pin.sym} 20 3830 0 0 {name=l331 lab=trimb3}
C {lab_pin.sym} 20 3800 0 0 {name=l332 lab=vdd}
T {local trim inverter} -30 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3800 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3770 0 0 {name=l333 lab=trimb3}
C {lab_pin.sym} 240 3800 0 0 {name=l334 lab=trim3}
C {lab_pin.sym} 280 3830 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 280 3800 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3800 0 0 {name=MPU3 l=2u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3770 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 500 3800 0 0 {name=l338 lab=gp3}
C {lab_pin.sym} 540 3830 0 0 {name=l339 lab=sup}
C {lab_pin.sym} 540 3800 0 0 {name=l340 lab=vdd}
T {8 unit(s)} 490 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3800 0 0 {name=MNGP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3770 0 0 {name=l341 lab=vbp}
C {lab_pin.sym} 760 3800 0 0 {name=l342 lab=trim3}
C {lab_pin.sym} 800 3830 0 0 {name=l343 lab=gp3}
C {lab_pin.sym} 800 3800 0 0 {name=l344 lab=vss}
T {passes vbp when trimmed in} 750 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3800 0 0 {name=MPGP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 0 {name=l345 lab=vbp}
C {lab_pin.sym} 1020 3800 0 0 {name=l346 lab=trimb3}
C {lab_pin.sym} 1060 3830 0 0 {name=l347 lab=gp3}
C {lab_pin.sym} 1060 3800 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3800 0 0 {name=MPOFF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3770 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 1280 3800 0 0 {name=l350 lab=trim3}
C {lab_pin.sym} 1320 3830 0 0 {name=l351 lab=gp3}
C {lab_pin.sym} 1320 3800 0 0 {name=l352 lab=vdd}
T {parks the gate at vdd} 1270 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3800 0 0 {name=MNU3 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3770 0 0 {name=l353 lab=sdn}
C {lab_pin.sym} 1540 3800 0 0 {name=l354 lab=gn3}
C {lab_pin.sym} 1580 3830 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1580 3800 0 0 {name=l356 lab=vss}
T {8 unit(s)} 1530 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3800 0 0 {name=MNGN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3770 0 0 {name=l357 lab=vbn}
C {lab_pin.sym} 1800 3800 0 0 {name=l358 lab=trim3}
C {lab_pin.sym} 1840 3830 0 0 {name=l359 lab=gn3}
C {lab_pin.sym} 1840 3800 0 0 {name=l360 lab=vss}
T {passes vbn when trimmed in} 1790 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPGN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l361 lab=vbn}
C {lab_pin.sym} -20 4000 0 0 {name=l362 lab=trimb3}
C {lab_pin.sym} 20 4030 0 0 {name=l363 lab=gn3}
C {lab_pin.sym} 20 4000 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4000 0 0 {name=MNOFF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3970 0 0 {name=l365 lab=gn3}
C {lab_pin.sym} 240 4000 0 0 {name=l366 lab=trimb3}
C {lab_pin.sym} 280 4030 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 280 4000 0 0 {name=l368 lab=vss}
T {parks the gate at vss} 230 4045 0 0 0.15 0.15 {}
T {steering switches} -40 4110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MSU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l369 lab=sup}
C {lab_pin.sym} -20 4200 0 0 {name=l370 lab=upb}
C {lab_pin.sym} 20 4230 0 0 {name=l371 lab=out}
C {lab_pin.sym} 20 4200 0 0 {name=l372 lab=vdd}
T {up to out, about 40 mV drop at 80 uA} -30 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4200 0 0 {name=MSUD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4170 0 0 {name=l373 lab=sup}
C {lab_pin.sym} 240 4200 0 0 {name=l374 lab=up}
C {lab_pin.sym} 280 4230 0 0 {name=l375 lab=dump}
C {lab_pin.sym} 280 4200 0 0 {name=l376 lab=vdd}
T {up to dump} 230 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4200 0 0 {name=MSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4170 0 0 {name=l377 lab=out}
C {lab_pin.sym} 500 4200 0 0 {name=l378 lab=dn}
C {lab_pin.sym} 540 4230 0 0 {name=l379 lab=sdn}
C {lab_pin.sym} 540 4200 0 0 {name=l380 lab=vss}
T {out to dn, about 40 mV drop at 80 uA} 490 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4200 0 0 {name=MSDD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4170 0 0 {name=l381 lab=dump}
C {lab_pin.sym} 760 4200 0 0 {name=l382 lab=dnb}
C {lab_pin.sym} 800 4230 0 0 {name=l383 lab=sdn}
C {lab_pin.sym} 800 4200 0 0 {name=l384 lab=vss}
T {dump to dn} 750 4245 0 0 0.15 0.15 {}
C {capa.sym} 1040 4200 0 0 {name=Cw_sup m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 4170 0 0 {name=l385 lab=sup}
C {lab_pin.sym} 1040 4230 0 0 {name=l386 lab=vss}
T {wire estimate} 1010 4245 0 0 0.15 0.15 {}
C {capa.sym} 1300 4200 0 0 {name=Cw_sdn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 4170 0 0 {name=l387 lab=sdn}
C {lab_pin.sym} 1300 4230 0 0 {name=l388 lab=vss}
T {wire estimate} 1270 4245 0 0 0.15 0.15 {}
C {capa.sym} 1560 4200 0 0 {name=Cw_dump m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 4170 0 0 {name=l389 lab=dump}
C {lab_pin.sym} 1560 4230 0 0 {name=l390 lab=vss}
T {wire estimate} 1530 4245 0 0 0.15 0.15 {}
C {capa.sym} 1820 4200 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1820 4170 0 0 {name=l391 lab=out}
C {lab_pin.sym} 1820 4230 0 0 {name=l392 lab=vss}
T {wire estimate} 1790 4245 0 0 0.15 0.15 {}
