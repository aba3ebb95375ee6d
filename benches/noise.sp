* whisar noise: comparator input-referred noise on the front end, .noise estimate

.include spice/whisar_frontend.spice

* Supplies and references
* The reference carries the step that measures the attenuation and the AC
* stimulus that gives the comparator's gain. The timing copy has its own.
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vcommon vcm 0 {vdd/2}
vreference vref 0 dc {vdd} ac 1 pwl(0 {vdd} 2n {vdd} 2.1n {vdd*15/16})
vreference_timing vref_timing 0 {vdd}
vinput vin 0 {vdd/2}

* Front end held at a decision
* Tracking is off, both reset switches are off, bits 7 to 0 are on vref and
* the terminating unit is on ground, as in the last trial of a full-scale
* input.
xfront vdd vss vref vcm vin 0 vdd 0 0 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 0 0 0 vdd vdd above above_b whisar_frontend
cabove above 0 2f

* DC level of the floating nodes
* At DC the reset switches' junctions pull the top plate and hold node to
* about 0.1 V, whereas in a conversion they hold their charge far longer than
* a decision lasts. Noiseless 100 MOhm resistors to vcm set their operating point.
* With about 6 pF on each node their corner is near 270 Hz, below the 1 kHz
* at which the noise sum starts.
rlevel_top xfront.top vcm 100meg noisy=0
rlevel_hold xfront.hold vcm 100meg noisy=0

* Comparator held at the start of integration
* With cmp_clk high a DC solution would be a regenerated latch, so lp and ln
* are held at their precharge level. The pair then conducts the tail current
* into these sources, and the difference of their currents is the charge
* that integration builds up.
vlatch_p xfront.xcomparator.lp 0 {vdd}
vlatch_n xfront.xcomparator.ln 0 {vdd}
hsense_p sense_p 0 vlatch_p 1k
hsense_n sense_n 0 vlatch_n 1k

* Timing copy, strobed once
* Its clock has a 0.2 ns edge, as from a kit buffer, so the measured
* integration time is short and the bandwidth errs high.
vclock_timing clk_timing 0 pulse(0 {vdd} 20n 0.2n 0.2n 40n 100n)
xtiming vdd vss vref_timing vcm vin 0 vdd 0 0 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 0 0 0 vdd clk_timing above_timing above_b_timing whisar_frontend
cabove_timing above_timing 0 2f
rlevel_top_timing xtiming.top vcm 100meg noisy=0
rlevel_hold_timing xtiming.hold vcm 100meg noisy=0

* PMOS threshold of the latch size, at 100 nA per square
xthreshold vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ithreshold vtp 0 0.2u

.control
set num_threads=1

* Read the latch threshold
op
let vlatch = v(vtp)
let half = v(vdd)/2
let lsb = v(vdd)/256
set lsb = $&lsb
let top_dc = v(xfront.top)
let hold_dc = v(xfront.hold)
set vlatch = $&vlatch
set half = $&half
echo "operating point: top $&top_dc V, hold $&hold_dc V"
echo "integration ends when lp or ln reaches $vlatch V"

* Step vref and time the integration
* With equal inputs either side can win, so the lower of lp and ln is timed.
* Steps of at most 20 ps put the timed crossing within 1% of 5 ps steps at tt
* for under half the time.
save vdd clk_timing xtiming.xcomparator.lp xtiming.xcomparator.ln xfront.top xfront.b7
tran 5p 40n 0 20p
meas tran top_before find v(xfront.top) at=1.9n
meas tran top_after find v(xfront.top) at=15n
meas tran bottom_before find v(xfront.b7) at=1.9n
meas tran bottom_after find v(xfront.b7) at=15n
let sum = v(xtiming.xcomparator.lp) + v(xtiming.xcomparator.ln)
let lower = sum/2 - abs(v(xtiming.xcomparator.lp) - v(xtiming.xcomparator.ln))/2
meas tran tint trig v(clk_timing) val=$half rise=1 targ lower val=$vlatch fall=1
set tint = $&tint

* Measure the attenuation from the bottom plates to the top plate
* Bits 7 to 0 carry 255 of the 256 units.
let alpha = (top_after - top_before)/(bottom_after - bottom_before)*256/255
set alpha = $&alpha

* Take the comparator's gain from its inputs to the sensed current
save sense_p sense_n xfront.top xfront.hold
ac dec 20 1k 100g
let gain = mag((v(sense_p) - v(sense_n))/(v(xfront.top) - v(xfront.hold)))

* Refer the output noise to the comparator inputs by that gain
save all
noise v(sense_p,sense_n) vreference dec 20 1k 100g
setplot noise1
let f = real(frequency)
let points = length(f)
let fc = 1/(pi*$tint)
let density = (real(onoise_spectrum)/real(ac1.gain))^2
let weighted = density/(1 + (f/fc)^2)
let df = f[1,points-1] - f[0,points-2]
let slices = (weighted[1,points-1] + weighted[0,points-2])*df/2
let noise_v = sqrt(mean(slices)*length(slices))

* Refer it to the converter input
let noise_lsb = noise_v/$alpha/$lsb
echo "estimate: .noise density at the start of integration, one-pole window with noise bandwidth 1/(2 tint)"
echo "alpha = $alpha"
echo "tint = $tint"
echo "noise_v = $&noise_v"
echo "noise_lsb = $&noise_lsb"
.endc

.end
