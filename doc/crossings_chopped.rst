.. written by doc/crossing_tables.py from make crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - chop_gain (V/V)
     - chop_gain_100 (V/V)
     - offset (uV)
     - ripple (mVpp)
     - input impedance (Mohm)
     - noise 1-100 Hz, estimate (uVrms)
     - model equilibrium cm (V)
   * - tt
     - 3.9791
     - 3.9792
     - -0.00
     - 0.000
     - 1.55
     - 0.536
     - 0.8771
   * - ss_cold
     - 3.9777
     - 3.9777
     - -0.00
     - 0.000
     - 1.39
     - 0.471
     - 0.8784
   * - ff_hot
     - 3.9792
     - 3.9792
     - -0.00
     - 0.001
     - 1.76
     - 0.586
     - 0.8772
   * - ss_hot
     - 3.9777
     - 3.9777
     - -0.00
     - 0.000
     - 1.39
     - 0.581
     - 0.8848
   * - ff_hot_low
     - 3.9762
     - 3.9762
     - -0.00
     - 0.000
     - 1.75
     - 0.607
     - 0.8826
   * - ss_cold_lowpass
     - 3.9752
     - 3.9751
     - -0.00
     - 0.002
     - 1.75
     - 0.508
     - 0.8784
   * - ff_hot_highpass
     - 3.9819
     - 3.9817
     - -0.00
     - 0.000
     - 1.39
     - 0.552
     - 0.8773
