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
     - 3.9928
     - 0.0017
     - 3.9899
     - 3.9957
   * - gain at 1 kHz (V/V)
     - ss_cold
     - 3.9877
     - 0.0011
     - 3.9852
     - 3.9896
   * - gain at 1 kHz (V/V)
     - ff_hot
     - 3.9902
     - 0.0014
     - 3.9879
     - 3.9929
   * - lower corner (Hz)
     - tt
     - 4.85
     - 0.47
     - 4.05
     - 5.68
   * - lower corner (Hz)
     - ss_cold
     - 3.93
     - 0.28
     - 3.56
     - 4.45
   * - lower corner (Hz)
     - ff_hot
     - 4.05
     - 0.41
     - 3.47
     - 4.83
   * - upper corner (kHz)
     - tt
     - 260
     - 5
     - 244
     - 266
   * - upper corner (kHz)
     - ss_cold
     - 251
     - 6
     - 232
     - 259
   * - upper corner (kHz)
     - ff_hot
     - 267
     - 5
     - 253
     - 273
   * - output common mode at the operating point (V)
     - tt
     - 0.906
     - 0.006
     - 0.894
     - 0.915
   * - output common mode at the operating point (V)
     - ss_cold
     - 0.909
     - 0.005
     - 0.898
     - 0.917
   * - output common mode at the operating point (V)
     - ff_hot
     - 0.901
     - 0.007
     - 0.888
     - 0.911
   * - pm_dm (deg)
     - tt
     - 85.0
     - 0.1
     - 84.8
     - 85.2
   * - pm_dm (deg)
     - ss_cold
     - 87.0
     - 0.1
     - 86.8
     - 87.3
   * - pm_dm (deg)
     - ff_hot
     - 84.1
     - 0.1
     - 83.8
     - 84.3
   * - pm_settle (deg)
     - tt
     - 57.8
     - 0.2
     - 57.3
     - 58.1
   * - pm_settle (deg)
     - ss_cold
     - 66.3
     - 0.3
     - 65.8
     - 67.1
   * - pm_settle (deg)
     - ff_hot
     - 52.0
     - 0.1
     - 51.6
     - 52.2
   * - pm_hold (deg)
     - tt
     - 74.4
     - 0.2
     - 74.1
     - 74.9
   * - pm_hold (deg)
     - ss_cold
     - 78.9
     - 0.2
     - 78.6
     - 79.3
   * - pm_hold (deg)
     - ff_hot
     - 71.3
     - 0.2
     - 71.0
     - 71.7
   * - pm_cm (deg)
     - tt
     - 79.8
     - 5.5
     - 73.5
     - 88.9
   * - pm_cm (deg)
     - ss_cold
     - 80.0
     - 6.0
     - 73.3
     - 91.4
   * - pm_cm (deg)
     - ff_hot
     - 76.6
     - 3.8
     - 71.2
     - 83.4
   * - pm_cm_hold (deg)
     - tt
     - 58.1
     - 3.3
     - 51.9
     - 63.7
   * - pm_cm_hold (deg)
     - ss_cold
     - 58.5
     - 3.9
     - 51.3
     - 65.2
   * - pm_cm_hold (deg)
     - ff_hot
     - 55.2
     - 2.7
     - 49.4
     - 59.5
   * - noise (uVrms)
     - tt
     - 10.13
     - 0.22
     - 9.78
     - 10.44
   * - noise (uVrms)
     - ss_cold
     - 9.35
     - 0.20
     - 9.06
     - 9.62
   * - noise (uVrms)
     - ff_hot
     - 10.62
     - 0.20
     - 10.30
     - 10.89
