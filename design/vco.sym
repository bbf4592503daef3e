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
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -170 {}
T {@symname} -60 -200 0 0 0.3 0.3 {}
T {@name} -60 175 0 0 0.2 0.2 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vdd dir=inout}
L 4 -100 -150 -80 -150 {}
T {vdd} -75 -156 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout}
L 4 -100 -120 -80 -120 {}
T {vss} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=ibias dir=inout}
L 4 -100 -90 -80 -90 {}
T {ibias} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=enable dir=in}
L 4 -100 -60 -80 -60 {}
T {enable} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vctrl dir=in}
L 4 -100 -30 -80 -30 {}
T {vctrl} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=band0 dir=in}
L 4 -100 0 -80 0 {}
T {band0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=band1 dir=in}
L 4 -100 30 -80 30 {}
T {band1} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band2 dir=in}
L 4 -100 60 -80 60 {}
T {band2} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=band3 dir=in}
L 4 -100 90 -80 90 {}
T {band3} -75 84 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=inout}
L 4 80 -30 100 -30 {}
T {outp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=inout}
L 4 80 0 100 0 {}
T {outn} 75 -6 0 1 0.2 0.2 {}
