.. Typed out by doc/error_budget.py from build/signoff/whisar/spec/model, the reset leakage rows from build/leakage. Rerun it rather than editing this file.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Attenuation alpha
     - 0.862
     - 0.869
     - 0.853
   * - Array capacitance, mean (pF)
     - 5.407
     - 6.338
     - 4.580
   * - Top-plate parasitic, mean (fF)
     - 868
     - 959
     - 787
   * - Hold node, mean (fF)
     - 4769
     - 5553
     - 4059
   * - kT/C of top plate and hold node (LSB rms)
     - 0.0065
     - 0.0058
     - 0.0070
   * - Unit mismatch: DNL sigma at the MSB transition (LSB)
     - 0.025
     - 0.025
     - 0.025
   * - Unit mismatch: INL sigma at mid-scale (LSB)
     - 0.013
     - 0.013
     - 0.013
   * - Comparator noise, largest (LSB rms)
     - 0.047
     - 0.040
     - 0.055
   * - Comparator offset, mean over the samples (LSB)
     - -0.083
     - -0.110
     - +0.006
   * - Comparator offset sigma over the samples (LSB)
     - 0.357
     - 0.365
     - 0.343
   * - Reset leakage over the trials, input near vss (LSB)
     - 0.0000
     - 0.0000
     - +0.0613
   * - Reset leakage over the trials, input near vref (LSB)
     - 0.0000
     - 0.0000
     - -0.0009
   * - SNDR from quantisation, noise and mismatch (dB)
     - 49.52
     - 49.56
     - 49.49
   * - Measured largest abs(DNL) (LSB)
     - 0.156
     - 0.125
     - 0.187
   * - Measured largest abs(INL) (LSB)
     - 0.151
     - 0.125
     - 0.191
   * - Measured lowest SNDR (dB)
     - 49.39
     - 49.42
     - 49.40

The reset leakage rows come from the reset_leakage bench of ``sweeps/crossings.toml``, which is not in CI, with each corner's α from this table (``signoff sim sweeps/crossings.toml reset_leakage --corner tt --samples 0 -j 1 --at alpha=0.862 --out build/leakage/tt``, ``signoff sim sweeps/crossings.toml reset_leakage --corner ss_cold --samples 0 -j 1 --at alpha=0.869 --out build/leakage/ss_cold``, ``signoff sim sweeps/crossings.toml reset_leakage --corner ff_hot --samples 0 -j 1 --at alpha=0.853 --out build/leakage/ff_hot``). A row sums the current of the top plate's off reset switch over the bit trials of an input at that rail, up to the decision of bit 0, less the current at vcm that the hold node's switch also carries, and refers the charge to the input. A positive figure reads the code high.
