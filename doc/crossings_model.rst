.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - model THD (dB)
     - transistor THD (dB)
     - noise error (dB)
     - offset error (%)
     - drift error (%)
     - decay (s)
     - residue at ready (%)
   * - tt
     - -79.9
     - -88.5
     - 0.12
     - 0.09
     - 3.0
     - 1.28
     - 1.98
   * - ss_cold
     - -80.7
     - -83.0
     - 0.23
     - 0.03
     - 3.6
     - 1.83
     - 1.98
   * - ff_hot
     - -80.4
     - -94.8
     - 0.00
     - 0.11
     - 1.6
     - 1.28
     - 1.98
   * - ss_hot
     - -76.8
     - -77.6
     - 0.07
     - 0.05
     - 5.2
     - 2.50
     - 1.99
   * - ff_hot_low
     - -73.7
     - -74.3
     - 0.01
     - 0.15
     - 6.2
     - 1.06
     - 1.97
   * - ss_cold_lowpass
     - -79.2
     - -82.7
     - 0.35
     - 0.05
     - 3.6
     - 1.44
     - 1.98
   * - ff_hot_highpass
     - -82.4
     - -91.8
     - 0.03
     - 0.08
     - 1.5
     - 1.62
     - 1.98
