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
     - The CMFB steers both output halves through its own source and sink devices. Its error pair has a WTA tail, so its authority grows with the common-mode error and exceeds what the NMOS pair delivers when its inputs are driven above their range.
     - func from every node at 0 V (rows function_tt, function, startup); rail_high, a release from above vdd, as a crossing run; ac and cm print the operating point's common modes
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

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A single gate-biased PMOS pseudo-resistor at full swing. The end that rises becomes the source, so the current grows by orders of magnitude in one direction only, which rectifies the signal and lifts the OTA inputs. A DC sweep of a lone pfet_01v8 (w=0.42, l=10) biased to 22 Gohm, in a scratch bench at tt that is not kept, gave 3.0 nA at +0.3 V and 1.3 pA at -0.3 V, against the 0.94 nA that Cf carries at 200 Hz.
     - serious
     - A gate-biased PMOS stack in series with a gate-biased NMOS stack, each biased from its own replica. Whichever stack has the fixed end as its source saturates, so the current stays at a few pA in both directions (the crossing bench pseudo_r gives 1.8 to 3.5 pA at +-0.3 V).
     - swing, 1.2 Vpp differential at 200 Hz at every corner (row gain_swing_200, and vin_cm_shift_mv in its log)
   * - SR2
     - The fast-settle budget R_TG·Cf of 13 us ignores Cin. For common mode each OTA input charges Cin + Cf + Cp = 14.5 pF through the gate, so a 5.2 Mohm gate gives 75 us, and at ss_cold the inputs are released far below their common mode. Worked by hand for the plan's budget.
     - serious
     - R_TG·(Cin + Cf + Cp) of at most 13 us, so R_TG of at most 0.9 Mohm at ss_cold and 1.62 V. The crossing bench gate gives at most 82 kohm from 0 to 1.0 V at ss_cold and 1.62 V, which gives 1.2 us.
     - func at every corner (row vin_cm_release, the OTA input common mode when fast_settle falls)
   * - SR3
     - A resettle with a 1 kHz, 0.3 Vpp signal present. Cin samples the input peak when the gates open, so the outputs start 0.15 V x 4 off their common mode and decay with the pseudo-resistor's time constant of tens to hundreds of ms, while ready rises after 64 us to 4.1 ms.
     - serious
     - The settle logic must hold ready low until such an offset has decayed at the slowest corner, and its bench must open the gates at a full-scale input peak. The settle logic is not built yet, so the case stands in the pending list.
     - not built yet
   * - SR4
     - The local loops of the WTA tails had no stability bench, and the differential bench does not excite them at balance.
     - serious
     - A loop-gain bench for each tail at quiescent and at peak current, with the loop opened at the active driver gate.
     - loop_tail at every corner (rows pm_tail_n and pm_tail_p, at least 45 degrees)
