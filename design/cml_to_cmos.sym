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
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {vss} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
L 4 -100 0 -80 0 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inp dir=in}
L 4 -100 30 -80 30 {}
T {inp} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
L 4 80 -60 100 -60 {}
T {out} 75 -66 0 1 0.2 0.2 {}
