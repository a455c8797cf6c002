.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - output cm (V)
     - OTA input cm (V)
     - function gain (V/V)
     - startup (us)
     - input cm at release (V)
     - release offset (mV)
   * - tt
     - 0.9076
     - 0.9075
     - 3.9803
     - 39.5
     - 0.9121
     - -0.159
   * - ss_cold
     - 0.9099
     - 0.9098
     - 3.9783
     - 49.4
     - 0.9228
     - -0.141
   * - ff_hot
     - 0.9030
     - 0.8969
     - 3.9810
     - 29.7
     - 0.9037
     - -0.132
   * - ss_hot
     - 0.9096
     - 0.8988
     - 3.9774
     - 48.4
     - 0.9224
     - -0.095
   * - ff_hot_low
     - 0.9101
     - 0.9013
     - 3.9763
     - 32.6
     - 0.9111
     - -0.137
   * - ss_cold_lowpass
     - 0.9099
     - 0.9098
     - 3.9753
     - 33.4
     - 0.9110
     - -0.182
   * - ff_hot_highpass
     - 0.9030
     - 0.8969
     - 3.9834
     - 44.1
     - 0.9137
     - -0.104
