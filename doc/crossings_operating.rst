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
     - 42.5
     - 0.9131
     - -0.182
   * - ss_cold
     - 0.9099
     - 0.9098
     - 3.9783
     - 53.3
     - 0.9261
     - -0.139
   * - ff_hot
     - 0.9030
     - 0.8969
     - 3.9810
     - 31.6
     - 0.9039
     - -0.112
   * - ss_hot
     - 0.9097
     - 0.8988
     - 3.9774
     - 52.0
     - 0.9246
     - -0.084
   * - ff_hot_low
     - 0.9101
     - 0.9013
     - 3.9763
     - 35.4
     - 0.9114
     - -0.149
   * - ss_cold_lowpass
     - 0.9099
     - 0.9098
     - 3.9753
     - 37.3
     - 0.9115
     - -0.176
   * - ff_hot_highpass
     - 0.9030
     - 0.8969
     - 3.9834
     - 46.1
     - 0.9153
     - -0.066
