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
     - settle_ctrl holds ready low for a fixed wait after the gates open, derived on the model (DR10).
     - the model at every corner (rows offset_start and offset_ready); logic, whose reference model checks the wait
   * - SR4
     - The local loops of the WTA tails had no stability bench, and the differential bench does not excite them at balance.
     - serious
     - A loop-gain bench for each tail at quiescent and at peak current, with the loop opened at the active driver gate.
     - loop_tail at every corner (rows pm_tail_n and pm_tail_p, at least 45 degrees)

Review of the first cut
-----------------------

The first cut was measured again at schematic level before the core was drawn. The first two cases are defects, and the last three buy margin. Figures are from the benches named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - A 1 kHz sine at 1.2 Vpp differential output after a power-up gave THD of -55.8 dB at ff, 1.62 V, 85 C and -59.5 dB at ss, 1.62 V, 85 C. The CMFB source units left saturation at the 1.2 V peak, where the PMOS devices on each output keep 0.42 V.
     - serious
     - Class-AB source units of 12/8 and CMFB source units of 6/8, both lvt.
     - thd at every corner (row thd_transistor, -70 dB), and at every crossing in make crossings
   * - RC2
     - An AC run with 16 mismatch samples at tt stopped on an overflow in a res_xhigh_po body expression in one sample, and converged to a dead amplifier in another. A false operating point printed figures.
     - serious
     - The small-signal benches put 1e16 ohm from every node to ground before the operating point, which steers gmin stepping clear of the false solutions, and their post scripts refuse an operating point that is off balance. Every operating point, the settle-mode one of loop_dm included, is found by gmin stepping, and a failed one stops ngspice rather than fall back to a transient.
     - ac, loop_dm, loop_cm, noise and rejection at every corner; make mismatch over 16 seeds at tt, ss_cold and ff_hot
   * - RC3
     - The output common mode at ff_hot had a mean of 0.878 V, so the 3-sigma edge of 16 seeds was 16.5 mV from the limit. The CMFB absorbed the difference between the two pairs' mirrored currents, which spread by 36% over the corners.
     - moderate
     - A PMOS pair and tail followers of 25/1 hold their current ratio, so the two pairs' currents track, and the cascoded sinks raise the CM loop gain. The target is mean and 3 sigma within 30 mV of 0.9 V.
     - cm with 16 seeds at every corner (row vocm, 50 mV). With the core extracted, mean and 3 sigma lie between 0.879 and 0.930 V in CI, so the aim of 30 mV is missed by 0.3 mV at ss_cold, where the mean is 10 mV high. The NMOS pair still carries about 10% more than the PMOS pair, and the CMFB absorbs the difference
   * - RC4
     - The noise was 13.0 uVrms at tt, mostly flicker noise of NMOS devices in the class-AB mirrors, the input stage and the CMFB sink units, against an aim of 10 uVrms.
     - moderate
     - Class-AB sink mirrors of lvt 2/16 and CMFB sink units of lvt 4/16, both in strong inversion, which quarters their flicker noise against 8 um devices.
     - noise at every corner and crossing. The aim of 10 uVrms is not reached at every corner: with the core extracted the noise is 10.30 uVrms at tt, 9.49 at ss_cold and 10.80 at ff_hot, and up to 11.13 at ff, 1.62 V, 85 C (make crossings). The largest remaining share is the flicker noise of the NMOS input pair, whose area is held by the noise gain that a larger input capacitance brings
   * - RC5
     - The worst 1 kHz gain was 3.957 V/V at the corners and 3.929 V/V at ff, 85 C, 1.62 V, about 1% from the limit, and the drawn core's input capacitance lowers the feedback factor further.
     - moderate
     - NMOS cascodes on both outputs, shared by the class-AB and CMFB sink units, and longer PMOS output units, so that the gain stays within 1% of 4 at every corner and crossing.
     - gain_1k and function at every corner; ac and func at every crossing, held at 3.96 to 4.04 V/V in the crossing configuration. With the core extracted, the gain at 1 kHz is 3.984 to 3.990 V/V and the gain from power-up 3.975 to 3.982 V/V over the seven crossings

Plan for layout, logic, model and datasheet
-------------------------------------------

A second review of the plan found these cases for the drawn core, the settle logic, the model and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - loop_tail builds its own stage from the core's sub-blocks, so the drawn core's layout replaces nothing there, and once the drawn blocks lose their wire loads its rows run on a bare schematic.
     - serious
     - loop_tail keeps its wire loads in a file of its own, and its rows are labelled schematic. Tail stability on the extracted core is shown by the tail nodes' settling in the slew step at peak tail current.
     - loop_tail (rows pm_tail_n and pm_tail_p, schematic); slew (row tail_settle, 5 us) on the extracted core
   * - DR13
     - The fast-settle budget is R_TG (Cin + Cf + Cp) of at most 13 us, so R_TG of at most 0.9 Mohm from 0 to 1.0 V at ss_cold and 1.62 V, and the gate bench ran only outside CI.
     - moderate
     - The gate bench and its row are in the main configuration.
     - gate at every corner (row gate_on, 900 kohm)
   * - DR10
     - A resettle releases at a full-scale input peak, which leaves 0.3 V across each pseudo-resistor. There the element is saturated at 1.8 to 3.5 pA (pseudo_r at the crossings), so the 0.6 V differential offset first falls at about 1.6 V/s at ss_cold, and a wait of four small-signal time constants (235 ms) leaves at least 38% of it.
     - serious
     - The wait comes from the pseudo-resistor's measured I-V curve through the model, with the 1 kHz, 0.3 Vpp input still present, which keeps the elements in saturation for much of each period. On the model (runs recorded in doc/crossings.rst), the decay to 2% of full scale takes 1.65 s at tt and 2.40 s at ss_cold, the slowest of the seven crossings, so settle_ctrl waits 2^22 cycles (4.19 s at 1 MHz).
     - model at every corner (row offset_ready, 2%; offset_start checks the starting offset against the transistor bench model/release.sp); the model at the crossings in make crossings
   * - DR11
     - The Ports paragraph raised ready 64·4^settle_sel cycles after release and the Logic section after a fixed wait, so a reference model written from one text fails an RTL written from the other.
     - moderate
     - One definition: ready rises a fixed wait W after fast_settle falls, and a start edge (reset release or a sampled resettle) restarts both phases.
     - logic (row logic_bench), whose reference model follows that definition
   * - DR14
     - No bench printed CMRR or PSRR, so the mismatch figures had no run behind them. The only area any run gave was the drawn core's, while feedback_net's twenty MIM units alone take about 12,500 um², so the front end's area would be understated by about half.
     - moderate
     - A bench that injects differential, common-mode and supply signals and prints CMRR and PSRR at 1 kHz. The datasheet gives the drawn core's area with a labelled estimate for the blocks not drawn.
     - rejection in make mismatch, 16 seeds at tt, ss_cold and ff_hot; the datasheet's area table
