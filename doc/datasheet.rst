whisar datasheet
================

whisar is an 8-bit successive-approximation ADC macro for SKY130, made for housekeeping channels such as a battery, a supply or a slow sensor. It converts 0 V to vref at 100 kS/s from a 1 MHz clock, ten clocks a conversion, and draws 2.9 µW at the typical corner, control logic included, with the logic simulated as the kit's SPICE cell netlists. It runs from 1.62 V to 1.98 V and from -40 °C to 85 °C, with vref equal to vdd and vcm equal to vdd/2.

How it works
------------

The input is sampled on the bottom plates of a binary-weighted array of 256 MIM units (cap_mim_m3_1, 3 x 3 µm, about 21 fF each, 5.4 pF in all at the typical corner) while the top plate is held at vcm. The top-plate switch opens first, on a falling clock edge, so the sampled charge does not depend on the input switches' charge injection. On the next rising edge the bottom plates go straight to the MSB trial: bit 7 to vref and the rest to ground. The top plate then sits at vcm + α(vref/2 - vin), where α, the array's share of the top plate's capacitance, is about 0.86. Each later trial adds α·vref·C\ :sub:`i`/C\ :sub:`array`.

A StrongARM comparator compares the top plate with a hold node, a capacitor that matches the top plate in capacitance and in the switch paths behind its plates and is sampled to vcm on the same edge, so kickback and charge injection are common mode. The comparator strobes while the clock is low and drops the bit under trial when the top plate is above the hold node. The control logic, synthesised to sky130_fd_sc_hd, registers each decision on the next rising edge and sets the next trial. Delay chains of kit cells order the switches so that a dropped bit's plate falls before the next bit's plate rises, which keeps the top plate inside the rails.

The code is floor(vin/LSB), with LSB = vref/256 (7.03 mV at 1.8 V). α scales only the signal at the comparator, so it causes no gain error, but the comparator's offset and noise are divided by α when referred to the input. Every figure below is referred to the input.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, shared by the analog blocks and the logic
   * - vref
     - analog in
     - Reference, equal to vdd, from a source of 1 Ω to 100 Ω
   * - vcm
     - analog in
     - vdd/2 through at most 1 kΩ, the reset level of the top plate and the hold node. It sinks and sources the current of an input step while the macro tracks
   * - vin
     - analog in
     - 0 V to vref, from a source of at most 10 kΩ, into a 3.6 kΩ on-chip resistor. It may step by the full range at any time
   * - clk
     - in
     - 1 MHz, 50% duty, into a kit clock buffer (clkbuf_2)
   * - rst_n
     - in
     - Active low, asserted asynchronously, released through a two-stage synchroniser. Assert rst_n after power-up. Without a reset the phase counter can start in an unused state, in which it raises done every 2 to 4 clocks with wrong codes for as long as start stays high
   * - start
     - in
     - Synchronised by two flip-flops. Held high, the macro converts back to back at clk/10
   * - data[7:0]
     - out
     - The code, loaded on the rising edge at which done rises, and held until the next one. 0 during reset
   * - done
     - out
     - High for one clock when data has been loaded

Timing
------

R and F are the rising and falling edges of clk, numbered from the start of a conversion.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - R0
     - data and done update. The trial switches open, then the reset switches take the top plate and the hold node, then the input switches close and the bottom plates track vin
   * - F1
     - The top-plate switch opens: the input is sampled. The input switches open 1.9 ns later and the MSB trial starts 0.6 ns after that, bit 7 to vref and the rest to ground (tt, a copy of the step deck with the switch gates written out, run once on the circuit of commit d0e0642, extracted array and schematic blocks)
   * - R2
     - The comparator's strobe is enabled. No switch moves
   * - F2
     - The comparator decides bit 7
   * - R3 to R9
     - Each edge registers the last decision and sets the next trial. F3 to F9 decide bits 6 to 0
   * - R10
     - data loads the code and done rises. This edge is R0 of the next conversion

