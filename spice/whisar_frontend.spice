* whisar_frontend analog core

.subckt whisar_frontend vdd vss vref vcm vin trk trk_b
+ ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 tp_on tp_on_b cmp_clk above above_b

* Input resistor
* It slows a full-scale input step to what the reset paths carry with the top
* plate inside the rails (50 Ohm source, ss, low passives), and still lets a
* 10 kOhm source settle to 0.05 LSB in 1.1 us at ss_cold.
xinput_resistor vin vin_track vss sky130_fd_pr__res_high_po w=1 l=10 mult=1

* Capacitor array and fixed top-plate capacitor
xarray top b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array
xtop_fixed top vss cap_top

* Bottom-plate switch bank, one row a bit
* Each bit's transmission gate to the input, HVT PMOS to vref and NMOS to
* ground are sized with its capacitance, and bp_bank gives the reasons beside
* each device. The bank lies on the array's bit collectors, so the bit lines
* need no route between them.
xbank b7 b6 b5 b4 b3 b2 b1 b0 bt vin_track vref trk trk_b
+ ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 vdd vss bp_bank

* Top-plate and hold-node reset
xreset_top top vcm tp_on tp_on_b vdd vss tp_switch
xreset_hold hold vcm tp_on tp_on_b vdd vss tp_switch

* Hold node, matched to the top plate: its capacitance to the array's, and its
* plates' paths to those of the array in the MSB trial, bit 7 at vref and the
* rest at ground
* cap_hold's copies of those paths are bit 7's 19 um PMOS and the 4.6 um sum
* of the ground NMOS of bits 6 to bt, so a change to the bank needs it redrawn.
xhold hold vref tp_on_b vdd vss cap_hold
xhold_fixed hold vss cap_top

* Comparator
xcomparator top hold cmp_clk above above_b vdd vss comparator

* Estimated wire loads
* The drawn blocks' extractions carry their own plates, rails and bit lines.
* These are the routes between them, which are not drawn yet.
* Top plate and hold node: about 40 um of met4 to the comparator.
cwire_top top vss 10f
cwire_hold hold vss 10f
* Input line: about 60 um of met2 from the input resistor to the switch bank.
cwire_vin_track vin_track vss 10f
* Gate nets from the control block to the blocks' pins: 5 fF each, 20 fF on the shared ones.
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
