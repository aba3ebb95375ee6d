Design review
=============

The plan was reviewed before design, its specification and plan were read again for a second set of cases, the first cut of the converter was reviewed once it had run in CI, the crossings added three findings, building the model, the logic bench and the flow added three more, a review of the signed-off converter added eighteen, fixing what it found added one, a review of those repairs added one more, and a reading of the power figures and the reset added one. Each finding below gives the failing case, the fix and the test or run that covers it. The last column says whether that test runs in CI now. The figures in the failing cases of the first two reviews were worked out by arithmetic from the plan and were not simulated. Figures in the fixes say where they come from.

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
     - The noise bench holds the real front end at a decision (array behind its switches, reset switches, cap_hold) and refers the comparator's output noise to its inputs through the gain from top minus hold, then divides by the alpha that the same deck measures.
     - comparator_noise at every corner.
     - yes
   * - 4
     - Offset bench through vin
     - Through 10 kOhm the bottom plates cannot follow a kick, so the flip point is about 4 LSB from the converter's.
     - serious
     - The offset bench runs the converter's own sequence on the front end and bisects on vin.
     - comparator_offset, 30 samples, and model_agreement, whose convert runs take the model's offset from this bench.
     - yes
   * - 5
     - Seven bit cycles in six clocks
     - Read literally, the timing table gives an 11-clock conversion.
     - minor
     - R3 sets the bit 6 trial, and F3 to R9 carry bits 6 to 1.
     - The logic bench checks that done comes exactly ten clocks after the one before.
     - yes
   * - 6
     - data and bit 0 on one edge
     - A register-to-register design copies bit 0's trial value, so 16.5 LSB reads 17.
     - minor
     - data loads bits 7 to 1 from registers and bit 0 straight from the latch at R10.
     - The convert bench prints the raw code, and the logic bench converts every code centre.
     - yes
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
     - The printed code, and the logic bench, which converts every code centre to its code.
     - yes
   * - 10
     - Reset released on a clock edge
     - A release at 1 us meets the rising edge inside the flip-flops' recovery window.
     - minor
     - rst_n is released a quarter period from either clock edge (at 1.25 us, and at 0.25 us since the benches were shortened), and sar_ctrl synchronises rst_n and start with two flip-flops each.
     - Every transistor bench, the logic bench's resets within a conversion, and the reset test.
     - yes
   * - 11
     - Comparator fault could pass
     - A pair at minimum length alone raises the offset only to about 0.73 LSB.
     - minor
     - The fault draws the pair at minimum width and length, and is shown to fail before it is listed.
     - fault comparator_pair, which fails comparator_offset.
     - yes
   * - 12
     - Mismatch only at tt
     - Model runs at ss_cold and ff_hot would use tt offsets.
     - minor
     - Each model sample runs its block simulations with that corner's mismatch models.
     - model_dnl, model_inl and model_sndr at three corners, each sample running its own block simulations.
     - yes
   * - 13
     - Power budget low, clock edges slow
     - About 30 flip-flops alone draw 1.2 uW to 1.6 uW, and 5 ns clock edges exceed the cells' transition limit.
     - minor
     - The budget is 4.3 uW, and clk enters through a kit clock buffer.
     - power_typical and power_stretch, and the flow's five rows.
     - yes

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
     - The fixed top-plate capacitor of finding 19 puts the settled top plate about 0.08 vref above ground near full scale. Bit 7's PMOS is 19 um of HVT, twice its matched width, so it holds bit 7 at vref while the other plates fall, and sar_ctrl closes it no later than the ground paths. The other switches scale with their bit's capacitance. From R3 on, the order is the one of finding 19. An earlier 38 um PMOS met this finding but took the top plate above vdd near zero scale (``doc/failures.rst``).
     - top_plate_floor: the lowest top-plate voltage of every convert run must stay at or above vss.
     - yes
   * - 15
     - Kickback not common mode behind the switches
     - The array sits behind its switch resistance and the hold capacitor did not, so a 20 fC kick moves the two inputs differently, by up to 1.1 LSB, and by a code-dependent amount.
     - serious
     - The hold capacitor's units sit half behind a copy of bit 7's HVT PMOS to vref and half behind an NMOS as wide as bits 6 to bt's ground switches, so the hold node sees the array's paths of the MSB trial at every corner, and whisar_frontend passes both widths from its own switch sizes. Bits 6 to bt have PMOS and NMOS of about equal resistance, so in later trials only bit 7, whose PMOS is twice its matched width, moves the array's resistance with the code. A single NMOS matched at tt left the flip point at -0.34 LSB at the crossing of ss transistors with low passives (``doc/failures.rst``).
     - offset_systematic at its corners, the offset bench at the four crossings (``make crossings``, outside CI), and codes_typical.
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
     - model_agreement, and tests of the difference in both directions (tests/test_linearity.py).
     - yes

