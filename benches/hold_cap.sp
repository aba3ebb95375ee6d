* whisar hold_cap: capacitance of the hold node and the top plate as sampled at F1

.include spice/whisar_frontend.spice

* Supplies and references
vsupply vdd 0 {vdd}
rground vss 0 1
vreference vref 0 {vdd}
vcommon vcm 0 {vdd/2}
vinput vin 0 {vdd/2}

* Front end just after F1
* The reset switches and the hold node's reference copy are open, the bottom
* plates still track the input and the comparator is in precharge.
xfront vdd vss vref vcm vin vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 above above_b whisar_frontend
cabove above 0 2f

* DC level of the reference copy
* It floats once sampled, so 100 MOhm to vref gives it the sampled level and
* changes its 3 pF's impedance at 1 MHz by under 0.1%.
rlevel_copy xfront.xhold.vref_copy vref 100meg

* Probe sources on the hold node and the top plate
* Every other node is driven or floats as after F1, so each probe's current
* gives the capacitance whose kT/C the node keeps. Half of cap_hold's units
* sit in series with the floating reference copy, so the hold node's figure
* is below the top plate's.
vprobe_hold xfront.hold 0 dc {vdd/2} ac 1
vprobe_top xfront.top 0 dc {vdd/2} ac 0

.control
set num_threads=1
let scale = 1e15 / (2 * pi * 1e6)

* Measure the hold node
ac lin 1 1e6 1e6
let c_hold_ff = mag(i(vprobe_hold)) * scale
set c_hold_ff = "$&c_hold_ff"

* Measure the top plate
alter vprobe_hold acmag = 0
alter vprobe_top acmag = 1
ac lin 1 1e6 1e6
let c_top_ff = mag(i(vprobe_top)) * scale
echo "c_hold_ff = $c_hold_ff"
echo "c_top_ff = $&c_top_ff"
.endc

.end
