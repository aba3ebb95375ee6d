Crossings and mismatch sweep
============================

The locked corners pair slow transistors with a low supply, cold and high resistance and capacitance (ss_cold), and fast transistors with a high supply, heat and low resistance and capacitance (ff_hot). The crossings swap one of these pairings at a time, so a design that depends on the pairing shows there. The mismatch sweep converts the specification's 16 inputs with three fixed-seed mismatch samples at ss_cold and ff_hot, where CI runs the whole converter with mismatch at tt alone, and ``make mismatch MISMATCH_INPUTS=127.5,128.5`` runs the MSB-transition inputs alone. Neither runs in CI. You run them with make, and the figures below come from the runs named above each table.

In the runs of commit 49131f3 the capacitor array, the comparator, the reset switches, the hold capacitor and the fixed capacitors are the drawn layouts, extracted by Magic with capacitance only. The bottom-plate switches are schematics, and the routes between the blocks are the estimated wire loads of the front end. signoff prints "met on the schematic" for that reason. In the earlier runs named below, only the array was drawn.

Running the sweeps
------------------

Build the netlists and the layout first, then run either sweep from the project's root:

.. code-block:: console

   make crossings
   make mismatch
   make steps

Each call of ``signoff sim`` runs up to ``SWEEP_JOBS`` simulations at once (6 unless you set it). The sweeps call it one after another, so do not add ``-j`` to make. Results go to one folder for each crossing under ``build/crossings``, for each corner under ``build/mismatch`` and for each corner and source under ``build/steps``.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/crossings/CROSSING/offset.txt``
     - what ``signoff sim`` printed for the offset bench, vref from 1 Ohm and 100 Ohm
   * - ``build/crossings/CROSSING/noise.txt``
     - what it printed for the noise bench
   * - ``build/crossings/CROSSING/convert.txt``
     - what it printed for the four conversions
   * - ``build/crossings/CROSSING/step.txt``
     - what it printed for the four input steps from 50 Ohm
   * - ``build/crossings/overrange.txt``
     - the two over-range runs
   * - ``build/mismatch/CORNER.txt``
     - the 16 inputs at one corner, nominal and sampled
   * - ``build/steps/ff_hot_50.txt`` and ``tt_10k.txt``
     - the 40 input steps over a conversion at one corner and source
   * - ``FOLDER/spec/values.csv``
     - every row's value, one line a run or sample
   * - ``FOLDER/spec/BENCH/RUN``
     - each run's deck, log, waveforms and post log

A target fails only when a run cannot give its figures: ``signoff sim`` cannot read the configuration, its printout stops before its last line, a run line carries an error in place of figures, or a row is not measured, does not stand in ``signoff/pending`` and is not one that the sweep leaves unmeasured on purpose (step_code in the step runs that stop after F1, and window_code and trial_code in the step runs that meet no conversion in progress). A missed row does not fail the target. It stays in the printout and in ``values.csv``, and you must read them. ``signoff sim`` exits with 1 for a missed row, a row not measured or a failed post, but with 0 when a bench without rows fails in ngspice, so the targets judge the printout rather than the exit status.

Crossings
---------

The crossings below ran on commit 49131f3, with the present switch timing and the blocks drawn. Every crossing runs the offset bench without mismatch with vref from 1 Ohm and from 100 Ohm, the noise bench, the convert bench at 1.5, 127.5, 128.5 and 254.5 LSB, and the step bench from 50 Ohm, up and down, at R0 and while the converter idles, stopped just after the F1 that follows the step. Those step runs print no code, so the sweep leaves step_code unmeasured on purpose. The supply crossings reuse the locked corners at the other supply. The passive crossings take corners of their own from ``sweeps/crossings.toml``, which includes the sign-off configuration and adds two corners and the over-range and reset leakage benches. It serves ``make crossings`` and is not a sign-off, so it lives outside ``signoff``, every configuration of which CI signs off whole. It also holds the reset leakage and idle benches, which ``make crossings`` does not run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd
     - Temperature
     - Resistance and capacitance
     - Corner and setting
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
     - ss_cold, ``--at vdd=1.98``
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
     - ff_hot, ``--at vdd=1.62``
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - ff_rc_high
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - ss_rc_low

