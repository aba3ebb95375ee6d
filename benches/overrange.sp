* whisar overrange: an out-of-range conversion and the conversion after it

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

* Input 50 mV below vss (side = -1) or above vref (side = 1), then next_lsb
* The step comes at 8 us, in the bit trials of the first conversion, long
* after its sampling ended at 4.5 us and well before the second samples.
vinput input 0 pwl(0 {vdd/2 + side*(vdd/2 + 0.05)} 8u {vdd/2 + side*(vdd/2 + 0.05)}
+ 8.01u {next_lsb*vdd/256})
rinput input vin 10k

* Clock, reset and start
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

* Solver settings, as in the convert bench
.include benches/timepoints.inc
.option klu

* Two conversions, stopped just after the second done
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save done data7 data6 data5 data4 data3 data2 data1 data0 vdd vin xadc.xfront.top
tran 1n 22.8u 0 50n
let top = v(xadc.xfront.top)
wrdata overrange.dat done data7 data6 data5 data4 data3 data2 data1 data0 vdd vin top
.endc

.end
