v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @wn=0.42 @wp=1.26 @wtn=0.42 @wtp=0.42 @symname wn=@wn wp=@wp wtn=@wtn wtp=@wtp"
template="name=x1 wn=0.42 wp=1.26 wtn=0.42 wtp=0.42"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=bot dir=inout}
T {bot} 55 4 0 1 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vin dir=inout}
T {vin} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vref dir=inout}
T {vref} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=trk dir=inout}
T {trk} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=trk_b dir=inout}
T {trk_b} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ref_b dir=inout}
T {ref_b} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=gnd_on dir=inout}
T {gnd_on} -55 104 0 0 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 44 0 1 0.2 0.2 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
