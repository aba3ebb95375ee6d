Design failures
===============

Each note gives a failure met while the converter was designed, its cause and its fix. The runs named are those that showed it. The figures of the notes up to the top plate above vdd after R2 and R3 come from the schematic with estimated wire loads, simulated in ngspice. The later notes' figures come from the converter with its capacitor array drawn and extracted and the other blocks schematic. The single-device figures come from DC operating points of kit devices alone. An edited copy is a copy of the project's deck at that corner, edited to write more waveforms or to change one setting, run once with ngspice and not kept in the project.

Kit-cell latches flipped by the solver
--------------------------------------

The first conversions at tt read 160 for an input of 127.5 LSB (``make sim``), and edited copies of the same deck with other solver settings sequenced the Johnson counter in as many different wrong ways. The waveforms of an edited copy showed a dfxtp_1 whose master and slave latches both flipped within one step of 0.8 ns while its clock pin had not yet moved.

Cause: the kit cells' internal nodes carry only gate capacitance, so a latch switches in tens of picoseconds. With steps of a nanosecond or more through the 5 ns clock edges, Newton converged on the other state of a latch. A tighter charge tolerance or gear integration did not help, and a 1 ns tmax sequenced correctly but took 3.5 minutes a conversion (an edited copy, with three other simulations beside it).

Fix: every bench that runs sar_ctrl includes ``benches/timepoints.inc``, a source that drives nothing but sets a breakpoint every 0.25 ns for 6 ns after each clock edge. The steps stay short where the logic switches and grow between edges. With KLU and tstop at 13.8 us, the conversion of 127.5 LSB read 127 in about 85 s of CPU (``make sim``). An edited copy with breakpoints every 0.1 ns gave the same code and sequence.

Top plate below ground when a bit is dropped
--------------------------------------------

With the fix above, 127.5 LSB converted correctly, but the top plate dipped to -0.037 V at R3 (``make sim``, then the same deck with its waveforms written out).

Cause: at R3 bit 7 is dropped and bit 6 is set. Both switched after the same three delay stages, and bit 7's ground path, with twice the capacitance on a stronger NMOS, pulled the top plate down by vref/2 before bit 6's PMOS had lifted it by vref/4.

Fix, first step: a set bit now closes its vref path one delay stage after its ground path opens, and a dropped bit closes its ground path three stages after its vref path opens (two delayed copies of each result bit in sar_ctrl at the time, which the present sar_ctrl replaced with the taps of one four-stage delay chain a bit, ``result_delay``). At tt the lowest top plate rose to 0.090 V at 127.5 LSB, but at ss_cold it was still -0.034 V (``signoff sim ... convert --corner ss_cold``).

Cause, second step: bit 7's NMOS was 8 um, twice the width that its capacitance calls for. A plate that settles faster than the others drags the top plate and the other plates past their final levels, and at ss_cold bit 5's plate went to -0.58 V and the top plate below ground although bit 6 had risen first (an edited copy of the ss_cold deck with the plates written out).

Fix, second step: every bit's switches now scale with its capacitance (wn = 4 um for bit 7), so the top plate moves monotonically towards each trial level. The lowest top plate at 127.5 LSB became 0.43 V at tt and 0.26 V at ss_cold.

Cause, third step: at 254.5 LSB the top plate then dipped to -0.026 V at tt and -0.099 V at ss_cold, at R2. Near full scale the MSB trial's final level is only about 0.03 V, and the top plate starts from the conductance-weighted mean of the bit targets, not the capacitance-weighted one. With scaled widths bit 7's vref path carried 42% of the conductance against 50% of the capacitance (DC operating points of the switch devices alone).

Fix, third step: bit 7's PMOS alone is wider (38 um), so that its vref path conducts more than the ground paths of bits 6 to bt together at every corner. The lowest top plate at 254.5 LSB is now 0.025 V at tt, 0.014 V at ss_cold and 0.031 V at ff_hot (``signoff sim ... convert`` at each corner). The other extreme was not fixed by this step. It is the next note.

