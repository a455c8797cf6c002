.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - R_pr (Gohm)
     - element at +0.3 V (pA)
     - element at -0.3 V (pA)
     - R_TG (kohm)
     - vbn unit (uA)
     - vbp unit (uA)
   * - tt
     - 14.0
     - 3.55
     - 2.91
     - 315
     - 0.508
     - 0.501
   * - ss_cold
     - 15.3
     - 2.51
     - 2.42
     - 421
     - 0.508
     - 0.487
   * - ff_hot
     - 17.0
     - 2.92
     - 3.25
     - 261
     - 0.509
     - 0.510
   * - ss_hot
     - 26.1
     - 1.76
     - 2.19
     - 388
     - 0.508
     - 0.498
   * - ff_hot_low
     - 17.3
     - 2.94
     - 3.21
     - 275
     - 0.509
     - 0.499
   * - ss_cold_lowpass
     - 15.3
     - 2.51
     - 2.42
     - 332
     - 0.508
     - 0.487
   * - ff_hot_highpass
     - 17.0
     - 2.92
     - 3.25
     - 349
     - 0.509
     - 0.510
