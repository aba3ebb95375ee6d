v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Fixed top-plate capacitor} 0 -260 0 0 0.4 0.4 {}
T {About 0.7 pF on the top plate lowers alpha to about 0.85, so the settled
top plate stays about 0.08 vref inside each rail and the plates' switching
transients fit inside it. The same cell loads the hold node, so kickback and
injection stay common mode. c0 (capm) is on the signal node.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=cap}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CTOP model=cap_mim_m3_1 W=18 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_ctop_t sig_type=std_logic lab=cap}
C {lab_pin.sym} 0 30 0 0 {name=l_ctop_b sig_type=std_logic lab=vss}
