.. Typed out by doc/error_budget.py from build/signoff/whisar/spec/model, the reset leakage rows from build/leakage. Rerun it rather than editing this file.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Attenuation alpha
     - 0.860
     - 0.867
     - 0.852
   * - Array capacitance, mean (pF)
     - 5.407
     - 6.338
     - 4.580
   * - Top-plate parasitic, mean (fF)
     - 883
     - 973
     - 798
   * - Hold node, mean (fF)
     - 5122
     - 5904
     - 4414
   * - kT/C of top plate and hold node (LSB rms)
     - 0.0063
     - 0.0057
     - 0.0069
   * - Unit mismatch: DNL sigma at the MSB transition (LSB)
     - 0.025
     - 0.025
     - 0.025
   * - Unit mismatch: INL sigma at mid-scale (LSB)
     - 0.013
     - 0.013
     - 0.013
   * - Comparator noise, largest (LSB rms)
     - 0.041
     - 0.034
     - 0.049
   * - Comparator offset, mean over the samples (LSB)
     - -0.017
     - -0.020
     - +0.031
   * - Comparator offset sigma over the samples (LSB)
     - 0.328
     - 0.361
     - 0.321
   * - Reset leakage over the trials, input near vss (LSB)
     - 0.0000
     - 0.0000
     - +0.0608
   * - Reset leakage over the trials, input near vref (LSB)
     - 0.0000
     - 0.0000
     - -0.0008
   * - SNDR from quantisation, noise and mismatch (dB)
     - 49.55
     - 49.58
     - 49.52
   * - Measured largest abs(DNL) (LSB)
     - 0.156
     - 0.125
     - 0.187
   * - Measured largest abs(INL) (LSB)
     - 0.153
     - 0.117
     - 0.160
   * - Measured lowest SNDR (dB)
     - 49.42
     - 49.45
     - 49.36

The reset leakage rows come from the reset_leakage bench of ``sweeps/crossings.toml``, which is not in CI, with each corner's α from this table (``signoff sim sweeps/crossings.toml reset_leakage --corner tt --samples 0 -j 1 --at alpha=0.86 --out build/leakage/tt``, ``signoff sim sweeps/crossings.toml reset_leakage --corner ss_cold --samples 0 -j 1 --at alpha=0.867 --out build/leakage/ss_cold``, ``signoff sim sweeps/crossings.toml reset_leakage --corner ff_hot --samples 0 -j 1 --at alpha=0.852 --out build/leakage/ff_hot``). A row sums the current of the top plate's off reset switch over the bit trials of an input at that rail, up to the decision of bit 0, less the current at vcm that the hold node's switch also carries, and refers the charge to the input. A positive figure reads the code high.
