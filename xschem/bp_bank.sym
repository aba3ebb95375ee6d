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
L 4 -60 480 60 480 {}
L 4 -60 -20 -60 480 {}
L 4 60 -20 60 480 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=b7 dir=inout}
T {b7} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=b6 dir=inout}
T {b6} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=b5 dir=inout}
T {b5} 55 44 0 1 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=b4 dir=inout}
T {b4} 55 64 0 1 0.2 0.2 {}
L 7 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=b3 dir=inout}
T {b3} 55 84 0 1 0.2 0.2 {}
L 7 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=b2 dir=inout}
T {b2} 55 104 0 1 0.2 0.2 {}
L 7 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=b1 dir=inout}
T {b1} 55 124 0 1 0.2 0.2 {}
L 7 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=b0 dir=inout}
T {b0} 55 144 0 1 0.2 0.2 {}
L 7 60 170 80 170 {}
B 5 77.5 167.5 82.5 172.5 {name=bt dir=inout}
T {bt} 55 164 0 1 0.2 0.2 {}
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
B 5 -82.5 87.5 -77.5 92.5 {name=ref_b7 dir=inout}
T {ref_b7} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ref_b6 dir=inout}
T {ref_b6} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=ref_b5 dir=inout}
T {ref_b5} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=ref_b4 dir=inout}
T {ref_b4} -55 144 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=ref_b3 dir=inout}
T {ref_b3} -55 164 0 0 0.2 0.2 {}
L 7 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=ref_b2 dir=inout}
T {ref_b2} -55 184 0 0 0.2 0.2 {}
L 7 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=ref_b1 dir=inout}
T {ref_b1} -55 204 0 0 0.2 0.2 {}
L 7 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=ref_b0 dir=inout}
T {ref_b0} -55 224 0 0 0.2 0.2 {}
L 7 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=gnd8 dir=inout}
T {gnd8} -55 244 0 0 0.2 0.2 {}
L 7 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=gnd7 dir=inout}
T {gnd7} -55 264 0 0 0.2 0.2 {}
L 7 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=gnd6 dir=inout}
T {gnd6} -55 284 0 0 0.2 0.2 {}
L 7 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=gnd5 dir=inout}
T {gnd5} -55 304 0 0 0.2 0.2 {}
L 7 -80 330 -60 330 {}
B 5 -82.5 327.5 -77.5 332.5 {name=gnd4 dir=inout}
T {gnd4} -55 324 0 0 0.2 0.2 {}
L 7 -80 350 -60 350 {}
B 5 -82.5 347.5 -77.5 352.5 {name=gnd3 dir=inout}
T {gnd3} -55 344 0 0 0.2 0.2 {}
L 7 -80 370 -60 370 {}
B 5 -82.5 367.5 -77.5 372.5 {name=gnd2 dir=inout}
T {gnd2} -55 364 0 0 0.2 0.2 {}
L 7 -80 390 -60 390 {}
B 5 -82.5 387.5 -77.5 392.5 {name=gnd1 dir=inout}
T {gnd1} -55 384 0 0 0.2 0.2 {}
L 7 -80 410 -60 410 {}
B 5 -82.5 407.5 -77.5 412.5 {name=gnd0 dir=inout}
T {gnd0} -55 404 0 0 0.2 0.2 {}
L 7 -80 430 -60 430 {}
B 5 -82.5 427.5 -77.5 432.5 {name=vdd dir=inout}
T {vdd} -55 424 0 0 0.2 0.2 {}
L 7 -80 450 -60 450 {}
B 5 -82.5 447.5 -77.5 452.5 {name=vss dir=inout}
T {vss} -55 444 0 0 0.2 0.2 {}
T {@symname} -30 485 0 0 0.2 0.2 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
