comparator_noise: input-referred noise of the comparator, .noise estimate

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}

* top plate and hold node as at a decision
* The 1 TOhm noiseless resistors stand for the open reset switches and only set the DC level.
Ctop top vss 5.2p
Rtop top vcm 1T noisy=0
Vnoise inp top dc 0 ac 1
Chold inn vss 5.2p
Rhold inn vcm 1T noisy=0

* comparator held at the start of integration
* With clk high a DC solution would be a regenerated latch, so lp and ln are held at their precharge
* level by Vlp and Vln. The pair then conducts the tail current into them, and the difference of
* their currents is the charge that the integration phase builds up.
Vclk clk 0 {vdd}
xcmp inp inn clk above above_b vdd vss comparator
Cabove above vss 10f
Vlp xcmp.lp 0 {vdd}
Vln xcmp.ln 0 {vdd}
Hlp sense_p 0 Vlp 1k
Hln sense_n 0 Vln 1k

* timing copy, strobed once from the same networks
* Its clk has a 0.2 ns edge, as from a kit buffer, so the measured integration time is short and the
* bandwidth errs high.
Ctop_t top_t vss 5.2p
Rtop_t top_t vcm 1T noisy=0
Chold_t hold_t vss 5.2p
Rhold_t hold_t vcm 1T noisy=0
Vclk_t clk_t 0 pulse(0 {vdd} 20n 0.2n 0.2n 40n 100n)
xtiming top_t hold_t clk_t above_t above_b_t vdd vss comparator
Cabove_t above_t vss 10f

* PMOS threshold of the latch size, at 100 nA per square
Xvtp vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Ivtp vtp 0 0.2u

.save v(vdd) v(clk_t) v(xtiming.lp) v(xtiming.ln) v(vtp)

.control
set num_threads=1

* find the integration time
op
let vlatch = v(vtp)
let half = v(vdd)/2
set vlatch = $&vlatch
set half = $&half
set lsb = $&half
echo "integration ends when lp or ln reaches $vlatch V"
tran 5p 40n 0 5p
* With equal inputs either side can win, so the lower of lp and ln is timed.
let lower = (v(xtiming.lp) + v(xtiming.ln))/2 - abs(v(xtiming.lp) - v(xtiming.ln))/2
meas tran tint trig v(clk_t) val=$half rise=1 targ lower val=$vlatch fall=1
set tint = $&tint

* input-referred density at the start of integration
* Under the .save list above, noise saves no spectra, so it saves all.
save all
noise v(sense_p,sense_n) vnoise dec 20 1k 100g
setplot noise1
let f = real(frequency)
let fc = 1/(pi*$tint)
let density = real(inoise_spectrum)^2
let weighted = density/(1 + (f/fc)^2)
let points = length(f)
let df = f[1,points-1] - f[0,points-2]
let slices = (weighted[1,points-1] + weighted[0,points-2])*df/2
let noise_v = sqrt(mean(slices)*length(slices))

* alpha = 0.97 is Carray/(Carray + Cp), 256 x 19.8 fF against about 150 fF of top-plate parasitics
let noise_lsb = noise_v/0.97/($half*2/256)
echo "estimate: .noise density at the start of integration, one-pole window with noise bandwidth 1/(2 tint)"
echo "tint = $tint"
echo "noise_v = $&noise_v"
echo "noise_lsb = $&noise_lsb"
.endc

.end
