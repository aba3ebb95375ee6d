* comparator flip point from equal source impedances

* Supplies and common mode
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vdd/2}

* Inputs, each a 6 pF node behind 10 kOhm like the top plate and the hold node
* The 60 ns time constant holds the strobe's kickback on the capacitors, as on
* the plates, and lets it decay between strobes.
vpositive positive 0 {vdd/2}
rpositive positive inp 10k
cpositive inp vcm 6p
vnegative negative 0 {vdd/2}
rnegative negative inn 10k
cnegative inn vcm 6p

* Comparator under test
* Both outputs carry the same load, so only the drawn block can tip the decision.
xdut inp inn clk above above_b vdd vss comparator
cabove above 0 10f
cabove_b above_b 0 10f

* Start the SR latch with above high
.ic v(above)={vdd} v(above_b)=0

* Strobe three times, 100 ns high in every 200 ns
vclock clk 0 pulse(0 {vdd} 100n 0.2n 0.2n 100n 200n)

* Tighten reltol to 1e-5
* At the default the flip point reads up to 0.005 LSB off.
.option reltol=1e-5

.control
set num_threads=1
save above
let vdd_value = @vsupply[dc]
let lsb = 0.86 * vdd_value / 256
let low = vdd_value / 2 - 2 * lsb
let high = vdd_value / 2 + 2 * lsb
let step = 0

* Bisect on inp with alter on its source, reading the third decision
while step < 14
  let middle = (low + high) / 2
  alter vpositive dc = middle
  tran 0.2n 590n 0 1n
  meas tran decision find v(above) at=580n
  set decided = "$&decision"
  setplot const
  destroy all
  if $decided > vdd_value / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* Refer the flip point to the comparator's input and to the converter's LSB
* The comparator sees 0.86 of the input (alpha), so one converter LSB is
* 0.86 vdd/256 at its input.
let flip_mv = ((low + high) / 2 - vdd_value / 2) * 1000
let flip_lsb = flip_mv / (lsb * 1000)
echo "flip_mv = $&flip_mv"
echo "flip_lsb = $&flip_lsb"
.endc

.end
