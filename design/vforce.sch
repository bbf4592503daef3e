v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=low}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=mid}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=high}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=node}
T {Calibration force: one switched rppd divider per level, switches at the rails} -600 -700 0 0 0.4 0.4 {}
T {Each rail switch is a stacked pair whose middle is pulled to the far rail when off, which cuts the off leakage into node about 40 times at fast and hot.} -600 -600 0 0 0.3 0.3 {}
T {The R1 C1 tail of the filter needs under 40 Ohm of source resistance for 1 mV in 0.2 us,} -600 -660 0 0 0.3 0.3 {}
T {and a transmission gate at 0.6 V is far weaker than a switch with full gate drive at a rail.} -600 -630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtop_low l=0.13u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=header_low}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=low_n}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdd}
T {rail switch, two in series, together a fifth of the leg like the NMOS pair} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mtop_inner_low l=0.13u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=upper_low}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=low_n}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=header_low}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vdd}
T {inner switch, reverse gate drive when off} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=Mbleed_top_low l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l15 lab=header_low}
C {lab_pin.sym} 280 50 0 0 {name=l16 lab=low_n}
C {lab_pin.sym} 320 80 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l18 lab=vss}
T {off: pulls the stack middle to vss} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=Rtop_low w=20u l=6.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=upper_low}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=node}
T {top leg 112 Ohm with the switch} 50 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=Rbottom_low w=20u l=2.13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=node}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=lower_low}
T {bottom leg 37 Ohm with the switch: 0.25 vdd, 28 Ohm source} 50 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mbottom_inner_low l=0.13u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=lower_low}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=low_on}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=footer_low}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
T {inner switch, reverse gate drive when off} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mbottom_low l=0.13u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l27 lab=footer_low}
C {lab_pin.sym} -20 500 0 0 {name=l28 lab=low_on}
C {lab_pin.sym} 20 530 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l30 lab=vss}
T {rail switch} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=Mbleed_bottom_low l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 480 0 0 {name=l31 lab=footer_low}
C {lab_pin.sym} 280 450 0 0 {name=l32 lab=low_on}
C {lab_pin.sym} 320 420 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 320 450 0 0 {name=l34 lab=vdd}
T {off: pulls the stack middle to vdd} 340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Minv_p_low l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=low_n}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=low}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l38 lab=vdd}
T {drives the PMOS rail switches in a few ns} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Minv_n_low l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l39 lab=low_n}
C {lab_pin.sym} 580 100 0 0 {name=l40 lab=low}
C {lab_pin.sym} 620 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l42 lab=vss}
T {} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mbuf_p_low l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=low_on}
C {lab_pin.sym} 880 0 0 0 {name=l44 lab=low_n}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l46 lab=vdd}
T {drives the NMOS rail switches} 940 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mbuf_n_low l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l47 lab=low_on}
C {lab_pin.sym} 880 100 0 0 {name=l48 lab=low_n}
C {lab_pin.sym} 920 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l50 lab=vss}
T {} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mtop_mid l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=header_mid}
C {lab_pin.sym} -20 700 0 0 {name=l52 lab=mid_n}
C {lab_pin.sym} 20 670 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l54 lab=vdd}
T {rail switch, two in series, together a fifth of the leg like the NMOS pair} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mtop_inner_mid l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l55 lab=upper_mid}
C {lab_pin.sym} -20 800 0 0 {name=l56 lab=mid_n}
C {lab_pin.sym} 20 770 0 0 {name=l57 lab=header_mid}
C {lab_pin.sym} 20 800 0 0 {name=l58 lab=vdd}
T {inner switch, reverse gate drive when off} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mbleed_top_mid l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l59 lab=header_mid}
C {lab_pin.sym} 280 750 0 0 {name=l60 lab=mid_n}
C {lab_pin.sym} 320 780 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=l62 lab=vss}
T {off: pulls the stack middle to vss} 340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 900 0 0 {name=Rtop_mid w=20u l=3.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 870 0 0 {name=l63 lab=upper_mid}
C {lab_pin.sym} 20 930 0 0 {name=l64 lab=node}
T {top leg 56 Ohm with the switch} 50 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 1000 0 0 {name=Rbottom_mid w=20u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=node}
C {lab_pin.sym} 20 1030 0 0 {name=l66 lab=lower_mid}
T {bottom leg 56 Ohm with the switch: 0.50 vdd, 28 Ohm source} 50 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mbottom_inner_mid l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l67 lab=lower_mid}
C {lab_pin.sym} -20 1100 0 0 {name=l68 lab=mid_on}
C {lab_pin.sym} 20 1130 0 0 {name=l69 lab=footer_mid}
C {lab_pin.sym} 20 1100 0 0 {name=l70 lab=vss}
T {inner switch, reverse gate drive when off} 40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mbottom_mid l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l71 lab=footer_mid}
C {lab_pin.sym} -20 1200 0 0 {name=l72 lab=mid_on}
C {lab_pin.sym} 20 1230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l74 lab=vss}
T {rail switch} 40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1150 0 0 {name=Mbleed_bottom_mid l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1180 0 0 {name=l75 lab=footer_mid}
C {lab_pin.sym} 280 1150 0 0 {name=l76 lab=mid_on}
C {lab_pin.sym} 320 1120 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 320 1150 0 0 {name=l78 lab=vdd}
T {off: pulls the stack middle to vdd} 340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Minv_p_mid l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l79 lab=mid_n}
C {lab_pin.sym} 580 700 0 0 {name=l80 lab=mid}
C {lab_pin.sym} 620 670 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 620 700 0 0 {name=l82 lab=vdd}
T {drives the PMOS rail switches in a few ns} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Minv_n_mid l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l83 lab=mid_n}
C {lab_pin.sym} 580 800 0 0 {name=l84 lab=mid}
C {lab_pin.sym} 620 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l86 lab=vss}
T {} 640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=Mbuf_p_mid l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l87 lab=mid_on}
C {lab_pin.sym} 880 700 0 0 {name=l88 lab=mid_n}
C {lab_pin.sym} 920 670 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l90 lab=vdd}
T {drives the NMOS rail switches} 940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Mbuf_n_mid l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l91 lab=mid_on}
C {lab_pin.sym} 880 800 0 0 {name=l92 lab=mid_n}
C {lab_pin.sym} 920 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l94 lab=vss}
T {} 940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mtop_high l=0.13u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l95 lab=header_high}
C {lab_pin.sym} -20 1400 0 0 {name=l96 lab=high_n}
C {lab_pin.sym} 20 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l98 lab=vdd}
T {rail switch, two in series, together a fifth of the leg like the NMOS pair} 40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mtop_inner_high l=0.13u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l99 lab=upper_high}
C {lab_pin.sym} -20 1500 0 0 {name=l100 lab=high_n}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=header_high}
C {lab_pin.sym} 20 1500 0 0 {name=l102 lab=vdd}
T {inner switch, reverse gate drive when off} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1450 0 0 {name=Mbleed_top_high l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 0 {name=l103 lab=header_high}
C {lab_pin.sym} 280 1450 0 0 {name=l104 lab=high_n}
C {lab_pin.sym} 320 1480 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 320 1450 0 0 {name=l106 lab=vss}
T {off: pulls the stack middle to vss} 340 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 1600 0 0 {name=Rtop_high w=20u l=2.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1570 0 0 {name=l107 lab=upper_high}
C {lab_pin.sym} 20 1630 0 0 {name=l108 lab=node}
T {top leg 40 Ohm with the switch} 50 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 1700 0 0 {name=Rbottom_high w=20u l=5.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1670 0 0 {name=l109 lab=node}
C {lab_pin.sym} 20 1730 0 0 {name=l110 lab=lower_high}
T {bottom leg 96 Ohm with the switch: 0.71 vdd, 28 Ohm source} 50 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mbottom_inner_high l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l111 lab=lower_high}
C {lab_pin.sym} -20 1800 0 0 {name=l112 lab=high_on}
C {lab_pin.sym} 20 1830 0 0 {name=l113 lab=footer_high}
C {lab_pin.sym} 20 1800 0 0 {name=l114 lab=vss}
T {inner switch, reverse gate drive when off} 40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=Mbottom_high l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l115 lab=footer_high}
C {lab_pin.sym} -20 1900 0 0 {name=l116 lab=high_on}
C {lab_pin.sym} 20 1930 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l118 lab=vss}
T {rail switch} 40 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 0 {name=Mbleed_bottom_high l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1880 0 0 {name=l119 lab=footer_high}
C {lab_pin.sym} 280 1850 0 0 {name=l120 lab=high_on}
C {lab_pin.sym} 320 1820 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 320 1850 0 0 {name=l122 lab=vdd}
T {off: pulls the stack middle to vdd} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=Minv_p_high l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l123 lab=high_n}
C {lab_pin.sym} 580 1400 0 0 {name=l124 lab=high}
C {lab_pin.sym} 620 1370 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l126 lab=vdd}
T {drives the PMOS rail switches in a few ns} 640 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Minv_n_high l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l127 lab=high_n}
C {lab_pin.sym} 580 1500 0 0 {name=l128 lab=high}
C {lab_pin.sym} 620 1530 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l130 lab=vss}
T {} 640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=Mbuf_p_high l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l131 lab=high_on}
C {lab_pin.sym} 880 1400 0 0 {name=l132 lab=high_n}
C {lab_pin.sym} 920 1370 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l134 lab=vdd}
T {drives the NMOS rail switches} 940 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=Mbuf_n_high l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l135 lab=high_on}
C {lab_pin.sym} 880 1500 0 0 {name=l136 lab=high_n}
C {lab_pin.sym} 920 1530 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l138 lab=vss}
T {} 940 1510 0 0 0.2 0.2 {}