The input is tracked for 1.5 µs, from R0 to F1, by the top plate and the bottom plates alike. From the MSB trial on every bottom plate is driven, so an input step after F1 reaches the conversion in progress only through the open input switches' capacitance. A reset asserted within a conversion and a conversion that ends after start fell restart tracking in the same order as R0. The first done comes 13 rising edges after start rises, or after rst_n is released with start high, because both pass through two flip-flops. When start falls, the conversion under way completes and no further one starts. A reset within a conversion abandons it, clears data and done, and the next conversion after release is correct. These cases were run in the logic bench (``benches/logic_bench.sv``) around the model and the RTL. There the clock also stopped, high or low, within a conversion and restarted without the logic losing its state. That was run in the RTL only, not on transistors, where the top plate leaks while the clock is stopped, so keep the clock running during a conversion.

Electrical characteristics
--------------------------

The figures come from one CI run, ``.ci/run`` in a clean clone of commit c4ffac3 on 2026-12-25, which ended SIGNOFF PASS on all seven configurations in ``signoff/``, with every planted fault caught and signoff/pending empty. The plots below were made from the output of that run, except where a caption names another. The source column says what was simulated. "Extracted" means the capacitor array, the switch bank, the comparator, the reset switches, the hold capacitor and the fixed capacitors drawn in Magic and extracted with capacitance only, with the logic as kit cells and the routes between the blocks as estimated wire loads. The kit cells are the kit's SPICE netlists (sky130_fd_sc_hd.spice), which carry no junction areas and no wiring capacitance, so the vdd share of every power figure, most of it the logic's, is lower than a chip draws. "Model" means the real-number model in Icarus, whose settings each run takes from its own simulations of the blocks (the extracted array's bit capacitances, the hold node's capacitance, the offset bench's flip point and decision delay and the noise bench's estimate) at the same corner and mismatch sample.

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Code error
     - 16 DC inputs at code centres
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±1 LSB at tt, ±2 LSB at every corner
     - Extracted
   * - Code error with mismatch
     - 127.5 and 128.5 LSB, 3 samples
     - 0 LSB
     -
     -
     - ±2 LSB
     - Extracted
   * - Model against transistors
     - Same 16 inputs
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - at most 1 LSB
     - Model and extracted
   * - Largest abs(DNL)
     - Ramp of 8320 conversions, 10 samples
     - 0.156 LSB
     - 0.125 LSB
     - 0.187 LSB
     - at most 0.5 LSB
     - Model
   * - Largest abs(INL)
     - Same ramp, end-point
     - 0.153 LSB
     - 0.117 LSB
     - 0.160 LSB
     - at most 0.75 LSB
     - Model
   * - SNDR, lowest
     - 49.78 kHz, -0.28 dBFS, 4096 conversions, 10 samples
     - 49.42 dB
     - 49.45 dB
     - 49.36 dB
     - at least 46.9 dB
     - Model
   * - Power, vdd and vref
     - Ramp of conversions at 100 kS/s
     - 2.90 µW (vdd 1.35, vref 1.55)
     -
     -
     - at most 10 µW, stretch 6 µW
     - Extracted blocks, logic as the kit's SPICE cell netlists without junction or wiring capacitance
   * - Comparator offset, sigma
     - 30 samples at 1.62 V
     - 0.52 LSB
     -
     -
     - at most 1 LSB
     - Extracted
   * - MSB flip point without mismatch
     - Offset bench, vref from 1 Ω and from 100 Ω
     - -0.070 to -0.023 LSB
     - -0.070 to -0.039 LSB
     - -0.039 to +0.039 LSB
     - ±0.2 LSB
     - Extracted
   * - Comparator noise
     - .noise estimate at a decision
     - 0.037 LSB rms
     - 0.011 LSB rms
     - 0.047 LSB rms
     - at most 0.25 LSB rms
     - Extracted
   * - Lowest top plate
     - 16 inputs
     - 0.131 V
     - 0.112 V
     - 0.152 V
     - at least 0 V
     - Extracted
   * - Highest top plate, above vdd
     - 16 inputs
     - -0.116 V
     - -0.105 V
     - -0.133 V
     - at most 0 V
     - Extracted
   * - Bit weight error, largest
     - Array alone, 30 samples
     - 0.059 LSB, the largest of 30 samples at each corner (ff_hot)
     -
     -
     - at most 0.25 LSB
     - Extracted array
   * - α
     - Noise bench, vref step
     - 0.860
     - 0.867
     - 0.852
     -
     - Extracted

