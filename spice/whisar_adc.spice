* whisar_adc top level

.subckt whisar_adc vdd vss vref vcm vin clk rst_n start data7 data6 data5 data4 data3 data2 data1 data0 done

* Analog core
xfront vdd vss vref vcm vin trk trk_b ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 tp_on tp_on_b cmp_clk above above_b whisar_frontend

* Control
xcontrol clk rst_n start above trk trk_b ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0
+ gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 tp_on tp_on_b cmp_clk
+ data7 data6 data5 data4 data3 data2 data1 data0 done vdd vss sar_ctrl

.ends whisar_adc
