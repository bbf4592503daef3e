v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=pump}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=vctrl}
T {Third-order passive loop filter on rppd and cap_cmim} -600 -700 0 0 0.4 0.4 {}
T {Every MIM has its bottom plate on vss, so its plate parasitic is shorted.} -600 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1a w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=pump}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=series1}
T {R1 unit, 2.5 kOhm, six in series, copied by the pump reference} 30 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1b w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l6 lab=series1}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=series2}
T {R1 unit, 2.5 kOhm, six in series, copied by the pump reference} 230 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1c w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=series2}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=series3}
T {R1 unit, 2.5 kOhm, six in series, copied by the pump reference} 430 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1d w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=series3}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=series4}
T {R1 unit, 2.5 kOhm, six in series, copied by the pump reference} 630 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1e w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l12 lab=series4}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=series5}
T {R1 unit, 2.5 kOhm, six in series, copied by the pump reference} 830 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1f w=1u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=series5}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=zero}
T {R1 unit, 2.5 kOhm, six in series, copied by the pump reference} 1030 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1a model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=zero}
C {lab_pin.sym} 0 330 0 0 {name=l17 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 30 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1b model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l18 lab=zero}
C {lab_pin.sym} 200 330 0 0 {name=l19 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 230 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1c model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l20 lab=zero}
C {lab_pin.sym} 400 330 0 0 {name=l21 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 430 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1d model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=zero}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 630 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C1e model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l24 lab=zero}
C {lab_pin.sym} 800 330 0 0 {name=l25 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 830 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C1f model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l26 lab=zero}
C {lab_pin.sym} 1000 330 0 0 {name=l27 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 1030 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1g model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l28 lab=zero}
C {lab_pin.sym} 1200 330 0 0 {name=l29 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 1230 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C1h model=cap_cmim w=54u l=54u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l30 lab=zero}
C {lab_pin.sym} 1400 330 0 0 {name=l31 lab=vss}
T {C1 unit, 4.38 pF, eight in parallel} 1430 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l32 lab=pump}
C {lab_pin.sym} 0 630 0 0 {name=l33 lab=vss}
T {C2 0.1 pF, the forcing switches and the pump output add about 0.93 pF} 30 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R3 w=1u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l34 lab=pump}
C {lab_pin.sym} 300 630 0 0 {name=l35 lab=vctrl}
T {R3 1 kOhm, pole near 140 MHz with the whole of C3} 330 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3 model=cap_cmim w=8.6u l=8.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 600 630 0 0 {name=l37 lab=vss}
T {C3 0.112 pF, the vco's well decoupling and varactors add about 1 pF} 630 610 0 0 0.2 0.2 {}