The power is the average from vdd and vref over two conversions of a ramp. vcm returns 0.21 µW to its source at tt, which is not counted. While the macro idles with start low it draws far less, most of it the clock's load on sar_ctrl. The logic is simulated as the kit's SPICE cell netlists, which carry no junction or wiring capacitance, so the clock-running figure below is lower than a chip draws for the same reason as the power above. The clock-stopped figures are leakage. At ff_hot, where leakage is highest, the idle bench measured the current averaged over 8 µs with the clock running and with it stopped after four periods:

.. list-table::
   :header-rows: 1

   * - ff_hot, start low
     - vdd
     - vref
     - vcm
     - Power, vdd and vref
   * - Clock running at 1 MHz
     - 448 nA
     - 0.08 nA
     - 0.007 nA
     - 0.89 µW
   * - Clock stopped low
     - 22.4 nA
     - 0.11 nA
     - 0.010 nA
     - 44.5 nW
   * - Clock stopped high
     - 22.3 nA
     - 0.11 nA
     - 0.010 nA
     - 44.3 nW

These come from ``signoff sim sweeps/crossings.toml idle --corner ff_hot --at clock_stopped=0,1,2 --samples 0`` on the circuit of commit b121ec9, with the capacitor array extracted and the other blocks schematic. The run is not in CI. No conversion started (done stayed below 3 mV) and the top plate stayed at vcm, within 1.5 mV. You may stop the clock while the macro idles, since no sampled charge is held then. The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis: the comparator is held at the start of its integration, its output noise is referred to its inputs by its gain and integrated over a one-pole window set by the measured integration time (1.47 ns at tt), then divided by α and the LSB.

The control logic went through the kit's stock OpenROAD flow on sky130hd at 1 MHz with a 5% derate of cell and net delays. It routed with no violation, with 38.3 ns of setup slack and 0.27 ns of hold slack at the slow views (ss at 1.60 V, -40 °C and 100 °C) and 46.0 ns and 0.12 ns at the fast ones (ff at 1.95 V). The 66 kit cells that the RTL instantiates directly, among them the delay chains that order the switches, came through with their masters unchanged. The flow times the clock pin with 1 ns edges, whereas the transistor benches drive it with 5 ns edges, beyond clkbuf_2's characterised 1.5 ns, and convert correctly at every corner.

Input steps and reference moves
-------------------------------

The input may step by the full range at any time, for example when a multiplexer changes channel while the macro idles with start low, or between conversions. While the macro tracks, the bottom plates follow vin and drive the top plate through the array, and the reset switches must carry the array's charge to vcm. Each reset switch is an LVT NMOS with a standard-threshold PMOS beside it, whose drive grows as the plate rises above vcm, and the 3.6 kΩ on-chip input resistor keeps the plates from moving faster than the reset switches can follow. The step rows hold the top plate and the hold node inside the rails over the whole run, R0 included, for a step of nearly full scale from 50 Ω, up from 50 mV below vss and down from 50 mV above vref, at R0 and while the macro idles, at every corner.

An input that steps after done rises is tracked for less time before F1. From a 10 kΩ source at ss_cold, a step of nearly full scale up to 0.2 µs after done still settles within 0.05 LSB before F1 (step_latest). Step the input no later than that, or before done rises.

An input that steps after F1 meets a conversion in progress, which must keep the input that it sampled. The MSB trial starts 2.5 ns after F1 at tt, so from then on every bottom plate is held by its trial switch, and the step reaches the top plate only through the open input switches' capacitance. The window rows step the input by nearly the full range 0.25 µs after F1, up and down, from 50 Ω and from 10 kΩ, at every corner, and trial_code steps it at R5 at tt. In each run the conversion in progress reads the code of its input, 50 mV past a rail, and in the CI run of commit 4d55404, with only the array drawn, the step moved the top plate by 0.6 mV at most (ff_hot, read in the runs' ``step.dat``). ``make steps`` moves the step over a whole conversion, and ``doc/crossings.rst`` records it.

