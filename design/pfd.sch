v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} -400 80 0 0 0.5 0.5 {}
C {iopin.sym} -400 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 260 0 0 {name=p3 lab=enable}
C {ipin.sym} -400 290 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 320 0 0 {name=p5 lab=fb}
C {opin.sym} -400 350 0 0 {name=p6 lab=up}
C {opin.sym} -400 380 0 0 {name=p7 lab=upb}
C {opin.sym} -400 410 0 0 {name=p8 lab=dn}
C {opin.sym} -400 440 0 0 {name=p9 lab=dnb}
T {ref flip-flop, data tied high and cleared by rst} -40 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=au}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {precharge of x, off during reset} -30 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP2U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=au}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=ref_clk}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=xu}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
T {x rises only while the clock is low} 230 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN1U l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=xu}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vss}
T {reset pulls x low, wide for a short overlap} 490 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP3U l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=qbu}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vdd}
T {x low holds qb high} 750 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN2U l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=qbu}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=ref_clk}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=bu}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vss}
T {clock edge pulls qb low} 1010 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN3U l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=bu}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=xu}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
T {in series with MN2} 1270 245 0 0 0.15 0.15 {}
C {capa.sym} 1560 200 0 0 {name=Cw_qbu m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 170 0 0 {name=l25 lab=qbu}
C {lab_pin.sym} 1560 230 0 0 {name=l26 lab=vss}
T {wire estimate} 1530 245 0 0 0.15 0.15 {}
T {fb flip-flop, data tied high and cleared by rst} -40 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l29 lab=ad}
C {lab_pin.sym} 20 400 0 0 {name=l30 lab=vdd}
T {precharge of x, off during reset} -30 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MP2D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l31 lab=ad}
C {lab_pin.sym} 240 400 0 0 {name=l32 lab=fb_clk}
C {lab_pin.sym} 280 430 0 0 {name=l33 lab=xd}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=vdd}
T {x rises only while the clock is low} 230 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN1D l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l35 lab=xd}
C {lab_pin.sym} 500 400 0 0 {name=l36 lab=rst}
C {lab_pin.sym} 540 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l38 lab=vss}
T {reset pulls x low, wide for a short overlap} 490 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MP3D l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l40 lab=xd}
C {lab_pin.sym} 800 430 0 0 {name=l41 lab=qbd}
C {lab_pin.sym} 800 400 0 0 {name=l42 lab=vdd}
T {x low holds qb high} 750 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l43 lab=qbd}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=fb_clk}
C {lab_pin.sym} 1060 430 0 0 {name=l45 lab=bd}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=vss}
T {clock edge pulls qb low} 1010 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN3D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l47 lab=bd}
C {lab_pin.sym} 1280 400 0 0 {name=l48 lab=xd}
C {lab_pin.sym} 1320 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l50 lab=vss}
T {in series with MN2} 1270 445 0 0 0.15 0.15 {}
C {capa.sym} 1560 400 0 0 {name=Cw_qbd m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 370 0 0 {name=l51 lab=qbd}
C {lab_pin.sym} 1560 430 0 0 {name=l52 lab=vss}
T {wire estimate} 1530 445 0 0 0.15 0.15 {}
T {Reset once both dump switches are open, or while enable is low} -40 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPR1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=ubb}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=rm}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=vdd}
T {OAI21 on ubb and dnb, so reset waits for the last switch} -30 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MPR2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l57 lab=rm}
C {lab_pin.sym} 240 600 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 280 630 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 280 600 0 0 {name=l60 lab=vdd}
T {series pair, wide for a fast rst rise} 230 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l62 lab=enable}
C {lab_pin.sym} 540 630 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 540 600 0 0 {name=l64 lab=vdd}
T {enable low holds reset} 490 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 760 600 0 0 {name=l66 lab=ubb}
C {lab_pin.sym} 800 630 0 0 {name=l67 lab=rn}
C {lab_pin.sym} 800 600 0 0 {name=l68 lab=vss}
T {ends rst when either side clears} 750 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 1020 600 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 1060 630 0 0 {name=l71 lab=rn}
C {lab_pin.sym} 1060 600 0 0 {name=l72 lab=vss}
T {matches MNR1} 1010 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNR3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l73 lab=rn}
C {lab_pin.sym} 1280 600 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 1320 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l76 lab=vss}
T {double width, in series} 1270 645 0 0 0.15 0.15 {}
C {capa.sym} 1560 600 0 0 {name=Cw_rst m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 570 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 1560 630 0 0 {name=l78 lab=vss}
T {wire estimate} 1530 645 0 0 0.15 0.15 {}
T {Up drive, a cross-coupled NAND pair and inverters to the PMOS switches} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPUAA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=qbu}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=ua}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=vdd}
T {ua rises before ubb falls, and the reverse} -30 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPUAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l84 lab=ubb}
C {lab_pin.sym} 280 830 0 0 {name=l85 lab=ua}
C {lab_pin.sym} 280 800 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNUAA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l87 lab=ua}
C {lab_pin.sym} 500 800 0 0 {name=l88 lab=qbu}
C {lab_pin.sym} 540 830 0 0 {name=l89 lab=ua_m}
C {lab_pin.sym} 540 800 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MNUAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l91 lab=ua_m}
C {lab_pin.sym} 760 800 0 0 {name=l92 lab=ubb}
C {lab_pin.sym} 800 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MPUBA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l96 lab=xu}
C {lab_pin.sym} 1060 830 0 0 {name=l97 lab=ubb}
C {lab_pin.sym} 1060 800 0 0 {name=l98 lab=vdd}
T {released by xu, double width for the up inverter and the reset gate} 1010 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MPUBB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l100 lab=ua}
C {lab_pin.sym} 1320 830 0 0 {name=l101 lab=ubb}
C {lab_pin.sym} 1320 800 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MNUBA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l103 lab=ubb}
C {lab_pin.sym} 1540 800 0 0 {name=l104 lab=xu}
C {lab_pin.sym} 1580 830 0 0 {name=l105 lab=ub_m}
C {lab_pin.sym} 1580 800 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MNUBB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l107 lab=ub_m}
C {lab_pin.sym} 1800 800 0 0 {name=l108 lab=ua}
C {lab_pin.sym} 1840 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPUI l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l112 lab=ua}
C {lab_pin.sym} 20 1030 0 0 {name=l113 lab=upb}
C {lab_pin.sym} 20 1000 0 0 {name=l114 lab=vdd}
T {upb, out switch of the up source} -30 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MNUI l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l115 lab=upb}
C {lab_pin.sym} 240 1000 0 0 {name=l116 lab=ua}
C {lab_pin.sym} 280 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MPUJ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l120 lab=ubb}
C {lab_pin.sym} 540 1030 0 0 {name=l121 lab=up}
C {lab_pin.sym} 540 1000 0 0 {name=l122 lab=vdd}
T {up, dump switch of the up source} 490 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MNUJ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l123 lab=up}
C {lab_pin.sym} 760 1000 0 0 {name=l124 lab=ubb}
C {lab_pin.sym} 800 1030 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l126 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=Cw_up m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 970 0 0 {name=l127 lab=up}
C {lab_pin.sym} 1040 1030 0 0 {name=l128 lab=vss}
T {wire estimate} 1010 1045 0 0 0.15 0.15 {}
C {capa.sym} 1300 1000 0 0 {name=Cw_upb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 970 0 0 {name=l129 lab=upb}
C {lab_pin.sym} 1300 1030 0 0 {name=l130 lab=vss}
T {wire estimate} 1270 1045 0 0 0.15 0.15 {}
T {Dn drive, the NAND pair of the up side, with dn and dnb each buffered by two inverters} -40 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPDAA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l132 lab=qbd}
C {lab_pin.sym} 20 1230 0 0 {name=l133 lab=da}
C {lab_pin.sym} 20 1200 0 0 {name=l134 lab=vdd}
T {da rises before dnb_latch falls, and the reverse} -30 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MPDAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l136 lab=dnb_latch}
C {lab_pin.sym} 280 1230 0 0 {name=l137 lab=da}
C {lab_pin.sym} 280 1200 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNDAA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l139 lab=da}
C {lab_pin.sym} 500 1200 0 0 {name=l140 lab=qbd}
C {lab_pin.sym} 540 1230 0 0 {name=l141 lab=da_m}
C {lab_pin.sym} 540 1200 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MNDAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l143 lab=da_m}
C {lab_pin.sym} 760 1200 0 0 {name=l144 lab=dnb_latch}
C {lab_pin.sym} 800 1230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPDI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l148 lab=da}
C {lab_pin.sym} 1060 1230 0 0 {name=l149 lab=dm}
C {lab_pin.sym} 1060 1200 0 0 {name=l150 lab=vdd}
T {first buffer stage, light load} 1010 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MNDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l151 lab=dm}
C {lab_pin.sym} 1280 1200 0 0 {name=l152 lab=da}
C {lab_pin.sym} 1320 1230 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MPDJ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l156 lab=dm}
C {lab_pin.sym} 1580 1230 0 0 {name=l157 lab=dn}
C {lab_pin.sym} 1580 1200 0 0 {name=l158 lab=vdd}
T {dn, out switch of the dn source} 1530 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MNDJ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l159 lab=dn}
C {lab_pin.sym} 1800 1200 0 0 {name=l160 lab=dm}
C {lab_pin.sym} 1840 1230 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1840 1200 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPDBA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l164 lab=xd}
C {lab_pin.sym} 20 1430 0 0 {name=l165 lab=dnb_latch}
C {lab_pin.sym} 20 1400 0 0 {name=l166 lab=vdd}
T {dnb_latch, released by xd, so that reset opens the dump switch one stage before dn falls} -30 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MPDBB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l168 lab=da}
C {lab_pin.sym} 280 1430 0 0 {name=l169 lab=dnb_latch}
C {lab_pin.sym} 280 1400 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MNDBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l171 lab=dnb_latch}
C {lab_pin.sym} 500 1400 0 0 {name=l172 lab=xd}
C {lab_pin.sym} 540 1430 0 0 {name=l173 lab=db_m}
C {lab_pin.sym} 540 1400 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MNDBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l175 lab=db_m}
C {lab_pin.sym} 760 1400 0 0 {name=l176 lab=da}
C {lab_pin.sym} 800 1430 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l178 lab=vss}
C {capa.sym} 1040 1400 0 0 {name=Cw_dn m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1370 0 0 {name=l179 lab=dn}
C {lab_pin.sym} 1040 1430 0 0 {name=l180 lab=vss}
T {wire estimate} 1010 1445 0 0 0.15 0.15 {}
C {capa.sym} 1300 1400 0 0 {name=Cw_dnb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 1370 0 0 {name=l181 lab=dnb}
C {lab_pin.sym} 1300 1430 0 0 {name=l182 lab=vss}
T {wire estimate} 1270 1445 0 0 0.15 0.15 {}
T {Dnb buffer, so that the dump switch moves one stage after the out switch at both edges} -40 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPDC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l185 lab=dnb_latch}
C {lab_pin.sym} 20 1630 0 0 {name=l186 lab=dnb_n}
C {lab_pin.sym} 20 1600 0 0 {name=l187 lab=vdd}
T {first buffer stage, light load} -30 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MNDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l188 lab=dnb_n}
C {lab_pin.sym} 240 1600 0 0 {name=l189 lab=dnb_latch}
C {lab_pin.sym} 280 1630 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MPDD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l193 lab=dnb_n}
C {lab_pin.sym} 540 1630 0 0 {name=l194 lab=dnb}
C {lab_pin.sym} 540 1600 0 0 {name=l195 lab=vdd}
T {dnb, dump switch of the dn source, as the dn inverter} 490 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MNDD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l196 lab=dnb}
C {lab_pin.sym} 760 1600 0 0 {name=l197 lab=dnb_n}
C {lab_pin.sym} 800 1630 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l199 lab=vss}
T {Input buffers, a skewed inverter pair on each input so that the TSPC output sees a light load} -40 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPIR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l201 lab=ref}
C {lab_pin.sym} 20 1830 0 0 {name=l202 lab=ref_n}
C {lab_pin.sym} 20 1800 0 0 {name=l203 lab=vdd}
T {minimum, restores ref_n between edges} -30 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNIR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l204 lab=ref_n}
C {lab_pin.sym} 240 1800 0 0 {name=l205 lab=ref}
C {lab_pin.sym} 280 1830 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l207 lab=vss}
T {weaker than MNIF1, so ref reaches its flip-flop with fb} 230 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MPIR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 500 1800 0 0 {name=l209 lab=ref_n}
C {lab_pin.sym} 540 1830 0 0 {name=l210 lab=ref_clk}
C {lab_pin.sym} 540 1800 0 0 {name=l211 lab=vdd}
T {strong, drives the flip-flop clock} 490 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MNIR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l212 lab=ref_clk}
C {lab_pin.sym} 760 1800 0 0 {name=l213 lab=ref_n}
C {lab_pin.sym} 800 1830 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l215 lab=vss}
T {weak, high threshold for the falling ref_n} 750 1845 0 0 0.15 0.15 {}
C {capa.sym} 1040 1800 0 0 {name=Cw_ref_clk m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1770 0 0 {name=l216 lab=ref_clk}
C {lab_pin.sym} 1040 1830 0 0 {name=l217 lab=vss}
T {wire estimate} 1010 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPIF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l219 lab=fb}
C {lab_pin.sym} 20 2030 0 0 {name=l220 lab=fb_n}
C {lab_pin.sym} 20 2000 0 0 {name=l221 lab=vdd}
T {minimum, restores fb_n between edges} -30 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=MNIF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l222 lab=fb_n}
C {lab_pin.sym} 240 2000 0 0 {name=l223 lab=fb}
C {lab_pin.sym} 280 2030 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l225 lab=vss}
T {strong, low threshold, takes the slow TSPC edge early} 230 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MPIF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 500 2000 0 0 {name=l227 lab=fb_n}
C {lab_pin.sym} 540 2030 0 0 {name=l228 lab=fb_clk}
C {lab_pin.sym} 540 2000 0 0 {name=l229 lab=vdd}
T {as MPIR2} 490 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2000 0 0 {name=MNIF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l230 lab=fb_clk}
C {lab_pin.sym} 760 2000 0 0 {name=l231 lab=fb_n}
C {lab_pin.sym} 800 2030 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 800 2000 0 0 {name=l233 lab=vss}
T {as MNIR2} 750 2045 0 0 0.15 0.15 {}
C {capa.sym} 1040 2000 0 0 {name=Cw_fb_clk m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1970 0 0 {name=l234 lab=fb_clk}
C {lab_pin.sym} 1040 2030 0 0 {name=l235 lab=vss}
T {wire estimate} 1010 2045 0 0 0.15 0.15 {}
