* whisar offset: flip point of the MSB decision on the front end

.include spice/whisar_frontend.spice

* Reference source resistance, 1 Ohm to 100 Ohm in the application
.param vref_ohms=100

* Supplies and references through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vreference reference 0 {vdd}
rreference reference vref {vref_ohms}
vcommon common 0 {vdd/2}
rcommon common vcm 1k
vinput input 0 {vdd/2}
rinput input vin 10k

* Front end as the converter wires it
* Bits 5 to bt only go to ground in the MSB trial, so they share bit 6's gates.
xfront vdd vss vref vcm vin trk trk_b ref_b7 ref_b6 ref_b6 ref_b6 ref_b6 ref_b6 ref_b6 ref_b6
+ gnd6 gnd7 gnd6 gnd6 gnd6 gnd6 gnd6 gnd6 gnd6 tp_on tp_on_b cmp_clk above above_b whisar_frontend

* Comparator load: the kit-cell inputs that sar_ctrl puts on above
* The wire is already in the front end (cwire_above). The other inputs enable
* each gate, so that its output switches with above and the pin's Miller charge
* is seen. Each output carries about its fan-out in sar_ctrl.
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

* Switch gates as the control block drives them, with 1 ns edges through 200 Ohm
* Sampling ends at 1.5 us (F1), where the reset NMOS opens, the reset PMOS
* 1.5 ns later, the input switches 1.5 ns after that and the MSB trial's
* switches 1.5 ns later still. The comparator strobes at 2.5 us (F2).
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
save above xfront.top
let vdd_value = @vsupply[dc]
let lsb = vdd_value / 256
let low = vdd_value / 2 - 32 * lsb
let high = vdd_value / 2 + 32 * lsb
let step = 0

* Bisect on vin with alter on the source, which keeps the netlist and its
* mismatch draw. A reset would expand the netlist again and draw anew.
while step < 12
  let middle = (low + high) / 2
  alter vinput dc = middle
  tran 1n 2.9u 0 5n
  meas tran decision find v(above) at=2.89u
  meas tran top_at_strobe find v(xfront.top) at=2.49u
  set decided = "$&decision"
  set top_value = "$&top_at_strobe"
  setplot const
  destroy all
  if step = 0
    let top_first = $top_value
  end
  if $decided > vdd_value / 2
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* Repeat the first trial to show that the draw has not changed
alter vinput dc = vdd_value / 2
tran 1n 2.9u 0 5n
meas tran top_again find v(xfront.top) at=2.49u
set top_value = "$&top_again"
setplot const
let repeat_delta_uv = abs($top_value - top_first) * 1e6
let offset_lsb = ((low + high) / 2 - vdd_value / 2) / lsb
echo "offset_lsb = $&offset_lsb"
echo "repeat_delta_uv = $&repeat_delta_uv"

* Time the decision 1 LSB above the flip point
* The latch starts with above high, so this input makes both outputs switch.
* The delay runs from the strobe's midpoint to the later output's midpoint.
let half = vdd_value / 2
set half = "$&half"
alter vinput dc = (low + high) / 2 + lsb
save cmp_clk above_b
tran 1n 2.6u 0 5n
meas tran above_before find v(above) at=2.49u
meas tran above_fall trig v(cmp_clk) val=$half rise=1 targ v(above) val=$half fall=1
meas tran above_b_rise trig v(cmp_clk) val=$half rise=1 targ v(above_b) val=$half rise=1
if above_before < $half
  echo "error: above fell before the strobe"
end
let decision_ns = max(above_fall, above_b_rise) * 1e9
echo "decision_ns = $&decision_ns"
.endc

.end
