Design review
=============

The plan was reviewed before design, and later its specification and plan were read again for a second set of cases. Each finding below gives the failing case, the fix and the test or run that covers it. The last column says whether that test runs in CI yet. The figures in the failing cases were worked by hand from the plan and were not simulated. Figures in the fixes say where they come from, and the run figures come from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 25 20 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - 1
     - Kickback into a bare vcm pin
     - About 20 fC a strobe sags vcm behind 1 kOhm by 0.1 V to 0.2 V, so 64.5 LSB reads 62 and 128.5 LSB drops its MSB.
     - serious
     - inn is a hold node, a cap_hold capacitor equal to the top plate's total, sampled at F1 by a second tp_switch.
     - codes_typical at 64.5, 127.5 and 128.5 LSB, and offset_systematic (flip point without mismatch within 0.2 LSB).
     - yes
   * - 2
     - CI time did not fit
     - 48 conversions at 2 minutes and the model, offset and fault runs add up to about 26 minutes on 8 cores before building.
     - serious
     - One conversion is timed first, benches set tmax and save few nodes, the offset bench bisects, faults aim at short rows.
     - The conversion time and CI time in the README.
     - yes
   * - 3
     - Noise referred through the input path
     - The 10 kOhm input pole integrated over the comparator's bandwidth overstates the noise 2.8 to 9 times.
     - serious
     - The .noise source sits in series with inp, with the top plate and hold networks as at a decision.
     - comparator_noise at every corner.
     - yes
   * - 4
     - Offset bench through vin
     - Through 10 kOhm the bottom plates cannot follow a kick, so the flip point is about 4 LSB from the converter's.
     - serious
     - The offset bench runs the converter's own sequence on the front end and bisects on vin.
     - comparator_offset, 30 samples, and model_agreement once the model exists.
     - offset yes, model no
   * - 5
     - Seven bit cycles in six clocks
     - Read literally, the timing table gives an 11-clock conversion.
     - minor
     - R3 sets the bit 6 trial, and F3 to R9 carry bits 6 to 1.
     - The logic bench counts ten clocks from one done to the next.
     - no
   * - 6
     - data and bit 0 on one edge
     - A register-to-register design copies bit 0's trial value, so 16.5 LSB reads 17.
     - minor
     - data loads bits 7 to 1 from registers and bit 0 straight from the latch at R10.
     - The convert bench prints the raw code, and the logic bench once it exists.
     - convert yes, logic no
   * - 7
     - Two half-width dummies
     - Together they take back twice the switch's charge, about 0.15 LSB.
     - minor
     - One half-width dummy on the capacitor side, and tp_on_b rises after tp_on falls.
     - offset_systematic.
     - yes
   * - 8
     - Reference source in the kickback path
     - 20 fC through 100 Ohm over a short decision is 2 mV to 10 mV near full scale.
     - minor
     - cap_hold carries vref decoupling to vss.
     - codes_typical at 223.5 and 254.5 LSB.
     - yes
   * - 9
     - Code centres hide a shift of one code
     - A stuck bit 0 passes both code rows.
     - minor
     - Every code exact is the target at tt, the convert bench prints the raw code, and a code off by one is a design failure note.
     - The printed code, and the logic bench once it exists.
     - code yes, logic no
   * - 10
     - Reset released on a clock edge
     - A release at 1 us meets the rising edge inside the flip-flops' recovery window.
     - minor
     - rst_n is released at 1.25 us, and sar_ctrl synchronises rst_n and start with two flip-flops each.
     - Every transistor bench, and the logic reset test once it exists.
     - benches yes, logic no
   * - 11
     - Comparator fault could pass
     - A pair at minimum length alone raises the offset only to about 0.73 LSB.
     - minor
     - The fault draws the pair at minimum width and length, and is shown to fail before it is listed.
     - The fault's own entry.
     - no
   * - 12
     - Mismatch only at tt
     - Model runs at ss_cold and ff_hot would use tt offsets.
     - minor
     - Each model sample runs its block simulations with that corner's mismatch models.
     - model_dnl, model_inl and model_sndr at three corners.
     - no
   * - 13
     - Power budget low, clock edges slow
     - About 30 flip-flops alone draw 1.2 uW to 1.6 uW, and 5 ns clock edges exceed the cells' transition limit.
     - minor
     - The budget is 4.3 uW, and clk enters through a kit clock buffer.
     - power_typical and power_stretch, and the flow's timing rows once the flow exists.
     - power yes, flow no

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 25 20 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - 14
     - Top plate below ground at the MSB trial
     - With vin near vref the top plate ends near 0.04 V after the MSB trial. If bit 7's vref path is weaker or later than the ground paths of bits 6 to bt, the top plate dips below ground, the reset switch conducts and codes near full scale read low.
     - serious
     - Bit 7's vref path conducts more than the ground paths of bits 6 to bt together at every corner (38 um of HVT PMOS, 164 Ohm against 193 Ohm at ss_cold, from DC operating points of the switch devices alone), and sar_ctrl closes it no later than the ground paths. Every other switch scales with its bit's capacitance, so no plate outruns the others, and from R3 on a set bit closes its vref path two delay stages before a dropped bit closes its ground path.
     - top_plate_floor: the lowest top-plate voltage of every convert run must stay at or above vss.
     - yes
   * - 15
     - Kickback not common mode behind the switches
     - The array sits behind its switch resistance and the hold capacitor did not, so a 20 fC kick moves the two inputs differently, by up to 1.1 LSB, and by a code-dependent amount.
     - serious
     - The hold capacitor sits behind an always-on 9 um NMOS of 100 Ohm, against 102 Ohm for the array's ground switches in parallel at tt (DC operating points of the devices alone), and each bit's PMOS and NMOS have about equal resistance so that the array's resistance barely depends on the code. Bit 7's wider PMOS is the exception: with bit 7 at vref the array's resistance falls to about 77 Ohm, which moves a 20 fC kick by about 0.5 mV (0.07 LSB), a hand calculation from those resistances.
     - offset_systematic, and codes_typical.
     - yes
   * - 16
     - Offset bisection redraws mismatch
     - A reset after alterparam expands the netlist again, so each step of the bisection could test a different comparator and the sigma reads low.
     - serious
     - The bench steps vin with alter on the source, which needs no reset, and repeats its first trial at the end.
     - offset_repeat: the repeated trial must give the same top-plate voltage within 1 uV in each of the 30 samples.
     - yes
   * - 17
     - model_gap_lsb not a magnitude
     - A signed gap of -3 LSB would pass a row that has only a maximum.
     - minor
     - model_gap_lsb is defined as the absolute difference between the model's code and the transistors' code.
     - model_agreement, with tests of the difference in both directions, once the model exists.
     - no

Open after the first design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 25 20 8

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - 18
     - Top plate above vdd after the MSB trial
     - Near zero input the top plate settles near vdd after R2, and because bit 7's vref path leads it peaks at 2.43 V at tt and 2.62 V at ff_hot for a few nanoseconds (convert at 1.5 LSB on the schematic, in the CI run that the README names). The reset switch then sees up to 2.6 V from drain to gate, beyond the 1.8 V devices' rating, once a conversion.
     - minor
     - Not fixed. Closing the ground paths together with bit 7's vref path, instead of one gate later, would bound the peak by the conductance share alone (about 1.9 V at tt, a hand calculation, not simulated).
     - convert prints top_max_v. No row bounds it yet.
     - no

