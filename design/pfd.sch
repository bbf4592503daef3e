v {xschem version=3.4.7 file_version=1.2}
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
T {ref flip-flop, data tied high, reset dominant} -40 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPCKU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=ckb_u}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {clock inverter, drives two NOR inputs} -30 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MNCKU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=ckb_u}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPMUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=mu_m}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
T {master: set while clock low, cleared by rst} 490 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPMUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=mu_m}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=mb_u}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=m_u}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNMUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=m_u}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNMUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=m_u}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=mb_u}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MPMBUA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l26 lab=ckb_u}
C {lab_pin.sym} 1580 230 0 0 {name=l27 lab=mbu_m}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPMBUB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=mbu_m}
C {lab_pin.sym} 1800 200 0 0 {name=l30 lab=m_u}
C {lab_pin.sym} 1840 230 0 0 {name=l31 lab=mb_u}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNMBUA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=mb_u}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ckb_u}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MNMBUB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l37 lab=mb_u}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=m_u}
C {lab_pin.sym} 280 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPSUA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=ckb_u}
C {lab_pin.sym} 540 430 0 0 {name=l43 lab=su_m}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=vdd}
T {sets the slave on the rising clock} 490 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MPSUB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=su_m}
C {lab_pin.sym} 760 400 0 0 {name=l46 lab=mb_u}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=s_u}
C {lab_pin.sym} 800 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNSUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l49 lab=s_u}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=ckb_u}
C {lab_pin.sym} 1060 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNSUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=s_u}
C {lab_pin.sym} 1280 400 0 0 {name=l54 lab=mb_u}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPQUA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 1580 430 0 0 {name=l59 lab=qu_m}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=vdd}
T {slave output, rst wins, sized for a fast reset} 1530 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MPQUB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l61 lab=qu_m}
C {lab_pin.sym} 1800 400 0 0 {name=l62 lab=qb_u}
C {lab_pin.sym} 1840 430 0 0 {name=l63 lab=q_u}
C {lab_pin.sym} 1840 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNQUA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=q_u}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNQUB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l69 lab=q_u}
C {lab_pin.sym} 240 600 0 0 {name=l70 lab=qb_u}
C {lab_pin.sym} 280 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPQBUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=s_u}
C {lab_pin.sym} 540 630 0 0 {name=l75 lab=qbu_m}
C {lab_pin.sym} 540 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPQBUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l77 lab=qbu_m}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=q_u}
C {lab_pin.sym} 800 630 0 0 {name=l79 lab=qb_u}
C {lab_pin.sym} 800 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNQBUA l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l81 lab=qb_u}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=s_u}
C {lab_pin.sym} 1060 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNQBUB l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l85 lab=qb_u}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=q_u}
C {lab_pin.sym} 1320 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l88 lab=vss}
T {fb flip-flop, data tied high, reset dominant} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPCKD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 20 830 0 0 {name=l91 lab=ckb_d}
C {lab_pin.sym} 20 800 0 0 {name=l92 lab=vdd}
T {clock inverter, drives two NOR inputs} -30 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MNCKD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l93 lab=ckb_d}
C {lab_pin.sym} 240 800 0 0 {name=l94 lab=fb}
C {lab_pin.sym} 280 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MPMDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 540 830 0 0 {name=l99 lab=md_m}
C {lab_pin.sym} 540 800 0 0 {name=l100 lab=vdd}
T {master: set while clock low, cleared by rst} 490 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MPMDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l101 lab=md_m}
C {lab_pin.sym} 760 800 0 0 {name=l102 lab=mb_d}
C {lab_pin.sym} 800 830 0 0 {name=l103 lab=m_d}
C {lab_pin.sym} 800 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNMDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l105 lab=m_d}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 1060 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNMDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l109 lab=m_d}
C {lab_pin.sym} 1280 800 0 0 {name=l110 lab=mb_d}
C {lab_pin.sym} 1320 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MPMBDA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l114 lab=ckb_d}
C {lab_pin.sym} 1580 830 0 0 {name=l115 lab=mbd_m}
C {lab_pin.sym} 1580 800 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MPMBDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l117 lab=mbd_m}
C {lab_pin.sym} 1800 800 0 0 {name=l118 lab=m_d}
C {lab_pin.sym} 1840 830 0 0 {name=l119 lab=mb_d}
C {lab_pin.sym} 1840 800 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNMBDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=mb_d}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ckb_d}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MNMBDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l125 lab=mb_d}
C {lab_pin.sym} 240 1000 0 0 {name=l126 lab=m_d}
C {lab_pin.sym} 280 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MPSDA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=l130 lab=ckb_d}
C {lab_pin.sym} 540 1030 0 0 {name=l131 lab=sd_m}
C {lab_pin.sym} 540 1000 0 0 {name=l132 lab=vdd}
T {sets the slave on the rising clock} 490 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MPSDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l133 lab=sd_m}
C {lab_pin.sym} 760 1000 0 0 {name=l134 lab=mb_d}
C {lab_pin.sym} 800 1030 0 0 {name=l135 lab=s_d}
C {lab_pin.sym} 800 1000 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MNSDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l137 lab=s_d}
C {lab_pin.sym} 1020 1000 0 0 {name=l138 lab=ckb_d}
C {lab_pin.sym} 1060 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MNSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l141 lab=s_d}
C {lab_pin.sym} 1280 1000 0 0 {name=l142 lab=mb_d}
C {lab_pin.sym} 1320 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MPQDA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 1580 1030 0 0 {name=l147 lab=qd_m}
C {lab_pin.sym} 1580 1000 0 0 {name=l148 lab=vdd}
T {slave output, rst wins, sized for a fast reset} 1530 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MPQDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l149 lab=qd_m}
C {lab_pin.sym} 1800 1000 0 0 {name=l150 lab=qb_d}
C {lab_pin.sym} 1840 1030 0 0 {name=l151 lab=q_d}
C {lab_pin.sym} 1840 1000 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNQDA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l153 lab=q_d}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=rst}
C {lab_pin.sym} 20 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MNQDB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l157 lab=q_d}
C {lab_pin.sym} 240 1200 0 0 {name=l158 lab=qb_d}
C {lab_pin.sym} 280 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MPQBDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l162 lab=s_d}
C {lab_pin.sym} 540 1230 0 0 {name=l163 lab=qbd_m}
C {lab_pin.sym} 540 1200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MPQBDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l165 lab=qbd_m}
C {lab_pin.sym} 760 1200 0 0 {name=l166 lab=q_d}
C {lab_pin.sym} 800 1230 0 0 {name=l167 lab=qb_d}
C {lab_pin.sym} 800 1200 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MNQBDA l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l169 lab=qb_d}
C {lab_pin.sym} 1020 1200 0 0 {name=l170 lab=s_d}
C {lab_pin.sym} 1060 1230 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MNQBDB l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l173 lab=qb_d}
C {lab_pin.sym} 1280 1200 0 0 {name=l174 lab=q_d}
C {lab_pin.sym} 1320 1230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l176 lab=vss}
T {AND reset with RC delay} -40 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l178 lab=q_u}
C {lab_pin.sym} 20 1430 0 0 {name=l179 lab=x}
C {lab_pin.sym} 20 1400 0 0 {name=l180 lab=vdd}
T {both outputs high, drives the RC delay} -30 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MPXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l182 lab=q_d}
C {lab_pin.sym} 280 1430 0 0 {name=l183 lab=x}
C {lab_pin.sym} 280 1400 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MNXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l185 lab=x}
C {lab_pin.sym} 500 1400 0 0 {name=l186 lab=q_u}
C {lab_pin.sym} 540 1430 0 0 {name=l187 lab=x_m}
C {lab_pin.sym} 540 1400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MNXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l189 lab=x_m}
C {lab_pin.sym} 760 1400 0 0 {name=l190 lab=q_d}
C {lab_pin.sym} 800 1430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=RD w=0.5e-6 l=3.846e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l193 lab=x}
C {lab_pin.sym} 1040 1430 0 0 {name=l194 lab=xd}
T {2 kOhm with CD: RC part of the reset delay, passive so it spreads less over corners} 1010 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=CD model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 0 {name=l195 lab=xd}
C {lab_pin.sym} 1300 1430 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MPRA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l198 lab=xd}
C {lab_pin.sym} 1580 1430 0 0 {name=l199 lab=rst}
C {lab_pin.sym} 1580 1400 0 0 {name=l200 lab=vdd}
T {enable low holds the flip-flops reset} 1530 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1400 0 0 {name=MPRB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1800 1400 0 0 {name=l202 lab=enable}
C {lab_pin.sym} 1840 1430 0 0 {name=l203 lab=rst}
C {lab_pin.sym} 1840 1400 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNRA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l205 lab=rst}
C {lab_pin.sym} -20 1600 0 0 {name=l206 lab=xd}
C {lab_pin.sym} 20 1630 0 0 {name=l207 lab=r_m}
C {lab_pin.sym} 20 1600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MNRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l209 lab=r_m}
C {lab_pin.sym} 240 1600 0 0 {name=l210 lab=enable}
C {lab_pin.sym} 280 1630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l212 lab=vss}
T {up drivers: out switch on before the dump switch turns off, and off after it turns on} -40 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPUA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l214 lab=q_u}
C {lab_pin.sym} 20 1830 0 0 {name=l215 lab=up_a0}
C {lab_pin.sym} 20 1800 0 0 {name=l216 lab=vdd}
T {delay taps, one inverter apart} -30 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNUA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l217 lab=up_a0}
C {lab_pin.sym} 240 1800 0 0 {name=l218 lab=q_u}
C {lab_pin.sym} 280 1830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MPUA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 500 1800 0 0 {name=l222 lab=up_a0}
C {lab_pin.sym} 540 1830 0 0 {name=l223 lab=up_a1}
C {lab_pin.sym} 540 1800 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MNUA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l225 lab=up_a1}
C {lab_pin.sym} 760 1800 0 0 {name=l226 lab=up_a0}
C {lab_pin.sym} 800 1830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MPUA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1020 1800 0 0 {name=l230 lab=up_a1}
C {lab_pin.sym} 1060 1830 0 0 {name=l231 lab=up_a2}
C {lab_pin.sym} 1060 1800 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MNUA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l233 lab=up_a2}
C {lab_pin.sym} 1280 1800 0 0 {name=l234 lab=up_a1}
C {lab_pin.sym} 1320 1830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MPUA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1540 1800 0 0 {name=l238 lab=up_a2}
C {lab_pin.sym} 1580 1830 0 0 {name=l239 lab=up_a3}
C {lab_pin.sym} 1580 1800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MNUA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l241 lab=up_a3}
C {lab_pin.sym} 1800 1800 0 0 {name=l242 lab=up_a2}
C {lab_pin.sym} 1840 1830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1840 1800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPUWA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l246 lab=up_a1}
C {lab_pin.sym} 20 2030 0 0 {name=l247 lab=uw_m}
C {lab_pin.sym} 20 2000 0 0 {name=l248 lab=vdd}
T {low for the widened pulse, drives the out switch} -30 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MPUWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l249 lab=uw_m}
C {lab_pin.sym} 240 2000 0 0 {name=l250 lab=up_a3}
C {lab_pin.sym} 280 2030 0 0 {name=l251 lab=up_wide}
C {lab_pin.sym} 280 2000 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MNUWA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l253 lab=up_wide}
C {lab_pin.sym} 500 2000 0 0 {name=l254 lab=up_a1}
C {lab_pin.sym} 540 2030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 540 2000 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2000 0 0 {name=MNUWB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l257 lab=up_wide}
C {lab_pin.sym} 760 2000 0 0 {name=l258 lab=up_a3}
C {lab_pin.sym} 800 2030 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 800 2000 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=MPUNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l262 lab=up_a0}
C {lab_pin.sym} 1060 2030 0 0 {name=l263 lab=un_m}
C {lab_pin.sym} 1060 2000 0 0 {name=l264 lab=vdd}
T {high for the narrowed pulse, drives the dump switch} 1010 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MPUNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l265 lab=un_m}
C {lab_pin.sym} 1280 2000 0 0 {name=l266 lab=up_a2}
C {lab_pin.sym} 1320 2030 0 0 {name=l267 lab=up_narrow}
C {lab_pin.sym} 1320 2000 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MNUNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l269 lab=up_narrow}
C {lab_pin.sym} 1540 2000 0 0 {name=l270 lab=up_a0}
C {lab_pin.sym} 1580 2030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2000 0 0 {name=MNUNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l273 lab=up_narrow}
C {lab_pin.sym} 1800 2000 0 0 {name=l274 lab=up_a2}
C {lab_pin.sym} 1840 2030 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1840 2000 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNUWT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l277 lab=up_wide}
C {lab_pin.sym} -20 2200 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l279 lab=upb_1}
C {lab_pin.sym} 20 2200 0 0 {name=l280 lab=vss}
T {always on, takes the place of an inverter to keep the polarity} -30 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MPUWT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l281 lab=up_wide}
C {lab_pin.sym} 240 2200 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 280 2230 0 0 {name=l283 lab=upb_1}
C {lab_pin.sym} 280 2200 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MPUW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 500 2200 0 0 {name=l286 lab=upb_1}
C {lab_pin.sym} 540 2230 0 0 {name=l287 lab=upb_2}
C {lab_pin.sym} 540 2200 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2200 0 0 {name=MNUW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l289 lab=upb_2}
C {lab_pin.sym} 760 2200 0 0 {name=l290 lab=upb_1}
C {lab_pin.sym} 800 2230 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 800 2200 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2200 0 0 {name=MPUW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1020 2200 0 0 {name=l294 lab=upb_2}
C {lab_pin.sym} 1060 2230 0 0 {name=l295 lab=upb}
C {lab_pin.sym} 1060 2200 0 0 {name=l296 lab=vdd}
T {drives a pump switch gate and wire} 1010 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MNUW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l297 lab=upb}
C {lab_pin.sym} 1280 2200 0 0 {name=l298 lab=upb_2}
C {lab_pin.sym} 1320 2230 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1320 2200 0 0 {name=l300 lab=vss}
C {capa.sym} 1560 2200 0 0 {name=Cw_upb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 2170 0 0 {name=l301 lab=upb}
C {lab_pin.sym} 1560 2230 0 0 {name=l302 lab=vss}
T {wire estimate, 25 um to the pump} 1530 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2200 0 0 {name=MNUNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l303 lab=up_narrow}
C {lab_pin.sym} 1800 2200 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1840 2230 0 0 {name=l305 lab=up_1}
C {lab_pin.sym} 1840 2200 0 0 {name=l306 lab=vss}
T {always on, takes the place of an inverter to keep the polarity} 1790 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPUNT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l307 lab=up_narrow}
C {lab_pin.sym} -20 2400 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 20 2430 0 0 {name=l309 lab=up_1}
C {lab_pin.sym} 20 2400 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MPUN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 240 2400 0 0 {name=l312 lab=up_1}
C {lab_pin.sym} 280 2430 0 0 {name=l313 lab=up_2}
C {lab_pin.sym} 280 2400 0 0 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MNUN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l315 lab=up_2}
C {lab_pin.sym} 500 2400 0 0 {name=l316 lab=up_1}
C {lab_pin.sym} 540 2430 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=MPUN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 760 2400 0 0 {name=l320 lab=up_2}
C {lab_pin.sym} 800 2430 0 0 {name=l321 lab=up}
C {lab_pin.sym} 800 2400 0 0 {name=l322 lab=vdd}
T {drives a pump switch gate and wire} 750 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MNUN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l323 lab=up}
C {lab_pin.sym} 1020 2400 0 0 {name=l324 lab=up_2}
C {lab_pin.sym} 1060 2430 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1060 2400 0 0 {name=l326 lab=vss}
C {capa.sym} 1300 2400 0 0 {name=Cw_up m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 2370 0 0 {name=l327 lab=up}
C {lab_pin.sym} 1300 2430 0 0 {name=l328 lab=vss}
T {wire estimate, 25 um to the pump} 1270 2445 0 0 0.15 0.15 {}
T {dn drivers: out switch on before the dump switch turns off, and off after it turns on} -40 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPDA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l330 lab=q_d}
C {lab_pin.sym} 20 2630 0 0 {name=l331 lab=dn_a0}
C {lab_pin.sym} 20 2600 0 0 {name=l332 lab=vdd}
T {delay taps, one inverter apart} -30 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MNDA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l333 lab=dn_a0}
C {lab_pin.sym} 240 2600 0 0 {name=l334 lab=q_d}
C {lab_pin.sym} 280 2630 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MPDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 500 2600 0 0 {name=l338 lab=dn_a0}
C {lab_pin.sym} 540 2630 0 0 {name=l339 lab=dn_a1}
C {lab_pin.sym} 540 2600 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=MNDA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l341 lab=dn_a1}
C {lab_pin.sym} 760 2600 0 0 {name=l342 lab=dn_a0}
C {lab_pin.sym} 800 2630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 800 2600 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MPDA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1020 2600 0 0 {name=l346 lab=dn_a1}
C {lab_pin.sym} 1060 2630 0 0 {name=l347 lab=dn_a2}
C {lab_pin.sym} 1060 2600 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MNDA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l349 lab=dn_a2}
C {lab_pin.sym} 1280 2600 0 0 {name=l350 lab=dn_a1}
C {lab_pin.sym} 1320 2630 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1320 2600 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2600 0 0 {name=MPDA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 1540 2600 0 0 {name=l354 lab=dn_a2}
C {lab_pin.sym} 1580 2630 0 0 {name=l355 lab=dn_a3}
C {lab_pin.sym} 1580 2600 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=MNDA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 0 {name=l357 lab=dn_a3}
C {lab_pin.sym} 1800 2600 0 0 {name=l358 lab=dn_a2}
C {lab_pin.sym} 1840 2630 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1840 2600 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPDWA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l362 lab=dn_a1}
C {lab_pin.sym} 20 2830 0 0 {name=l363 lab=dw_m}
C {lab_pin.sym} 20 2800 0 0 {name=l364 lab=vdd}
T {low for the widened pulse, drives the out switch} -30 2845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2800 0 0 {name=MPDWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l365 lab=dw_m}
C {lab_pin.sym} 240 2800 0 0 {name=l366 lab=dn_a3}
C {lab_pin.sym} 280 2830 0 0 {name=l367 lab=dn_wide}
C {lab_pin.sym} 280 2800 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=MNDWA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l369 lab=dn_wide}
C {lab_pin.sym} 500 2800 0 0 {name=l370 lab=dn_a1}
C {lab_pin.sym} 540 2830 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 540 2800 0 0 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2800 0 0 {name=MNDWB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l373 lab=dn_wide}
C {lab_pin.sym} 760 2800 0 0 {name=l374 lab=dn_a3}
C {lab_pin.sym} 800 2830 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 800 2800 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=MPDNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1020 2800 0 0 {name=l378 lab=dn_a0}
C {lab_pin.sym} 1060 2830 0 0 {name=l379 lab=dn_m}
C {lab_pin.sym} 1060 2800 0 0 {name=l380 lab=vdd}
T {high for the narrowed pulse, drives the dump switch} 1010 2845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2800 0 0 {name=MPDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l381 lab=dn_m}
C {lab_pin.sym} 1280 2800 0 0 {name=l382 lab=dn_a2}
C {lab_pin.sym} 1320 2830 0 0 {name=l383 lab=dn_narrow}
C {lab_pin.sym} 1320 2800 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=MNDNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 0 {name=l385 lab=dn_narrow}
C {lab_pin.sym} 1540 2800 0 0 {name=l386 lab=dn_a0}
C {lab_pin.sym} 1580 2830 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 1580 2800 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2800 0 0 {name=MNDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 0 {name=l389 lab=dn_narrow}
C {lab_pin.sym} 1800 2800 0 0 {name=l390 lab=dn_a2}
C {lab_pin.sym} 1840 2830 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 1840 2800 0 0 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPDWI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l394 lab=dn_wide}
C {lab_pin.sym} 20 3030 0 0 {name=l395 lab=dn_1}
C {lab_pin.sym} 20 3000 0 0 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3000 0 0 {name=MNDWI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2970 0 0 {name=l397 lab=dn_1}
C {lab_pin.sym} 240 3000 0 0 {name=l398 lab=dn_wide}
C {lab_pin.sym} 280 3030 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MPDW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 500 3000 0 0 {name=l402 lab=dn_1}
C {lab_pin.sym} 540 3030 0 0 {name=l403 lab=dn_2}
C {lab_pin.sym} 540 3000 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3000 0 0 {name=MNDW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l405 lab=dn_2}
C {lab_pin.sym} 760 3000 0 0 {name=l406 lab=dn_1}
C {lab_pin.sym} 800 3030 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 800 3000 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3000 0 0 {name=MPDW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1020 3000 0 0 {name=l410 lab=dn_2}
C {lab_pin.sym} 1060 3030 0 0 {name=l411 lab=dn}
C {lab_pin.sym} 1060 3000 0 0 {name=l412 lab=vdd}
T {drives a pump switch gate and wire} 1010 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3000 0 0 {name=MNDW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 0 {name=l413 lab=dn}
C {lab_pin.sym} 1280 3000 0 0 {name=l414 lab=dn_2}
C {lab_pin.sym} 1320 3030 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 1320 3000 0 0 {name=l416 lab=vss}
C {capa.sym} 1560 3000 0 0 {name=Cw_dn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 2970 0 0 {name=l417 lab=dn}
C {lab_pin.sym} 1560 3030 0 0 {name=l418 lab=vss}
T {wire estimate, 25 um to the pump} 1530 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3000 0 0 {name=MPDNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2970 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 1800 3000 0 0 {name=l420 lab=dn_narrow}
C {lab_pin.sym} 1840 3030 0 0 {name=l421 lab=dnb_1}
C {lab_pin.sym} 1840 3000 0 0 {name=l422 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNDNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l423 lab=dnb_1}
C {lab_pin.sym} -20 3200 0 0 {name=l424 lab=dn_narrow}
C {lab_pin.sym} 20 3230 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3200 0 0 {name=MPDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3170 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 240 3200 0 0 {name=l428 lab=dnb_1}
C {lab_pin.sym} 280 3230 0 0 {name=l429 lab=dnb_2}
C {lab_pin.sym} 280 3200 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3200 0 0 {name=MNDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 0 {name=l431 lab=dnb_2}
C {lab_pin.sym} 500 3200 0 0 {name=l432 lab=dnb_1}
C {lab_pin.sym} 540 3230 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 540 3200 0 0 {name=l434 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3200 0 0 {name=MPDN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 760 3200 0 0 {name=l436 lab=dnb_2}
C {lab_pin.sym} 800 3230 0 0 {name=l437 lab=dnb}
C {lab_pin.sym} 800 3200 0 0 {name=l438 lab=vdd}
T {drives a pump switch gate and wire} 750 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3200 0 0 {name=MNDN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 0 {name=l439 lab=dnb}
C {lab_pin.sym} 1020 3200 0 0 {name=l440 lab=dnb_2}
C {lab_pin.sym} 1060 3230 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 1060 3200 0 0 {name=l442 lab=vss}
C {capa.sym} 1300 3200 0 0 {name=Cw_dnb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 3170 0 0 {name=l443 lab=dnb}
C {lab_pin.sym} 1300 3230 0 0 {name=l444 lab=vss}
T {wire estimate, 25 um to the pump} 1270 3245 0 0 0.15 0.15 {}
