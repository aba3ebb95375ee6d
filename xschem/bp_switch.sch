v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Widths come from the level above, per bit, and scale with the bit's capacitance.} -300 -260 0 0 0.4 0.4 {}
T {The ground-switch gate is named gnd_on because ngspice reads any node named gnd as node 0,
even a subcircuit port. The level above connects by position.} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=bot}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vref}
C {iopin.sym} -300 120 0 0 {name=p3 lab=trk}
C {iopin.sym} -300 160 0 0 {name=p4 lab=trk_b}
C {iopin.sym} -300 200 0 0 {name=p5 lab=ref_b}
C {iopin.sym} -300 240 0 0 {name=p6 lab=gnd_on}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTN
W=\{wtn\}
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
C {lab_pin.sym} 20 -30 0 1 {name=l_mtn_t sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 0 0 0 {name=l_mtn_g sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 0 0 1 {name=l_mtn_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l_mtn_s sig_type=std_logic lab=vin}
T {Input gate N. LVT because a standard
device gives about 290 kOhm*um at
mid-range at ss_cold, LVT about 18.} 60 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MTP
W=\{wtp\}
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
C {lab_pin.sym} 20 170 0 1 {name=l_mtp_t sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l_mtp_g sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 20 200 0 1 {name=l_mtp_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l_mtp_s sig_type=std_logic lab=bot}
T {Input gate P. LVT for the same reason,
L = 0.35 is the kit minimum for
pfet_01v8_lvt.} 60 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MP
W=\{wp\}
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
C {lab_pin.sym} 420 -30 0 1 {name=l_mp_t sig_type=std_logic lab=vref}
C {lab_pin.sym} 380 0 0 0 {name=l_mp_g sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 420 0 0 1 {name=l_mp_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l_mp_s sig_type=std_logic lab=bot}
T {Trial switch to vref. HVT because a
standard PMOS at L = 0.15 leaks 54 nA/um
at ff_hot, which through the 10 kOhm
source lifts the sampled input by 3 LSB;
HVT leaks 0.09 nA/um. wp = 4.7 wn gives
the N switch's on-resistance, so the
array's series resistance does not
depend on the code, and a bit settles
with the same time constant whichever
way it goes. Bit 7 alone takes a wider
PMOS, set in the level above.} 460 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN
W=\{wn\}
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
C {lab_pin.sym} 420 170 0 1 {name=l_mn_t sig_type=std_logic lab=bot}
C {lab_pin.sym} 380 200 0 0 {name=l_mn_g sig_type=std_logic lab=gnd_on}
C {lab_pin.sym} 420 200 0 1 {name=l_mn_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l_mn_s sig_type=std_logic lab=vss}
T {Trial switch to ground. wn scales with
the bit's capacitance down to the
0.42 floor.} 460 140 0 0 0.3 0.3 {}
