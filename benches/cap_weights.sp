cap_weights: bit weights of the capacitor array

* Instantiate the array
xarray top b7 b6 b5 b4 b3 b2 b1 b0 bt vss cap_array

* Drive the top plate and hold every bit line and vss at ground.
* Coupling is reciprocal, so the current in each held line gives that bit's
* capacitance to the top plate from one AC run.
vtop top 0 dc 0 ac 1
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbt bt 0 0
vvss vss 0 0

.control
set num_threads=1
ac lin 1 1e6 1e6

* Measure the capacitance from the top plate to each line, in fF
let scale = 1e15 / (2 * pi * 1e6)
let c_total_ff = 0
foreach bit b7 b6 b5 b4 b3 b2 b1 b0 bt
  let c_{$bit}_ff = mag(i(v{$bit})) * scale
  let c_total_ff = c_total_ff + c_{$bit}_ff
end
let c_vss_ff = mag(i(vvss)) * scale
let c_other_ff = mag(i(vtop)) * scale - c_total_ff - c_vss_ff
print c_b7_ff c_b6_ff c_b5_ff c_b4_ff c_b3_ff c_b2_ff c_b1_ff c_b0_ff c_bt_ff
print c_total_ff c_vss_ff c_other_ff

* Compare each bit with its binary share of the nine lines, in LSB
let error_bt_lsb = 256 * c_bt_ff / c_total_ff - 1
print error_bt_lsb
let weight_error_lsb = abs(error_bt_lsb)
let ideal = 1
foreach bit b0 b1 b2 b3 b4 b5 b6 b7
  let error_{$bit}_lsb = 256 * c_{$bit}_ff / c_total_ff - ideal
  print error_{$bit}_lsb
  let error = error_{$bit}_lsb
  if abs(error) > weight_error_lsb
    let weight_error_lsb = abs(error)
  end
  let ideal = ideal * 2
end
print weight_error_lsb
.endc

.end