Sampled input lifted by PMOS leakage at ff_hot
----------------------------------------------

At ff_hot, 1.5 LSB read 4 (``signoff sim ... convert --corner ff_hot``). The bottom plates had tracked to 33.6 mV for an input of 11.6 mV (an edited copy of the ff_hot deck with the plates written out).

Cause: the vref switches were standard PMOS at L = 0.15 um, which leak 54 nA/um at ff_hot with the input near ground (DC operating point of one device). About 2 uA from 55 um of PMOS flowed through the 10 kOhm source and lifted the sampled voltage by 22 mV, nearly 3 LSB.

Fix: the vref switches are pfet_01v8_hvt, which leaks 0.09 nA/um there for 14% more on-resistance at tt, and every PMOS width was raised to 4.7 times its NMOS. 1.5 LSB and 16.5 LSB now read 1 and 16 at ff_hot, and the flip point without mismatch at ff_hot moved from -0.32 LSB to 0.02 LSB (``signoff sim ... offset --samples 0`` before and after).

Noise bench could not time the integration at ss_cold
-----------------------------------------------------

The noise run at ss_cold failed with "tint equals what?" (``signoff sim ... noise``).

Cause: the bench timed the integration on lp alone. With equal inputs the timing copy's latch may resolve either way, and at ss_cold lp stopped at 0.67 V and rose again while ln fell (an edited copy of the noise deck).

Fix: the bench times the lower of lp and ln. The estimate at ss_cold is now 0.016 LSB.

Noise bench saved no spectra
----------------------------

The first noise run at tt failed with "no data saved for Noise analysis".

Cause: the deck's .save list, written for the transient that finds the integration time, also applied to the noise analysis, and it named no noise vector.

Fix: the deck sets ``save all`` before the noise analysis, which holds only a few vectors. The run at tt then printed 0.036 LSB.

Top plate above vdd after R2 and R3
-----------------------------------

At 1.5 LSB the top plate rose to 2.43 V at tt, 2.01 V at ss_cold (against 1.62 V) and 2.62 V at ff_hot for a few nanoseconds after R2 and R3, in every convert run from 1.5 to 64.5 LSB at tt (the CI run of the first cut). The reset switch's drain and the comparator's input gate then saw more than the 1.8 V devices are rated for.

Cause, R2: with the array alone on the top plate (alpha near 0.97), the MSB trial at 1.5 LSB settles only 23 to 34 mV inside vdd. Bit 7's 38 um vref PMOS then lifts the other plates through the top plate before their ground switches hold them, and that overshoot needs the ratio of bit 7's vref conductance to the other bits' ground paths inside roughly 0.93 to 1.08, which the PMOS-to-NMOS skew between corners does not allow.

Cause, R3 and later: a set bit closed its vref path before a dropped bit closed its ground path, so the top plate first rose by the new bit's weight from a level already near vdd.

Fix: a fixed 0.7 pF MIM capacitor (cap_top) loads the top plate, and a second one the hold node, so alpha is about 0.85 and the settled top plate stays about 0.08 vref inside each rail. In sar_ctrl a dropped bit now opens its vref path at once and closes its ground path one delay stage later, while a set bit opens its ground path three stages later and closes its vref path one stage after that. With bit 7's NMOS still at 4 um, bits 6 to 3 were dragged to -0.55 V while held at ground as bit 7 fell (tt, 1.5 LSB). With it at 1 um, bit 7 fell so slowly that the set bit 6 lifted the top plate 46 mV above vdd at tt (the same run). Bit 7's NMOS is now 2 um and bit 6's 1 um, and the fall of a dropped bit is mostly done before the set bit's vref path closes.

