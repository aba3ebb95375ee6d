* whisar reset leakage: current of the off reset switch into a top plate held at the bit-trial levels

* Set the attenuation of the trial levels
* The default is the typical corner's alpha, 0.862 in the error budget. The
* corners span 0.853 to 0.869, which moves the MSB level by up to 16 mV and
* the current at ff_hot by up to 1.5 times, so give each corner its own alpha
* with --at for the error budget's runs.
.param alpha=0.86

* Feed the supply and vcm
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vcommon common 0 {vdd/2}
rcommon common vcm 1k

* Hold the switch off, as after F1
vtp_on tp_on_source 0 0
rtp_on tp_on_source tp_on 50
vtp_on_b tp_on_b_source 0 {vdd}
rtp_on_b tp_on_b_source tp_on_b 50
xreset cap vcm tp_on tp_on_b vdd vss tp_switch

* Copy alpha to a node for the control block
valpha alpha_probe 0 {alpha}
ralpha alpha_probe 0 1meg

* Step the plate through its levels, 1 us each after 2 us at vcm
* The order is vcm, then 50 mV above vss, the trial levels below vcm from
* bit 7 to bit 0, those above vcm from bit 0 to bit 7, and 50 mV under vdd.
* A level above vcm is that of an input near vss, vcm + alpha vdd / 2^n at
* the trial of bit 8 - n. Each ramp takes 20 ns.
vplate cap 0 pwl(0 {vdd/2} 2u {vdd/2}
+ 2.02u 0.05 3u 0.05
+ 3.02u {vdd/2 - alpha*vdd/2} 4u {vdd/2 - alpha*vdd/2}
+ 4.02u {vdd/2 - alpha*vdd/4} 5u {vdd/2 - alpha*vdd/4}
+ 5.02u {vdd/2 - alpha*vdd/8} 6u {vdd/2 - alpha*vdd/8}
+ 6.02u {vdd/2 - alpha*vdd/16} 7u {vdd/2 - alpha*vdd/16}
+ 7.02u {vdd/2 - alpha*vdd/32} 8u {vdd/2 - alpha*vdd/32}
+ 8.02u {vdd/2 - alpha*vdd/64} 9u {vdd/2 - alpha*vdd/64}
+ 9.02u {vdd/2 - alpha*vdd/128} 10u {vdd/2 - alpha*vdd/128}
+ 10.02u {vdd/2 - alpha*vdd/256} 11u {vdd/2 - alpha*vdd/256}
+ 11.02u {vdd/2 + alpha*vdd/256} 12u {vdd/2 + alpha*vdd/256}
+ 12.02u {vdd/2 + alpha*vdd/128} 13u {vdd/2 + alpha*vdd/128}
+ 13.02u {vdd/2 + alpha*vdd/64} 14u {vdd/2 + alpha*vdd/64}
+ 14.02u {vdd/2 + alpha*vdd/32} 15u {vdd/2 + alpha*vdd/32}
+ 15.02u {vdd/2 + alpha*vdd/16} 16u {vdd/2 + alpha*vdd/16}
+ 16.02u {vdd/2 + alpha*vdd/8} 17u {vdd/2 + alpha*vdd/8}
+ 17.02u {vdd/2 + alpha*vdd/4} 18u {vdd/2 + alpha*vdd/4}
+ 18.02u {vdd/2 + alpha*vdd/2} 19u {vdd/2 + alpha*vdd/2}
+ 19.02u {vdd - 0.05} 20u {vdd - 0.05})

* Lower gmin to 1e-18 S
* ngspice puts gmin across every junction, 1 pA/V at the default, which is
* more than the whole leakage at ss_cold.
.option gmin=1e-18

* Integrate with Gear
* Trapezoidal steps ring by about 17 pA after each ramp and do not die out,
* which buries the current at ss_cold.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vplate#branch v(cap) v(vdd) v(alpha_probe)
tran 2n 20u 0 10n

* Resample the run on a 2 ns grid for the averages
linearize
let current = vplate#branch
let plate = v(cap)

* Read the supply and alpha
let vdd_value = v(vdd)[0]
let alpha_value = v(alpha_probe)[0]
echo "vdd = $&vdd_value"
echo "alpha = $&alpha_value"

* Average each level's current over 0.3 us before its next ramp
* Currents are into the plate, so a plate above vcm that loses charge reads
* negative. A window 0.39 us earlier shows whether the reading has settled.
let start = 1u
let unsettled = 0
foreach name leak_vcm_na leak_floor_na leak_low_b7_na leak_low_b6_na leak_low_b5_na leak_low_b4_na leak_low_b3_na leak_low_b2_na leak_low_b1_na leak_low_b0_na leak_high_b0_na leak_high_b1_na leak_high_b2_na leak_high_b3_na leak_high_b4_na leak_high_b5_na leak_high_b6_na leak_high_b7_na leak_ceiling_na
  let early_first = floor((start + 0.3u)/2n + 0.5)
  let early_last = floor((start + 0.6u)/2n + 0.5)
  let late_first = floor((start + 0.69u)/2n + 0.5)
  let late_last = floor((start + 0.99u)/2n + 0.5)
  let early = mean(current[$&early_first,$&early_last])
  let late = mean(current[$&late_first,$&late_last])
  let level = mean(plate[$&late_first,$&late_last])
  let reading = late * 1e9
  let drift = abs(late - early) * 1e9
  if drift > unsettled
    let unsettled = drift
  end
  echo "$name = $&reading"
  echo "level of $name: $&level V"
  let start = start + 1u
end
echo "unsettled_na = $&unsettled"

* Write the current for inspection
let leak_na = current * 1e9
wrdata reset_leakage.dat plate leak_na
.endc

.end
