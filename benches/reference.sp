* whisar reference: shift of the MSB flip point under a reference step after F1

.include spice/whisar_frontend.spice

* Reference source resistance and the step after sampling
.param vref_ohms=100
.param vref_step=0.01

* Supply and reference from one source, stepped between F1 and the MSB decision
* vref equals vdd in the application, so one source feeds both, and its step
* lands at 1.75 us with a 5 ns edge.
vsupply supply 0 pwl(0 {vdd} 1.75u {vdd} 1.755u {vdd*(1+vref_step)})
rsupply supply vdd 1
rreference supply vref {vref_ohms}
rground vss 0 1
vcommon common 0 {vdd/2}
rcommon common vcm 1k
vinput input 0 {vdd/2}
rinput input vin 10k

* Front end as the converter wires it
xfront vdd vss vref vcm vin trk trk_b ref_b7 ref_b6 ref_b6 ref_b6 ref_b6 ref_b6 ref_b6 ref_b6
+ gnd6 gnd7 gnd6 gnd6 gnd6 gnd6 gnd6 gnd6 gnd6 tp_on tp_on_b cmp_clk above above_b whisar_frontend

* Comparator output load, as in the offset bench
xabove_inv above vss vss vdd vdd above_n sky130_fd_sc_hd__inv_1
xabove_o211ai above vss vdd vdd vss vss vdd vdd above_o211ai sky130_fd_sc_hd__o211ai_1
xabove_o21a above vss vdd vss vss vdd vdd above_o21a sky130_fd_sc_hd__o21a_1
cabove_n above_n 0 10f
cabove_o211ai above_o211ai 0 2f
cabove_o21a above_o21a 0 2f

* Start the SR latch with above high
* The operating point otherwise leaves the latch balanced near 0.84 V until
* F1, where it resolves while the plates are being sampled.
.ic v(above)={vdd} v(above_b)=0

* Switch gates, as in the offset bench
vtrk trk_source 0 pwl(0 {vdd} 1.503u {vdd} 1.504u 0)
rtrk trk_source trk 200
vtrk_b trk_b_source 0 pwl(0 0 1.503u 0 1.504u {vdd})
rtrk_b trk_b_source trk_b 200
vtp_on tp_on_source 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
rtp_on tp_on_source tp_on 200
vtp_on_b tp_on_b_source 0 pwl(0 0 1.5015u 0 1.5025u {vdd})
rtp_on_b tp_on_b_source tp_on_b 200
vref_b7 ref_b7_source 0 pwl(0 {vdd} 1.505u {vdd} 1.506u 0)
rref_b7 ref_b7_source ref_b7 200
vgnd7 gnd7_source 0 0
rgnd7 gnd7_source gnd7 200
vref_b6 ref_b6_source 0 {vdd}
rref_b6 ref_b6_source ref_b6 200
vgnd6 gnd6_source 0 pwl(0 0 1.505u 0 1.506u {vdd})
rgnd6 gnd6_source gnd6 200
vstrobe strobe_source 0 pwl(0 0 2.5u 0 2.501u {vdd})
rstrobe strobe_source cmp_clk 200

* Solver tolerance
* Tighten reltol to 1e-5. At the default the decision near the flip point is
* not monotonic in vin, and at ss_cold the flip point read 0.19 LSB high.
.option reltol=1e-5

.control
set num_threads=1
save above xfront.hold
let stepped = @vsupply[pwl]
let vdd_value = stepped[1]
let step_value = stepped[5] / vdd_value - 1
let lsb = vdd_value / 256
let flat = stepped
let flat[5] = vdd_value
let pass = 0

* Bisect on vin twice, stepped and then flat
* The flat pass alters the source's PWL in place, which keeps the netlist
* and its mismatch draw.
while pass < 2
  let low = vdd_value / 2 - 4 * lsb
  let high = vdd_value / 2 + 4 * lsb
  let trial = 0
  while trial < 9
    let middle = (low + high) / 2
    alter vinput dc = middle
    tran 1n 2.6u 0 5n
    meas tran decision find v(above) at=2.59u
    meas tran hold_at_trial find v(xfront.hold) at=1.99u
    set decided = "$&decision"
    set hold_value = "$&hold_at_trial"
    setplot const
    destroy all
    if trial = 0
      if pass = 0
        let hold_stepped = $hold_value
      else
        let hold_flat = $hold_value
      end
    end
    if $decided > vdd_value / 2
      let low = middle
    else
      let high = middle
    end
    let trial = trial + 1
  end
  if pass = 0
    let flip_stepped = (low + high) / 2
    alter @vsupply[pwl] = [ $&flat ]
  else
    let flip_flat = (low + high) / 2
  end
  let pass = pass + 1
end

* Compare the shift with the ratiometric one, in LSB of the flat supply
* A flip point at the edge of the 8 LSB window was never bracketed, so no
* figure is printed and the row fails as missing.
let flip_shift_lsb = (flip_stepped - flip_flat) / lsb
let ratiometric_shift_lsb = step_value * 128
let shift_error_lsb = flip_shift_lsb - ratiometric_shift_lsb
let hold_follow = (hold_stepped - hold_flat) / (step_value * vdd_value)
let offset_lsb = (flip_flat - vdd_value / 2) / lsb
let stepped_lsb = (flip_stepped - vdd_value / 2) / lsb
let margin_lsb = 4 - 1 / 32
if abs(offset_lsb) < margin_lsb & abs(stepped_lsb) < margin_lsb
  echo "flip_shift_lsb = $&flip_shift_lsb"
  echo "ratiometric_shift_lsb = $&ratiometric_shift_lsb"
  echo "shift_error_lsb = $&shift_error_lsb"
  echo "hold_follow = $&hold_follow"
  echo "offset_lsb = $&offset_lsb"
else
  echo "error: flip points at $&offset_lsb and $&stepped_lsb LSB, outside the window"
end
.endc

.end