The top plate now stays at least 53 mV under vdd at 1.5 LSB (1.747 V at tt, 1.563 V at ss_cold, 1.899 V at ff_hot) and at least 0.11 V above ground at 254.5 LSB (0.131 V, 0.112 V and 0.151 V), with both codes right (``signoff sim signoff/whisar.toml convert --corner C --at vin_lsb=1.5`` and ``254.5``, schematic with estimated wire loads). The bottom plates still dip to -0.37 V for about a nanosecond at R2 at 1.5 LSB. That is within the junctions' off region, and no charge leaves the top plate through it.

Top plate above vdd on an input below vss
-----------------------------------------

An input 50 mV below vss read 0 and left the next conversion right, but the top plate rose to 1.828 V against a 1.8 V supply for about 1 ns at the MSB trial (``make crossings``, its overrange bench at tt, and the run's waveforms). In-range conversions of 1.5 LSB came within 13 mV to 30 mV of vdd at three of the four crossings.

Cause: bit 7's PMOS was 38 um, four times its matched width. At the MSB trial it lifted the other plates through the top plate before their ground switches held them, and the top plate overshot its settled level by about 0.1 V. The input below vss raised the settled level by about 43 mV, and that left no margin. After the fixed top-plate capacitor of the note above, the floor near full scale no longer needs so wide a PMOS.

Fix: bit 7's PMOS is 19 um. The top plate now overshoots its settled level at R2 by 19 mV at 1.5 LSB at tt (1.690 V against 1.671 V settled, the run's waveforms), and the highest top plate at 1.5 LSB is 0.110 V under vdd at tt, 0.104 V at ss_cold and 0.127 V at ff_hot, while the lowest at 254.5 LSB is 0.129 V, 0.111 V and 0.149 V (``signoff sim sweeps/crossings.toml convert --corner C --at vin_lsb=1.5,254.5``, which runs the convert bench of signoff/whisar.toml, with the array extracted and the other blocks schematic). The input 50 mV below vss now keeps the top plate 59 mV under vdd, and the one 50 mV above vref keeps it 76 mV above ground (the overrange bench at tt).

Hold node's paths not matched to the array at every corner
-----------------------------------------------------------

The hold capacitor sat on one plate behind an always-on NMOS, sized to match the array's ground switches in parallel at tt. It was still 9 um after the fix for the top plate above vdd had narrowed bits 7 and 6's NMOS, so it was narrowed to 6.6 um, between the array's 131 Ohm with bit 7 at ground and 100 Ohm with bit 7 at vref (DC operating points of the devices alone at tt). The flip point without mismatch then missed its ±0.2 LSB with ss transistors and low passives at 1.62 V and -40 C: -0.34 LSB (``make crossings``, the offset bench at ss_rc_low).

Cause: in the MSB trial, where the offset bench decides, bit 7 returns to vref through its HVT PMOS and the other bits to ground through NMOS, and the two kinds do not track over the corners. The comparator's kickback then settled with different time constants on its two inputs. At ss_rc_low the flip point moved from -0.45 LSB to +0.23 LSB as that NMOS went from 9 um to 4.5 um (``signoff sim sweeps/crossings.toml offset --corner ss_rc_low --samples 0`` on copies of the netlist), so no single width could serve every corner.

