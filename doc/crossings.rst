Crossing runs
=============

The crossings of the specification's ranges are run outside CI by ``make crossings``, which runs the benches of crossings/pipvane_crossings.toml on the schematic netlists. The figures below are from that command on 2026-12-25, on the schematic.

rail_high releases both outputs from above vdd with fast_settle high, after a 300 uA bench current has held them there for 20 us, and reads the output common mode 230 to 280 us later. func is the whole-circuit bench of the main configuration, from every node at 0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - rail_high common mode (V)
     - func gain (V/V)
     - func startup (us)
   * - tt
     - tt, 1.8 V, 27 C, nominal
     - 0.900
     - 3.954
     - 32.9
   * - ss_cold
     - ss, 1.62 V, -40 C, high
     - 0.907
     - 3.947
     - 45.4
   * - ff_hot
     - ff, 1.98 V, 85 C, low
     - 0.877
     - 3.955
     - 22.0
   * - ss_hot
     - ss, 1.62 V, 85 C, high
     - 0.904
     - 3.933
     - 42.1
   * - ff_hot_low
     - ff, 1.62 V, 85 C, low
     - 0.903
     - 3.919
     - 28.0
   * - ss_cold_lowpass
     - ss, 1.62 V, -40 C, low
     - 0.907
     - 3.943
     - 30.7
   * - ff_hot_highpass
     - ff, 1.98 V, 85 C, high
     - 0.877
     - 3.959
     - 31.0

The whole-circuit gain at ff_hot_low is 3.919 V/V, below the specification's 3.92. At 1.62 V the PMOS output devices keep only about 0.4 V of V_SD at the 1.2 V peak, so the output resistance falls over the top of the swing. This miss stands in signoff/pending.

Not run yet: the resettle after an overload at ss_cold, which needs the settle logic, and the shortest bench of each block at these corners.
