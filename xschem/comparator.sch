v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch} -300 -720 0 0 0.5 0.5 {}
T {It evaluates while clk is high and precharges xp, xn, lp and ln while clk is low.
above is high when inp is above inn. No current flows after a decision or during reset.} -300 -660 0 0 0.25 0.25 {}
T {The lp and ln inputs of each NAND sit next to vss. With them on top of the stack the
gate load on lp and ln followed the stored state and gave about 1.8 mV of hysteresis.} 1000 -660 0 0 0.25 0.25 {}
C {ipin.sym} -300 -500 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 -460 0 0 {name=p1 lab=inn}
C {ipin.sym} -300 -420 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -380 0 0 {name=p3 lab=above}
C {opin.sym} -300 -340 0 0 {name=p4 lab=above_b}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=Mrxp
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 20 -550 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -490 2 0 {name=l2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -520 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -520 0 0 {name=l4 sig_type=std_logic lab=clk}
T {Mrxp 0.5/0.15: precharge within a few ns, light clock load} 110 -530 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=Mrlp
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 20 -410 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -350 2 0 {name=l6 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 -380 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -380 0 0 {name=l8 sig_type=std_logic lab=clk}
T {Mrlp 0.5/0.15: precharge within a few ns, light clock load} 110 -390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mpp
L=0.5
W=1
nf=1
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
C {lab_pin.sym} 20 -270 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -210 2 0 {name=l10 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 -240 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l12 sig_type=std_logic lab=ln}
T {Mpp 1/0.5: L = 0.5 for matching; off until the outputs fall by |Vtp|} 110 -250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mnp
L=0.5
W=1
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
C {lab_pin.sym} 20 -130 2 0 {name=l13 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 -70 2 0 {name=l14 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -100 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l16 sig_type=std_logic lab=ln}
T {Mnp 1/0.5: L = 0.5 keeps its mismatch small once divided by the pair gain} 110 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=Minp
L=1
W=10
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
C {lab_pin.sym} 20 10 2 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 70 2 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 40 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l20 sig_type=std_logic lab=inp}
T {Minp 10/1: 10 um2 a device keeps offset sigma under 0.5 LSB; larger adds kickback} 110 30 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=Mtail
L=0.5
W=1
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
C {lab_pin.sym} 280 150 2 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 210 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 180 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 180 0 0 {name=l24 sig_type=std_logic lab=clk}
T {Mtail 1/0.5: limits the pair current: longer integration, lower noise and energy} 370 170 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -520 0 0 {name=Mrxn
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 540 -550 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -490 2 0 {name=l26 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 -520 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -520 0 0 {name=l28 sig_type=std_logic lab=clk}
T {Mrxn 0.5/0.15: precharge within a few ns, light clock load} 630 -530 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -380 0 0 {name=Mrln
L=0.15
W=0.5
nf=1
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
C {lab_pin.sym} 540 -410 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -350 2 0 {name=l30 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 -380 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -380 0 0 {name=l32 sig_type=std_logic lab=clk}
T {Mrln 0.5/0.15: precharge within a few ns, light clock load} 630 -390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=Mpn
L=0.5
W=1
nf=1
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
C {lab_pin.sym} 540 -270 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -210 2 0 {name=l34 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 -240 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -240 0 0 {name=l36 sig_type=std_logic lab=lp}
T {Mpn 1/0.5: L = 0.5 for matching; off until the outputs fall by |Vtp|} 630 -250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=Mnn
L=0.5
W=1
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
C {lab_pin.sym} 540 -130 2 0 {name=l37 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 -70 2 0 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 -100 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -100 0 0 {name=l40 sig_type=std_logic lab=lp}
T {Mnn 1/0.5: L = 0.5 keeps its mismatch small once divided by the pair gain} 630 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 40 0 0 {name=Minn
L=1
W=10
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
C {lab_pin.sym} 540 10 2 0 {name=l41 sig_type=std_logic lab=xn}
C {lab_pin.sym} 540 70 2 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 40 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 40 0 0 {name=l44 sig_type=std_logic lab=inn}
T {Minn 10/1: 10 um2 a device keeps offset sigma under 0.5 LSB; larger adds kickback} 630 30 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=Msp1
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1120 -410 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -350 2 0 {name=l46 sig_type=std_logic lab=above}
C {lab_pin.sym} 1120 -380 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -380 0 0 {name=l48 sig_type=std_logic lab=lp}
T {Msp1 0.42/0.15: minimum; drives one flip-flop D pin and 10 fF} 1210 -390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=Msp2
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1120 -270 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -210 2 0 {name=l50 sig_type=std_logic lab=above}
C {lab_pin.sym} 1120 -240 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -240 0 0 {name=l52 sig_type=std_logic lab=above_b}
T {Msp2 0.42/0.15: minimum; drives one flip-flop D pin and 10 fF} 1210 -250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=Msn2
L=0.15
W=0.42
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
C {lab_pin.sym} 1120 -130 2 0 {name=l53 sig_type=std_logic lab=above}
C {lab_pin.sym} 1120 -70 2 0 {name=l54 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1120 -100 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -100 0 0 {name=l56 sig_type=std_logic lab=above_b}
T {Msn2 0.42/0.15: minimum; drives one flip-flop D pin and 10 fF} 1210 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=Msn1
L=0.15
W=0.42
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
C {lab_pin.sym} 1120 10 2 0 {name=l57 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1120 70 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 40 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 40 0 0 {name=l60 sig_type=std_logic lab=lp}
T {Msn1 0.42/0.15: minimum; next to vss so its gate load does not depend on the stored state} 1210 30 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -380 0 0 {name=Mrp1
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1640 -410 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -350 2 0 {name=l62 sig_type=std_logic lab=above_b}
C {lab_pin.sym} 1640 -380 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -380 0 0 {name=l64 sig_type=std_logic lab=ln}
T {Mrp1 0.42/0.15: minimum; drives one flip-flop D pin and 10 fF} 1730 -390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -240 0 0 {name=Mrp2
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1640 -270 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -210 2 0 {name=l66 sig_type=std_logic lab=above_b}
C {lab_pin.sym} 1640 -240 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -240 0 0 {name=l68 sig_type=std_logic lab=above}
T {Mrp2 0.42/0.15: minimum; drives one flip-flop D pin and 10 fF} 1730 -250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -100 0 0 {name=Mrn2
L=0.15
W=0.42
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
C {lab_pin.sym} 1640 -130 2 0 {name=l69 sig_type=std_logic lab=above_b}
C {lab_pin.sym} 1640 -70 2 0 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1640 -100 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -100 0 0 {name=l72 sig_type=std_logic lab=above}
T {Mrn2 0.42/0.15: minimum; drives one flip-flop D pin and 10 fF} 1730 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 40 0 0 {name=Mrn1
L=0.15
W=0.42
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
C {lab_pin.sym} 1640 10 2 0 {name=l73 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1640 70 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 40 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 40 0 0 {name=l76 sig_type=std_logic lab=ln}
T {Mrn1 0.42/0.15: minimum; next to vss so its gate load does not depend on the stored state} 1730 30 0 0 0.16 0.16 {}
