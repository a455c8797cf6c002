.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_dm (deg)
     - pm_settle (deg)
     - pm_hold (deg)
     - pm_cm (deg)
     - pm_cm_hold (deg)
     - slew (V/us)
     - tail settling (us)
   * - tt
     - 85.0
     - 57.8
     - 74.5
     - 78.1
     - 59.7
     - 0.937
     - 1.93
   * - ss_cold
     - 87.1
     - 66.3
     - 79.0
     - 77.2
     - 58.7
     - 0.680
     - 2.21
   * - ff_hot
     - 84.1
     - 52.0
     - 71.4
     - 82.0
     - 58.5
     - 0.862
     - 1.96
   * - ss_hot
     - 85.7
     - 60.8
     - 77.0
     - 77.7
     - 60.9
     - 0.742
     - 2.81
   * - ff_hot_low
     - 84.8
     - 51.9
     - 72.4
     - 75.0
     - 55.2
     - 0.734
     - 2.26
   * - ss_cold_lowpass
     - 87.1
     - 59.7
     - 76.0
     - 76.1
     - 56.0
     - 0.723
     - 1.98
   * - ff_hot_highpass
     - 84.3
     - 59.9
     - 74.7
     - 82.6
     - 61.3
     - 0.800
     - 2.19
