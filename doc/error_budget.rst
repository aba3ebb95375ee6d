.. Typed out by doc/error_budget.py from build/signoff/whisar/spec/model. Rerun it rather than editing this file.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Attenuation alpha
     - 0.864
     - 0.870
     - 0.856
   * - Array capacitance, mean (pF)
     - 5.407
     - 6.338
     - 4.580
   * - Top-plate parasitic, mean (fF)
     - 855
     - 945
     - 773
   * - kT/C of top plate and hold node (LSB rms)
     - 0.0060
     - 0.0054
     - 0.0065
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
     - -0.145
     - -0.139
     - -0.129
   * - Comparator offset sigma over the samples (LSB)
     - 0.508
     - 0.584
     - 0.510
   * - SNDR from quantisation, noise and mismatch (dB)
     - 49.53
     - 49.56
     - 49.49
   * - Measured largest abs(DNL) (LSB)
     - 0.157
     - 0.125
     - 0.188
   * - Measured largest abs(INL) (LSB)
     - 0.156
     - 0.132
     - 0.156
   * - Measured lowest SNDR (dB)
     - 49.51
     - 49.42
     - 49.46