Fix: cap_hold's units are split in two halves. One sits behind a copy of bit 7's 19 um HVT PMOS to vref, the other behind an NMOS as wide as bits 6 to bt's ground switches together, so the hold node sees the array's paths of the MSB trial at every corner. whisar_frontend passes both widths from its own switch sizes. The flip point is now -0.070 LSB at tt, +0.117 at ss_cold, -0.039 at ff_hot, -0.148 at ss_rc_low, -0.039 at ff_rc_high, -0.070 at ss_cold at 1.98 V and -0.023 at ff_hot at 1.62 V (the same command on a copy of the netlist, and at tt on the project's own).

Bottom plates outside the rails at switching edges (not fixed)
--------------------------------------------------------------

In the CI run of commit 3417c6a a plate held at ground reached -0.41 V (bit 6 at R3, 127.5 LSB at ff_hot), below -0.2 V for 0.6 ns, and a plate held at vref reached 0.117 V above vdd. At the crossings a plate reached 0.122 V above vdd for about 3 ns (bit 7 at R3, 254.5 LSB at ff_rc_high, ``make crossings``). Both were read in the runs' ``convert.dat``. The hold node stays between 0.76 V and 0.80 V under vdd in the same runs.

Cause: a plate held by its switch follows the top plate through its capacitor until the switch's current catches up. When the dropped MSB falls, the top plate falls by about alpha vref/2 within a nanosecond and drags the held plates below ground. When the next bit is set, it lifts the top plate and the plates held at vref above vdd.

Why not fixed: the plates are driven nodes, so the charge that flows while they are outside the rails does not reach the top plate, which stays inside the rails with at least 0.10 V to spare. At -0.41 V and ff_hot, the off track switch of bit 6 conducts 7 uA from vin into the plate, about 4 fC over 0.6 ns (DC operating points of the devices alone at 85 C). The junctions that this dip forward-biases are the n+ drains of the plate's NMOS switches, into the p substrate, so for that nanosecond they inject electrons into the substrate beside where the switch bank will be drawn. The drawn bank therefore needs a guard ring between it and the reset switches and comparator. vin then has several microseconds to settle before it is sampled again. Slowing the MSB's fall to shrink the dip is the trade that an earlier note shows: with bit 7's NMOS at 1 um, the set bit 6 lifted the top plate above vdd. No row bounds the bottom plates. A bound on them would need slew-limited switch drivers, which the design does not have.

With the MSB trial started just after F1, the CI run of commit 4d55404 read the same: a plate held at ground down to -0.405 V (ff_hot, 127.5 LSB) and a plate at vref up to 0.113 V above vdd (ff_hot, 254.5 LSB), and the twelve window step runs -0.396 V and 0.113 V, in each run's waveforms over the whole run.

Stock flow rebuilt the switch timing
------------------------------------

With the stock OpenROAD flow's defaults, sar_ctrl routed and met timing, but its final netlist had lost 39 of the 64 kit cells that the RTL instantiates directly, the clock buffer and all 38 delay cells, and held 31 new buffers on the switch drivers' outputs (the flow bench's first runs, read in the flow's 6_final.v).

Cause: the flow's floorplan and placement scripts call remove_buffers, to which the delay cells and the clock buffer are buffers like any other, and the flow buffers every port. The delay chains are what order the switches, so such a netlist would close a set bit's vref path with a dropped bit's ground path still open.

Fix: the flow sets the 64 cells and the nets they drive dont_touch right after synthesis, buffers only the input ports, and builds no clock tree under clk_buf or data_clk, so the clock buffer drives every register as in the simulated netlist. The flow script then checks that each of the 64 instances is in the final netlist with its master, and prints no figure if one is not. In the CI run of commit 53737d0 all 64 were present.

Model ramp too slow for CI
--------------------------

The first model bench took 90 s of CPU for the ramp of 8320 conversions and 51 s for the sine, alone on the machine, against 0.7 s for 1000 conversions of a DC input. Thirty model runs and the planted fault's thirty more would have cost over 140 CPU minutes.

Cause: the model's bottom plates followed vin, so every 10 ns step of the testbench's input woke the block that sets all nine plates.

Fix: each plate now records only its path (input, reference, ground or open), and the model reads vin when the top-plate switch opens and when a plate leaves the input. The testbench steps the input every 50 ns, which shifts every sampling instant by the same time and keeps the ramp linear and the sine coherent. With the 10 ns input step the ramp then took 10 s and the sine 6 s, and with the 50 ns step the ramp took 5.5 s (the model alone at tt). A model run with its block simulations takes about 18 s (the CI run of commit 53737d0).

Top plate above vdd when tracking restarts after an input step
--------------------------------------------------------------

With start held high, a conversion of 50 mV below vss followed by an input of 255.5 LSB from 100 Ohm took the top plate to 2.335 V at tt for 26 ns at R0 of the second conversion, and the downward step took it to -0.140 V. A front-end copy held in tracking, with both the input and reset switches on, showed the same for a step from 50 Ohm while the converter idles: 2.33 V at tt and -0.16 V for the step down (a front-end deck written for the purpose with the switch gates tied, not kept in the project).

Cause: the input switches and both reset switches were released by the same delayed strobe, and above vcm the 4 um reset NMOS has only vdd/2 of gate drive and saturates. The plates then move about 1.8 V within a few nanoseconds through the low resistance of the transmission gates, and the array's 9 pC has nowhere to go but the top plate. While the converter idles with both switches on no order of switching can help.

Fix: each tp_switch has an 8 um PMOS beside its NMOS, gated by tp_on_b, whose drive grows as the plate rises. A 3.6 kOhm poly resistor (res_high_po, 1 x 10 um) feeds the input switches, so the plates cannot move faster than the reset paths carry their charge. tp_on now rises one delay stage after the trial switches open and two stages before the input switches close, also on an asynchronous reset. At R0 at tt, tp_on crosses vdd/2 0.9 ns before trk does (the reference_code run at tt on commit 4937acb, read in its waveforms). In the same front-end deck from 50 Ohm with ss transistors, low passives, 1.62 V and -40 C, the top plate peaked at 1.580 V with a 2 um PMOS, 1.456 V with 4 um and 1.377 V with 8 um. Without the resistor, a 10 um PMOS and 10 pF on vcm still let it reach 1.61 V at tt. The resistor costs settling time: a 10 kOhm source settles to 0.05 LSB 1.1 us after a full-scale step at ss_cold, against 0.9 us without it. On the whole converter, from 50 Ohm at R0 and while idle, the top plate now stays at least 0.255 V under vdd and 0.545 V above vss after the step at every corner, and from 10 kOhm the step settles within 0.05 LSB up to 0.2 us after done at ss_cold (the step bench, ``signoff sim signoff/whisar.toml step`` at each corner on commit dd8150e).

Hold node followed vref after sampling
--------------------------------------

A 1% step of vref between F1 and R2 left the MSB flip point where it was, 0.03 LSB from its place without the step, where the ratiometric answer moves it by 1.28 LSB (an edited copy of the offset deck with vref tied to the supply and the supply stepped at 1.7 us, tt).

Cause: half of cap_hold's units returned to vref through an always-on PMOS, so the hold node moved with 0.43 of any vref change after it was sampled, about as much as the top plate does in the MSB trial.

Fix: that half now returns to vref_copy, a 3 pF MIM capacitor that a 1 um PMOS holds at vref while tracking and lets go when tp_on_b rises after F1. Its capacitance equals the on-chip vref decoupling, so the strobe's kickback moves both return nodes alike. The flip point then moved by +1.281 LSB for +1% and -1.266 LSB for -1% at tt in the same deck.

Offset bisection decided by the solver's tolerance
--------------------------------------------------

With vss fed through 1 Ohm, the offset bench's flip point without mismatch at ss_cold read -0.32 LSB with vref from 100 Ohm and +0.13 LSB with vref from 1 Ohm, and other small changes to the netlist flipped it between those two values (edited copies of the offset deck).

Cause: the decisions were not monotonic in the input. A sweep of 16 inputs 1/16 LSB apart showed the comparator deciding both ways in a band of about 0.4 LSB around the flip point, with the top plate minus the hold node at the strobe moving smoothly by 0.35 mV a step. At the default reltol of 1e-3 the solver's error in the currents during the strobe was larger than that difference.

Fix: the offset bench sets reltol to 1e-5. The same sweep then decided monotonically and flipped between -0.125 and -0.0625 LSB, as it did with 0.2 ns steps, for 37% more CPU time against 18 times more with the short steps. The flip points of the previous figures (+0.117 LSB at ss_cold among them) carried up to about 0.25 LSB of this error.

CI over its time budget after the step and reference rows
---------------------------------------------------------

The first clean CI run with the step and reference rows, of commit 23271dc, passed but took 2169 s of wall time and 233 CPU minutes on 8 cores, against a budget of 30 minutes and 200 CPU minutes. On a 2-core machine that would have come close to CI's two hours.

Cause: the convert runs took 150 s each on average there, against 96 s in the CI run of the last landing, and the 21 step runs added 44 CPU minutes. Most of the first is this machine: the convert deck of commit a1b31b0 and that of the new circuit, run side by side here, each took 124 s for the conversion, where the same deck took 67 s on the machine of the last landing.

Fix: every converter bench releases rst_n at 0.25 us instead of 1.25 us, still a quarter period from either clock edge, so each conversion ends a microsecond earlier, and lets the solver take up to 50 ns between clock edges instead of 20 ns. The timepoint source still holds steps to 0.25 ns for 6 ns after every edge. In edited copies of the convert deck at tt, two at once, each change alone took the conversion from 137 s to 111 s and 113 s, with the same code and the node extremes within 9 mV. The 10 kOhm step rows hold to the step at R0, which leaves 1.5 us to F1, because the step while idle comes 4.25 us ahead of F1 and settled within 0.0002 LSB at tt and ss_cold. With these changes the clean CI run of commit afb6027 took 1841 s and 203 CPU minutes, still just over both. The noise deck's timing transient then took steps of at most 20 ps instead of 5 ps, which took a copy of the deck at tt from 5.4 s to 1.9 s of CPU and moved the integration time by 0.7% and the noise estimate by 0.4%.

Input step after sampling carried the top plate past a rail
-----------------------------------------------------------

With start held high, a conversion of 50 mV below vss followed by an input step to 254.5 LSB from 50 Ohm 0.25 us after F1 took the top plate 0.561 V above vdd at tt and 0.472 V at ff_hot, and the conversion in progress read 39 and 73 where 0 is right. The step down from 50 mV above vref took it 0.543 V below vss at tt and 0.517 V at ff_hot, reading 215 and 196 for 255, and the same step from 10 kOhm at tt took it 0.494 V below vss and read 223. The hold node stayed at least 0.74 V inside both rails in every case (the step bench with ``--at step_delay_us=1.75 --at until_done=0`` at tt and ff_hot, on a copy of the project with the benches of commit d0e0642 and the sar_ctrl of commit ae5cae3).

Cause: the top plate and the hold node were released at F1, but the input switches stayed closed until R2, so for half a clock the bottom plates followed vin through the input resistor and carried the floating top plate with them. Beyond a rail the reset devices and their junctions took charge from it.

Fix, first step: the input switches opened one delay stage after tp_on_b rose at F1, and the bottom plates floated until the MSB trial at R2 (a working copy of sar_ctrl, not kept). The window steps then kept the top plate inside the rails at tt, ss_cold and ff_hot, with the code in progress right. The floating plates did not hold still, though. With vin near vdd, the LVT PMOS of each off input switch leaks, 0.86 uA for bit 7's 4 um device at ff_hot (a deck of that bp_switch alone with its plate at -66 mV, not kept), and the floating array is held only by its parasitics. After a step 0.25 us after F1 at ff_hot the plates rose by 0.5 V to 1.6 V and carried the top plate from 0.98 V to 1.52 V by R2, and a step 20 ns after F1 took the top plate 21 mV above vdd, although the code was still right.

Fix: the trial switches now close one delay stage after the input switches open, two stages after tp_on_b rises, so the MSB trial starts just after F1 and no plate floats for longer than a delay stage. At R2 the switches do nothing, and F2 still decides bit 7. The plates are driven from sampling to R10, so an input step reaches the top plate only through the open input switches' capacitance. The MSB trial settles for 1.5 us instead of 1 us, and the top plate sits at its MSB level that much longer, which the error budget's reset leakage row counts. The same steps 0.25 us after F1 kept the top plate 0.058 V under vdd and 0.077 V above vss at tt, 0.052 V and 0.059 V at ss_cold and 0.074 V and 0.097 V at ff_hot, over the whole run, with the code in progress right in every run (the window rows in the CI run of commit 4d55404). The step 20 ns after F1 at ff_hot kept it 0.074 V under vdd, and the code in progress was right (``--at step_delay_us=1.52`` on the circuit of commit d0e0642). Those extremes come from the MSB trials of the over-range conversion in progress and of the next conversion. At F1 at tt the input switches open 1.9 ns after tp_on falls and the trial switches close 0.6 ns later, and at R0 the trial switches open, tp_on rises 0.4 ns later and trk 0.9 ns after that, the restart order as before, which a reset and a falling start share (an edited copy of the step deck at tt with the switch gates written out, on the circuit of commit d0e0642). The logic bench now fails when the input switches are closed 20 ns into a floating top plate, which the earlier sar_ctrl did 281 times, and when a bottom plate has no switch closed for 20 ns, which the first step did 281 times.

Reset leakage bench read the solver, not the switch
---------------------------------------------------

The first runs of the reset leakage bench read about 1.6 pA/V of plate voltage at ss_cold, more than the switch leaks there, and the current rang by about 17 pA after each 20 ns ramp without dying out (the first versions of the bench, read in their waveforms).

Cause: ngspice puts gmin, 1e-12 S by default, across every junction, which at ss_cold is more than the switch's whole leakage, and the trapezoidal rule rang on the ideal plate source's ramps.

Fix: the bench sets gmin to 1e-18 S and integrates with Gear. The current then settled within 1e-11 nA inside each level, and at ss_cold it reads at the solver's floor of about 0.02 fA, so the leakage there is below 0.1 fA (the runs named under the error budget's table, on commit 4d55404).

