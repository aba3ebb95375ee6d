.. Typed out by doc/error_budget.py from build/signoff/whisar/spec/model. Rerun it rather than editing this file.

.. list-table::
   :header-rows: 1

   * - Unit side (um)
     - Unit sigma (%)
     - DNL sigma at the MSB transition (LSB)
     - INL sigma at mid-scale (LSB)
     - kT/C (LSB rms)
   * - 2
     - 0.235
     - 0.038
     - 0.019
     - 0.0095
   * - 3 (drawn)
     - 0.157
     - 0.025
     - 0.013
     - 0.0063
   * - 4
     - 0.118
     - 0.019
     - 0.009
     - 0.0048
   * - 6
     - 0.078
     - 0.013
     - 0.006
     - 0.0032
