Design review
=============

The plan of the front end was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case at its worst corner and is fixed in the design. The second group came from a later reading of the plan. Each of those cases was first run as the shortest simulation that shows it, as listed in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Power-up from every node at 0 V with fast_settle high. The NMOS pair is off, so a CMFB acting on the sink side alone cannot lift the outputs from 0 V. The mirror-image state sticks high above 0.96 V at ss_cold.
     - serious
     - The CMFB steers both output halves through its own source and sink devices, with more authority than the 3 uA quiescent output current in each direction.
     - func from every node at 0 V (rows function_tt, function, startup); ac and cm print the operating point's common modes
   * - DR2
     - Noise at ff_hot with f_low = 100 Hz. The pseudo-resistors' thermal current gives 11 to 12 uVrms against the 2 uVrms allowed.
     - serious
     - f_low is held below 10 Hz at every corner by the replica-biased pseudo-resistor.
     - noise at every corner
   * - DR3
     - Gain at 1 kHz at ff_hot. gm_eff falls to 138 uS, a 10 Mohm sense resistor becomes 7.4 Mohm and short NMOS outputs have 2 to 7 Mohm of output resistance, so the gain is 3.88 to 3.92.
     - serious
     - NMOS output devices and mirrors at least 8 um long, sense resistors of 30 Mohm, f_low below 10 Hz.
     - gain_1k at every corner
   * - DR4
     - Flicker noise of NMOS mirrors at L = 2 um gives 20 to 33 uVrms through the noise gain.
     - serious
     - Mirror devices long and in moderate to strong inversion, with a flicker share of 8 uVrms.
     - noise at every corner, with its five largest contributors in the log
   * - DR5
     - A resettle at ss_cold and 1.62 V. Standard-threshold transmission gates reach 0.3 to 40 Mohm, so the inputs are released off their common mode.
     - serious
     - lvt transmission gates.
     - func at ss_cold
   * - DR6
     - fast_settle high raises the feedback factor towards 1 and the crossover towards 1 MHz, where the margin of the plan's poles falls to 34 to 44 degrees.
     - serious
     - Non-dominant poles above 6 MHz at ss_cold, and at least 45 degrees with fast_settle high.
     - loop_dm prints pm_settle_deg, held by the row pm_settle
   * - DR7
     - The slew step at ss_cold. The PMOS pair's source leaves the WTA driver 35 mV, so it enters triode and the falling output slews at about 0.5 V/us.
     - serious
     - A wide pfet_01v8_lvt PMOS pair with V_SG of at most 0.5 V at ss_cold.
     - slew at ss_cold
   * - DR8
     - The whole-circuit bench clocked at 20 ns through milliseconds of transient takes 10 to 55 minutes a run.
     - serious
     - A 1 MHz housekeeping clock, settle_sel = 0, the sine started at release and fitted over two periods.
     - CI's recorded run time
   * - DR9
     - A plain pseudo-resistor reaches about 1e18 ohm at ss_cold, so gmin and junction leakage set the OTA input DC between 0.81 and 1.08 V.
     - serious
     - A gate-biased pseudo-resistor whose bias tracks a replica in bias_dist, kept between 6.4 and 100 Gohm.
     - cm prints vin_cm_v and ac prints f_low_hz at every corner
