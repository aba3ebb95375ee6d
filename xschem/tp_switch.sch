v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=cap}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vcm}
C {iopin.sym} -300 80 0 0 {name=p2 lab=tp_on}
C {iopin.sym} -300 120 0 0 {name=p3 lab=tp_on_b}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRESET
W=4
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
C {lab_pin.sym} 20 -30 0 1 {name=l_mreset_t sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 0 0 0 {name=l_mreset_g sig_type=std_logic lab=tp_on}
C {lab_pin.sym} 20 0 0 1 {name=l_mreset_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l_mreset_s sig_type=std_logic lab=vcm}
T {Reset switch. LVT for Vcm at 0.81 V with body effect
at ss_cold (about 4.4 kOhm, 28 ns on 5.2 pF with the
1 kOhm vcm source). 4 um rather than 10 keeps the
injection and the off leakage at ff_hot 3 to 7 times lower.} 60 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MRESETP
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l_mresetp_t sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 480 0 0 {name=l_mresetp_g sig_type=std_logic lab=tp_on_b}
C {lab_pin.sym} 20 480 0 1 {name=l_mresetp_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l_mresetp_s sig_type=std_logic lab=vcm}
T {Restart PMOS beside the reset NMOS. Above vcm the NMOS
saturates with vdd/2 of gate drive, while this device's drive
grows with the plate, so a full-scale input step while
tracking cannot lift the plate past vdd. 8 um keeps the top
plate 0.24 V under vdd at ss with low passives from 50 Ohm.
Standard Vt, because it only has to conduct far above vcm
and must leak little at ff_hot. Gate on tp_on_b, so it opens
last at F1, a few ns after the NMOS, alike on both inputs.} 60 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MDUMMY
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l_mdummy_t sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 240 0 0 {name=l_mdummy_g sig_type=std_logic lab=tp_on_b}
C {lab_pin.sym} 20 240 0 1 {name=l_mdummy_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l_mdummy_s sig_type=std_logic lab=cap}
T {Half-width dummy on the capacitor side only. tp_on_b
must rise after tp_on falls, or it takes back charge
while the reset switch still conducts.} 60 180 0 0 0.3 0.3 {}
