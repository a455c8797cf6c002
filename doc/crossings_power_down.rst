.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - iq_off (nA)
     - into inp (nA)
     - into ibias (nA)
     - wake (us)
     - wake_gain (V/V)
     - wake_cm (mV)
     - vgp at the rise (V)
     - vgn at the rise (V)
     - bias_ready (mV)
   * - tt
     - 0.905
     - 3.1e-05
     - 0.00013
     - 130.5
     - 3.9821
     - 0.029
     - 0.497
     - 1.104
     - 3.9e-07
   * - ss_cold
     - 0.419
     - 6.3e-07
     - 1.8e-06
     - 130.5
     - 3.9796
     - 0.088
     - 0.368
     - 1.242
     - 4.1e-05
   * - ff_hot
     - 102
     - 0.29
     - 0.0062
     - 130.5
     - 3.9809
     - 0.005
     - 0.738
     - 0.964
     - 5.6e-07
   * - ss_hot
     - 2.9
     - 0.013
     - 0.0023
     - 130.5
     - 3.9772
     - 0.191
     - 0.676
     - 0.917
     - 7.1e-07
   * - ff_hot_low
     - 59.5
     - 0.11
     - 0.0059
     - 130.5
     - 3.9760
     - 0.051
     - 0.738
     - 0.951
     - 1.5e-06
   * - ss_cold_lowpass
     - 0.412
     - 5.4e-07
     - 1.8e-06
     - 130.5
     - 3.9769
     - 0.033
     - 0.368
     - 1.242
     - 2.0e-05
   * - ff_hot_highpass
     - 98.4
     - 0.16
     - 0.0062
     - 130.5
     - 3.9832
     - -0.015
     - 0.738
     - 0.961
     - 3.8e-07
