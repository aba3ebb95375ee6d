* cap_top value: capacitance of the fixed top-plate capacitor at 1 MHz

* Drive the cell's top plate at vcm, bottom plate held
xtop cap vss cap_top
vplate cap 0 dc {vdd/2} ac 1
vbottom vss 0 0

* Drive the schematic's capacitor beside it
* This is the MIM of xschem/cap_top.sch (W = 18 um, L = 19 um), which every
* converter bench has simulated, at the same corner.
xreference reference reference_bottom sky130_fd_pr__cap_mim_m3_1 W=18 L=19 MF=1
vreference reference 0 dc {vdd/2} ac 1
vreference_bottom reference_bottom 0 0

.control
set num_threads=1
ac lin 1 1e6 1e6

* Read both capacitances from the plate currents, in fF
let scale = 1e15 / (2 * pi * 1e6)
let cap_ff = mag(i(vplate)) * scale
let reference_ff = mag(i(vreference)) * scale
let error_pct = 100 * (cap_ff / reference_ff - 1)
echo "cap_ff = $&cap_ff"
echo "reference_ff = $&reference_ff"
echo "error_pct = $&error_pct"
.endc

.end
