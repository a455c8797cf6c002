.. written by doc/crossing_tables.py from make mismatch

.. list-table::
   :header-rows: 1

   * - Corner
     - CMRR mean (dB)
     - CMRR sigma (dB)
     - CMRR worst (dB)
     - PSRR mean (dB)
     - PSRR sigma (dB)
     - PSRR worst (dB)
   * - tt
     - 82.4
     - 8.0
     - 67.7
     - 83.7
     - 8.0
     - 71.2
   * - ss_cold
     - 83.8
     - 6.9
     - 70.1
     - 80.7
     - 14.4
     - 66.7
   * - ff_hot
     - 77.8
     - 7.5
     - 63.1
     - 82.9
     - 9.7
     - 70.6
