.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain 1 kHz (V/V)
     - f_low (Hz)
     - f_high (kHz)
     - noise (uVrms)
     - noise 1-100 Hz (uVrms)
     - THD (dB)
     - gain 200 Hz, 1.2 Vpp (V/V)
   * - tt
     - 3.9932
     - 5.03
     - 258
     - 10.33
     - 10.99
     - -88.5
     - 3.9860
   * - ss_cold
     - 3.9878
     - 4.08
     - 247
     - 9.53
     - 9.36
     - -83.0
     - 3.9836
   * - ff_hot
     - 3.9900
     - 4.19
     - 265
     - 10.79
     - 12.20
     - -94.8
     - 3.9849
   * - ss_hot
     - 3.9838
     - 2.15
     - 209
     - 10.72
     - 10.66
     - -77.6
     - 3.9811
   * - ff_hot_low
     - 3.9874
     - 4.18
     - 234
     - 11.14
     - 13.02
     - -74.3
     - 3.9803
   * - ss_cold_lowpass
     - 3.9873
     - 5.20
     - 262
     - 10.29
     - 10.42
     - -82.7
     - 3.9820
   * - ff_hot_highpass
     - 3.9904
     - 3.30
     - 249
     - 10.21
     - 10.92
     - -91.8
     - 3.9863