Found after the first design
----------------------------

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
     - Near zero input the top plate settled near vdd after R2 and peaked at 2.43 V at tt and 2.62 V at ff_hot for a few nanoseconds (convert at 1.5 LSB in the CI run of the first cut). The reset switch then saw up to 2.6 V from drain to gate, beyond the 1.8 V devices' rating, once a conversion. It was first listed as minor, and is serious.
     - serious
     - Fixed as finding 19.
     - top_plate_ceiling on the 48 convert runs.
     - yes

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, benches and waveforms, a clean CI run, further inputs, two crossings and shortened copies of the convert deck.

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
   * - 19
     - Top plate leaves the rails at R2 and from R3 on
     - At 1.5 LSB the top plate peaked at 2.43 V at tt, 2.01 V at ss_cold and 2.62 V at ff_hot, and exceeded vdd at every input up to 64.5 LSB at tt. At R2 bit 7's vref PMOS lifts the other plates before their ground switches hold them, and the settled levels left only 14 mV to 34 mV to either rail. From R3 on, a set bit's rise led a dropped bit's fall.
     - serious
     - A fixed 0.7 pF MIM capacitor (cap_top) on the top plate and another on the hold node set alpha near 0.86, so the settled levels sit about 0.08 vref inside each rail. A dropped bit opens vref and closes ground first, and a set bit leaves ground three delay stages later. Bits 7 and 6 have narrower NMOS, so a dropped MSB does not drag the held plates far below ground. Failure notes give the runs.
     - top_plate_ceiling (highest top plate minus vdd, at most 0 V) and top_plate_floor on the 48 convert runs.
     - yes
   * - 20
     - CI time does not fit the rest of the plan
     - A clean CI run took 1414 s and 140 CPU minutes, one conversion 144 s of CPU, and the model, layout, mismatch row and faults add 80 to 230 CPU minutes. The 44 us power bench ran alone at the end.
     - serious
     - A conversion takes about 67 s of CPU at tt (tmax 20 ns between the timed clock edges; README, Run time), the mismatch row converts only the two MSB-transition inputs, the over-range and crossing runs are make targets, the power bench stops after three conversions, and cap_array.toml runs in about 13 s.
     - CI's wall time and CPU minutes in the README.
     - yes
   * - 21
     - power_uw nets the vcm source's negative power
     - At tt it read 2.34 uW, where vdd and vref alone gave 2.48 uW.
     - minor
     - power_uw is the sum of vdd and vref, and power_vcm_uw is printed apart.
     - power_typical and power_stretch, and the post's tests.
     - yes
   * - 22
     - Noise bench alpha typed and loads ideal
     - alpha = 0.97 was typed, and the comparator saw ideal 5.2 pF capacitors.
     - minor
     - The deck loads the comparator with the real front end and measures alpha from a step of vref.
     - comparator_noise at every corner.
     - yes
   * - 23
     - Offset bench retypes the front end
     - A size changed in the top level would not reach the offset bench.
     - minor
     - whisar_frontend is one hand-written level that the top level and the offset, noise and power benches instantiate.
     - offset_systematic and comparator_offset.
     - yes
   * - 24
     - The first command fails on a fresh machine
     - ``make sim`` exits 2 after a right conversion, because model_agreement is not measured yet.
     - minor
     - The convert bench prints model_gap_lsb, and ``make sim`` in a fresh clone exited 0 after converting 127.5 LSB to 127 on transistors and in the model.
     - ``make sim``.
     - yes, outside CI
   * - 25
     - Comparator fault cannot name comparator_noise
     - With the pair at minimum width and length the offset sigma was 3.8 LSB but the noise only 0.03 to 0.14 LSB.
     - minor
     - The fault names comparator_offset.
     - fault comparator_pair.
     - yes
   * - 26
     - The array's configuration cannot include the locked limits
     - signoff refuses a second kind.
     - minor
     - signoff/cap_array.toml carries its own three corners, equal to the locked ones.
     - signoff run on cap_array.toml.
     - yes

