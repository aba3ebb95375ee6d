Crossings and mismatch sweep
============================

The locked corners pair slow transistors with a low supply, cold and high resistance and capacitance (ss_cold), and fast transistors with a high supply, heat and low resistance and capacitance (ff_hot). The crossings swap one of these pairings at a time, so a design that depends on the pairing shows there. The mismatch sweep converts the specification's 16 inputs with three fixed-seed mismatch samples at ss_cold and ff_hot, where CI runs mismatch at tt alone. Neither runs in CI. You run them with make, and the figures below come from the runs named under each table.

In every run the capacitor array is the drawn layout, extracted by Magic with capacitance only. The other blocks are schematics, and the routes outside the array are the estimated wire loads of the front end. signoff prints "met on the schematic" for that reason.

Running the sweeps
------------------

Build the netlists and the layout first, then run either sweep from the project's root:

.. code-block:: console

   make crossings
   make mismatch

Each call of ``signoff sim`` runs up to ``SWEEP_JOBS`` simulations at once (6 unless you set it). The sweeps call it one after another, so do not add ``-j`` to make. Results go to one folder for each crossing under ``build/crossings`` and for each corner under ``build/mismatch``.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/crossings/CROSSING/blocks.txt``
     - what ``signoff sim`` printed for offset and noise
   * - ``build/crossings/CROSSING/convert.txt``
     - what it printed for the four conversions
   * - ``build/crossings/overrange.txt``
     - the two over-range runs
   * - ``build/mismatch/CORNER.txt``
     - the 16 inputs at one corner, nominal and sampled
   * - ``FOLDER/spec/values.csv``
     - every row's value, one line a run or sample
   * - ``FOLDER/spec/BENCH/RUN``
     - each run's deck, log, waveforms and post log

A target fails only when a run cannot give its figures: ``signoff sim`` cannot read the configuration, its printout stops before its last line, a run line carries an error in place of figures, or a row is not measured and does not stand in ``signoff/pending``. A missed row does not fail the target. It stays in the printout and in ``values.csv``, and you must read them. ``signoff sim`` itself exits with 1 whenever model_agreement is not measured, which it is not while the model is not built, and with 0 when a bench without rows fails in ngspice, so the targets judge the printout rather than the exit status.

Crossings
---------

Every crossing runs the offset bench without mismatch, the noise bench, and the convert bench at 1.5, 127.5, 128.5 and 254.5 LSB. The supply crossings reuse the locked corners at the other supply. The passive crossings take corners of their own from ``signoff/crossings/crossings.toml``, which includes the sign-off configuration and adds two corners. It lives below ``signoff`` because ``make signoff`` runs every configuration in ``signoff`` whole.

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

Conversions
~~~~~~~~~~~

The code error is the code minus the floor of the input. The specification allows ±2 LSB at every corner. ``signoff sim`` also prints codes_typical (±1 LSB) at the crossings, because ``--corner`` takes the place of the row's own corners. The top plate must stay between 0 V and vdd. Here top over vdd is its highest excess over the supply, so a negative figure is inside the rail.

Made by ``make crossings`` on 2026-12-25 (``build/crossings``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Input (LSB)
     - Code
     - Code error (LSB)
     - Lowest top plate (V)
     - Top over vdd (V)
     - Lowest plate (V)
   * - ss_cold_1v98
     - 1.5
     - 1
     - 0
     - 0.972
     - -0.030
     - -0.259
   * -
     - 127.5
     - 127
     - 0
     - 0.559
     - -0.674
     - -0.276
   * -
     - 128.5
     - 128
     - 0
     - 0.980
     - -0.556
     - -0.172
   * -
     - 254.5
     - 254
     - 0
     - 0.135
     - -0.951
     - -0.046
   * - ff_hot_1v62
     - 1.5
     - 1
     - 0
     - 0.789
     - -0.027
     - -0.367
   * -
     - 127.5
     - 127
     - 0
     - 0.385
     - -0.580
     - -0.367
   * -
     - 128.5
     - 128
     - 0
     - 0.800
     - -0.459
     - -0.137
   * -
     - 254.5
     - 254
     - 0
     - 0.122
     - -0.769
     - -0.037
   * - ff_rc_high
     - 1.5
     - 1
     - 0
     - 0.964
     - -0.013
     - -0.355
   * -
     - 127.5
     - 127
     - 0
     - 0.557
     - -0.686
     - -0.363
   * -
     - 128.5
     - 128
     - 0
     - 0.977
     - -0.552
     - -0.194
   * -
     - 254.5
     - 254
     - 0
     - 0.135
     - -0.942
     - -0.046
   * - ss_rc_low
     - 1.5
     - 1
     - 0
     - 0.795
     - -0.066
     - -0.267
   * -
     - 127.5
     - 127
     - 0
     - 0.448
     - -0.582
     - -0.278
   * -
     - 128.5
     - 128
     - 0
     - 0.802
     - -0.461
     - -0.192
   * -
     - 254.5
     - 254
     - 0
     - 0.122
     - -0.781
     - -0.039

Every code is right and the top plate stays inside the rails at every crossing. The closest approach is 13 mV below vdd at ff_rc_high and 1.5 LSB. The lowest plate is a bottom plate, which dips below ground for under a nanosecond when the bit above it is dropped. In the ff_hot_1v62 conversion of 1.5 LSB bit 6's plate reaches -0.367 V at R3 and stays below -0.2 V for 0.6 ns (the run's ``convert.dat``). No row bounds the bottom plates.

Comparator
~~~~~~~~~~

The flip point is taken without mismatch and must lie within ±0.2 LSB. The noise is the estimate from ``.noise`` and must stay under 0.25 LSB rms.

Made by ``make crossings`` on 2026-12-25 (``build/crossings/CROSSING/blocks``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Flip point (LSB)
     - Noise (LSB rms)
   * - ss_cold_1v98
     - -0.055
     - 0.031
   * - ff_hot_1v62
     - 0.008
     - 0.056
   * - ff_rc_high
     - 0.055
     - 0.052
   * - ss_rc_low
     - 0.117
     - 0.027

Every flip point and every noise figure is met.

Over-range input
----------------

The overrange bench (``benches/overrange.sp``) converts twice at tt. The first conversion samples an input 50 mV below vss (``side`` = -1) or 50 mV above vref (``side`` = 1). At 9 us, in the bit trials of the first conversion, the source behind the 10 kOhm input resistor steps to ``next_lsb``, which the second conversion samples. The run stops just after the second done. ``whisar/overrange_post.py`` prints both codes, the second code's error and the top plate's extremes over both conversions. The first code must be 0 below the range and 255 above it, and the second must be right.

Made by ``make crossings`` on 2026-12-25 (``build/crossings/overrange``), at tt with ``next_lsb`` = 127.5.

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
     - 0.454
     - **+0.028, missed**
   * - 50 mV above vref
     - 255
     - 127
     - 0
     - 0.076
     - -0.621

The codes are right on both sides, and the next conversion is unaffected. The top plate leaves the rails below the range, which is a miss. At the MSB trial (R2, 5.505 us) it overshoots to 1.828 V against a 1.8 V supply for about 1 ns and then settles at 1.723 V (the run's ``overrange.dat``). In-range conversions of 1.5 LSB show the same overshoot of 0.1 V to 0.12 V above the settled level at R2 (the ``convert.dat`` of ss_cold_1v98, ff_hot_1v62 and ff_rc_high), which leaves them 13 mV to 30 mV below vdd. The input 50 mV below vss raises the settled level by about 43 mV, and that margin is gone.

Mismatch sweep
--------------

MISMATCH
