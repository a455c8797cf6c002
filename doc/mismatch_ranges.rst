.. written by doc/crossing_tables.py from make mismatch

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - gain at 1 kHz (V/V)
     - 3.9859
     - 3.9949
   * - lower corner (Hz)
     - 3.57
     - 5.45
   * - upper corner (kHz)
     - 239
     - 276
   * - output common mode at the operating point (V)
     - 0.896
     - 0.917
   * - pm_dm (deg)
     - 83.7
     - 87.2
   * - pm_settle (deg)
     - 51.7
     - 67.2
   * - pm_hold (deg)
     - 71.0
     - 79.2
   * - pm_cm (deg)
     - 72.6
     - 90.6
   * - pm_cm_hold (deg)
     - 52.8
     - 65.8
   * - noise (uVrms)
     - 8.84
     - 10.93
   * - CMRR at 1 kHz (dB)
     - 63.1
     - 101.1
   * - PSRR at 1 kHz (dB)
     - 66.7
     - 123.4
