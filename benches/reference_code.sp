* whisar reference code: one conversion with vdd and vref stepped after F1

.include spice/whisar_frontend.spice
.include spice/whisar_adc.spice

* Reference step and input
* vin_lsb is in LSB of the stepped reference. Its default is the centre of
* the code that 64.5 LSB of the flat supply falls in after the step (63 for
* +1%, 65 for -1%), where a threshold that follows vref reads off by a code.
.param vref_step=0.01
.param vin_lsb={floor(64.5/(1+vref_step))+0.5}

* Supply and reference from one source, stepped between F1 and the MSB decision
* vref equals vdd in the application. The step lands at 4.25 us, in the MSB
* trial between F1 at 4 us and the decision at F2, 5 us, with a 5 ns edge.
vsupply supply 0 pwl(0 {vdd} 4.25u {vdd} 4.255u {vdd*(1+vref_step)})
rsupply supply vdd 1
rreference supply vref 100
rground vss 0 1
vcommon common 0 {vdd/2}
rcommon common vcm 1k
vinput input 0 {vin_lsb*(1+vref_step)*vdd/256}
rinput input vin 10k

* Clock, reset and start, as in the convert bench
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save done data7 data6 data5 data4 data3 data2 data1 data0 supply input vref
save xadc.tp_on xadc.cmp_clk xadc.xfront.top xadc.xfront.hold
tran 1n 12.8u 0 50n
let tp_on = v(xadc.tp_on)
let cmp_clk = v(xadc.cmp_clk)
let top = v(xadc.xfront.top)
let hold = v(xadc.xfront.hold)
wrdata reference_code.dat done data7 data6 data5 data4 data3 data2 data1 data0 supply input
+ vref tp_on cmp_clk top hold
.endc

.end
