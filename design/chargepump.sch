v {xschem version=3.4.7 file_version=1.2
}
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
C {opin.sym} -400 530 0 0 {name=p12 lab=out}
T {Amplifier tails from the 50 uA bias} -40 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {sinks the 50 uA bias} -30 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=tref}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
T {5 uA tail, reference amplifier} 230 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=tk}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {10 uA tail, matching amplifier} 490 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MB3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=td}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vss}
T {dump follower tail, low output resistance} 750 245 0 0 0.15 0.15 {}
T {Reference at vdd/4 below vdd, filtered to vdd} -40 310 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RT0 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=dt1}
T {two units of eight, 15 kOhm each} -30 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=RT1 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l19 lab=dt1}
C {lab_pin.sym} 260 430 0 0 {name=l20 lab=vtap}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=RB0 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l21 lab=vtap}
C {lab_pin.sym} 520 430 0 0 {name=l22 lab=dv1}
T {divider unit, 15 kOhm} 490 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RB1 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l23 lab=dv1}
C {lab_pin.sym} 780 430 0 0 {name=l24 lab=dv2}
T {divider unit, 15 kOhm} 750 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RB2 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l25 lab=dv2}
C {lab_pin.sym} 1040 430 0 0 {name=l26 lab=dv3}
T {divider unit, 15 kOhm} 1010 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RB3 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l27 lab=dv3}
C {lab_pin.sym} 1300 430 0 0 {name=l28 lab=dv4}
T {divider unit, 15 kOhm} 1270 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=RB4 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l29 lab=dv4}
C {lab_pin.sym} 1560 430 0 0 {name=l30 lab=dv5}
T {divider unit, 15 kOhm} 1530 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=RB5 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l31 lab=dv5}
C {lab_pin.sym} 1820 430 0 0 {name=l32 lab=vss}
T {divider unit, 15 kOhm} 1790 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF0 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=vtap}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=vf1}
T {filter, about 41 kOhm with the divider} -30 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=RF1 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l35 lab=vf1}
C {lab_pin.sym} 260 630 0 0 {name=l36 lab=vref}
T {filter unit} 230 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=CREF model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l38 lab=vref}
T {4 pF to vdd, so fast supply steps cancel across the unit} 490 645 0 0 0.15 0.15 {}
T {Unit current of 10 uA from vdd/4 across twelve R1 segments (twice R1)} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RU0 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l40 lab=xr1}
T {R1 segment, 2.5 kOhm} -30 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RU1 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l41 lab=xr1}
C {lab_pin.sym} 260 830 0 0 {name=l42 lab=xr2}
T {R1 segment, 2.5 kOhm} 230 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RU2 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l43 lab=xr2}
C {lab_pin.sym} 520 830 0 0 {name=l44 lab=xr3}
T {R1 segment, 2.5 kOhm} 490 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RU3 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l45 lab=xr3}
C {lab_pin.sym} 780 830 0 0 {name=l46 lab=xr4}
T {R1 segment, 2.5 kOhm} 750 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=RU4 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l47 lab=xr4}
C {lab_pin.sym} 1040 830 0 0 {name=l48 lab=xr5}
T {R1 segment, 2.5 kOhm} 1010 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RU5 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l49 lab=xr5}
C {lab_pin.sym} 1300 830 0 0 {name=l50 lab=xr6}
T {R1 segment, 2.5 kOhm} 1270 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=RU6 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l51 lab=xr6}
C {lab_pin.sym} 1560 830 0 0 {name=l52 lab=xr7}
T {R1 segment, 2.5 kOhm} 1530 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 800 0 0 {name=RU7 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 770 0 0 {name=l53 lab=xr7}
C {lab_pin.sym} 1820 830 0 0 {name=l54 lab=xr8}
T {R1 segment, 2.5 kOhm} 1790 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RU8 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l55 lab=xr8}
C {lab_pin.sym} 0 1030 0 0 {name=l56 lab=xr9}
T {R1 segment, 2.5 kOhm} -30 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=RU9 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 0 {name=l57 lab=xr9}
C {lab_pin.sym} 260 1030 0 0 {name=l58 lab=xr10}
T {R1 segment, 2.5 kOhm} 230 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RU10 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l59 lab=xr10}
C {lab_pin.sym} 520 1030 0 0 {name=l60 lab=xr11}
T {R1 segment, 2.5 kOhm} 490 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=RU11 w=1e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 970 0 0 {name=l61 lab=xr11}
C {lab_pin.sym} 780 1030 0 0 {name=l62 lab=xref}
T {R1 segment, 2.5 kOhm} 750 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l63 lab=va1}
C {lab_pin.sym} 1020 1000 0 0 {name=l64 lab=xref}
C {lab_pin.sym} 1060 1030 0 0 {name=l65 lab=tref}
C {lab_pin.sym} 1060 1000 0 0 {name=l66 lab=vss}
T {NMOS pair, inputs near 0.9 V} 1010 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l67 lab=vgate}
C {lab_pin.sym} 1280 1000 0 0 {name=l68 lab=vref}
C {lab_pin.sym} 1320 1030 0 0 {name=l69 lab=tref}
C {lab_pin.sym} 1320 1000 0 0 {name=l70 lab=vss}
T {matches MA1} 1270 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MA3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l72 lab=va1}
C {lab_pin.sym} 1580 1030 0 0 {name=l73 lab=va1}
C {lab_pin.sym} 1580 1000 0 0 {name=l74 lab=vdd}
T {wide load, low Vsg keeps the pair saturated} 1530 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MA4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1800 1000 0 0 {name=l76 lab=va1}
C {lab_pin.sym} 1840 1030 0 0 {name=l77 lab=vgate}
C {lab_pin.sym} 1840 1000 0 0 {name=l78 lab=vdd}
T {matches MA3} 1790 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CA model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l79 lab=vgate}
C {lab_pin.sym} 0 1230 0 0 {name=l80 lab=vdd}
T {0.5 pF dominant pole} -30 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MPASS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l81 lab=xref}
C {lab_pin.sym} 240 1200 0 0 {name=l82 lab=vgate}
C {lab_pin.sym} 280 1230 0 0 {name=l83 lab=nunit}
C {lab_pin.sym} 280 1200 0 0 {name=l84 lab=vss}
T {pass device, gate near 0.8 V} 230 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNU l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l85 lab=nunit}
C {lab_pin.sym} 500 1200 0 0 {name=l86 lab=nunit}
C {lab_pin.sym} 540 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l88 lab=vss}
T {unit diode, two 5 uA fingers} 490 1245 0 0 0.15 0.15 {}
T {Code sum of 5 uA x (4 + code) into the first PMOS diode} -40 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MC4 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l89 lab=vbp0}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=nunit}
C {lab_pin.sym} 20 1430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l92 lab=vss}
T {four fingers, the fixed 4} -30 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MC0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l93 lab=c0}
C {lab_pin.sym} 240 1400 0 0 {name=l94 lab=nunit}
C {lab_pin.sym} 280 1430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l96 lab=vss}
T {1 finger(s), trim0} 230 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l97 lab=vbp0}
C {lab_pin.sym} 500 1400 0 0 {name=l98 lab=trim0}
C {lab_pin.sym} 540 1430 0 0 {name=l99 lab=c0}
C {lab_pin.sym} 540 1400 0 0 {name=l100 lab=vss}
T {series switch, dc only} 490 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MC1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l101 lab=c1}
C {lab_pin.sym} 760 1400 0 0 {name=l102 lab=nunit}
C {lab_pin.sym} 800 1430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l104 lab=vss}
T {2 finger(s), trim1} 750 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l105 lab=vbp0}
C {lab_pin.sym} 1020 1400 0 0 {name=l106 lab=trim1}
C {lab_pin.sym} 1060 1430 0 0 {name=l107 lab=c1}
C {lab_pin.sym} 1060 1400 0 0 {name=l108 lab=vss}
T {series switch, dc only} 1010 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MC2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l109 lab=c2}
C {lab_pin.sym} 1280 1400 0 0 {name=l110 lab=nunit}
C {lab_pin.sym} 1320 1430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l112 lab=vss}
T {4 finger(s), trim2} 1270 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l113 lab=vbp0}
C {lab_pin.sym} 1540 1400 0 0 {name=l114 lab=trim2}
C {lab_pin.sym} 1580 1430 0 0 {name=l115 lab=c2}
C {lab_pin.sym} 1580 1400 0 0 {name=l116 lab=vss}
T {series switch, dc only} 1530 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MC3 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l117 lab=c3}
C {lab_pin.sym} 1800 1400 0 0 {name=l118 lab=nunit}
C {lab_pin.sym} 1840 1430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l120 lab=vss}
T {8 finger(s), trim3} 1790 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l121 lab=vbp0}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=trim3}
C {lab_pin.sym} 20 1630 0 0 {name=l123 lab=c3}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=vss}
T {series switch, dc only} -30 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=MP0 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 240 1600 0 0 {name=l126 lab=vbp0}
C {lab_pin.sym} 280 1630 0 0 {name=l127 lab=vbp0}
C {lab_pin.sym} 280 1600 0 0 {name=l128 lab=vdd}
T {carries Icp/2} 230 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l130 lab=vbp0}
C {lab_pin.sym} 540 1630 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} 540 1600 0 0 {name=l132 lab=vdd}
T {copy into the NMOS diode} 490 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MN0 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 760 1600 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 800 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l136 lab=vss}
T {NMOS diode, Icp/2} 750 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MN1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 1020 1600 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 1060 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l140 lab=vss}
T {feeds the PMOS diode, Icp/2} 1010 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MPD l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l142 lab=vbp}
C {lab_pin.sym} 1320 1630 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 1320 1600 0 0 {name=l144 lab=vdd}
T {PMOS diode, trimmed by the matching amplifier} 1270 1645 0 0 0.15 0.15 {}
T {Replica branch at half scale and matching amplifier} -40 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MRP l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=rps}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vdd}
T {half the up source} -30 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1800 0 0 {name=MRSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l149 lab=rps}
C {lab_pin.sym} 240 1800 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 280 1830 0 0 {name=l151 lab=rep}
C {lab_pin.sym} 280 1800 0 0 {name=l152 lab=vdd}
T {on switch, half size} 230 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MRSN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l153 lab=rep}
C {lab_pin.sym} 500 1800 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 540 1830 0 0 {name=l155 lab=rns}
C {lab_pin.sym} 540 1800 0 0 {name=l156 lab=vss}
T {on switch, half size} 490 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MRN l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l157 lab=rns}
C {lab_pin.sym} 760 1800 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 800 1830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l160 lab=vss}
T {half the dn source} 750 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1800 0 0 {name=CREP model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l161 lab=rep}
C {lab_pin.sym} 1040 1830 0 0 {name=l162 lab=vss}
T {2 pF dominant pole of the matching loop} 1010 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MK1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l163 lab=k1}
C {lab_pin.sym} 1280 1800 0 0 {name=l164 lab=rep}
C {lab_pin.sym} 1320 1830 0 0 {name=l165 lab=tk}
C {lab_pin.sym} 1320 1800 0 0 {name=l166 lab=vss}
T {rep above out raises vbp} 1270 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MK2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l167 lab=vbp}
C {lab_pin.sym} 1540 1800 0 0 {name=l168 lab=out}
C {lab_pin.sym} 1580 1830 0 0 {name=l169 lab=tk}
C {lab_pin.sym} 1580 1800 0 0 {name=l170 lab=vss}
T {matches MK1} 1530 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1800 0 0 {name=MK3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1800 1800 0 0 {name=l172 lab=k1}
C {lab_pin.sym} 1840 1830 0 0 {name=l173 lab=k1}
C {lab_pin.sym} 1840 1800 0 0 {name=l174 lab=vdd}
T {mirror load} 1790 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MK4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l176 lab=k1}
C {lab_pin.sym} 20 2030 0 0 {name=l177 lab=vbp}
C {lab_pin.sym} 20 2000 0 0 {name=l178 lab=vdd}
T {injects the correction into vbp} -30 2045 0 0 0.15 0.15 {}
T {Dump follower with complementary pairs, holds dump at out from 0.30 to 0.85 V} -40 2110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MD1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l179 lab=d1}
C {lab_pin.sym} -20 2200 0 0 {name=l180 lab=out}
C {lab_pin.sym} 20 2230 0 0 {name=l181 lab=td}
C {lab_pin.sym} 20 2200 0 0 {name=l182 lab=vss}
T {NMOS half, high end of the window} -30 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MD2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l183 lab=dump}
C {lab_pin.sym} 240 2200 0 0 {name=l184 lab=dump}
C {lab_pin.sym} 280 2230 0 0 {name=l185 lab=td}
C {lab_pin.sym} 280 2200 0 0 {name=l186 lab=vss}
T {unity-gain feedback} 230 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MD3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 500 2200 0 0 {name=l188 lab=d1}
C {lab_pin.sym} 540 2230 0 0 {name=l189 lab=d1}
C {lab_pin.sym} 540 2200 0 0 {name=l190 lab=vdd}
T {mirror load} 490 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=MD4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 760 2200 0 0 {name=l192 lab=d1}
C {lab_pin.sym} 800 2230 0 0 {name=l193 lab=dump}
C {lab_pin.sym} 800 2200 0 0 {name=l194 lab=vdd}
T {wide and short, keeps MD1 saturated at 0.85 V and 1.14 V} 750 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l195 lab=pb}
C {lab_pin.sym} 1020 2200 0 0 {name=l196 lab=ibias}
C {lab_pin.sym} 1060 2230 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l198 lab=vss}
T {10 uA into the PMOS bias diode} 1010 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2200 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1280 2200 0 0 {name=l200 lab=pb}
C {lab_pin.sym} 1320 2230 0 0 {name=l201 lab=pb}
C {lab_pin.sym} 1320 2200 0 0 {name=l202 lab=vdd}
T {PMOS bias diode} 1270 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=MB6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1540 2200 0 0 {name=l204 lab=pb}
C {lab_pin.sym} 1580 2230 0 0 {name=l205 lab=tp}
C {lab_pin.sym} 1580 2200 0 0 {name=l206 lab=vdd}
T {20 uA tail, PMOS half of the follower} 1530 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2200 0 0 {name=ME1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l207 lab=tp}
C {lab_pin.sym} 1800 2200 0 0 {name=l208 lab=out}
C {lab_pin.sym} 1840 2230 0 0 {name=l209 lab=e1}
C {lab_pin.sym} 1840 2200 0 0 {name=l210 lab=vdd}
T {PMOS half carries the low end of the window} 1790 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=ME2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l211 lab=tp}
C {lab_pin.sym} -20 2400 0 0 {name=l212 lab=dump}
C {lab_pin.sym} 20 2430 0 0 {name=l213 lab=dump}
C {lab_pin.sym} 20 2400 0 0 {name=l214 lab=vdd}
T {unity-gain feedback} -30 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=ME3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l215 lab=e1}
C {lab_pin.sym} 240 2400 0 0 {name=l216 lab=e1}
C {lab_pin.sym} 280 2430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l218 lab=vss}
T {mirror load} 230 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=ME4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l219 lab=dump}
C {lab_pin.sym} 500 2400 0 0 {name=l220 lab=e1}
C {lab_pin.sym} 540 2430 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l222 lab=vss}
T {wide and short, low Vgs near 0.30 V} 490 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 2400 0 0 {name=CDUMP model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 0 {name=l223 lab=dump}
C {lab_pin.sym} 780 2430 0 0 {name=l224 lab=vss}
T {1 pF holds dump through one-sided pulses} 750 2445 0 0 0.15 0.15 {}
T {Output sources and steering switches} -40 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MUP l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l226 lab=vbp}
C {lab_pin.sym} 20 2630 0 0 {name=l227 lab=sup}
C {lab_pin.sym} 20 2600 0 0 {name=l228 lab=vdd}
T {up source, Icp} -30 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MDN l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l229 lab=sdn}
C {lab_pin.sym} 240 2600 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 280 2630 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l232 lab=vss}
T {dn source, Icp} 230 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MSU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l233 lab=sup}
C {lab_pin.sym} 500 2600 0 0 {name=l234 lab=upb}
C {lab_pin.sym} 540 2630 0 0 {name=l235 lab=out}
C {lab_pin.sym} 540 2600 0 0 {name=l236 lab=vdd}
T {up to out} 490 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MSUD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l237 lab=sup}
C {lab_pin.sym} 760 2600 0 0 {name=l238 lab=up}
C {lab_pin.sym} 800 2630 0 0 {name=l239 lab=dump}
C {lab_pin.sym} 800 2600 0 0 {name=l240 lab=vdd}
T {up to dump} 750 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MSD l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l241 lab=out}
C {lab_pin.sym} 1020 2600 0 0 {name=l242 lab=dn}
C {lab_pin.sym} 1060 2630 0 0 {name=l243 lab=sdn}
C {lab_pin.sym} 1060 2600 0 0 {name=l244 lab=vss}
T {dn from out} 1010 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MSDD l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l245 lab=dump}
C {lab_pin.sym} 1280 2600 0 0 {name=l246 lab=dnb}
C {lab_pin.sym} 1320 2630 0 0 {name=l247 lab=sdn}
C {lab_pin.sym} 1320 2600 0 0 {name=l248 lab=vss}
T {dn from dump} 1270 2645 0 0 0.15 0.15 {}
C {capa.sym} 1560 2600 0 0 {name=Cw_sup m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 2570 0 0 {name=l249 lab=sup}
C {lab_pin.sym} 1560 2630 0 0 {name=l250 lab=vss}
T {wire estimate} 1530 2645 0 0 0.15 0.15 {}
C {capa.sym} 1820 2600 0 0 {name=Cw_sdn m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1820 2570 0 0 {name=l251 lab=sdn}
C {lab_pin.sym} 1820 2630 0 0 {name=l252 lab=vss}
T {wire estimate} 1790 2645 0 0 0.15 0.15 {}
C {capa.sym} 0 2800 0 0 {name=Cw_dump m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2770 0 0 {name=l253 lab=dump}
C {lab_pin.sym} 0 2830 0 0 {name=l254 lab=vss}
T {wire estimate} -30 2845 0 0 0.15 0.15 {}
C {capa.sym} 260 2800 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 2770 0 0 {name=l255 lab=out}
C {lab_pin.sym} 260 2830 0 0 {name=l256 lab=vss}
T {wire estimate} 230 2845 0 0 0.15 0.15 {}
