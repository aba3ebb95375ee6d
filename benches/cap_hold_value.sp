cap_hold_value: capacitance of the hold node against the array's top plate

* Hold the switches as in the MSB trial
* tp_on_b low keeps the reference copy on vref, so both plates are driven
* through their always-on switches, as the array's plates are through theirs.
xhold hold vref tp_on_b vdd vss cap_hold
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {vdd}
vcontrol tp_on_b 0 0
vprobe hold 0 dc {vdd/2} ac 1

* Build the array's top plate from its 256 units at the same corner
* The extracted array adds 433.7 fF of wiring at every corner: 327.1 fF to its
* bit lines beyond the units, 55.4 fF to vss and 51.3 fF to the substrate
* (signoff sim signoff/cap_array.toml cap_weights at tt, ss_cold and ff_hot).
xunits top 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=256
cwiring top 0 433.7f
vprobe_top top 0 dc {vdd/2} ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6

* Measure both capacitances, in fF
let scale = 1e15 / (2 * pi * 1e6)
let c_hold_ff = mag(i(vprobe)) * scale
let c_array_ff = mag(i(vprobe_top)) * scale
let hold_error_pct = 100 * (c_hold_ff / c_array_ff - 1)
echo "c_hold_ff = $&c_hold_ff"
echo "c_array_ff = $&c_array_ff"
echo "hold_error_pct = $&hold_error_pct"
.endc

.end
