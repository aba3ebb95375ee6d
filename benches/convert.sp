* whisar convert: one conversion of vin_lsb at one corner

.include spice/whisar_frontend.spice
.include spice/whisar_adc.spice

* Supplies and references through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vreference reference 0 {vdd}
rreference reference vref 100
vcommon common 0 {vdd/2}
rcommon common vcm 1k
vinput input 0 {vin_lsb*vdd/256}
rinput input vin 10k

* Clock, reset and start
* Rising edges fall at 0.5 us + k us, so the reset release at 0.25 us is a
* quarter period from either edge.
vclock clock 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock clk 50
vreset reset 0 pwl(0 0 0.25u 0 0.255u {vdd})
rreset reset rst_n 50
vstart start_source 0 {vdd}
rstart start_source start 50

* Converter
xadc vdd vss vref vcm vin clk rst_n start data7 data6 data5 data4 data3 data2 data1 data0 done whisar_adc

* Output loads, one flip-flop input and a short wire each
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
cdone done 0 5f

* Solver settings
* The kit cells' internal nodes carry only gate capacitance, and with longer
* steps through a clock edge the solver lands on a flipped latch without
* cause. The timepoint source keeps the steps short where the logic switches.
.include benches/timepoints.inc
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save done data7 data6 data5 data4 data3 data2 data1 data0 vdd xadc.xfront.top xadc.xfront.hold
save xadc.xfront.b7 xadc.xfront.b6 xadc.xfront.b5 xadc.xfront.b4 xadc.xfront.b3
save xadc.xfront.b2 xadc.xfront.b1 xadc.xfront.b0 xadc.xfront.bt
tran 1n 12.8u 0 50n
let top = v(xadc.xfront.top)
let hold = v(xadc.xfront.hold)
wrdata convert.dat done data7 data6 data5 data4 data3 data2 data1 data0 vdd top hold
+ xadc.xfront.b7 xadc.xfront.b6 xadc.xfront.b5 xadc.xfront.b4 xadc.xfront.b3
+ xadc.xfront.b2 xadc.xfront.b1 xadc.xfront.b0 xadc.xfront.bt
.endc

.end