The tables below were typed out by ``doc/crossings_tables.py`` from the printouts that the sweeps left in ``build``, and the runs that made them are named above each table.

Conversions
~~~~~~~~~~~

The code error is the code minus the floor of the input. The specification allows ±2 LSB at every corner. ``signoff sim`` also prints codes_typical (±1 LSB) at the crossings, because ``--corner`` takes the place of the row's own corners. The top plate must stay between 0 V and vdd. Top over vdd is its highest excess over the supply, so a negative figure is inside the rail. The plate columns give the lowest bottom plate and the highest bottom plate's excess over vdd, which no row bounds.

Made by ``make crossings`` on 2026-12-25 at commit 49131f3 (``build/crossings/CROSSING/convert.txt``), in 13.6 minutes and 40 CPU minutes with ``SWEEP_JOBS=5`` on 8 cores, beside the MSB-input mismatch run below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Input (LSB)
     - Code
     - Code error (LSB)
     - Lowest top plate (V)
     - Top over vdd (V)
     - Lowest plate (V)
     - Plate over vdd (V)
   * - ss_cold_1v98
     - 1.5
     - 1
     - 0
     - 0.973
     - -0.127
     - -0.258
     - 0.025
   * -
     - 127.5
     - 127
     - 0
     - 0.560
     - -0.835
     - -0.276
     - 0.088
   * -
     - 128.5
     - 128
     - 0
     - 0.980
     - -0.555
     - -0.163
     - 0.102
   * -
     - 254.5
     - 254
     - 0
     - 0.138
     - -0.963
     - -0.048
     - 0.102
   * - ff_hot_1v62
     - 1.5
     - 1
     - 0
     - 0.790
     - -0.104
     - -0.378
     - 0.032
   * -
     - 127.5
     - 127
     - 0
     - 0.369
     - -0.707
     - -0.381
     - 0.080
   * -
     - 128.5
     - 128
     - 0
     - 0.798
     - -0.457
     - -0.145
     - 0.086
   * -
     - 254.5
     - 254
     - 0
     - 0.124
     - -0.784
     - -0.044
     - 0.087
   * - ff_rc_high
     - 1.5
     - 1
     - 0
     - 0.965
     - -0.112
     - -0.358
     - 0.038
   * -
     - 127.5
     - 127
     - 0
     - 0.558
     - -0.858
     - -0.367
     - 0.092
   * -
     - 128.5
     - 128
     - 0
     - 0.975
     - -0.550
     - -0.192
     - 0.117
   * -
     - 254.5
     - 254
     - 0
     - 0.138
     - -0.958
     - -0.047
     - 0.117
   * - ss_rc_low
     - 1.5
     - 1
     - 0
     - 0.796
     - -0.118
     - -0.265
     - 0.021
   * -
     - 127.5
     - 127
     - 0
     - 0.449
     - -0.685
     - -0.276
     - 0.067
   * -
     - 128.5
     - 128
     - 0
     - 0.799
     - -0.461
     - -0.194
     - 0.063
   * -
     - 254.5
     - 254
     - 0
     - 0.125
     - -0.789
     - -0.042
     - 0.068

Every code is right, the model reads the same code in every run, and the top plate stays at least 0.104 V inside vdd (ff_hot_1v62, 1.5 LSB) and 0.124 V above ground (ff_hot_1v62, 254.5 LSB) at every crossing. The bottom plates leave the rails for about a nanosecond at a switching edge: a plate held at ground dips to -0.38 V when the dropped MSB falls (127.5 LSB at ff_hot_1v62), and a plate held at vref rises up to 0.12 V above vdd for a few nanoseconds when the next bit is set and lifts the top plate (254.5 LSB at ff_rc_high). No row bounds the bottom plates, and ``doc/failures.rst`` explains why.