The hold node's reference half returns to a copy of vref that is sampled with the hold node, so after F1 the comparator's threshold stays put while the top plate follows vref through the bits on trial. A change of vref during a conversion then gives the ratiometric code, the code of the input against the new vref. The reference rows step vdd and vref together by 1% after F1 and hold the MSB flip point's shift within 0.2 LSB of the ratiometric shift at every corner, and a whole conversion at tt to the ratiometric code. The table gives these rows from the CI run above, with the same netlists: the drawn blocks extracted, the logic as kit cells and the routes between the blocks as estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Highest top plate above vdd
     - Step from 50 Ω, at R0 and while idle, up and down
     - -0.064 V
     - -0.053 V
     - -0.082 V
     - at most 0 V
   * - Lowest top plate
     - Same steps
     - 0.079 V
     - 0.060 V
     - 0.099 V
     - at least 0 V
   * - Hold node, lowest and highest above vdd
     - Same steps
     - 0.708 V, -0.745 V
     - 0.668 V, -0.770 V
     - 0.754 V, -0.768 V
     - at least 0 V, at most 0 V
   * - Tracking error before F1
     - Step from 10 kΩ at R0, up and down
     - -0.0002 to +0.0001 LSB
     - -0.008 to +0.001 LSB
     -
     - ±0.05 LSB
   * - Code error after the step
     - Same steps
     - 0 LSB
     - 0 LSB
     -
     - ±1 LSB
   * - Tracking error, step 0.2 µs after done
     - 10 kΩ, up
     -
     - -0.035 LSB
     -
     - ±0.05 LSB
   * - Flip point shift against the ratiometric shift
     - vdd and vref stepped by ±1% after F1, vref from 1 Ω and 100 Ω
     - -0.014 to +0.014 LSB
     - -0.014 to +0.014 LSB
     - -0.030 to +0.030 LSB
     - ±0.2 LSB
   * - Highest top plate above vdd
     - Step from 50 Ω and 10 kΩ 0.25 µs after F1, up and down
     - -0.064 V
     - -0.053 V
     - -0.081 V
     - at most 0 V
   * - Lowest top plate
     - Same steps
     - 0.079 V
     - 0.060 V
     - 0.099 V
     - at least 0 V
   * - Hold node, lowest and highest above vdd
     - Same steps
     - 0.708 V, -0.745 V
     - 0.668 V, -0.770 V
     - 0.754 V, -0.767 V
     -
   * - Code error of the conversion in progress
     - Same steps, and from 50 Ω at R5 at tt
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - Code error against the ratiometric code
     - ±1% 0.25 µs after F1, in the MSB trial, 63.5 and 65.5 LSB of the stepped vref
     - 0 LSB
     -
     -
     - 0 LSB

The rails in the table are those of the whole run. Their extremes come at the MSB trials of the conversions whose inputs lie 50 mV outside the range and of those at the other end of the range, not at the step. From a step at R0 or while idle to the F1 after it, the top plate stays at least 0.263 V under vdd and 0.551 V above vss at every corner (both at ss_cold while idle, read in the runs' ``step.dat``). No row bounds the hold node under a step after F1, because it has no path from the input, and the earlier switch timing that failed the window rows left it at least 0.74 V inside both rails too. The step bench writes every bottom plate, and in the 31 step runs of the CI run above, read over the whole run with R0 included, the plates stay between -0.38 V (bit 6 at R3 of the first conversion, ff_hot, where the dropped MSB falls) and 0.148 V above vdd (bit 0 at R0 of the conversion after an input 50 mV above vref, ff_hot, the input's own 50 mV and 98 mV more as tracking restarts). The top plate and the hold node stay inside the rails in every one of those runs and of the 54 convert runs, the hold node at least 0.67 V above vss and 0.75 V under vdd.

