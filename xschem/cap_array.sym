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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
L 7 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=top dir=inout}
T {top} 5 -35 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b7 dir=inout}
T {b7} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=b6 dir=inout}
T {b6} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=b5 dir=inout}
T {b5} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=b4 dir=inout}
T {b4} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=b3 dir=inout}
T {b3} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=b2 dir=inout}
T {b2} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=b1 dir=inout}
T {b1} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=b0 dir=inout}
T {b0} -55 144 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=bt dir=inout}
T {bt} -55 164 0 0 0.2 0.2 {}
L 7 0 220 0 240 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
T {vss} 5 200 0 0 0.2 0.2 {}
T {@symname} -55 225 0 0 0.2 0.2 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
