.. written by doc/crossing_tables.py from make mismatch

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - gain at 1 kHz (V/V)
     - 3.9852
     - 3.9957
   * - lower corner (Hz)
     - 3.47
     - 5.68
   * - upper corner (kHz)
     - 232
     - 273
   * - output common mode at the operating point (V)
     - 0.888
     - 0.917
   * - pm_dm (deg)
     - 83.8
     - 87.3
   * - pm_settle (deg)
     - 51.6
     - 67.1
   * - pm_hold (deg)
     - 71.0
     - 79.3
   * - pm_cm (deg)
     - 71.2
     - 91.4
   * - pm_cm_hold (deg)
     - 49.4
     - 65.2
   * - noise (uVrms)
     - 9.06
     - 10.89
   * - CMRR at 1 kHz (dB)
     - 64.6
     - 110.8
   * - PSRR at 1 kHz (dB)
     - 69.4
     - 109.8
