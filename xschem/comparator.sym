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
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
T {inp} -55 -26 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
T {inn} -55 14 0 0 0.2 0.2 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=clk dir=in}
T {clk} 5 40 0 0 0.2 0.2 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=above dir=out}
T {above} 55 -26 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=above_b dir=out}
T {above_b} 55 14 0 1 0.2 0.2 {}
L 7 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
T {vdd} -15 -55 0 0 0.2 0.2 {}
L 7 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vss dir=inout}
T {vss} 25 -55 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