Comparator
~~~~~~~~~~

The flip point is taken without mismatch and must lie within ±0.2 LSB (offset_systematic). The noise is the estimate from ``.noise`` and must stay under 0.25 LSB rms (comparator_noise). alpha is the share of the top plate's capacitance that the array holds, measured by the noise bench.

Made by ``make crossings`` on 2026-12-25 at commit 49131f3 (``build/crossings/CROSSING/offset.txt`` and ``noise.txt``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Flip point, vref from 1 Ohm (LSB)
     - Flip point, vref from 100 Ohm (LSB)
     - Noise (LSB rms)
     - alpha
   * - ss_cold_1v98
     - -0.086
     - -0.133
     - 0.026
     - 0.867
   * - ff_hot_1v62
     - -0.023
     - -0.086
     - 0.049
     - 0.851
   * - ff_rc_high
     - -0.023
     - -0.086
     - 0.046
     - 0.867
   * - ss_rc_low
     - -0.055
     - -0.102
     - 0.016
     - 0.851

Every flip point and every noise figure is met, with vref from either source. The worst flip point is -0.133 LSB (ss_cold_1v98, vref from 100 Ohm), against ±0.2 LSB. With the comparator, the reset switches and the hold capacitor drawn, every flip point moved by about -0.05 LSB from the run on the schematics (commit 7d61247, where they lay between -0.09 and +0.05 LSB). The flip points with vref from 1 Ohm and from 100 Ohm differ by 0.063 LSB at most, so the hold node's reference copy moves with the strobe's kickback as vref does. An earlier run of these crossings, with the hold node's capacitor behind one NMOS, put the flip point at -0.34 LSB at ss_rc_low, a miss that ``doc/failures.rst`` records with its fix.

Input steps
~~~~~~~~~~~

The step bench steps the input from 50 Ohm by nearly the full range, up from 50 mV below vss to 254.5 LSB and down from 50 mV above vref to 1.5 LSB, at R0 of the second conversion (the step comes in the bit trials of the first) and while the converter idles with start low. The figures are the extremes over the whole run, against the local vss and vdd. ``signoff sim`` also runs step_latest's delay of 0.2 us at every point, which only the upward step at R0 uses, and those runs are left out of the table.

Made by ``make crossings`` on 2026-12-25 at commit 49131f3 (``build/crossings/CROSSING/step.txt``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step
     - Direction
     - Lowest top plate (V)
     - Top over vdd (V)
     - Lowest hold node (V)
     - Hold over vdd (V)
   * - ss_cold_1v98
     - at R0
     - down
     - 0.084
     - -0.127
     - 0.782
     - -0.987
   * -
     - at R0
     - up
     - 0.138
     - -0.074
     - 0.983
     - -0.838
   * -
     - while idle
     - down
     - 0.711
     - -0.128
     - 0.782
     - -0.987
   * -
     - while idle
     - up
     - 0.138
     - -0.482
     - 0.989
     - -0.838
   * - ff_hot_1v62
     - at R0
     - down
     - 0.074
     - -0.104
     - 0.631
     - -0.807
   * -
     - at R0
     - up
     - 0.125
     - -0.054
     - 0.801
     - -0.659
   * -
     - while idle
     - down
     - 0.532
     - -0.104
     - 0.632
     - -0.808
   * -
     - while idle
     - up
     - 0.125
     - -0.405
     - 0.808
     - -0.660
   * - ff_rc_high
     - at R0
     - down
     - 0.084
     - -0.112
     - 0.786
     - -0.985
   * -
     - at R0
     - up
     - 0.139
     - -0.059
     - 0.981
     - -0.792
   * -
     - while idle
     - down
     - 0.712
     - -0.112
     - 0.787
     - -0.986
   * -
     - while idle
     - up
     - 0.139
     - -0.654
     - 0.988
     - -0.794
   * - ss_rc_low
     - at R0
     - down
     - 0.074
     - -0.121
     - 0.641
     - -0.808
   * -
     - at R0
     - up
     - 0.125
     - -0.067
     - 0.803
     - -0.770
   * -
     - while idle
     - down
     - 0.535
     - -0.121
     - 0.639
     - -0.808
   * -
     - while idle
     - up
     - 0.125
     - -0.244
     - 0.809
     - -0.770

Both nodes stay inside the rails at every crossing. The extremes of the runs at R0 come at the MSB trial of the conversion before the step, whose input lies 50 mV outside the range. From the step to the F1 after it, the top plate stays at least 0.243 V under vdd (ss_rc_low, the step up at R0) and 0.532 V above vss (ff_hot_1v62, the step down at R0), read in the runs' ``step.dat``. Over the whole run the lowest top plate is 0.074 V (ff_hot_1v62, the step down at R0, at the MSB trial of the over-range conversion before the step) and the highest 0.054 V under vdd (ff_hot_1v62, the step up at R0).

Over-range input
----------------

The overrange bench (``benches/overrange.sp``) converts twice at tt. The first conversion samples an input 50 mV below vss (``side`` = -1) or 50 mV above vref (``side`` = 1). At 9 us, in the bit trials of the first conversion, the source behind the 10 kOhm input resistor steps to ``next_lsb``, which the second conversion samples. The run stops just after the second done. ``whisar/overrange_post.py`` prints both codes, the second code's error and the top plate's extremes over both conversions. The first code must be 0 below the range and 255 above it, and the second must be right.

Made by ``make crossings`` on 2026-12-25 at commit 49131f3 (``build/crossings/overrange.txt``), at tt with ``next_lsb`` = 127.5.

.. list-table::
   :header-rows: 1

   * - Input
     - First code
     - Next code
     - Next error (LSB)
     - Lowest top plate (V)
     - Top over vdd (V)
   * - 50 mV below vss
     - 0
     - 127
     - 0
     - 0.456
     - -0.060
   * - 50 mV above vref
     - 255
     - 127
     - 0
     - 0.079
     - -0.760

The codes are right on both sides, the next conversion is unaffected, and the top plate stays inside the rails. An earlier run of this bench, with bit 7's PMOS at 38 um, took the top plate 28 mV above vdd below the range, a miss that ``doc/failures.rst`` records with its fix.

Steps over a conversion
-----------------------

``make steps`` holds start high and steps the input by nearly the full range, up from 50 mV below vss to 254.5 LSB and down from 50 mV above vref to 1.5 LSB, at 20 points of the second conversion, 0.25 us after R0 and every 0.5 us from there, so that each half clock gets one step and none lands on a clock edge. It runs from 50 Ohm at ff_hot, where the switches leak most and the edges are fastest, and from 10 kOhm at tt. Each run goes on to the done of the conversion that samples the new input. The rails are the extremes over the whole run against the local vss and vdd, the code in progress is that of the conversion that the step met, which sampled the old input and must read 0 or 255 ("none" where the step came while tracking), and the next code must be that of the new input.

Made by ``make steps`` on 2026-12-25 at commit d0e0642 (``build/steps/ff_hot_50.txt`` and ``build/steps/tt_10k.txt``), in 40.2 minutes and 261 CPU minutes with ``SWEEP_JOBS=7`` on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner, source
     - Step after R0 (us)
     - Phase
     - Direction
     - Lowest top plate (V)
     - Top over vdd (V)
     - Lowest hold node (V)
     - Hold over vdd (V)
     - Lowest plate (V)
     - Plate over vdd (V)
     - Code in progress (error)
     - Tracking error before the next F1 (LSB)
     - Next code (error)
   * - ff_hot, 50 Ohm
     - 0.25
     - tracking
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - none
     - +0.000
     - 1 (+0)
   * -
     - 0.25
     - tracking
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.766
     - -0.396
     - 0.113
     - none
     - -0.000
     - 254 (+0)
   * -
     - 0.75
     - tracking
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - none
     - +0.000
     - 1 (+0)
   * -
     - 0.75
     - tracking
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.766
     - -0.396
     - 0.113
     - none
     - -0.000
     - 254 (+0)
   * -
     - 1.25
     - tracking
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - none
     - +0.000
     - 1 (+0)
   * -
     - 1.25
     - tracking
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.766
     - -0.396
     - 0.113
     - none
     - -0.000
     - 254 (+0)
   * -
     - 1.75
     - F1 to R2
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 1.75
     - F1 to R2
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 2.25
     - bit 7 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 2.25
     - bit 7 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 2.75
     - bit 7 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 2.75
     - bit 7 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 3.25
     - bit 6 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 3.25
     - bit 6 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 3.75
     - bit 6 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 3.75
     - bit 6 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 4.25
     - bit 5 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 4.25
     - bit 5 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 4.75
     - bit 5 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 4.75
     - bit 5 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 5.25
     - bit 4 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 5.25
     - bit 4 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 5.75
     - bit 4 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 5.75
     - bit 4 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 6.25
     - bit 3 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 6.25
     - bit 3 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 6.75
     - bit 3 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 6.75
     - bit 3 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 7.25
     - bit 2 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 7.25
     - bit 2 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 7.75
     - bit 2 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 7.75
     - bit 2 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 8.25
     - bit 1 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 8.25
     - bit 1 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 8.75
     - bit 1 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 8.75
     - bit 1 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 9.25
     - bit 0 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 9.25
     - bit 0 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 9.75
     - bit 0 trial
     - down
     - 0.097
     - -0.127
     - 0.751
     - -0.983
     - -0.397
     - 0.113
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 9.75
     - bit 0 trial
     - up
     - 0.150
     - -0.074
     - 0.978
     - -0.769
     - -0.396
     - 0.113
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * - tt, 10 kOhm
     - 0.25
     - tracking
     - down
     - 0.077
     - -0.110
     - 0.818
     - -0.896
     - -0.388
     - 0.097
     - none
     - +0.000
     - 1 (+0)
   * -
     - 0.25
     - tracking
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.822
     - -0.386
     - 0.097
     - none
     - -0.000
     - 254 (+0)
   * -
     - 0.75
     - tracking
     - down
     - 0.077
     - -0.110
     - 0.818
     - -0.896
     - -0.387
     - 0.097
     - none
     - +0.047
     - 1 (+0)
   * -
     - 0.75
     - tracking
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.822
     - -0.386
     - 0.097
     - none
     - -0.066
     - 254 (+0)
   * -
     - 1.25
     - tracking
     - down
     - 0.077
     - -0.200
     - 0.818
     - -0.896
     - -0.390
     - 0.097
     - none
     - +15.062
     - 15 (+14)
   * -
     - 1.25
     - tracking
     - up
     - 0.231
     - -0.058
     - 0.892
     - -0.822
     - -0.386
     - 0.097
     - none
     - -16.885
     - 239 (-15)
   * -
     - 1.75
     - F1 to R2
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 1.75
     - F1 to R2
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 2.25
     - bit 7 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 2.25
     - bit 7 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 2.75
     - bit 7 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 2.75
     - bit 7 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 3.25
     - bit 6 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 3.25
     - bit 6 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 3.75
     - bit 6 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 3.75
     - bit 6 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 4.25
     - bit 5 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 4.25
     - bit 5 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 4.75
     - bit 5 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 4.75
     - bit 5 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 5.25
     - bit 4 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 5.25
     - bit 4 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 5.75
     - bit 4 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 5.75
     - bit 4 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 6.25
     - bit 3 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 6.25
     - bit 3 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 6.75
     - bit 3 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 6.75
     - bit 3 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 7.25
     - bit 2 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 7.25
     - bit 2 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 7.75
     - bit 2 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 7.75
     - bit 2 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 8.25
     - bit 1 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 8.25
     - bit 1 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 8.75
     - bit 1 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 8.75
     - bit 1 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 9.25
     - bit 0 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 9.25
     - bit 0 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)
   * -
     - 9.75
     - bit 0 trial
     - down
     - 0.077
     - -0.110
     - 0.817
     - -0.896
     - -0.388
     - 0.097
     - 255 (+0)
     - +0.000
     - 1 (+0)
   * -
     - 9.75
     - bit 0 trial
     - up
     - 0.130
     - -0.058
     - 0.892
     - -0.821
     - -0.386
     - 0.097
     - 0 (+0)
     - -0.000
     - 254 (+0)


Every step after F1 leaves the conversion in progress at its right code, from either source and in every phase, and the top plate, the hold node and the bottom plates keep the same extremes whether the step comes in the MSB trial or in bit 0's. Those extremes come from the MSB trials of the conversions before and after the step, whose inputs lie at the ends of the range, and from the plates' switching edges (``doc/failures.rst``).

The sweep has three misses, all from 10 kOhm at tt with the step while tracking, later than the datasheet's latest step of 0.2 us after done. The upward step 0.75 us after done leaves a tracking error of -0.066 LSB at F1, outside the ±0.05 LSB of step_tracking, and the downward one +0.047 LSB, and both codes are right. The steps 1.25 us after done, 0.25 us before F1, leave +15.1 LSB and -16.9 LSB, and their next codes read 14 and 15 LSB off. The input path cannot settle a full-scale step from 10 kOhm in that time, so these are the stated limit on when to step, not a fault of the circuit. From 50 Ohm at ff_hot every step settles within 0.0004 LSB.

Mismatch sweep
--------------

``make mismatch`` converts the specification's 16 inputs at ss_cold and ff_hot, once without mismatch and with three fixed-seed mismatch samples of the whole converter (signoff's default seed). The codes must lie within ±2 LSB at these corners. The row codes_mismatch in CI runs 127.5 and 128.5 LSB the same way at tt.

