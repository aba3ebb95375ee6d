* tp_switch step: pedestal that the reset switch leaves on the top plate when it opens

* Feed the supply and vcm
vsupply supply 0 {vdd}
rsupply supply vdd 1
rground vss 0 1
vcommon common 0 {vdd/2}
rcommon common vcm 1k

* Load the switch with the top plate as sampled at F1
cplate cap 0 6.2p
xreset cap vcm tp_on tp_on_b vdd vss tp_switch

* Open the switch as at F1
* tp_on falls at 20 ns and tp_on_b rises 1.5 ns later, after the three kit
* delay cells of about 0.5 ns each in sar_ctrl. Both edges take 0.2 ns.
vtp_on tp_on 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vtp_on_b tp_on_b 0 pwl(0 0 21.5n 0 21.7n {vdd})

* Copy the LSB at the input to a node for the control block
* One LSB is vdd/256 at the input, and the top plate sees alpha = 0.86 of it.
vlsb lsb_probe 0 {0.86 * vdd / 256}
rlsb lsb_probe 0 1meg

.control
set num_threads=1
save cap lsb_probe
tran 5p 50n

* Take the plate just before F1 and once both devices are off
meas tran plate_before find v(cap) at=19n
meas tran plate_after find v(cap) at=45n
meas tran lsb_v find v(lsb_probe) at=19n
let step_mv = (plate_after - plate_before) * 1000
let step_lsb = (plate_after - plate_before) / lsb_v
echo "step_mv = $&step_mv"
echo "step_lsb = $&step_lsb"
.endc

.end