Comparator's inner drains coupled to the clock
----------------------------------------------

The first extraction of the drawn comparator gave 0.276 fF from clk to xn against 0.181 fF to xp, and 0.09 fF more on xn in all, about 0.12 LSB of flip point (``signoff extract signoff/comparator.toml comparator`` on the first draft of ``layout/comparator.tcl``). After the first fix, the tail still gave xn 1.006 fF against 0.954 fF on xp.

Cause: the clock runs up the pair's axis, and above the pair row the inner drains (xn) faced it across open field. Then the xp riser ran between the xp drains and the outer source strips, while the xn drains faced the inner source strips directly, so the tail screened the two drains unequally.

Fix: the pair's source strips run up beside the drains, so each drain has the other drain on one side and the tail on the other, and both risers run outside the outer source strips, 4.6 um from the axis, with a met2 jog to the precharge drain. The difference between xp and xn fell to 0.004 fF, and the flip point without mismatch to -0.012 LSB at tt, -0.009 LSB at ss_cold and -0.011 LSB at ff_hot (the flip_point row of ``signoff run signoff/comparator.toml``). On the schematic, 1 fF more on xp alone moves the flip point by 1.27 LSB, so the row's 0.1 LSB allows about 0.08 fF of imbalance.

Fixed capacitor extracted 5% above its schematic
-------------------------------------------------

