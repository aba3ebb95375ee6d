* whisar_frontend analog core

.subckt whisar_frontend vdd vss vref vcm vin trk trk_b
+ ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 tp_on tp_on_b cmp_clk above above_b
+ wp7=19 wn6=1 wn5=1 wn4=0.5 wnmin=0.42
* The hold node copies bit 7's vref switch and the other bits' ground
* switches, whose widths the drawn cap_hold fixes.

* Input resistor
* It slows a full-scale input step to what the reset paths carry with the top
* plate inside the rails (50 Ohm source, ss, low passives), and still lets a
* 10 kOhm source settle to 0.05 LSB in 1.1 us at ss_cold.
xinput_resistor vin vin_track vss sky130_fd_pr__res_high_po w=1 l=10 mult=1

* Capacitor array and fixed top-plate capacitor
xarray top b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop_fixed top vss cap_top

* Bottom-plate switches, widths per bit
* Widths scale with each bit's capacitance, so the plates settle with one time
* constant. wp = 4.7 wn of HVT PMOS matches each vref path to its ground path,
* and bits 3 to bt sit at the 0.42 um minimum. Bit 7's PMOS is twice its
* matched width, so near full scale it holds bit 7 at vref while the other
* plates fall at the MSB trial, and near zero scale the top plate overshoots
* its settled level by about 20 mV. Bits 7 and 6 have narrower NMOS, so a
* dropped MSB falls over a few nanoseconds and does not drag the held plates
* far below ground.
xbp7 b7 vin_track vref trk trk_b ref_b7 gnd7 vdd vss bp_switch wn=2 wp={wp7} wtn=4 wtp=4
xbp6 b6 vin_track vref trk trk_b ref_b6 gnd6 vdd vss bp_switch wn={wn6} wp=9.4 wtn=2 wtp=2
xbp5 b5 vin_track vref trk trk_b ref_b5 gnd5 vdd vss bp_switch wn={wn5} wp=4.7 wtn=1 wtp=1
xbp4 b4 vin_track vref trk trk_b ref_b4 gnd4 vdd vss bp_switch wn={wn4} wp=2.35 wtn=0.5 wtp=0.5
xbp3 b3 vin_track vref trk trk_b ref_b3 gnd3 vdd vss bp_switch wn={wnmin} wp=2 wtn=0.42 wtp=0.42
xbp2 b2 vin_track vref trk trk_b ref_b2 gnd2 vdd vss bp_switch wn={wnmin} wp=2 wtn=0.42 wtp=0.42
xbp1 b1 vin_track vref trk trk_b ref_b1 gnd1 vdd vss bp_switch wn={wnmin} wp=2 wtn=0.42 wtp=0.42
xbp0 b0 vin_track vref trk trk_b ref_b0 gnd0 vdd vss bp_switch wn={wnmin} wp=2 wtn=0.42 wtp=0.42
* The terminating unit never goes to vref, so its PMOS gate is tied off.
xbpt bt vin_track vref trk trk_b vdd gnd8 vdd vss bp_switch wn={wnmin} wp=2 wtn=0.42 wtp=0.42

* Top-plate and hold-node reset
xreset_top top vcm tp_on tp_on_b vdd vss tp_switch
xreset_hold hold vcm tp_on tp_on_b vdd vss tp_switch

* Hold node, matched to the top plate: its capacitance to the array's, and its
* plates' paths to those of the array in the MSB trial, bit 7 at vref and the
* rest at ground
* The drawn cap_hold fixes its copies of those paths at wp7 = 19 um and at
* wn6 + wn5 + wn4 + 5 wnmin = 4.6 um, so a change to either needs it redrawn.
xhold hold vref tp_on_b vdd vss cap_hold
xhold_fixed hold vss cap_top

* Comparator
xcomparator top hold cmp_clk above above_b vdd vss comparator

* Estimated wire loads
* The drawn array's extraction carries its own plates, rails and bit lines.
* These are the routes outside it, which are not drawn yet.
* Top plate and hold node: about 40 um of met4 to the comparator.
cwire_top top vss 10f
cwire_hold hold vss 10f
* Input line: about 60 um of met2 from the input resistor along the switch bank.
cwire_vin_track vin_track vss 10f
* Bit lines: about 30 um of met3 from the array's edge to each switch.
cwire_b7 b7 vss 5f
cwire_b6 b6 vss 5f
cwire_b5 b5 vss 5f
cwire_b4 b4 vss 5f
cwire_b3 b3 vss 5f
cwire_b2 b2 vss 5f
cwire_b1 b1 vss 5f
cwire_b0 b0 vss 5f
cwire_bt bt vss 5f
* Gate nets from the control block to the switches: 5 fF each, 20 fF on the shared ones.
cwire_trk trk vss 20f
cwire_trk_b trk_b vss 20f
cwire_tp_on tp_on vss 10f
cwire_tp_on_b tp_on_b vss 10f
cwire_cmp_clk cmp_clk vss 10f
cwire_above above vss 10f
cwire_ref_b7 ref_b7 vss 5f
cwire_ref_b6 ref_b6 vss 5f
cwire_ref_b5 ref_b5 vss 5f
cwire_ref_b4 ref_b4 vss 5f
cwire_ref_b3 ref_b3 vss 5f
cwire_ref_b2 ref_b2 vss 5f
cwire_ref_b1 ref_b1 vss 5f
cwire_ref_b0 ref_b0 vss 5f
cwire_gnd8 gnd8 vss 5f
cwire_gnd7 gnd7 vss 5f
cwire_gnd6 gnd6 vss 5f
cwire_gnd5 gnd5 vss 5f
cwire_gnd4 gnd4 vss 5f
cwire_gnd3 gnd3 vss 5f
cwire_gnd2 gnd2 vss 5f
cwire_gnd1 gnd1 vss 5f
cwire_gnd0 gnd0 vss 5f

.ends whisar_frontend