Found at the crossings
----------------------

These came from ``make crossings`` and from reading its waveforms (``doc/crossings.rst``).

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
   * - 27
     - Top plate above vdd on an input below vss
     - With bit 7's PMOS at 38 um, an input 50 mV below vss took the top plate to 1.828 V against 1.8 V at tt, at the MSB trial (``make crossings``).
     - serious
     - Bit 7's PMOS is 19 um, and the top plate overshoots its settled level by 19 mV at the MSB trial.
     - The overrange bench in ``make crossings``, and top_plate_ceiling.
     - yes, outside CI for the overrange bench
   * - 28
     - Flip point outside ±0.2 LSB at a passive crossing
     - With the hold capacitor behind one NMOS, the flip point was -0.34 LSB with ss transistors and low passives (``make crossings``).
     - serious
     - The hold node copies the array's switch paths of the MSB trial (finding 15).
     - The offset bench in ``make crossings``, and offset_systematic.
     - yes, outside CI at the crossings
   * - 29
     - Bottom plates outside the rails at switching edges
     - A plate held at ground reaches -0.41 V for 0.6 ns at ff_hot, and a plate held at vref 0.12 V above vdd for about 3 ns (``doc/failures.rst``).
     - minor
     - None: the plates are driven, the charge that flows does not reach the top plate, and a smaller dip would take slew-limited switch drivers.
     - plate_min_v and plate_over_vdd_v, printed by every convert run, with no row.
     - printed, not judged

Found while building the model and the logic
--------------------------------------------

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
   * - 30
     - The stock flow rebuilds the switch timing
     - With the flow's defaults, 39 of the 64 kit cells that sar_ctrl instantiates directly (the clock buffer and all 38 delay cells) were removed and 31 buffers were put on the switch drivers' outputs, which changes the order in which the switches close.
     - serious
     - The flow sets those cells and the nets they drive dont_touch after synthesis, buffers only the input ports, and builds no clock tree under clk_buf or data_clk. Its script then checks that all 64 instances keep their masters.
     - The flow bench, which prints no figure if one of the 64 changed.
     - yes
   * - 31
     - Bench clock edges beyond the clock buffer's characterised range
     - The benches' 5 ns clock edges (about 3 ns from 20% to 80%) exceed clkbuf_2's 1.5 ns maximum input transition, so timing at that pin would be extrapolated.
     - minor
     - None in the macro. The flow times the clock with 1 ns edges, and every transistor bench converts with the 5 ns edges at every corner. The datasheet gives both.
     - The flow's setup and hold rows, and codes_typical and codes_corners.
     - yes
   * - 32
     - The offset bench's flip point holds bit 7's share of the array
     - The MSB decision flips where the comparator's offset and the ratio of bit 7 to the array meet, so a model that takes the flip point as the comparator's offset and also draws bit 7 from the extracted array counts the MSB's mismatch twice.
     - minor
     - The model takes 256 C_b7 / C_array - 128 LSB, from the same run's extracted array, out of the flip point.
     - tests/test_model.py, with the share in both directions, and model_agreement.
     - yes