The first cap_top, drawn with the device generator's full contact coverage of the top plate, read 4.7% above the schematic's capacitor at tt, 4.2% at ss_cold and 5.3% at ff_hot (``signoff sim signoff/cap_top.toml cap_top_value`` at each corner).

Cause: Magic's extraction for the kit counts met4 over met3 as wiring capacitance even where the capm lies between them, so a met4 sheet over the whole plate added 30.8 fF from cap to vss beside the MIM.

Fix: the top plate's contacts and met4 are one strip about 1 um wide along the west edge. The cell now reads 0.57% to 0.73% above the schematic's capacitor. The array's units carry the same count on their met4 pads, about 1.3 fF a unit, which the extracted array's capacitances already hold.

Hold capacitor sized for an estimated array parasitic
-----------------------------------------------------

Drawn like the array with the schematic's 198 units, the hold capacitor came out 1.65% above the extracted array's top plate at tt, 1.20% at ss_cold and 1.72% at ff_hot, inside the 2% of hold_value but with 0.28% to spare (``signoff sim signoff/cap_hold.toml cap_hold_value`` at each corner, on a copy with that layout).

Cause: the 198 units were sized for the array's 5.08 pF of units plus about 150 fF of estimated top-plate parasitic. The extracted array carries 434 fF beyond its units (327 fF to its bit lines, 55 fF to vss and 51 fF to the substrate, from cap_weights), and the hold capacitor, drawn with the array's rails, stubs and spine, carries about 390 fF of its own.

