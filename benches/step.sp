* whisar step: a near full-scale input step at any point of a conversion

.include spice/whisar_frontend.spice
.include spice/whisar_adc.spice

* Defaults, which each run's own parameters override
* step_ohms is the input source resistance. direction = 1 steps up from 50 mV
* below vss to 254.5 LSB, and -1 steps down from 50 mV above vref to 1.5 LSB.
* idle = 0 holds start high and steps step_delay_us after the first done (R0
* of the second conversion), anywhere from the first conversion's bit trials
* to the second's. idle = 1 steps while the converter idles with start low
* and then raises start. until_done = 0 stops 0.2 us after the F1 that
* follows the step, and 1 runs on to the done of that conversion. The default
* delay steps in bit 0's trial, so the plates jump from their trial levels to
* the new input at R0. restart = 1 asserts rst_n from 8.25 us to 9.25 us,
* inside the first conversion, and restart = 2 lets start fall at 8.25 us and
* rise again at 13.3 us, so tracking restarts on the reset or at the done
* after start fell. Both want the step before 8.25 us (step_delay_us = -5).
.param step_ohms=10k direction=1 idle=0 step_delay_us=-0.75 until_done=1 restart=0

* Event times
* The first F1 falls at 4 us and the first done rises at 12.5 us with start
* held high, and every ten clocks after. With idle = 1 the step comes after
* the reset synchroniser lets go (1.5 us) and start rises 50 ns later, so F1
* falls at 6 us and done at 14.5 us. restart = 2 moves the F1 after the step
* by 3 us. The expressions are written without spaces because signoff takes
* only the first word after an equals sign when it looks for the parameters
* that a deck uses.
.param step_time={idle*1.75u+(1-idle)*(12.5u+step_delay_us*1u)}
.param first_f1={4u+idle*2u}
.param next_f1={first_f1+10u*ceil((step_time-first_f1)/10u)+(restart==2)*3u}
.param stop_time={next_f1+0.2u+until_done*8.6u}
.csparam stop_time={stop_time}

* Supplies and references through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vreference reference 0 {vdd}
rreference reference vref 100
vcommon common 0 {vdd/2}
rcommon common vcm 1k

* Input step with a multiplexer's 2 ns edge
vinput input 0 pwl(0 {vdd/2 - direction*(vdd/2 + 0.05)} {step_time} {vdd/2 - direction*(vdd/2 + 0.05)}
+ {step_time + 2n} {(128 + direction*126.5)*vdd/256})
rinput input vin {step_ohms}

* Clock, reset and start
vclock clock 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock clk 50
vreset reset 0 pwl(0 0 0.25u 0 0.255u {vdd} 8.25u {vdd} 8.255u {restart==1?0:vdd} 9.25u {restart==1?0:vdd} 9.255u {vdd})
rreset reset rst_n 50
vstart start_source 0 pwl(0 {(1 - idle)*vdd} 1.8u {(1 - idle)*vdd} 1.805u {vdd} 8.25u {vdd} 8.255u {restart==2?0:vdd}
+ 13.3u {restart==2?0:vdd} 13.305u {vdd})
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
save done data7 data6 data5 data4 data3 data2 data1 data0 vdd vss input vin common
save xadc.tp_on xadc.xfront.top xadc.xfront.hold
save xadc.xfront.b7 xadc.xfront.b6 xadc.xfront.b5 xadc.xfront.b4 xadc.xfront.b3
save xadc.xfront.b2 xadc.xfront.b1 xadc.xfront.b0 xadc.xfront.bt
tran 1n $&stop_time 0 50n
let top = v(xadc.xfront.top)
let hold = v(xadc.xfront.hold)
let tp_on = v(xadc.tp_on)
let b7 = v(xadc.xfront.b7)
let b6 = v(xadc.xfront.b6)
let b5 = v(xadc.xfront.b5)
let b4 = v(xadc.xfront.b4)
let b3 = v(xadc.xfront.b3)
let b2 = v(xadc.xfront.b2)
let b1 = v(xadc.xfront.b1)
let b0 = v(xadc.xfront.b0)
let bt = v(xadc.xfront.bt)
wrdata step.dat done data7 data6 data5 data4 data3 data2 data1 data0 vdd vss input vin common
+ tp_on top hold b7 b6 b5 b4 b3 b2 b1 b0 bt
.endc

.end
