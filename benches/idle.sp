* whisar idle: supply current with start low, the clock running or stopped

.include spice/whisar_frontend.spice
.include spice/whisar_adc.spice

* clock_stopped = 0 runs the clock throughout, 1 stops it low from 4 us on
* and 2 stops it high from 4.5 us on, after reset has settled the logic.
.param clock_stopped=0

* Supplies and references through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vreference reference 0 {vdd}
rreference reference vref 100
vcommon common 0 {vdd/2}
rcommon common vcm 1k
vinput input 0 {127.5*vdd/256}
rinput input vin 10k

* Clock, reset and start
* A stopped clock gives four whole periods and then rests at the pulse's
* first level, so the one stopped high starts high and first falls at 1 us.
vclock clock 0 pulse({clock_stopped == 2 ? vdd : 0} {clock_stopped == 2 ? 0 : vdd}
+ {clock_stopped == 2 ? 1u : 0.5u} 5n 5n 495n 1u {clock_stopped == 0 ? 100 : 4})
rclock clock clk 50
vreset reset 0 pwl(0 0 0.25u 0 0.255u {vdd})
rreset reset rst_n 50
vstart start_source 0 0
rstart start_source start 50

* Converter
xadc vdd vss vref vcm vin clk rst_n start data7 data6 data5 data4 data3 data2 data1 data0 done whisar_adc

* Output loads, as in the convert bench
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
cdone done 0 5f

* Solver settings, as in the convert bench
.include benches/timepoints.inc
.option klu

* Average over whole clock periods well after the clock stops
.control
set num_threads=1
save done supply reference common i(vsupply) i(vreference) i(vcommon) xadc.xfront.top xadc.xfront.hold clk
tran 1n 14u 0 50n
meas tran i_vdd_avg avg i(vsupply) from=6u to=14u
meas tran i_vref_avg avg i(vreference) from=6u to=14u
meas tran i_vcm_avg avg i(vcommon) from=6u to=14u
meas tran done_max_v max v(done) from=1u to=14u
meas tran clk_min_v min v(clk) from=6u to=14u
meas tran clk_max_v max v(clk) from=6u to=14u
meas tran top_min_v min v(xadc.xfront.top) from=6u to=14u
meas tran top_max_v max v(xadc.xfront.top) from=6u to=14u
let vdd_na = -i_vdd_avg * 1e9
let vref_na = -i_vref_avg * 1e9
let vcm_na = -i_vcm_avg * 1e9
let power_nw = (-i_vdd_avg * v(supply)[0] - i_vref_avg * v(reference)[0]) * 1e9
echo "idle_vdd_na = $&vdd_na"
echo "idle_vref_na = $&vref_na"
echo "idle_vcm_na = $&vcm_na"
echo "idle_power_nw = $&power_nw"
.endc

.end
