.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - output cm after the rail (V)
     - input cm at release (V)
     - output cm after resettle (V)
     - offset after resettle (mV)
   * - tt
     - 0.9076
     - 0.9076
     - 0.9076
     - 0.002
   * - ss_cold
     - 0.9099
     - 0.9106
     - 0.9099
     - 0.000
   * - ff_hot
     - 0.9031
     - 0.9031
     - 0.9031
     - 0.001
   * - ss_hot
     - 0.9097
     - 0.9104
     - 0.9097
     - 0.003
   * - ff_hot_low
     - 0.9102
     - 0.9102
     - 0.9102
     - 0.001
   * - ss_cold_lowpass
     - 0.9099
     - 0.9099
     - 0.9099
     - 0.000
   * - ff_hot_highpass
     - 0.9031
     - 0.9020
     - 0.9031
     - 0.001