Review of the signed-off converter
----------------------------------

The converter as signed off was reviewed from its netlists, benches and waveforms, with copies of its decks run at one corner at a time, an audit of each statement against the files and a first run tried as a new user would. Findings 39 to 44 and 48 concern the project's statements and CI and are not fixed yet, and findings 36, 38 and 49 are for the drawn front end.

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
   * - 33
     - The top plate leaves the rails when tracking restarts after an input step
     - With start high, a conversion of 50 mV below vss and then 255.5 LSB from 100 Ohm took the top plate to 2.335 V at tt for 26 ns and 2.424 V at ff_hot at R0 of the second conversion, and the downward step took it to -0.140 V. The input switches and both resets were released by the same signal, and the 4 um reset NMOS saturates above vcm.
     - serious
     - Each tp_switch has an 8 um PMOS beside its NMOS, a 3.6 kOhm poly resistor feeds the input switches, and tp_on closes before the input switches on every restart. The failure notes give the runs.
     - step_top_floor, step_top_ceiling, step_hold_floor and step_hold_ceiling from 50 Ohm at every corner, at R0 and while idle, and the step runs of ``make crossings``.
     - yes
   * - 34
     - The comparator's threshold follows vref after sampling
     - Half of cap_hold returned to vref through an always-on PMOS, so the hold node moved with 0.44 of a vref change. A +1% step between F1 and R2 at tt moved the 128 and 64 transitions 1.3 LSB from their ratiometric places, and 64.5 LSB read 65 where the ratiometric code is 63.
     - serious
     - That half returns to vref_copy, a 3 pF capacitor sampled from vref while tracking and released with the reset PMOS after F1.
     - reference_shift at every corner with vref from 1 Ohm and 100 Ohm, and reference_code at tt.
     - yes
   * - 35
     - The benches' supplies hid both faults
     - Every bench started from a reset, vss was the ideal node 0, and vref had its own ideal source, so no run saw a step between conversions or a supply move. The offset bench loaded the comparator with 2 fF.
     - moderate
     - vss comes through 1 Ohm in every bench, the reference benches tie vref to the vdd source, and the offset bench loads the comparator with the three kit-cell inputs that sar_ctrl hangs on it.
     - Every bench, and the step and reference rows.
     - yes
   * - 36
     - The note on the bottom plates named the wrong junctions
     - At -0.41 V (ff_hot, bit 6 at R3) it is the n+ drains of the plates' NMOS switches that forward-bias into the substrate, beside where the reset switches will be drawn.
     - minor
     - The note in the design failures is corrected. The switch bank, the reset switches and the comparator are each drawn in their own p-tap guard ring, and the floor plan that keeps the bank apart from the comparator side comes with the front end's drawing.
     - The blocks' own configurations. The drawn front end's rows are not built yet.
     - partly
   * - 37
     - A stopped or slow clock is bounded only in the RTL
     - At ff_hot and 254.5 LSB the top plate drifts against the hold node by up to 55 uV/us in the MSB trial, so a clock stopped for about 60 us costs 0.5 LSB, while the datasheet says that the clock can stop.
     - minor
     - The datasheet now says that a stopped clock within a conversion was run in the RTL only, and asks that the clock keep running during a conversion. The idle current with the clock stopped was measured at ff_hot. The lowest clock and longest stop within a conversion are not yet stated from a transistor run.
     - The logic bench for the RTL, and the idle bench of sweeps/crossings.toml for the idle current, which is not in CI.
     - no
   * - 38
     - The array's pins fix the floorplan
     - The top-plate spine is at the left and the bit collectors at the right, the rail at row gap 0 has no stubs, and the top plate sees the substrate where the hold node will not.
     - minor
     - The hold capacitor is drawn with the array's rail, stub and spine widths and spacings and no shield below, so its parasitic to the substrate tracks the top plate's, and it comes within 0.3% to 0.85% of the extracted array's top plate. The switch bank at the right and the comparator side at the left come with the front end's drawing.
     - hold_value in signoff/cap_hold.toml at three corners, and offset_systematic on the extracted blocks. The front end's own rows are not built yet.
     - partly
   * - 39
     - codes_mismatch's stated reason is false
     - It says that three samples at every corner would triple the longest bench, where they would add 12 runs to 54.
     - minor
     - The row's reason now gives the cost: 12 more convert runs of about 1.6 CPU minutes each, about 20 CPU minutes that the budget does not hold beside the drawn blocks.
     - Read at review.
     - no
   * - 40
     - A sweep configuration lives under signoff/
     - signoff/crossings/crossings.toml sits there to stay out of ``make signoff``, and CI never runs it.
     - minor
     - The sweep configurations live in sweeps/ (crossings.toml and decks.toml), and the README says that they serve make crossings and make decks and are not sign-offs.
     - make crossings and make decks, outside CI.
     - no
   * - 41
     - The flow's derate covers cell delays only
     - sar_ctrl.sdc derates with -cell_delay, while the rows say a 5% derate.
     - minor
     - sar_ctrl.sdc derates net delays as well as cell delays, by 5% either way. The net delays here are about 1 ps, so the slacks moved by under 1 ps.
     - flow_routing and the four flow slack rows.
     - yes
   * - 42
     - The model falls back silently on missing settings
     - vref, vcm, the decision delay and the hold capacitance come from defaults in every CI run, and the logic bench uses every default.
     - moderate
     - The model has no defaults: a missing setting ends the run with an error. The convert and model benches pass vref and vcm from the supply, and measure the hold node's capacitance (hold_cap deck) and the comparator's decision delay (offset deck) in the same run. The logic bench and reset test pass a NOMINAL set written in whisar/logic_bench.py. An unset SIGNOFF_SEED is an error, and an empty one takes the seed of the run's header.
     - tests/test_model.py and tests/test_logic_bench.py, each setting dropped in turn, and every convert and model run.
     - yes
   * - 43
     - Four checks have no test that fails when they break
     - The record-length check, the worst over nine plates, the worse of two Liberty views and the ngspice error scan can each be removed with every test passing.
     - minor
     - Each check has a test that fails when it is removed, with unequal values in both orders where a worst is picked: the record length (a bench that writes one code too few), the nine plates (the extreme on b7, then on bt), the two Liberty views (first worse, then second) and the error scan (a real ngspice deck that exits 0 after an error line).
     - tests/test_model.py, tests/test_posts.py, tests/test_flow_run.py and tests/test_blocks.py.
     - yes
   * - 44
     - make sim runs four conversions
     - It says one, but runs the codes_mismatch samples too, 267 s of CPU and 4.5 silent minutes on one core.
     - minor
     - make sim runs one conversion with --samples 0 on SIM_JOBS cores (1 unless set), and says how long it takes and where its logs grow.
     - make sim.
     - no
   * - 45
     - A series input resistor alone cannot fix finding 33
     - Above vcm the reset NMOS saturates at about 15 uA to 130 uA at ss_cold. Keeping a 50 Ohm step inside the rails with ss transistors and low passives would then need about 18 kOhm in the input path, while a 10 kOhm source must settle to 0.05 LSB before F1 at ss_cold, which allows about 16 kOhm.
     - serious
     - The reset path conducts harder as the plate rises (the PMOS of finding 33), so 3.6 kOhm is enough in the input path and leaves the settling margin that the datasheet states.
     - step_tracking and step_code from 10 kOhm at tt and ss_cold, and the step rails rows from 50 Ohm.
     - yes
   * - 46
     - The step cases missed the steps that a multiplexer makes
     - With start low the converter idles tracking with both switches on, so a channel change meets no ordering at all, and a user who switches on done steps shortly before F1.
     - serious
     - The step bench steps while the converter idles as well as between conversions, and the datasheet states the latest step after done that still settles.
     - The step rows with idle = 0 and 1, and the step run at the stated latest time.
     - yes
   * - 47
     - A private reference copy makes the offset depend on vref's source
     - About 0.43 of the MSB strobe's kickback returns through bit 7 into vref, so a copy matched to a 100 Ohm source could leave about 0.2 LSB between the inputs when vref comes from 1 Ohm.
     - moderate
     - The copy's capacitance equals the on-chip vref decoupling (3 pF each).
     - offset_systematic with vref from 1 Ohm and 100 Ohm at every corner, and at the crossings.
     - yes
   * - 48
     - CI would pass 30 minutes once the drawn blocks' configurations land
     - ``make signoff`` runs configurations one after another, and six more at one to two minutes each would add about 12 minutes in series.
     - serious
     - make signoff starts whisar.toml first and runs the other configurations beside it with whisar/signoff_all.py, which collects every exit status and records each configuration's wall and CPU time.
     - CI time in the README, from build/signoff_logs/times.tsv.
     - yes
   * - 49
     - Listing the drawn front end in place of its leaves breaks the decks
     - The model's cap_weights deck names cap_array, the decks include the hand-written front end, the noise deck probes hierarchical names that extraction flattens, and whisar_frontend's schematic holds ideal wire loads that LVS refuses.
     - moderate
     - Not fixed yet. The front end is not drawn.
     - The front end's configuration, not built yet.
     - no
   * - 50
     - A code row cannot see a leftover reference error under half an LSB
     - With the input at a code centre, a hold node that still follows 0.15 of vref reads 0.44 LSB off and passes.
     - minor
     - The front end's flip point under the step is held within 0.2 LSB of the ratiometric shift.
     - reference_shift.
     - yes

