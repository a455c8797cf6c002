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
     - 83.2
     - 12.3
     - 67.9
     - 81.9
     - 6.5
     - 74.1
   * - ss_cold
     - 82.7
     - 8.4
     - 70.5
     - 79.3
     - 11.2
     - 69.4
   * - ff_hot
     - 77.8
     - 10.9
     - 64.6
     - 81.2
     - 6.3
     - 74.2