Fix: cap_hold has 196 units in a 14 x 14 checkerboard, 98 on each plate, which also gives both plates one centroid. Extracted, it is 0.76% above the array at tt, 0.31% at ss_cold and 0.85% at ff_hot (``signoff run signoff/cap_hold.toml``). A 192-unit layout read -1.36% at tt.

Reset switch's first drawing failed DRC
---------------------------------------

Magic's DRC of the first tp_switch drawing reported 70 errors: gate leads 0.115 um from the device strips (met1.2), and met1 and contacts too close at the guard ring's corners (met1.5, licon.7). With those fixed, it reported 56 via.5a errors at the via landings on the 0.23 um strips.

Cause: the leads started at the gate pad's near edge, the ring's tap contacts ran into its corners, and the landings carried too little metal around the vias.

Fix: the leads start at the pad's far edge, the ring's met1 is 0.29 um wide with its tap contacts 0.205 um short of the corners, and each via landing carries 0.03 um more met1 and met2 along the strip. Magic and KLayout then report no error (``signoff run signoff/tp_switch.toml``).

Switch bank drawn without its devices
-------------------------------------

The first ``signoff extract signoff/bp_bank.toml bp_bank`` found no transistor in the layout against 36 in the schematic, although ``make build/layout/bp_bank.gds`` had succeeded and the GDS held the nine bit strips. After that was fixed, the next extraction found 106 nets against the schematic's 32, with every bit port missing its four devices.

