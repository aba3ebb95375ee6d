v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate switch bank: for each bit a transmission gate to vin, a PMOS to vref
and an NMOS to ground. Widths scale with each bit's capacitance, so the plates
settle with one time constant, and bits 3 to bt sit at the width floor.
nf is the number of fingers drawn in layout/bp_bank.tcl.} -300 -520 0 0 0.4 0.4 {}
T {The ground-switch gates are named gnd0 to gnd8 because ngspice reads any node
named gnd as node 0, even a subcircuit port.} -300 -400 0 0 0.3 0.3 {}
T {MTN: LVT because a standard device gives about 290 kOhm*um at mid-range at ss_cold,
LVT about 18. MTP: LVT for the same reason, L = 0.35 is the kit minimum for
pfet_01v8_lvt. MP: HVT because a standard PMOS at L = 0.15 leaks 54 nA/um at ff_hot,
which through the 10 kOhm source lifts the sampled input by 3 LSB; HVT leaks
0.09 nA/um. wp = 4.7 wn gives the N switch's on-resistance, so the array's series
resistance does not depend on the code.} -300 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=b7}
C {iopin.sym} -400 40 0 0 {name=p1 lab=b6}
C {iopin.sym} -400 80 0 0 {name=p2 lab=b5}
C {iopin.sym} -400 120 0 0 {name=p3 lab=b4}
C {iopin.sym} -400 160 0 0 {name=p4 lab=b3}
C {iopin.sym} -400 200 0 0 {name=p5 lab=b2}
C {iopin.sym} -400 240 0 0 {name=p6 lab=b1}
C {iopin.sym} -400 280 0 0 {name=p7 lab=b0}
C {iopin.sym} -400 320 0 0 {name=p8 lab=bt}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vin}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vref}
C {iopin.sym} -400 440 0 0 {name=p11 lab=trk}
C {iopin.sym} -400 480 0 0 {name=p12 lab=trk_b}
C {iopin.sym} -400 520 0 0 {name=p13 lab=ref_b7}
C {iopin.sym} -400 560 0 0 {name=p14 lab=ref_b6}
C {iopin.sym} -400 600 0 0 {name=p15 lab=ref_b5}
C {iopin.sym} -400 640 0 0 {name=p16 lab=ref_b4}
C {iopin.sym} -400 680 0 0 {name=p17 lab=ref_b3}
C {iopin.sym} -400 720 0 0 {name=p18 lab=ref_b2}
C {iopin.sym} -400 760 0 0 {name=p19 lab=ref_b1}
C {iopin.sym} -400 800 0 0 {name=p20 lab=ref_b0}
C {iopin.sym} -400 840 0 0 {name=p21 lab=gnd8}
C {iopin.sym} -400 880 0 0 {name=p22 lab=gnd7}
C {iopin.sym} -400 920 0 0 {name=p23 lab=gnd6}
C {iopin.sym} -400 960 0 0 {name=p24 lab=gnd5}
C {iopin.sym} -400 1000 0 0 {name=p25 lab=gnd4}
C {iopin.sym} -400 1040 0 0 {name=p26 lab=gnd3}
C {iopin.sym} -400 1080 0 0 {name=p27 lab=gnd2}
C {iopin.sym} -400 1120 0 0 {name=p28 lab=gnd1}
C {iopin.sym} -400 1160 0 0 {name=p29 lab=gnd0}
C {iopin.sym} -400 1200 0 0 {name=p30 lab=vdd}
C {iopin.sym} -400 1240 0 0 {name=p31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTN7
W=4
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_mtn7_t sig_type=std_logic lab=b7}
C {lab_pin.sym} -20 0 0 0 {name=l_mtn7_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 0 0 1 {name=l_mtn7_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l_mtn7_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MTP7
W=4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l_mtp7_t sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l_mtp7_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 20 200 0 1 {name=l_mtp7_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l_mtp7_s sig_type=std_logic lab=b7}
T {wtn = wtp = 4 um, scaled with the bit.} 60 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MP7
W=19
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l_mp7_t sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 400 0 0 {name=l_mp7_g sig_type=std_logic lab=ref_b7}
C {lab_pin.sym} 20 400 0 1 {name=l_mp7_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l_mp7_s sig_type=std_logic lab=b7}
T {wp = 19 um, twice its matched 4.7 wn, so near
full scale it holds b7 at vref while the other
plates fall at the MSB trial. Its fingers are
drawn 2.38 um, the grid's nearest to 19/8.} 60 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN7
W=2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 1 {name=l_mn7_t sig_type=std_logic lab=b7}
C {lab_pin.sym} -20 700 0 0 {name=l_mn7_g sig_type=std_logic lab=gnd7}
C {lab_pin.sym} 20 700 0 1 {name=l_mn7_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 730 0 1 {name=l_mn7_s sig_type=std_logic lab=vss}
T {wn = 2 um, half of the 4 um that its capacitance
calls for, so a dropped MSB falls over a few
nanoseconds and does not drag the held plates
far below ground.} 60 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MTN6
W=2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l_mtn6_t sig_type=std_logic lab=b6}
C {lab_pin.sym} 880 0 0 0 {name=l_mtn6_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 920 0 0 1 {name=l_mtn6_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l_mtn6_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MTP6
W=2
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l_mtp6_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 880 200 0 0 {name=l_mtp6_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 920 200 0 1 {name=l_mtp6_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l_mtp6_s sig_type=std_logic lab=b6}
T {wtn = wtp = 2 um, scaled with the bit.} 960 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=MP6
W=9.4
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l_mp6_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 880 400 0 0 {name=l_mp6_g sig_type=std_logic lab=ref_b6}
C {lab_pin.sym} 920 400 0 1 {name=l_mp6_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l_mp6_s sig_type=std_logic lab=b6}
T {wp = 9.4 um = 4.7 x 2 um, matched to the
scaled ground path.} 960 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MN6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 1 {name=l_mn6_t sig_type=std_logic lab=b6}
C {lab_pin.sym} 880 700 0 0 {name=l_mn6_g sig_type=std_logic lab=gnd6}
C {lab_pin.sym} 920 700 0 1 {name=l_mn6_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 730 0 1 {name=l_mn6_s sig_type=std_logic lab=vss}
T {wn = 1 um, half of its scaled 2 um, for the
same reason as bit 7.} 960 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MTN5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l_mtn5_t sig_type=std_logic lab=b5}
C {lab_pin.sym} 1780 0 0 0 {name=l_mtn5_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 1820 0 0 1 {name=l_mtn5_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l_mtn5_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MTP5
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l_mtp5_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 1780 200 0 0 {name=l_mtp5_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 1820 200 0 1 {name=l_mtp5_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l_mtp5_s sig_type=std_logic lab=b5}
T {wtn = wtp = 1 um, scaled with the bit.} 1860 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 400 0 0 {name=MP5
W=4.7
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 1 {name=l_mp5_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 1780 400 0 0 {name=l_mp5_g sig_type=std_logic lab=ref_b5}
C {lab_pin.sym} 1820 400 0 1 {name=l_mp5_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l_mp5_s sig_type=std_logic lab=b5}
T {wp = 4.7 um = 4.7 wn.} 1860 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MN5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 670 0 1 {name=l_mn5_t sig_type=std_logic lab=b5}
C {lab_pin.sym} 1780 700 0 0 {name=l_mn5_g sig_type=std_logic lab=gnd5}
C {lab_pin.sym} 1820 700 0 1 {name=l_mn5_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 730 0 1 {name=l_mn5_s sig_type=std_logic lab=vss}
T {wn = 1 um, scaled with the bit.} 1860 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MTN4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 0 1 {name=l_mtn4_t sig_type=std_logic lab=b4}
C {lab_pin.sym} 2680 0 0 0 {name=l_mtn4_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 2720 0 0 1 {name=l_mtn4_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 30 0 1 {name=l_mtn4_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=MTP4
W=0.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 170 0 1 {name=l_mtp4_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 2680 200 0 0 {name=l_mtp4_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 2720 200 0 1 {name=l_mtp4_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 230 0 1 {name=l_mtp4_s sig_type=std_logic lab=b4}
T {wtn = wtp = 0.5 um, scaled with the bit.} 2760 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 400 0 0 {name=MP4
W=2.35
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2720 370 0 1 {name=l_mp4_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 2680 400 0 0 {name=l_mp4_g sig_type=std_logic lab=ref_b4}
C {lab_pin.sym} 2720 400 0 1 {name=l_mp4_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 430 0 1 {name=l_mp4_s sig_type=std_logic lab=b4}
T {wp = 2.35 um = 4.7 wn.} 2760 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MN4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 670 0 1 {name=l_mn4_t sig_type=std_logic lab=b4}
C {lab_pin.sym} 2680 700 0 0 {name=l_mn4_g sig_type=std_logic lab=gnd4}
C {lab_pin.sym} 2720 700 0 1 {name=l_mn4_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 730 0 1 {name=l_mn4_s sig_type=std_logic lab=vss}
T {wn = 0.5 um, scaled with the bit.} 2760 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MTN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 1 {name=l_mtn3_t sig_type=std_logic lab=b3}
C {lab_pin.sym} 3580 0 0 0 {name=l_mtn3_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 3620 0 0 1 {name=l_mtn3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 30 0 1 {name=l_mtn3_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=MTP3
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 1 {name=l_mtp3_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 3580 200 0 0 {name=l_mtp3_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 3620 200 0 1 {name=l_mtp3_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 230 0 1 {name=l_mtp3_s sig_type=std_logic lab=b3}
T {wtn = wtp = 0.42 um, the LVT minimum.} 3660 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 400 0 0 {name=MP3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3620 370 0 1 {name=l_mp3_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 3580 400 0 0 {name=l_mp3_g sig_type=std_logic lab=ref_b3}
C {lab_pin.sym} 3620 400 0 1 {name=l_mp3_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 430 0 1 {name=l_mp3_s sig_type=std_logic lab=b3}
T {wp = 2 um, about 4.7 x 0.42 um.} 3660 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 670 0 1 {name=l_mn3_t sig_type=std_logic lab=b3}
C {lab_pin.sym} 3580 700 0 0 {name=l_mn3_g sig_type=std_logic lab=gnd3}
C {lab_pin.sym} 3620 700 0 1 {name=l_mn3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 730 0 1 {name=l_mn3_s sig_type=std_logic lab=vss}
T {wn = 0.42 um, the width floor.} 3660 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 0 0 0 {name=MTN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 -30 0 1 {name=l_mtn2_t sig_type=std_logic lab=b2}
C {lab_pin.sym} 4480 0 0 0 {name=l_mtn2_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 4520 0 0 1 {name=l_mtn2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 30 0 1 {name=l_mtn2_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 200 0 0 {name=MTP2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4520 170 0 1 {name=l_mtp2_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 4480 200 0 0 {name=l_mtp2_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 4520 200 0 1 {name=l_mtp2_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 230 0 1 {name=l_mtp2_s sig_type=std_logic lab=b2}
T {wtn = wtp = 0.42 um, the LVT minimum.} 4560 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 400 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 4520 370 0 1 {name=l_mp2_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 4480 400 0 0 {name=l_mp2_g sig_type=std_logic lab=ref_b2}
C {lab_pin.sym} 4520 400 0 1 {name=l_mp2_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 430 0 1 {name=l_mp2_s sig_type=std_logic lab=b2}
T {wp = 2 um, about 4.7 x 0.42 um.} 4560 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 700 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4520 670 0 1 {name=l_mn2_t sig_type=std_logic lab=b2}
C {lab_pin.sym} 4480 700 0 0 {name=l_mn2_g sig_type=std_logic lab=gnd2}
C {lab_pin.sym} 4520 700 0 1 {name=l_mn2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 730 0 1 {name=l_mn2_s sig_type=std_logic lab=vss}
T {wn = 0.42 um, the width floor.} 4560 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 0 0 0 {name=MTN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 -30 0 1 {name=l_mtn1_t sig_type=std_logic lab=b1}
C {lab_pin.sym} 5380 0 0 0 {name=l_mtn1_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 5420 0 0 1 {name=l_mtn1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 30 0 1 {name=l_mtn1_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 200 0 0 {name=MTP1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 170 0 1 {name=l_mtp1_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 5380 200 0 0 {name=l_mtp1_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 5420 200 0 1 {name=l_mtp1_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 230 0 1 {name=l_mtp1_s sig_type=std_logic lab=b1}
T {wtn = wtp = 0.42 um, the LVT minimum.} 5460 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 400 0 0 {name=MP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 5420 370 0 1 {name=l_mp1_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 5380 400 0 0 {name=l_mp1_g sig_type=std_logic lab=ref_b1}
C {lab_pin.sym} 5420 400 0 1 {name=l_mp1_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 430 0 1 {name=l_mp1_s sig_type=std_logic lab=b1}
T {wp = 2 um, about 4.7 x 0.42 um.} 5460 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 700 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 670 0 1 {name=l_mn1_t sig_type=std_logic lab=b1}
C {lab_pin.sym} 5380 700 0 0 {name=l_mn1_g sig_type=std_logic lab=gnd1}
C {lab_pin.sym} 5420 700 0 1 {name=l_mn1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 730 0 1 {name=l_mn1_s sig_type=std_logic lab=vss}
T {wn = 0.42 um, the width floor.} 5460 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 0 0 0 {name=MTN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6320 -30 0 1 {name=l_mtn0_t sig_type=std_logic lab=b0}
C {lab_pin.sym} 6280 0 0 0 {name=l_mtn0_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 6320 0 0 1 {name=l_mtn0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 30 0 1 {name=l_mtn0_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 200 0 0 {name=MTP0
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6320 170 0 1 {name=l_mtp0_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 6280 200 0 0 {name=l_mtp0_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 6320 200 0 1 {name=l_mtp0_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6320 230 0 1 {name=l_mtp0_s sig_type=std_logic lab=b0}
T {wtn = wtp = 0.42 um, the LVT minimum.} 6360 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6300 400 0 0 {name=MP0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 6320 370 0 1 {name=l_mp0_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 6280 400 0 0 {name=l_mp0_g sig_type=std_logic lab=ref_b0}
C {lab_pin.sym} 6320 400 0 1 {name=l_mp0_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6320 430 0 1 {name=l_mp0_s sig_type=std_logic lab=b0}
T {wp = 2 um, about 4.7 x 0.42 um.} 6360 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 700 0 0 {name=MN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 670 0 1 {name=l_mn0_t sig_type=std_logic lab=b0}
C {lab_pin.sym} 6280 700 0 0 {name=l_mn0_g sig_type=std_logic lab=gnd0}
C {lab_pin.sym} 6320 700 0 1 {name=l_mn0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 730 0 1 {name=l_mn0_s sig_type=std_logic lab=vss}
T {wn = 0.42 um, the width floor.} 6360 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 0 0 0 {name=MTNT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 -30 0 1 {name=l_mtnt_t sig_type=std_logic lab=bt}
C {lab_pin.sym} 7180 0 0 0 {name=l_mtnt_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 7220 0 0 1 {name=l_mtnt_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 30 0 1 {name=l_mtnt_s sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 200 0 0 {name=MTPT
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7220 170 0 1 {name=l_mtpt_t sig_type=std_logic lab=vin}
C {lab_pin.sym} 7180 200 0 0 {name=l_mtpt_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 7220 200 0 1 {name=l_mtpt_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7220 230 0 1 {name=l_mtpt_s sig_type=std_logic lab=bt}
T {wtn = wtp = 0.42 um, the LVT minimum.} 7260 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7200 400 0 0 {name=MPT
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 7220 370 0 1 {name=l_mpt_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 7180 400 0 0 {name=l_mpt_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7220 400 0 1 {name=l_mpt_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7220 430 0 1 {name=l_mpt_s sig_type=std_logic lab=bt}
T {wp = 2 um as bit 0. The terminating unit
never goes to vref, so the gate is tied to vdd.} 7260 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 700 0 0 {name=MNT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7220 670 0 1 {name=l_mnt_t sig_type=std_logic lab=bt}
C {lab_pin.sym} 7180 700 0 0 {name=l_mnt_g sig_type=std_logic lab=gnd8}
C {lab_pin.sym} 7220 700 0 1 {name=l_mnt_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 730 0 1 {name=l_mnt_s sig_type=std_logic lab=vss}
T {wn = 0.42 um, the width floor.} 7260 740 0 0 0.3 0.3 {}
