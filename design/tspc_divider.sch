v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-two} -400 -480 0 0 0.5 0.5 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -270 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p6 lab=q}
C {lab_pin.sym} 20 -270 0 0 {name=p7 lab=x1}
C {lab_pin.sym} 20 -300 0 0 {name=p8 lab=vdd}
T {stage 1 p-latch, data side} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=p9 lab=x1}
C {lab_pin.sym} 280 -300 0 0 {name=p10 lab=clk}
C {lab_pin.sym} 320 -270 0 0 {name=p11 lab=a}
C {lab_pin.sym} 320 -300 0 0 {name=p12 lab=vdd}
T {clock side of the p-latch} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=p13 lab=a}
C {lab_pin.sym} 580 -300 0 0 {name=p14 lab=q}
C {lab_pin.sym} 620 -270 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=p16 lab=vss}
T {pulls a low while q is high} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=p18 lab=clk}
C {lab_pin.sym} 920 -270 0 0 {name=p19 lab=b}
C {lab_pin.sym} 920 -300 0 0 {name=p20 lab=vdd}
T {precharges b with clk low} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=p21 lab=b}
C {lab_pin.sym} 1180 -300 0 0 {name=p22 lab=a}
C {lab_pin.sym} 1220 -270 0 0 {name=p23 lab=x2}
C {lab_pin.sym} 1220 -300 0 0 {name=p24 lab=vss}
T {evaluate stack, wide for speed at slow} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=p25 lab=x2}
C {lab_pin.sym} 1480 -300 0 0 {name=p26 lab=clk}
C {lab_pin.sym} 1520 -270 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=p28 lab=vss}
T {evaluate foot} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p30 lab=b}
C {lab_pin.sym} 20 30 0 0 {name=p31 lab=q}
C {lab_pin.sym} 20 0 0 0 {name=p32 lab=vdd}
T {drives q high after b falls} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p33 lab=q}
C {lab_pin.sym} 280 0 0 0 {name=p34 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=p35 lab=x3}
C {lab_pin.sym} 320 0 0 0 {name=p36 lab=vss}
T {stage 3 n-latch clock side} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p37 lab=x3}
C {lab_pin.sym} 580 0 0 0 {name=p38 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p40 lab=vss}
T {stage 3 n-latch data side} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=p42 lab=q}
C {lab_pin.sym} 920 30 0 0 {name=p43 lab=out}
C {lab_pin.sym} 920 0 0 0 {name=p44 lab=vdd}
T {output inverter, drives next clk and wire} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p45 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=p46 lab=q}
C {lab_pin.sym} 1220 30 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p48 lab=vss}
T {output inverter pull-down} 1140 50 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw_q m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 -30 0 0 {name=p49 lab=q}
C {lab_pin.sym} 1500 30 0 0 {name=p50 lab=vss}
T {wire estimate, feedback to MP1 and MN1} 1440 50 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cw_clk m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 270 0 0 {name=p51 lab=clk}
C {lab_pin.sym} 0 330 0 0 {name=p52 lab=vss}
T {wire estimate, clock to four gates} -60 350 0 0 0.2 0.2 {}
C {capa.sym} 300 300 0 0 {name=Cw_out m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 270 0 0 {name=p53 lab=out}
C {lab_pin.sym} 300 330 0 0 {name=p54 lab=vss}
T {wire estimate, about 10 um to the next stage} 240 350 0 0 0.2 0.2 {}
