v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=cap dir=inout}
T {cap} 55 4 0 1 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm dir=inout}
T {vcm} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=tp_on dir=inout}
T {tp_on} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=tp_on_b dir=inout}
T {tp_on_b} -55 44 0 0 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 44 0 1 0.2 0.2 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
