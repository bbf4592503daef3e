v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
L 4 -100 -70 -80 -70 {}
T {vdd} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ibias dir=inout}
L 4 -100 -10 -80 -10 {}
T {ibias} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clkp dir=in}
L 4 -100 20 -80 20 {}
T {clkp} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=clkn dir=in}
L 4 -100 50 -80 50 {}
T {clkn} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
L 4 80 -30 100 -30 {}
T {outp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out}
L 4 80 0 100 0 {}
T {outn} 75 -6 0 1 0.2 0.2 {}
