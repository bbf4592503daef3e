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
P 4 5 -80 -20 80 -20 80 40 -80 40 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
T {vss} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pump dir=inout}
T {pump} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
T {vctrl} 75 -6 0 1 0.2 0.2 {}
T {@symname} -40 45 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