Cause: the script defined a procedure named ``switch``, which replaced the Tcl command that the kit's device generator uses, so every ``magic::gencell`` call failed while Magic still wrote the cell. Then the vias were painted at the size of their cut (0.15 um and 0.2 um), where Magic draws a via type at the size of the metal overlap and places the cuts inside it, so no cut was written and the strips, bars and rails stayed apart.

Fix: the procedure is named ``transistor``, and via1, via2 and via3 are drawn 0.26 um, 0.28 um and 0.4 um square, as in the other blocks' scripts. LVS then matched 36 devices and 32 ports.

Planted pair fault no longer reached the converter
--------------------------------------------------

The first clean CI run with the comparator drawn (commit cb9e443) ended SIGNOFF FAIL on whisar.toml: every row was met, but the planted fault comparator_pair was not caught, because no item of comparator_offset went from pass to fail.

Cause: the fault shrank the input pair in ``xschem/comparator.sch``, while every converter bench now simulates the comparator's extraction, so the patched schematic reached no simulation.

Fix: the fault now draws the pair and its dummies 0.15 um long instead of 1 um in ``layout/comparator.tcl``, keeping their width and wiring. On a copy with that patch, comparator_offset read 1.084 LSB against its limit of 1 LSB (tt at 1.62 V, 30 samples), where the drawn pair gives 0.45 LSB.
