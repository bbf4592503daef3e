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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vss} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in}
L 4 -100 30 -80 30 {}
T {clk} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 4 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.2 0.2 {}
