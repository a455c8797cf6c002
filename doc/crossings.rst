Crossing runs
=============

The crossings of the specification's ranges are run outside CI by ``make crossings``, which runs the benches of crossings/pipvane_crossings.toml on the schematic netlists. The passives corners ss_cold_lowpass and ff_hot_highpass set each process against the opposite passives. The figures below are from that command on 2026-12-25, on the schematic.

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
     - 0.901
     - 3.954
     - 33.6
   * - ss_cold
     - ss, 1.62 V, -40 C, high
     - 0.908
     - 3.948
     - 45.3
   * - ff_hot
     - ff, 1.98 V, 85 C, low
     - 0.878
     - 3.955
     - 22.3
   * - ss_hot
     - ss, 1.62 V, 85 C, high
     - 0.905
     - 3.939
     - 42.6
   * - ff_hot_low
     - ff, 1.62 V, 85 C, low
     - 0.904
     - 3.929
     - 27.7
   * - ss_cold_lowpass
     - ss, 1.62 V, -40 C, low
     - 0.908
     - 3.944
     - 31.3
   * - ff_hot_highpass
     - ff, 1.98 V, 85 C, high
     - 0.878
     - 3.959
     - 31.8

The block benches pseudo_r and gate run at the same corners. pseudo_r sweeps the far end of one pseudo-resistor with its OTA end held at 0.9 V and its gates biased by bias_dist. gate measures one fast-settle gate with 1 mV across it, from 0 to 1.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_pr (Gohm)
     - current at +0.3 V (pA)
     - current at -0.3 V (pA)
     - R_TG, worst from 0 to 1.0 V (kohm)
   * - tt
     - 17.4
     - 2.85
     - 2.30
     - 19.9
   * - ss_cold
     - 19.0
     - 2.01
     - 1.92
     - 81.9
   * - ff_hot
     - 16.7
     - 2.88
     - 3.46
     - 10.5
   * - ss_hot
     - 23.5
     - 1.84
     - 2.57
     - 49.0
   * - ff_hot_low
     - 16.9
     - 2.90
     - 3.42
     - 24.7
   * - ss_cold_lowpass
     - 19.0
     - 2.01
     - 1.92
     - 81.9
   * - ff_hot_highpass
     - 16.7
     - 2.88
     - 3.46
     - 10.5

R_pr stays inside its 6.4 to 100 Gohm window, and the current at full swing stays more than 270 times under the 0.94 nA that Cf carries at 200 Hz. R_TG at its worst, 82 kohm at ss_cold, gives R_TG (Cin + Cf + Cp) of about 1.2 us with Cp = 2 pF.

The first run of these crossings gave a whole-circuit gain of 3.919 V/V at ff_hot_low, below the specification's 3.92, because the PMOS output devices ran out of V_SD at the 1.2 V peak from 1.62 V. The PMOS mirror units were widened from w=2 to w=4, and the table is from the run after that change.

Not run yet: the resettle after an overload at ss_cold, which needs the settle logic, and the shortest benches of the OTA core's own blocks at these corners.