The MSB-transition inputs were run again with the comparator, the reset switches and the hold and fixed capacitors drawn. Every code is exact, with and without mismatch.

Made by ``make mismatch MISMATCH_INPUTS=127.5,128.5`` on 2026-12-25 at commit 49131f3 (``build/mismatch/CORNER.txt``), in 8.1 minutes and 21 CPU minutes with ``SWEEP_JOBS=3``, beside ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (LSB)
     - Nominal
     - Sample 1
     - Sample 2
     - Sample 3
   * - ss_cold
     - 127.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 128.5
     - +0
     - +0
     - +0
     - +0
   * - ff_hot
     - 127.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 128.5
     - +0
     - +0
     - +0
     - +0

The whole sweep of 16 inputs below ran on the circuit of commit 56d156d, before the reset switches gained their PMOS, the input its resistor and the hold node its reference copy, with only the array drawn. It was not run again on the present circuit.

Made by ``make mismatch`` on 2026-12-25 (``build/mismatch/CORNER.txt``), on the circuit of commit 56d156d.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (LSB)
     - Nominal
     - Sample 1
     - Sample 2
     - Sample 3
   * - ss_cold
     - 1.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 16.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 31.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 47.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 63.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 64.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 95.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 112.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 127.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 128.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 143.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 160.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 191.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 192.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 223.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 254.5
     - +0
     - +0
     - +0
     - +1
   * - ff_hot
     - 1.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 16.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 31.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 47.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 63.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 64.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 95.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 112.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 127.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 128.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 143.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 160.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 191.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 192.5
     - +0
     - +0
     - +0
     - +0
   * -
     - 223.5
     - +0
     - +0
     - +0
     - +1
   * -
     - 254.5
     - +0
     - +0
     - +0
     - +0

Every code lies within ±1 LSB of its input, inside the ±2 LSB of codes_corners. The nominal runs and samples 1 and 2 read every input right at both corners. Sample 3 reads one code high at 15 of the 16 inputs at ss_cold and at 10 of them at ff_hot, as a comparator offset of a little over half an LSB would, since it moves every transition the same way. The sweep shows no sample whose error changes sign along the range. Three samples do not make a yield figure, and the datasheet's error budget is not built yet (``signoff/pending``).
