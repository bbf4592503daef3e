v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=enable}
C {opin.sym} -600 -540 0 0 {name=p4 lab=ibias_vco}
C {opin.sym} -600 -520 0 0 {name=p5 lab=ibias_prescaler}
C {opin.sym} -600 -500 0 0 {name=p6 lab=ibias_divider}
C {opin.sym} -600 -480 0 0 {name=p7 lab=ibias_converter}
C {opin.sym} -600 -460 0 0 {name=p8 lab=ibias_pump}
C {opin.sym} -600 -440 0 0 {name=p9 lab=ibias_buffer}
T {Beta multiplier on rppd, 12.5 uA core, six 4x PMOS output mirrors} -600 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=vss}
T {K=1 side, W/L 1 sets Vov near 0.2 V, 2 um for matching} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=source}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=vss}
T {K=4, four fingers of M1} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=R1 w=1u l=40.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 120 0 0 {name=l18 lab=source}
C {lab_pin.sym} 320 180 0 0 {name=l19 lab=vss}
T {40.5 sq, 10.5 kOhm: 12.5 uA core at tt} 350 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l20 lab=ngate}
C {lab_pin.sym} -20 -200 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 20 -230 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l23 lab=vdd}
T {unit PMOS, W/L 4, 12.5 uA} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 280 -200 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 320 -230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l27 lab=vdd}
T {diode, same unit as M3} 340 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M10 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l28 lab=ibias_vco}
C {lab_pin.sym} 680 -200 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 720 -230 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 720 -200 0 0 {name=l31 lab=vdd}
T {4x unit: 50 uA into the load diode} 740 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M11 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l32 lab=ibias_prescaler}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=load_gate}
C {lab_pin.sym} 1020 -230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l35 lab=vdd}
T {4x unit: 50 uA into the load diode, gate filtered} 1040 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M12 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l36 lab=ibias_divider}
C {lab_pin.sym} 1280 -200 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} 1320 -230 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1320 -200 0 0 {name=l39 lab=vdd}
T {4x unit: 50 uA into the load diode} 1340 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M13 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l40 lab=ibias_converter}
C {lab_pin.sym} 1580 -200 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 1620 -230 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l43 lab=vdd}
T {4x unit: 50 uA into the load diode} 1640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M14 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 0 {name=l44 lab=ibias_pump}
C {lab_pin.sym} 1880 -200 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 1920 -230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1920 -200 0 0 {name=l47 lab=vdd}
T {4x unit: 50 uA into the load diode} 1940 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=M15 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l48 lab=ibias_buffer}
C {lab_pin.sym} 2180 -200 0 0 {name=l49 lab=load_gate}
C {lab_pin.sym} 2220 -230 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2220 -200 0 0 {name=l51 lab=vdd}
T {4x unit: 50 uA into the load diode, gate filtered} 2240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M20 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l52 lab=kick}
C {lab_pin.sym} -20 400 0 0 {name=l53 lab=enable_n}
C {lab_pin.sym} 20 370 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l55 lab=vdd}
T {weak pull-up, about 0.3 uA} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l56 lab=kick}
C {lab_pin.sym} 280 400 0 0 {name=l57 lab=ngate}
C {lab_pin.sym} 320 430 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l59 lab=vss}
T {clears kick once ngate rises} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 580 400 0 0 {name=l61 lab=kick}
C {lab_pin.sym} 620 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l63 lab=vss}
T {pulls pgate low from the zero state} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l64 lab=kick}
C {lab_pin.sym} 880 400 0 0 {name=l65 lab=enable_n}
C {lab_pin.sym} 920 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l67 lab=vss}
T {holds start-up off when disabled} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l68 lab=enable_n}
C {lab_pin.sym} -20 700 0 0 {name=l69 lab=enable}
C {lab_pin.sym} 20 670 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l71 lab=vdd}
T {enable inverter} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l72 lab=enable_n}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=enable}
C {lab_pin.sym} 20 930 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l75 lab=vss}
T {enable inverter} 40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l76 lab=pgate}
C {lab_pin.sym} 280 700 0 0 {name=l77 lab=enable}
C {lab_pin.sym} 320 670 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l79 lab=vdd}
T {disable: pgate to vdd} 340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l80 lab=ngate}
C {lab_pin.sym} 280 900 0 0 {name=l81 lab=enable_n}
C {lab_pin.sym} 320 930 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l83 lab=vss}
T {disable: ngate to vss} 340 910 0 0 0.2 0.2 {}
T {Load bias filter for the prescaler and output buffer mirrors} 1200 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1200 500 0 0 {name=R2 w=0.5e-6 l=370e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l100 lab=load_diode}
C {lab_pin.sym} 1200 530 0 0 {name=l101 lab=load_gate}
T {1.2 MOhm of rhigh at tt: with C1 a pole of 15.7 to 46.1 kHz over the corners and crossings (25.0 at tt, AC runs of the bias and tail_start benches on commit 8dd5aee), far under the loop's 2.4 MHz} 1230 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l102 lab=load_gate}
C {lab_pin.sym} 1500 530 0 0 {name=l103 lab=vdd}
T {5 pF MIM to vdd, so that supply steps reach both ends of the mirrors' gate-source voltage; it does not leak. Only M11's and M15's gates leak into R2, which puts load_gate 0.04 to 0.36 mV above load_diode (hand runs on the working tree after commit 44a722a)} 1530 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l104 lab=load_diode}
C {lab_pin.sym} 1780 500 0 0 {name=l105 lab=filter_bypass}
C {lab_pin.sym} 1820 530 0 0 {name=l106 lab=load_gate}
C {lab_pin.sym} 1820 500 0 0 {name=l107 lab=vss}
T {n side of the bypass, on while disabled and until the timer releases it} 1840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l108 lab=load_gate}
C {lab_pin.sym} 2080 500 0 0 {name=l109 lab=filter_bypass_b}
C {lab_pin.sym} 2120 530 0 0 {name=l110 lab=load_diode}
C {lab_pin.sym} 2120 500 0 0 {name=l111 lab=load_diode}
T {p side, its well on load_diode, so that once released its drain has no voltage to the well. With the well on vdd it leaked 0.3 nA into R2 at ff, 1.14 V, 125 C. Its channel keeps load_gate within 0.24 V above load_diode from a zero state, under the well diode's turn-on (hand runs on the working tree after commit 44a722a)} 2140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R3 w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l112 lab=enable}
C {lab_pin.sym} 1200 830 0 0 {name=l113 lab=filter_timer}
T {rppd with C2, as the oscillator's timer: releases 0.87 to 1.33 us after the enable over the corners and crossings (hand runs on the working tree after commit fc01ec7)} 1230 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C2 model=cap_cmim w=56.5e-6 l=56.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l114 lab=filter_timer}
C {lab_pin.sym} 1500 830 0 0 {name=l115 lab=vss}
T {4.8 pF MIM to vss, no leakage while M42 holds the timer low} 1530 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l116 lab=filter_timer}
C {lab_pin.sym} 1780 800 0 0 {name=l117 lab=enable_n}
C {lab_pin.sym} 1820 830 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l119 lab=vss}
T {empties the timer while disabled} 1840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l121 lab=filter_timer}
C {lab_pin.sym} 1220 1130 0 0 {name=l122 lab=filter_bypass}
C {lab_pin.sym} 1220 1100 0 0 {name=l123 lab=vdd}
T {filter_bypass = not filter_timer} 1240 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l124 lab=filter_bypass}
C {lab_pin.sym} 1180 1300 0 0 {name=l125 lab=filter_timer}
C {lab_pin.sym} 1220 1330 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1480 1100 0 0 {name=l129 lab=filter_bypass}
C {lab_pin.sym} 1520 1130 0 0 {name=l130 lab=filter_bypass_b}
C {lab_pin.sym} 1520 1100 0 0 {name=l131 lab=vdd}
T {filter_bypass_b for the p side} 1540 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l132 lab=filter_bypass_b}
C {lab_pin.sym} 1480 1300 0 0 {name=l133 lab=filter_bypass}
C {lab_pin.sym} 1520 1330 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M16 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l140 lab=load_diode}
C {lab_pin.sym} 2380 800 0 0 {name=l141 lab=ngate}
C {lab_pin.sym} 2420 830 0 0 {name=l142 lab=load_source}
C {lab_pin.sym} 2420 800 0 0 {name=l143 lab=vss}
T {copy of M2 and R1 at twice their width, so load_diode sits at pgate's voltage (0.4 to 0.9 mV above it, hand runs on the working tree after commit fc01ec7) and the core never charges C1. With C1 on pgate itself the core's start took 880 ns at tt and 1.2 us at slow against 1000 allowed} 2440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=M17 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l144 lab=load_diode}
C {lab_pin.sym} 2380 500 0 0 {name=l145 lab=load_diode}
C {lab_pin.sym} 2420 470 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 2420 500 0 0 {name=l147 lab=vdd}
T {diode, twice M4: 15.7 to 42.9 uA more supply current over the corners and crossings, 25.1 at tt} 2440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 530 0 0 {name=l148 lab=load_diode}
C {lab_pin.sym} 2680 500 0 0 {name=l149 lab=enable}
C {lab_pin.sym} 2720 470 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 2720 500 0 0 {name=l151 lab=vdd}
T {disable: load_diode to vdd} 2740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 950 0 0 {name=R4 w=2u l=40.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 920 0 0 {name=l152 lab=load_source}
C {lab_pin.sym} 2420 980 0 0 {name=l153 lab=vss}
T {half of R1} 2450 960 0 0 0.2 0.2 {}
