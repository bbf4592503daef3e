v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -400 -480 0 0 0.5 0.5 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -210 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNBIAS l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p7 lab=ibias}
C {lab_pin.sym} -20 -300 0 0 {name=p8 lab=ibias}
C {lab_pin.sym} 20 -270 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=p10 lab=vss}
T {sinks the 50 uA reference} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNTAIL l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=p11 lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=p12 lab=ibias}
C {lab_pin.sym} 320 -270 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=p14 lab=vss}
T {x6 mirror, 300 uA tail} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNINP l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=p15 lab=sn}
C {lab_pin.sym} 580 -300 0 0 {name=p16 lab=inp}
C {lab_pin.sym} 620 -270 0 0 {name=p17 lab=tail}
C {lab_pin.sym} 620 -300 0 0 {name=p18 lab=vss}
T {8 um, tail stays saturated at 0.65 V input common mode} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MNINN l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=p19 lab=sp}
C {lab_pin.sym} 880 -300 0 0 {name=p20 lab=inn}
C {lab_pin.sym} 920 -270 0 0 {name=p21 lab=tail}
C {lab_pin.sym} 920 -300 0 0 {name=p22 lab=vss}
T {matched to MNINP} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RLP w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 1200 -270 0 0 {name=p24 lab=sp}
T {2 kOhm load, pole near 2.5 GHz} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=RLN w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -330 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 1500 -270 0 0 {name=p26 lab=sn}
T {2 kOhm load} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p27 lab=sp}
C {lab_pin.sym} 0 30 0 0 {name=p28 lab=gp}
T {37 fF, eight times the inverter gate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CCN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p29 lab=sn}
C {lab_pin.sym} 300 30 0 0 {name=p30 lab=gn}
T {37 fF coupling} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p31 lab=trip}
C {lab_pin.sym} 600 30 0 0 {name=p32 lab=gp}
T {20 kOhm rppd, corner near 200 MHz, settles in 4 ns at every corner} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RBN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p33 lab=trip}
C {lab_pin.sym} 900 30 0 0 {name=p34 lab=gn}
T {20 kOhm bias feed} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNREP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p35 lab=trip}
C {lab_pin.sym} 1180 0 0 0 {name=p36 lab=trip}
C {lab_pin.sym} 1220 30 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p38 lab=vss}
T {half-size replica sets the trip point} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPREP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=p40 lab=trip}
C {lab_pin.sym} 1520 30 0 0 {name=p41 lab=trip}
C {lab_pin.sym} 1520 0 0 0 {name=p42 lab=vdd}
T {same P/N ratio as the first inverters} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p43 lab=an}
C {lab_pin.sym} -20 300 0 0 {name=p44 lab=gp}
C {lab_pin.sym} 20 330 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=p46 lab=vss}
T {AC-coupled first inverter, twice the second so it slews at ss and -40 C} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP1P l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=p48 lab=gp}
C {lab_pin.sym} 320 330 0 0 {name=p49 lab=an}
C {lab_pin.sym} 320 300 0 0 {name=p50 lab=vdd}
T {P twice N, trip near mid-rail} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p51 lab=ap}
C {lab_pin.sym} 580 300 0 0 {name=p52 lab=gn}
C {lab_pin.sym} 620 330 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p54 lab=vss}
T {matched to 1P, biased from the same replica} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP1N l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=p55 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=p56 lab=gn}
C {lab_pin.sym} 920 330 0 0 {name=p57 lab=ap}
C {lab_pin.sym} 920 300 0 0 {name=p58 lab=vdd}
T {P twice N, trip near mid-rail} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=p59 lab=bp}
C {lab_pin.sym} 1180 300 0 0 {name=p60 lab=an}
C {lab_pin.sym} 1220 330 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=p62 lab=vss}
T {second inverter restores edges} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=p63 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=p64 lab=an}
C {lab_pin.sym} 1520 330 0 0 {name=p65 lab=bp}
C {lab_pin.sym} 1520 300 0 0 {name=p66 lab=vdd}
T {P twice N, trip near mid-rail} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p67 lab=bn}
C {lab_pin.sym} -20 600 0 0 {name=p68 lab=ap}
C {lab_pin.sym} 20 630 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=p70 lab=vss}
T {matched to 2P} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=p71 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=p72 lab=ap}
C {lab_pin.sym} 320 630 0 0 {name=p73 lab=bn}
C {lab_pin.sym} 320 600 0 0 {name=p74 lab=vdd}
T {P twice N, trip near mid-rail} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNXP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p75 lab=bn}
C {lab_pin.sym} 580 600 0 0 {name=p76 lab=bp}
C {lab_pin.sym} 620 630 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=p78 lab=vss}
T {cross pair as strong as 2P, averages the two paths' edges} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPXP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=p79 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=p80 lab=bp}
C {lab_pin.sym} 920 630 0 0 {name=p81 lab=bn}
C {lab_pin.sym} 920 600 0 0 {name=p82 lab=vdd}
T {P twice N, trip near mid-rail} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNXN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p83 lab=bp}
C {lab_pin.sym} 1180 600 0 0 {name=p84 lab=bn}
C {lab_pin.sym} 1220 630 0 0 {name=p85 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=p86 lab=vss}
T {duty cycle then follows the differential crossing} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPXN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=p87 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=p88 lab=bn}
C {lab_pin.sym} 1520 630 0 0 {name=p89 lab=bp}
C {lab_pin.sym} 1520 600 0 0 {name=p90 lab=vdd}
T {P twice N, trip near mid-rail} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNOUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=p91 lab=out}
C {lab_pin.sym} -20 900 0 0 {name=p92 lab=bn}
C {lab_pin.sym} 20 930 0 0 {name=p93 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=p94 lab=vss}
T {drives the divider clock and 10 um of wire} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPOUT l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=p95 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=p96 lab=bn}
C {lab_pin.sym} 320 930 0 0 {name=p97 lab=out}
C {lab_pin.sym} 320 900 0 0 {name=p98 lab=vdd}
T {P twice N, trip near mid-rail} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNDUM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p99 lab=dummy}
C {lab_pin.sym} 580 900 0 0 {name=p100 lab=bp}
C {lab_pin.sym} 620 930 0 0 {name=p101 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=p102 lab=vss}
T {dummy, loads bp like OUT loads bn} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPDUM l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=p104 lab=bp}
C {lab_pin.sym} 920 930 0 0 {name=p105 lab=dummy}
C {lab_pin.sym} 920 900 0 0 {name=p106 lab=vdd}
T {P twice N, trip near mid-rail} 840 950 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw_sp m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 870 0 0 {name=p107 lab=sp}
C {lab_pin.sym} 1200 930 0 0 {name=p108 lab=vss}
T {wire estimate} 1140 950 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=Cw_sn m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 870 0 0 {name=p109 lab=sn}
C {lab_pin.sym} 1500 930 0 0 {name=p110 lab=vss}
T {wire estimate} 1440 950 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw_bp m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=p111 lab=bp}
C {lab_pin.sym} 0 1230 0 0 {name=p112 lab=vss}
T {wire estimate} -60 1250 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw_bn m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1170 0 0 {name=p113 lab=bn}
C {lab_pin.sym} 300 1230 0 0 {name=p114 lab=vss}
T {wire estimate} 240 1250 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cw_out m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1170 0 0 {name=p115 lab=out}
C {lab_pin.sym} 600 1230 0 0 {name=p116 lab=vss}
T {wire estimate} 540 1250 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=Cw_dummy m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1170 0 0 {name=p117 lab=dummy}
C {lab_pin.sym} 900 1230 0 0 {name=p118 lab=vss}
T {wire estimate, as out} 840 1250 0 0 0.2 0.2 {}
