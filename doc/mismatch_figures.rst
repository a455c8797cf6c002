.. written by doc/crossing_tables.py from make mismatch

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Least
     - Greatest
   * - gain at 1 kHz (V/V)
     - tt
     - 3.9932
     - 0.0011
     - 3.9909
     - 3.9949
   * - gain at 1 kHz (V/V)
     - ss_cold
     - 3.9878
     - 0.0014
     - 3.9859
     - 3.9911
   * - gain at 1 kHz (V/V)
     - ff_hot
     - 3.9902
     - 0.0010
     - 3.9880
     - 3.9921
   * - lower corner (Hz)
     - tt
     - 5.01
     - 0.30
     - 4.41
     - 5.45
   * - lower corner (Hz)
     - ss_cold
     - 4.03
     - 0.26
     - 3.57
     - 4.48
   * - lower corner (Hz)
     - ff_hot
     - 4.17
     - 0.28
     - 3.60
     - 4.64
   * - upper corner (kHz)
     - tt
     - 260
     - 6
     - 250
     - 271
   * - upper corner (kHz)
     - ss_cold
     - 251
     - 7
     - 239
     - 264
   * - upper corner (kHz)
     - ff_hot
     - 268
     - 5
     - 259
     - 276
   * - output common mode at the operating point (V)
     - tt
     - 0.908
     - 0.004
     - 0.902
     - 0.915
   * - output common mode at the operating point (V)
     - ss_cold
     - 0.910
     - 0.004
     - 0.905
     - 0.917
   * - output common mode at the operating point (V)
     - ff_hot
     - 0.903
     - 0.005
     - 0.896
     - 0.911
   * - pm_dm (deg)
     - tt
     - 85.0
     - 0.1
     - 84.6
     - 85.1
   * - pm_dm (deg)
     - ss_cold
     - 87.0
     - 0.1
     - 86.7
     - 87.2
   * - pm_dm (deg)
     - ff_hot
     - 84.1
     - 0.1
     - 83.7
     - 84.2
   * - pm_settle (deg)
     - tt
     - 57.9
     - 0.2
     - 57.4
     - 58.5
   * - pm_settle (deg)
     - ss_cold
     - 66.4
     - 0.4
     - 65.7
     - 67.2
   * - pm_settle (deg)
     - ff_hot
     - 52.1
     - 0.2
     - 51.7
     - 52.5
   * - pm_hold (deg)
     - tt
     - 74.4
     - 0.2
     - 74.0
     - 74.7
   * - pm_hold (deg)
     - ss_cold
     - 78.9
     - 0.2
     - 78.4
     - 79.2
   * - pm_hold (deg)
     - ff_hot
     - 71.3
     - 0.2
     - 71.0
     - 71.6
   * - pm_cm (deg)
     - tt
     - 79.2
     - 4.9
     - 74.1
     - 90.6
   * - pm_cm (deg)
     - ss_cold
     - 78.3
     - 4.7
     - 74.1
     - 90.5
   * - pm_cm (deg)
     - ff_hot
     - 78.7
     - 3.7
     - 72.6
     - 83.2
   * - pm_cm_hold (deg)
     - tt
     - 58.5
     - 2.9
     - 53.4
     - 62.8
   * - pm_cm_hold (deg)
     - ss_cold
     - 58.1
     - 3.4
     - 53.2
     - 65.8
   * - pm_cm_hold (deg)
     - ff_hot
     - 56.6
     - 2.1
     - 52.8
     - 59.3
   * - noise (uVrms)
     - tt
     - 10.21
     - 0.26
     - 9.54
     - 10.46
   * - noise (uVrms)
     - ss_cold
     - 9.43
     - 0.23
     - 8.84
     - 9.66
   * - noise (uVrms)
     - ff_hot
     - 10.68
     - 0.24
     - 10.05
     - 10.93
