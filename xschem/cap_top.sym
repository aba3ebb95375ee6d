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
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=cap dir=inout}
T {cap} -55 4 0 0 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {vss} 55 4 0 1 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
