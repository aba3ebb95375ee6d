* bp_bank tau: each bit's settling time constant on its vref, ground and input paths

* Feed the supply, vref and the input
* vref and vin come through 1 Ohm, so each path's time constant is its own
* switch's against its plate and not a share of a common source.
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vreference reference 0 {vdd}
rreference reference vref 1
vinput input 0 {vdd/2}
rinput input vin 1

* Load each bit with its share of the array, 21.1 fF a unit
cb7 b7 0 {128 * 21.1f}
cb6 b6 0 {64 * 21.1f}
cb5 b5 0 {32 * 21.1f}
cb4 b4 0 {16 * 21.1f}
cb3 b3 0 {8 * 21.1f}
cb2 b2 0 {4 * 21.1f}
cb1 b1 0 {2 * 21.1f}
cb0 b0 0 21.1f
cbt bt 0 21.1f

xbank b7 b6 b5 b4 b3 b2 b1 b0 bt vin vref trk trk_b
+ ref_b ref_b ref_b ref_b ref_b ref_b ref_b ref_b
+ ground ground ground ground ground ground ground ground ground vdd vss bp_bank

* Switch every plate at once: up to vref at 20 ns, down to ground at 220 ns,
* up to the input at 420 ns
* Each path opens 1 ns before the next one closes, with 0.2 ns edges.
vground ground 0 pwl(0 {vdd} 19n {vdd} 19.2n 0 220n 0 220.2n {vdd} 419n {vdd} 419.2n 0)
vref_b ref_b 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 219n 0 219.2n {vdd})
vtrk trk 0 pwl(0 0 420n 0 420.2n {vdd})
vtrk_b trk_b 0 pwl(0 {vdd} 420n {vdd} 420.2n 0)

.control
set num_threads=1
save b7 b6 b5 b4
tran 5p 620n 0 20p

* Time one decade of each plate's final approach: 90% to 99% of its swing
* on the way up, 10% to 1% on the way down
* The decade lies where the switch is fully on with a small drop across it,
* which is the part of the settling that reaches the comparator.
foreach bit 7 6 5 4
  meas tran up_$bit find v(b$bit) at=218n
  let level_low = 0.9 * up_$bit
  let level_high = 0.99 * up_$bit
  meas tran ref_low_$bit when v(b$bit)=$&level_low rise=1 from=20n
  meas tran ref_high_$bit when v(b$bit)=$&level_high rise=1 from=20n
  let level_high = 0.1 * up_$bit
  let level_low = 0.01 * up_$bit
  meas tran ground_high_$bit when v(b$bit)=$&level_high fall=1 from=220n
  meas tran ground_low_$bit when v(b$bit)=$&level_low fall=1 from=220n
  meas tran in_$bit find v(b$bit) at=618n
  let level_low = 0.9 * in_$bit
  let level_high = 0.99 * in_$bit
  meas tran in_low_$bit when v(b$bit)=$&level_low rise=1 from=420n
  meas tran in_high_$bit when v(b$bit)=$&level_high rise=1 from=420n
end

let decade = ln(10)
let tau_ref = vector(4)
let tau_ground = vector(4)
let tau_in = vector(4)
let tau_ref[0] = (ref_high_7 - ref_low_7) / decade
let tau_ref[1] = (ref_high_6 - ref_low_6) / decade
let tau_ref[2] = (ref_high_5 - ref_low_5) / decade
let tau_ref[3] = (ref_high_4 - ref_low_4) / decade
let tau_ground[0] = (ground_low_7 - ground_high_7) / decade
let tau_ground[1] = (ground_low_6 - ground_high_6) / decade
let tau_ground[2] = (ground_low_5 - ground_high_5) / decade
let tau_ground[3] = (ground_low_4 - ground_high_4) / decade
let tau_in[0] = (in_high_7 - in_low_7) / decade
let tau_in[1] = (in_high_6 - in_low_6) / decade
let tau_in[2] = (in_high_5 - in_low_5) / decade
let tau_in[3] = (in_high_4 - in_low_4) / decade

* Compare like with like on the ground path
* Bits 7 and 6 have half the NMOS width that their capacitance calls for, so
* their ground time constants are halved before the comparison.
let matched_ground = tau_ground
let matched_ground[0] = tau_ground[0] / 2
let matched_ground[1] = tau_ground[1] / 2

* Spread each path over bits 7 to 4 as (max - min) / mean
* Bits 3 to bt sit at the width floor, so they settle faster than their
* capacitance alone would give, and are left out.
let spread_ref = 100 * (vecmax(tau_ref) - vecmin(tau_ref)) / mean(tau_ref)
let spread_ground = 100 * (vecmax(matched_ground) - vecmin(matched_ground)) / mean(matched_ground)
let spread_in = 100 * (vecmax(tau_in) - vecmin(tau_in)) / mean(tau_in)

* Take the larger of the two trial paths
* The input path only tracks, so its spread is printed and not compared.
let spread = spread_ref
if spread_ground > spread
  let spread = spread_ground
end

let ref_b7_ns = tau_ref[0] * 1e9
let ref_b6_ns = tau_ref[1] * 1e9
let ref_b5_ns = tau_ref[2] * 1e9
let ref_b4_ns = tau_ref[3] * 1e9
let ground_b7_ns = tau_ground[0] * 1e9
let ground_b6_ns = tau_ground[1] * 1e9
let ground_b5_ns = tau_ground[2] * 1e9
let ground_b4_ns = tau_ground[3] * 1e9
let in_b7_ns = tau_in[0] * 1e9
let in_b6_ns = tau_in[1] * 1e9
let in_b5_ns = tau_in[2] * 1e9
let in_b4_ns = tau_in[3] * 1e9
echo "tau_ref_b7_ns = $&ref_b7_ns"
echo "tau_ref_b6_ns = $&ref_b6_ns"
echo "tau_ref_b5_ns = $&ref_b5_ns"
echo "tau_ref_b4_ns = $&ref_b4_ns"
echo "tau_ground_b7_ns = $&ground_b7_ns"
echo "tau_ground_b6_ns = $&ground_b6_ns"
echo "tau_ground_b5_ns = $&ground_b5_ns"
echo "tau_ground_b4_ns = $&ground_b4_ns"
echo "tau_in_b7_ns = $&in_b7_ns"
echo "tau_in_b6_ns = $&in_b6_ns"
echo "tau_in_b5_ns = $&in_b5_ns"
echo "tau_in_b4_ns = $&in_b4_ns"
echo "tau_ref_spread_pct = $&spread_ref"
echo "tau_ground_spread_pct = $&spread_ground"
echo "tau_in_spread_pct = $&spread_in"
echo "tau_spread_pct = $&spread"
.endc

.end
