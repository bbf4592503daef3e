v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -400 -480 0 0 0.5 0.5 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=enable}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -150 0 0 {name=p8 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNBIAS l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p9 lab=ibias}
C {lab_pin.sym} -20 -300 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} 20 -270 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=p12 lab=vss}
T {sinks the 50 uA reference} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=p13 lab=ibias}
C {lab_pin.sym} 280 -300 0 0 {name=p14 lab=enable}
C {lab_pin.sym} 320 -270 0 0 {name=p15 lab=ngate}
C {lab_pin.sym} 320 -300 0 0 {name=p16 lab=vss}
T {passes the mirror gate while enabled} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=p17 lab=ngate}
C {lab_pin.sym} 580 -300 0 0 {name=p18 lab=enableb}
C {lab_pin.sym} 620 -270 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=p20 lab=vss}
T {grounds the mirror gate when disabled} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MNINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=p21 lab=enableb}
C {lab_pin.sym} 880 -300 0 0 {name=p22 lab=enable}
C {lab_pin.sym} 920 -270 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 920 -300 0 0 {name=p24 lab=vss}
T {enable inverter} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=p26 lab=enable}
C {lab_pin.sym} 1220 -270 0 0 {name=p27 lab=enableb}
C {lab_pin.sym} 1220 -300 0 0 {name=p28 lab=vdd}
T {enable inverter} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNTAIL l=0.26u w=320u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=p29 lab=tail}
C {lab_pin.sym} 1480 -300 0 0 {name=p30 lab=ngate}
C {lab_pin.sym} 1520 -270 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=p32 lab=vss}
T {x80 mirror, 4 mA tail at tt} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNP l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p33 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=p34 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=p35 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=p36 lab=vss}
T {20 um, 27 fF a side on the tank, switches fully at 0.3 V swing} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNN l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p37 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=p38 lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=p39 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=p40 lab=vss}
T {matched to MNP} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RLP w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=p42 lab=outp}
T {200 Ohm, 0.3 V differential peak at 2.6 mA} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RLN w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=p44 lab=outn}
T {200 Ohm load} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p45 lab=inp}
C {lab_pin.sym} 1200 30 0 0 {name=p46 lab=gp}
T {100 fF, four times the pair gate} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CCN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p47 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=p48 lab=gn}
T {about 100 fF coupling} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RBP w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=p49 lab=cm}
C {lab_pin.sym} 0 330 0 0 {name=p50 lab=gp}
T {about 25 kOhm, high-pass corner near 65 MHz} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 300 0 0 {name=RBN w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=p51 lab=cm}
C {lab_pin.sym} 300 330 0 0 {name=p52 lab=gn}
T {about 25 kOhm bias feed} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNREF l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p53 lab=pref}
C {lab_pin.sym} 580 300 0 0 {name=p54 lab=ngate}
C {lab_pin.sym} 620 330 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p56 lab=vss}
T {copies 50 uA into the PMOS mirror} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPREF l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=p58 lab=pref}
C {lab_pin.sym} 920 330 0 0 {name=p59 lab=pref}
C {lab_pin.sym} 920 300 0 0 {name=p60 lab=vdd}
T {PMOS mirror diode} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPCM l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=p61 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=p62 lab=pref}
C {lab_pin.sym} 1220 330 0 0 {name=p63 lab=cm}
C {lab_pin.sym} 1220 300 0 0 {name=p64 lab=vdd}
T {sources 50 uA into the replica} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=p65 lab=cm}
C {lab_pin.sym} 1480 300 0 0 {name=p66 lab=cm}
C {lab_pin.sym} 1520 330 0 0 {name=p67 lab=rep}
C {lab_pin.sym} 1520 300 0 0 {name=p68 lab=vss}
T {1/40 of one pair device at 1/40 of its current} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RREP w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p69 lab=rep}
C {lab_pin.sym} 0 630 0 0 {name=p70 lab=vss}
T {5 kOhm, holds the tail near 0.25 V} -60 650 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cw_outp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 570 0 0 {name=p71 lab=outp}
C {lab_pin.sym} 300 630 0 0 {name=p72 lab=vss}
T {wire estimate, 25 um to the converter} 240 650 0 0 0.2 0.2 {}
C {capa.sym} 600 600 0 0 {name=Cw_outn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 570 0 0 {name=p73 lab=outn}
C {lab_pin.sym} 600 630 0 0 {name=p74 lab=vss}
T {wire estimate} 540 650 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cw_gp m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 570 0 0 {name=p75 lab=gp}
C {lab_pin.sym} 900 630 0 0 {name=p76 lab=vss}
T {wire estimate} 840 650 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=Cw_gn m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 570 0 0 {name=p77 lab=gn}
C {lab_pin.sym} 1200 630 0 0 {name=p78 lab=vss}
T {wire estimate} 1140 650 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 570 0 0 {name=p79 lab=tail}
C {lab_pin.sym} 1500 630 0 0 {name=p80 lab=vss}
T {wire estimate} 1440 650 0 0 0.2 0.2 {}
