v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=enable}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=band0}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=band3}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=outp}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=outn}
T {Cross-coupled NMOS LC core, tank at vdd through the external coil} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gm 9.4 mS at 1.2 mA, about 3x the tank loss, and sustains at slow with the bias 35% low} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {matches M1} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.5u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=gate_tail}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {48 x M4, 2.40 mA tail; long L for output resistance} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} -420 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} -380 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=l16 lab=vss}
T {diode for the 50 uA bias} -360 210 0 0 0.2 0.2 {}
C {capa.sym} 300 350 0 0 {name=Cw_tail m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 320 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 300 380 0 0 {name=l18 lab=vss}
T {wire estimate} 330 360 0 0 0.2 0.2 {}
T {Tail gate filter: pole 16.0 to 46.6 kHz over the corners and crossings (25.4 at tt), time constant 3.4 to 10.0 us, from the start-up's AC run from ibias (hand runs on the working tree after commit fc01ec7); the loop bandwidth is 2.4 to 3.1 MHz} -1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 150 0 0 {name=R1 w=0.5e-6 l=185e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 120 0 0 {name=l201 lab=ibias}
C {lab_pin.sym} -200 180 0 0 {name=l202 lab=gate_tail}
T {600 kOhm at tt (DC hand run of the kit model): with C1 a 6.3 us time constant; its own 0.1 uV/rtHz falls with the pole} -170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 300 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l300 lab=gate_tail}
C {lab_pin.sym} -200 330 0 0 {name=l301 lab=vss}
T {10 pF MIM: linear and still a short at twice the tank frequency, where a MOS capacitor's channel is not; no gate leakage into R1} -170 310 0 0 0.2 0.2 {}
T {Start-up bypass: shorts R1 while disabled and until the timer releases it after the enable. No device that is off when enabled has a voltage across it on gate_tail, so only the tail's own gate leaks into R1} -1400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 400 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 0 {name=l207 lab=ibias}
C {lab_pin.sym} -70 400 0 0 {name=l208 lab=bypass}
C {lab_pin.sym} -30 430 0 0 {name=l209 lab=gate_tail}
C {lab_pin.sym} -30 400 0 0 {name=l210 lab=vss}
T {n side of the bypass; under 0.5 V of drive at slow, so the p side carries the end of the charge} -10 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 700 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 670 0 0 {name=l211 lab=ibias}
C {lab_pin.sym} -70 700 0 0 {name=l212 lab=bypass_b}
C {lab_pin.sym} -30 730 0 0 {name=l213 lab=gate_tail}
C {lab_pin.sym} -30 700 0 0 {name=l214 lab=ibias}
T {p side, its well on ibias so it has no body effect} -10 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1400 550 0 0 {name=R20 w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 520 0 0 {name=l215 lab=enable}
C {lab_pin.sym} -1400 580 0 0 {name=l216 lab=timer}
T {272 to 342 kOhm of rppd with C20: releases 0.87 to 1.33 us after the enable over the corners and crossings (1.08 at tt), at least 0.77 us before the first search window at 2.10 us (hand runs on the working tree after commit fc01ec7). rppd because 100 um of rhigh with this C20 released at 0.63 us at ff, 1.14 V, 125 C and at 1.79 us at ss, 1.14 V, -40 C} -1370 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1400 750 0 0 {name=C20 model=cap_cmim w=56.5e-6 l=56.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 720 0 0 {name=l217 lab=timer}
C {lab_pin.sym} -1400 780 0 0 {name=l218 lab=vss}
T {4.8 pF MIM to vss, which does not leak while M43 holds the timer low. The thin-oxide MOS capacitor it replaces (M42, 400 um2) leaked 106 nA through M43 at ff, 1.14 V, 125 C (design review)} -1380 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 750 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 720 0 0 {name=l221 lab=timer}
C {lab_pin.sym} -1120 750 0 0 {name=l222 lab=enable_b}
C {lab_pin.sym} -1080 780 0 0 {name=l223 lab=vss}
C {lab_pin.sym} -1080 750 0 0 {name=l224 lab=vss}
T {empties the timer while disabled, which turns the bypass on} -1080 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 700 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 670 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} -820 700 0 0 {name=l230 lab=timer}
C {lab_pin.sym} -780 730 0 0 {name=l231 lab=bypass}
C {lab_pin.sym} -780 700 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 850 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 820 0 0 {name=l237 lab=bypass}
C {lab_pin.sym} -620 850 0 0 {name=l238 lab=timer}
C {lab_pin.sym} -580 880 0 0 {name=l239 lab=vss}
C {lab_pin.sym} -580 850 0 0 {name=l240 lab=vss}
T {bypass = not timer, so on while disabled} -780 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -420 700 0 0 {name=l242 lab=bypass}
C {lab_pin.sym} -380 730 0 0 {name=l243 lab=bypass_b}
C {lab_pin.sym} -380 700 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 850 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 820 0 0 {name=l245 lab=bypass_b}
C {lab_pin.sym} -420 850 0 0 {name=l246 lab=bypass}
C {lab_pin.sym} -380 880 0 0 {name=l247 lab=vss}
C {lab_pin.sym} -380 850 0 0 {name=l248 lab=vss}
T {bypass_b for the p side} -380 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 550 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 520 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} -70 550 0 0 {name=l28 lab=enable_b}
C {lab_pin.sym} -30 580 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -30 550 0 0 {name=l30 lab=vss}
T {grounds the diode when disabled, and the gate through the bypass; it then sinks the bias cell's 32 to 88 uA, and the tail leaks under 5 uA (every corner and crossing, hand runs on the working tree after commit fc01ec7). 10 um holds the diode at 2 to 7 mV. Its off leakage lands on the 2 kOhm diode, not on gate_tail behind R1, where a 1 um pull-down moved the tank 1.7 MHz at ff, 1.14 V, 125 C} -10 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -420 400 0 0 {name=l32 lab=enable}
C {lab_pin.sym} -380 430 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} -380 400 0 0 {name=l34 lab=vdd}
T {enable inverter} -360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 550 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 520 0 0 {name=l35 lab=enable_b}
C {lab_pin.sym} -420 550 0 0 {name=l36 lab=enable}
C {lab_pin.sym} -380 580 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -380 550 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M9 l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 680 0 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 720 30 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 720 0 0 0 {name=l42 lab=vctrl}
T {source, drain and well on vctrl, 2.4 band steps over 0.30 to 0.85 V at tt} 740 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M10 l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 1020 30 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 1020 0 0 0 {name=l46 lab=vctrl}
T {matches M9} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 250 0 0 {name=C11 model=cap_cmim w=24.44e-6 l=24.44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 220 0 0 {name=l165 lab=vctrl}
C {lab_pin.sym} 850 280 0 0 {name=l166 lab=vss}
T {0.9 pF well decoupling beside the varactors, counted in the loop's C3, as large as the phase margin allows; ripple at twice the tank frequency 16 mV p-p at tt} 880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C2 model=cap_cmim w=9.36e-6 l=9.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l48 lab=outn}
T {133 fF across the tank, sets the span with the prescaler and buffer loads} 1330 10 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw_outp m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -30 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1500 30 0 0 {name=l50 lab=vss}
T {wire estimate, 50 um to the coil} 1530 10 0 0 0.2 0.2 {}
C {capa.sym} 1700 0 0 0 {name=Cw_outn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 -30 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1700 30 0 0 {name=l52 lab=vss}
T {wire estimate, 50 um to the coil} 1730 10 0 0 0.2 0.2 {}
T {Band bank: a set bit opens its switch, so a higher code gives a higher frequency} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=band0}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=switch0}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=vdd}
T {inverter} 40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l57 lab=switch0}
C {lab_pin.sym} -20 1050 0 0 {name=l58 lab=band0}
C {lab_pin.sym} 20 1080 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 1050 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l62 lab=switch0}
C {lab_pin.sym} 320 930 0 0 {name=l63 lab=release0}
C {lab_pin.sym} 320 900 0 0 {name=l64 lab=vdd}
T {drives the bank bias resistors} 340 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=l65 lab=release0}
C {lab_pin.sym} 280 1050 0 0 {name=l66 lab=switch0}
C {lab_pin.sym} 320 1080 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 1050 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C3 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 600 930 0 0 {name=l70 lab=bank_p0}
T {17 fF} 630 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C4 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 800 930 0 0 {name=l72 lab=bank_n0}
T {17 fF} 830 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M15 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l73 lab=bank_p0}
C {lab_pin.sym} 580 1100 0 0 {name=l74 lab=switch0}
C {lab_pin.sym} 620 1130 0 0 {name=l75 lab=bank_n0}
C {lab_pin.sym} 620 1100 0 0 {name=l76 lab=vss}
T {65 Ohm on, branch Q near 45 at 6.1 GHz} 640 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l77 lab=bank_p0}
C {lab_pin.sym} 1000 930 0 0 {name=l78 lab=release0}
T {21 kOhm, holds the open switch reverse biased} 1030 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l79 lab=bank_n0}
C {lab_pin.sym} 1200 930 0 0 {name=l80 lab=release0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l82 lab=band1}
C {lab_pin.sym} 1420 930 0 0 {name=l83 lab=switch1}
C {lab_pin.sym} 1420 900 0 0 {name=l84 lab=vdd}
T {inverter} 1440 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 0 {name=l85 lab=switch1}
C {lab_pin.sym} 1380 1050 0 0 {name=l86 lab=band1}
C {lab_pin.sym} 1420 1080 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1420 1050 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1680 900 0 0 {name=l90 lab=switch1}
C {lab_pin.sym} 1720 930 0 0 {name=l91 lab=release1}
C {lab_pin.sym} 1720 900 0 0 {name=l92 lab=vdd}
T {drives the bank bias resistors} 1740 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1050 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1020 0 0 {name=l93 lab=release1}
C {lab_pin.sym} 1680 1050 0 0 {name=l94 lab=switch1}
C {lab_pin.sym} 1720 1080 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1720 1050 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C5 model=cap_cmim w=4.67e-6 l=4.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 2000 930 0 0 {name=l98 lab=bank_p1}
T {33 fF} 2030 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=C6 model=cap_cmim w=4.67e-6 l=4.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 2200 930 0 0 {name=l100 lab=bank_n1}
T {33 fF} 2230 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=M23 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l101 lab=bank_p1}
C {lab_pin.sym} 1980 1100 0 0 {name=l102 lab=switch1}
C {lab_pin.sym} 2020 1130 0 0 {name=l103 lab=bank_n1}
C {lab_pin.sym} 2020 1100 0 0 {name=l104 lab=vss}
T {32 Ohm on, branch Q near 45 at 6.1 GHz} 2040 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l105 lab=bank_p1}
C {lab_pin.sym} 2400 930 0 0 {name=l106 lab=release1}
T {21 kOhm, holds the open switch reverse biased} 2430 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 900 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 870 0 0 {name=l107 lab=bank_n1}
C {lab_pin.sym} 2600 930 0 0 {name=l108 lab=release1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2780 900 0 0 {name=l110 lab=band2}
C {lab_pin.sym} 2820 930 0 0 {name=l111 lab=switch2}
C {lab_pin.sym} 2820 900 0 0 {name=l112 lab=vdd}
T {inverter} 2840 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1050 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1020 0 0 {name=l113 lab=switch2}
C {lab_pin.sym} 2780 1050 0 0 {name=l114 lab=band2}
C {lab_pin.sym} 2820 1080 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2820 1050 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 900 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 3080 900 0 0 {name=l118 lab=switch2}
C {lab_pin.sym} 3120 930 0 0 {name=l119 lab=release2}
C {lab_pin.sym} 3120 900 0 0 {name=l120 lab=vdd}
T {drives the bank bias resistors} 3140 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1050 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1020 0 0 {name=l121 lab=release2}
C {lab_pin.sym} 3080 1050 0 0 {name=l122 lab=switch2}
C {lab_pin.sym} 3120 1080 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3120 1050 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 900 0 0 {name=C7 model=cap_cmim w=6.62e-6 l=6.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 870 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 3400 930 0 0 {name=l126 lab=bank_p2}
T {67 fF} 3430 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 900 0 0 {name=C8 model=cap_cmim w=6.62e-6 l=6.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 870 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 3600 930 0 0 {name=l128 lab=bank_n2}
T {67 fF} 3630 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1100 0 0 {name=M31 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1070 0 0 {name=l129 lab=bank_p2}
C {lab_pin.sym} 3380 1100 0 0 {name=l130 lab=switch2}
C {lab_pin.sym} 3420 1130 0 0 {name=l131 lab=bank_n2}
C {lab_pin.sym} 3420 1100 0 0 {name=l132 lab=vss}
T {16 Ohm on, branch Q near 45 at 6.1 GHz} 3440 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 900 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 870 0 0 {name=l133 lab=bank_p2}
C {lab_pin.sym} 3800 930 0 0 {name=l134 lab=release2}
T {21 kOhm, holds the open switch reverse biased} 3830 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 900 0 0 {name=R7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 870 0 0 {name=l135 lab=bank_n2}
C {lab_pin.sym} 4000 930 0 0 {name=l136 lab=release2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4180 900 0 0 {name=l138 lab=band3}
C {lab_pin.sym} 4220 930 0 0 {name=l139 lab=switch3}
C {lab_pin.sym} 4220 900 0 0 {name=l140 lab=vdd}
T {inverter} 4240 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1050 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1020 0 0 {name=l141 lab=switch3}
C {lab_pin.sym} 4180 1050 0 0 {name=l142 lab=band3}
C {lab_pin.sym} 4220 1080 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 4220 1050 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 900 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 870 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 4480 900 0 0 {name=l146 lab=switch3}
C {lab_pin.sym} 4520 930 0 0 {name=l147 lab=release3}
C {lab_pin.sym} 4520 900 0 0 {name=l148 lab=vdd}
T {drives the bank bias resistors} 4540 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1050 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1020 0 0 {name=l149 lab=release3}
C {lab_pin.sym} 4480 1050 0 0 {name=l150 lab=switch3}
C {lab_pin.sym} 4520 1080 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 4520 1050 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4800 900 0 0 {name=C9 model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 870 0 0 {name=l153 lab=outp}
C {lab_pin.sym} 4800 930 0 0 {name=l154 lab=bank_p3}
T {134 fF} 4830 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 900 0 0 {name=C10 model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 870 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 5000 930 0 0 {name=l156 lab=bank_n3}
T {134 fF} 5030 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1100 0 0 {name=M39 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 0 {name=l157 lab=bank_p3}
C {lab_pin.sym} 4780 1100 0 0 {name=l158 lab=switch3}
C {lab_pin.sym} 4820 1130 0 0 {name=l159 lab=bank_n3}
C {lab_pin.sym} 4820 1100 0 0 {name=l160 lab=vss}
T {8 Ohm on, branch Q near 45 at 6.1 GHz} 4840 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 900 0 0 {name=R8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 870 0 0 {name=l161 lab=bank_p3}
C {lab_pin.sym} 5200 930 0 0 {name=l162 lab=release3}
T {21 kOhm, holds the open switch reverse biased} 5230 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 900 0 0 {name=R9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 870 0 0 {name=l163 lab=bank_n3}
C {lab_pin.sym} 5400 930 0 0 {name=l164 lab=release3}