Found while fixing the input step and the reference
---------------------------------------------------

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
   * - 51
     - The offset bench's bisection was decided by the solver
     - With vss through 1 Ohm the flip point without mismatch at ss_cold read -0.32 LSB with vref from 100 Ohm and +0.13 LSB from 1 Ohm. The comparator decided both ways in a band of about 0.4 LSB around the flip point at the default reltol of 1e-3.
     - moderate
     - The offset and reference benches set reltol to 1e-5, which decided monotonically in a sweep of 1/16 LSB steps, as 0.2 ns steps did.
     - offset_systematic, reference_shift and comparator_offset.
     - yes

Review of the step and reference repairs
----------------------------------------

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
   * - 52
     - An input step between F1 and R2 corrupts the conversion in progress
     - The top plate floated from F1 while the input switches stayed closed until R2, so the bottom plates carried it with vin. A conversion of 50 mV below vss with a step to 254.5 LSB from 50 Ohm 0.25 us after F1 took the top plate 0.561 V above vdd at tt and read 39 for 0 (0.472 V and 73 at ff_hot). The step down from 10 kOhm took it 0.494 V below vss and read 223 for 255.
     - serious
     - The input switches open one delay stage after tp_on_b rises at F1 and the MSB trial starts one stage later, so no plate follows vin or floats after sampling. Letting the plates float until R2 was tried first and left the top plate 21 mV above vdd at ff_hot for a step 20 ns after F1, through the off input switches' leakage.
     - window_top_floor, window_top_ceiling and window_code at every corner from 50 Ohm and 10 kOhm, trial_code at R5 at tt, the logic bench's switch-order checks, and ``make steps`` over a whole conversion.
     - yes

Found in the power figures and the reset
----------------------------------------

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
   * - 53
     - Power omits the logic's junction and wiring capacitance, and the power-up reset is unstated
     - The kit's cell netlists lack it. An unreset counter can raise done with wrong codes.
     - minor
     - The datasheet and README state both.
     - none
     - no