A reset asserted within a conversion and a conversion that ends after start fell restart tracking as R0 does. In one run each at tt, a conversion of 50 mV below vss had the input step to 254.5 LSB from 50 Ω at 7.5 µs, in its bit trials. A reset asserted at 8.25 µs restarted tracking at once (tp_on rose at 8.252 µs), with the top plate at most 1.370 V and the hold node between 0.892 V and 1.055 V. start falling at 8.25 µs let the conversion finish and restarted tracking at its done (12.504 µs), with the top plate at most 1.362 V (``signoff sim signoff/whisar.toml step --corner tt --samples 0 --at step_ohms=50 --at direction=1 --at idle=0 --at until_done=0 --at step_delay_us=-5 --at restart=1,2`` on the circuit of commit d0e0642, read in each run's ``step.dat``). The conversion that start's fall let finish read 0, the code of its input. These two runs are not in CI.

A reset, a falling start and a 1% step of vdd and vref together were also tried in each phase of the second conversion at ff_hot: at R0, in tracking 0.75 µs after it, 0.25 µs after F1 in the MSB trial, and at 17.25 µs in the bit trials. These were edited copies of the step deck on the circuit of commit d0e0642, with the capacitor array extracted and the other blocks schematic, and none is in CI. The input was 50 mV below vss for the reset and start runs and 64.5 LSB of the flat supply for the supply steps. In every run the top plate and the hold node stayed inside the rails over the whole run, at least 0.77 V above vss and 0.07 V under vdd. Every conversion that finished read 0 after a reset or a falling start. With the supply step, the conversion under way read 63, the ratiometric code, when the step came in tracking, at R0 or in the MSB trial, and 64 when it came in the bit trials, after the MSB had been decided against the old vref. The next conversion read 63 in every case. A reset at R0 cut that done pulse short, as a reset clears data and done.

With every drawn block extracted (commit a2a4e6e, ff_hot, 50 Ω, not in CI), the same trials were run again, except the supply step. The input step came at R0 of the second conversion, in tracking 0.75 µs later, 0.25 µs after F1 and in the bit trials, up and down (``signoff sim signoff/whisar.toml step --corner ff_hot --at step_ohms=50 --at direction=-1,1 --at idle=0 --at until_done=1 --at step_delay_us=0,0.75,1.75,5.25 --samples 0``). Every conversion in progress and every next conversion read its right code, and the top plate stayed at least 0.081 V under vdd and 0.099 V above vss, the hold node at least 0.75 V inside both rails. A reset and a falling start came in the bit trials (the bench's restart = 1 and 2) and, in edited copies of those decks, at R0 of the first conversion, in its tracking and between its F1 and R2. Every conversion read its right code, 0 where the step came after its F1 and 254 where it came before, and the top plate stayed at least 0.080 V under vdd and 0.151 V above vss, the hold node at least 0.77 V inside both rails. The supply step in each phase was run only on the circuit of commit d0e0642, with only the array drawn.

A reset restarts tracking in the same order as R0, in copies of the reset runs that held the solver's steps to 0.05 ns for 15 ns after rst_n fell. The trial switches opened 1.47 ns after rst_n crossed vdd/2, tp_on rose 0.26 ns later and trk 0.69 ns after that, against 0.27 ns and 0.70 ns at R0. tp_on_b, which turns the reset PMOS on, falls 0.14 ns before the trial switches open on a reset, as it does by 0.19 ns at R0 at tt. Off the clock edges, the solver's steps in the longer runs were too coarse to resolve this order, so only those copies give it.

.. figure:: step.png

   An input step from 50 mV below vss to 254.5 LSB from 50 Ω while the macro idles, on transistors at ss_cold, from the CI run above (``doc/plot_step.py``). The top plate rises 0.55 V above vcm and returns as the bottom plates settle. F1 follows 4.25 µs later, beyond the plot.

.. figure:: window.png

   An input step from 50 mV below vss to 254.5 LSB from 50 Ω 0.25 µs after F1, on transistors at ff_hot, from the CI run above (``doc/plot_step.py`` with ``--after 1.5``). The conversion in progress holds its MSB trial with the top plate at 1.88 V, which the step leaves where it is. At R3, 1.25 µs after the step, it drops bit 7, as its input 50 mV below vss requires, and it reads 0.

Error budget
------------

The table sets each error source, computed from the design's own figures, against the measured DNL, INL and SNDR. Each column takes its capacitances, α, comparator offset and noise from the block simulations of the ten model runs at that corner in the CI run above, and the largest or lowest measured figure over the same runs. The reset leakage rows come from a bench that CI does not run, named under the table and run on the circuit of commit c4ffac3: the top plate's off reset switch, held at each bit trial's level of an input at one end of the range, leaks most at ff_hot with the top plate near vdd in the MSB trial, which now lasts 1.5 µs.

.. include:: error_budget.rst

kT/C is that of the top plate and the hold node, each sampled once at its own capacitance, divided by α. The hold node's capacitance is measured with its reference copy floating, as it is from F1 on, which puts half of cap_hold in series with the copy's decoupling, so it is about 0.8 of the top plate's. The unit mismatch is the kit's 0.0047/√(W·L) for the drawn 3 x 3 µm unit. At the MSB transition 255 units switch, so the DNL there has a sigma of √255 unit sigmas, and the mid-scale INL one of √64. The comparator offset shifts every transition alike, so it moves the code centres but adds nothing to DNL or INL. Its sigma over the model's samples is 0.32 to 0.36 LSB at the three corners. In the whole converter at tt, the three mismatch samples read 127.5 and 128.5 LSB exactly, and the model, with each sample's offset, reads the same codes. The comparator noise, kT/C and the mismatch add to the quantisation noise of 1/12 LSB², which gives the SNDR row. A coherent sine repeats its quantisation error, so the measured SNDR sits within about 0.2 dB either side of that figure.

The measured DNL of 0.09 to 0.19 LSB is larger than the mismatch alone would give. The ramp puts 32 conversions in each code, so one conversion is 0.031 LSB, and the comparator noise moves each transition by a few conversions, so the worst of 254 codes reads several conversions off. The record's resolution and the noise, not the array, set the measured DNL, and both leave more than half of the limit.

The specification sets the unit near 20 fF, and at that size both the unit mismatch and kT/C leave wide margins. The table below shows what other unit sides would give, scaled from the typical corner. A larger unit would also slow the sampling through a 10 kΩ source, whose time constant is about 74 ns through the 3.6 kΩ input resistor with the drawn array at the typical corner.

.. include:: error_budget_area.rst

Plots
-----

Each plot is made by the script of the same name in ``doc/`` from the output of the CI run above (``build/signoff/whisar/spec`` of its clean clone), and each layout picture by ``doc/plot_layout.py`` from ``make layout``.

.. figure:: linearity.png

   DNL and INL of the model at tt, mismatch sample 1, from its ramp (``doc/plot_linearity.py``).

.. figure:: spectrum.png

   Spectrum of the model's sine at tt, mismatch sample 1 (``doc/plot_spectrum.py``).

.. figure:: conversion.png

   One conversion of 127.5 LSB on transistors at tt, with the drawn blocks extracted (``doc/plot_conversion.py``). The top plate approaches the hold node from below, trial by trial. The bottom plates leave the rails for under a nanosecond at the switching edges (down to -0.39 V and up to 0.12 V above vdd over all corners, in the CI run above). They are driven nodes and the sampled charge does not see it. No row bounds them.

.. figure:: power.png

   Average power by source at tt (``doc/plot_power.py``).

Drawn blocks
------------

Six blocks of the front end are drawn in Magic, each by a short script in ``layout/`` that places the kit's devices with its device generator and draws their wiring, and each is signed off alone by its own configuration in ``signoff/``: zero DRC errors in KLayout and Magic, an LVS match, and one row on the block alone, at the three corners, with a planted layout slip that the row catches. Every converter bench simulates their extraction, with capacitance only. The routes between the blocks are not drawn yet, and their estimated wire loads stay in ``spice/whisar_frontend.spice``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Row on the block alone
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Planted slip, caught at
   * - cap_array
     - 111.5 µm x 99.9 µm
     - Largest bit-weight error, 30 samples
     - 0.059 LSB, the largest of 30 samples at each corner (ff_hot)
     -
     -
     - at most 0.25 LSB
     - one b6 unit on the b5 bit line, caught by LVS
   * - comparator
     - 16.8 µm x 23.6 µm
     - Flip point without mismatch, equal 6 pF sources
     - -0.012 LSB
     - -0.009 LSB
     - -0.011 LSB
     - ±0.1 LSB
     - xp's drain track drawn full width: +0.60 to +0.85 LSB
   * - tp_switch
     - 8.7 µm x 9.2 µm
     - Step left on 6.2 pF as it opens
     - 0.056 LSB (0.34 mV)
     - 0.047 LSB
     - 0.069 LSB
     - ±0.085 LSB
     - dummy drawn at the reset NMOS's full width: 0.10 to 0.14 LSB
   * - cap_hold
     - 125.2 µm x 136.9 µm
     - Capacitance in the MSB trial against the extracted array's top plate
     - +0.76%
     - +0.31%
     - +0.85%
     - ±2%
     - top row of 14 units left off the hold node: -6.1% to -6.6%
   * - cap_top
     - 19.9 µm x 19.4 µm
     - Capacitance against the kit's MIM of the same size
     - +0.64%
     - +0.57%
     - +0.73%
     - ±1%
     - capm drawn 18 µm x 18 µm: -4.6% to -4.7%
   * - bp_bank
     - 31.3 µm x 47.9 µm
     - Largest spread of a trial path's time constant over bits 7 to 4
     - 23.0%
     - 27.5%
     - 22.4%
     - at most 50%
     - bit 6's vref PMOS with half its fingers: about 80%

The limits come from the converter's budgets, and each configuration gives its reason. offset_systematic holds the whole front end's flip point within 0.2 LSB, so the comparator's own wiring gets half of that, and the reset pair half of what the worst crossing leaves. A 2% mismatch between the hold node and the top plate turns about 0.01 LSB of the strobe's kickback into offset, and 1% of cap_top is the LVS size tolerance, which moves α by about 0.1%. The switch bank's plates settle about forty times faster than a half clock allows, so its limit guards the plates' pull on each other through the top plate, which a bit twice as fast or slow as the others already showed (the design failure "Top plate above vdd after R2 and R3"). These figures come from the clean CI run named above.

.. figure:: cap_array.png

   The capacitor array, 111.5 µm x 99.9 µm: 16 x 16 units in common centroid inside a ring of dummy units (``doc/plot_layout.py`` from ``make layout``).

.. figure:: comparator.png

   The comparator, 16.8 µm x 23.6 µm, inside its p-tap guard ring. Each input transistor is split into two halves in one row, in ABBA order between dummies tied to vss, with the tail on the axis. The latch, the precharge devices and the SR latch are drawn by one procedure for both sides, mirrored about that axis, and the cross-coupled nets run on track pairs with equal wiring.

.. figure:: tp_switch.png

   The reset switch, 8.7 µm x 9.2 µm: the half-width dummy, the reset NMOS and the restart PMOS in its own n-well, inside a p-tap guard ring, with every port on the west edge so that the copies on the top plate and the hold node mirror.

.. figure:: cap_hold.png

   The hold capacitor, 125.2 µm x 136.9 µm: 196 units of 2 x 6 µm, 98 on each plate in a checkerboard inside a dummy ring, with the hold node on met4 rails and a spine of the same widths and spacings as the array's top plate, and no shield below, so that its parasitic to the substrate tracks the top plate's. Its three switches sit in guard rings below the six decoupling capacitors.

.. figure:: bp_bank.png

   The bottom-plate switch bank, 31.3 µm x 47.9 µm, one row a bit with bit 7 at the top. Every row has its ground NMOS, input transmission gate and vref PMOS in the same four columns, so every bit is wired alike and bits 7 to 5 differ only in their finger count. The bit inputs are met3 strips at the array's 1 µm collector pitch, laid over the collectors, and the devices sit in a p-tap guard ring with the PMOS in one n-well tapped to vdd.

.. figure:: cap_top.png

   The fixed capacitor, 19.9 µm x 19.4 µm: one 18 µm x 19 µm MIM contacted by a 1 µm met4 strip, with no other met4 or met5 over it. The same cell loads the top plate and the hold node.

Integrating whisar
------------------

The capacitor array, the switch bank, the comparator, the reset switches, the hold capacitor and the fixed capacitors are drawn and extracted, and each is signed off alone. The routes between them are not drawn yet, so the macro has no layout, LEF or GDS of its own, and the figures above hold for the drawn blocks joined by estimated wire loads, with the logic as kit cells.

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - State
   * - Schematic
     - ``xschem/*.sch`` for the leaf cells, ``spice/whisar_frontend.spice`` and ``spice/whisar_adc.spice`` for the levels above (hand-written SPICE)
     - complete; ``make netlists`` writes the leaves' SPICE to ``build/spice``
   * - Control logic
     - ``rtl/sar_ctrl.sv``, synthesised to sky130_fd_sc_hd by ``flow/synth.sh``
     - complete; placed and routed by the stock OpenROAD flow as a check, not as a view of the macro
   * - SPICE for your own benches
     - ``make decks`` writes plain ngspice decks of the convert bench to ``build/decks/CORNER``
     - complete, with the drawn blocks extracted
   * - Layout
     - ``layout/*.tcl``, built by ``make layout`` into ``build/layout``
     - six blocks drawn; the front end is not assembled
   * - LEF abstract
     - none yet
     - comes with the assembled front end
   * - Behavioural model
     - ``model/whisar_model.sv``, a real-number model around ``rtl/sar_ctrl.sv`` in Icarus
     - complete; every setting must be given, from block simulations or your own values

The drawn blocks alone take 31,100 µm² (cap_array 11,139 µm², cap_hold 17,140, bp_bank 1,508, comparator 407, two cap_top 771 and two tp_switch 161, as signoff measures each block's area). The assembled front end will be larger by its routes and guard rings.

Connect your logic to clk, rst_n, start, data[7:0] and done. data and done change 0.36 ns to 1.66 ns after the rising edge of clk that ends a conversion (R10, into 5 fF, ff_hot to ss_cold, in the convert runs of the CI run above). done stays high for one clock, and data holds the code for the whole next conversion, so capture data on the rising edge at which you see done high (R1 of the next conversion).

Drive vin from at most 10 kΩ and vref from 1 Ω to 100 Ω. The benches cover input steps from 50 Ω and from 10 kΩ, and vref from 1 Ω and from 100 Ω. vref sees a step of charge at every trial, and cap_hold carries its own decoupling to vss. Drive vcm at vdd/2 from at most 1 kΩ, from a source that can sink as well as source current: through the bench's 1 kΩ the macro draws up to 32 µA from vcm and pushes up to 30 µA back in its switching transients, and on average it pushes 0.22 µA to 0.25 µA into vcm (0.21 µW at tt). An input 50 mV beyond either rail reads 0 or 255 (the window rows), and the conversion after it reads right (the overrange bench of ``make crossings``, recorded in ``doc/crossings.rst``). You may switch the input at any point of a conversion. A step after F1 leaves the conversion in progress alone, and the next conversion reads the new input if the step comes no later than 0.2 µs after done from 10 kΩ.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Power, vdd and vref
     - 2.90 µW
     - 3.59 µW
     - 5.13 µW
     - power bench, extracted blocks, logic as the kit's SPICE cell netlists without junction or wiring capacitance; tt in CI, the other corners by ``signoff sim signoff/whisar.toml power --corner tt,ss_cold,ff_hot --samples 0`` on the circuit of commit c4ffac3
   * - SNDR, lowest of 10 samples
     - 49.42 dB
     - 49.45 dB
     - 49.36 dB
     - model, CI run above
   * - ENOB, from that SNDR
     - 7.92 bits
     - 7.92 bits
     - 7.91 bits
     - (SNDR - 1.76 dB) / 6.02 dB
   * - SFDR, lowest of 10 samples
     - 67.8 dB
     - 67.3 dB
     - 66.9 dB
     - model's sine records of the CI run above, ``sfdr_db`` in ``whisar/spectrum.py``
   * - Walden figure of merit
     - 120 fJ/step
     - 148 fJ/step
     - 213 fJ/step
     - power / (2^ENOB x 100 kS/s), from the rows above

The plots need matplotlib, which only the scripts in ``doc/`` import.
