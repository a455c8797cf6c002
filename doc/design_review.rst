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
     - settle_ctrl holds ready low for a fixed wait after the gates open, derived on the model (DR10). The input chopper later released the arrays at zero (DR15), so no peak is sampled at a resettle and the wait is 2^12 cycles.
     - release (row release_offset, 16 mismatch samples); the model at every corner (rows offset_ready, decay_full_scale, offset_start and offset_drift); logic, whose reference model checks the wait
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
     - noise at every corner and crossing. The aim of 10 uVrms is not reached at every corner: with the core extracted the noise is 10.34 uVrms at tt, 9.54 at ss_cold and 10.80 at ff_hot in the last CI run, and up to 11.15 at ff, 1.62 V, 85 C (make crossings). The largest remaining share is the flicker noise of the NMOS input pair, whose area is held by the noise gain that a larger input capacitance brings
   * - RC5
     - The worst 1 kHz gain was 3.957 V/V at the corners and 3.929 V/V at ff, 85 C, 1.62 V, about 1% from the limit, and the drawn core's input capacitance lowers the feedback factor further.
     - moderate
     - NMOS cascodes on both outputs, shared by the class-AB and CMFB sink units, and longer PMOS output units, so that the gain stays within 1% of 4 at every corner and crossing.
     - gain_1k and function at every corner; ac and func at every crossing, held at 3.96 to 4.04 V/V in the crossing configuration. With the core extracted, the gain at 1 kHz is 3.984 to 3.993 V/V and the gain from power-up 3.975 to 3.983 V/V over the seven crossings (make crossings)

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
     - The wait comes from the pseudo-resistor's measured I-V curve through the model, with the 1 kHz, 0.3 Vpp input still present, which keeps the elements in saturation for much of each period. On the model (runs recorded in doc/crossings.rst), the decay to 2% of full scale takes 1.65 s at tt and 2.40 s at ss_cold, the slowest of the seven crossings, so settle_ctrl waits 2^22 cycles (4.19 s at 1 MHz). Release at zero (DR15, DR21) later removed the sampled offset from every resettle, and the wait is now 2^12 cycles (4.1 ms).
     - model at every corner (row decay_full_scale, 3 s, for the full-scale case that an overload without a resettle leaves; offset_start and offset_drift against the transistor bench model/release.sp); the model at the crossings in make crossings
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

Plan for the modes
------------------

A third review read the plan for the chopped mode, release at zero, power-down and the drawing of the whole macro. The first group (DR15 to DR18) was worked by hand and checked in short scratch runs with ideal switches around the schematic core. The plan was then revised and read once more (DR19 to DR23). The chopped mode and power-down are built, and their rows stand in signoff/pipvane.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Chopped mode with a full-scale DC input of 0.15 V differential. At release each Cin holds the chopped input, so the OTA side carries 0.6 V of differential state. Each pseudo-resistor sees a square wave of ±0.3 V and saturates both ways, and the state falls only from 0.54 to 0.28 V between 0.1 and 5 s.
     - serious
     - Release at zero. The input chopper's straight and crossed pairs both conduct while fast_settle is high, so both Cin arrays sit at the mid-point of the pins and no differential charge is sampled. The normal mode uses the same switches.
     - release (row release_offset, 16 mismatch samples at every corner, transistors); chop_gain, chop_gain_100 and chop_offset, which start from a release at zero in the chopped mode; chop_cm (model)
   * - DR16
     - Chopped mode, 50 mV DC input, 31.25 kHz. Cf sits on the OTA side of the output chopper, so at each edge about 3.4 pF of OTA node shares charge with the load, and the gain averaged over whole periods is 3.895 against 3.92.
     - serious
     - The output chopper stays open for about 3 us after each edge, so the pins hold on their loads while the OTA settles. 1 MHz/16 is not offered.
     - chop_gain and chop_gain_100 (transistors, the pins read at the end of each acquisition window after the 3 us hold), pm_hold
   * - DR17
     - Power-down with chop_en left high. The chopper driver keeps switching 0.2 to 0.4 pF, 11 to 22 nA at 31.25 kHz against 20 nA. The vbn pull-down sits behind the 400 kohm filter, so the 1 uA reference keeps flowing to vss. At ff and 100 C the kit's cells leak about 12 to 14 nA each.
     - moderate
     - chop is held low while enable is low, a switch stops the ibias current in power-down, and iq_off runs with chop_en high and the clock running, with a limit at ff_hot too.
     - iq_off at tt and iq_off_hot at ff_hot, with chop_en high and the clock running
   * - DR18
     - Wake at settle_sel = 1 to 3. enable runs the reset sequence, whose window is 256 us to 4.1 ms, while the gain is about 0.02 with Cf shorted, so a wake row of 200 us fails at every settle_sel but 0.
     - moderate
     - A wake uses the 64-cycle window whatever settle_sel is. The 49 us start-up at ss_cold fits in it.
     - wake at settle_sel = 3, the logic in d_cosim, at every corner
   * - DR19
     - A chopped full scale of ±25 mV, set from a model that takes each element's current as a function of the voltage across it alone. Each saturated direction is limited by one stack whose gate drive is the OTA input's level against vgp or vgn, so the ratio of the two directions moves e-fold in about 20 mV of that level, and the balance lies near 0.89 V even at the normal full scale.
     - serious
     - The model takes each element's current against both the voltage across it and the OTA input's level, chop_cm is solved with it, and the chopped full scale is the largest input that meets chop_cm, aimed at the normal ±150 mV. A transistor transient of the feedback network then showed that the stacks' inner nodes cannot follow f_ch, so the elements rectify the square wave and the balance falls far below the dc model's (design failures, "Chopped full scale set by the elements' rectification"). The model now takes the elements' current from transient runs under the chopped drive, and the chopped full scale is ±25 mV.
     - chop_cm and chop_full_scale at every corner and crossing (model), chop_drift (model against a transistor transient of the network)
   * - DR20
     - The common-mode loop while the output chopper holds. loop_cm with 0.3 pF a side in place of 10 pF gave 38.7 degrees at tt (crossover 1.07 MHz) in a scratch run, against 74.4 degrees loaded.
     - serious
     - Both loops are compensated for the hold state, with three 1.25 pF MIM units on each OTA output inside the output chopper.
     - pm_hold and pm_cm_hold at every corner and crossing (loop_dm and loop_cm with the hold pin high)
   * - DR21
     - Release at zero leaves only charge injection, switch mismatch and the OTA's offset. offset_ready then reads about 0% with or without the planted replica fault, so the fault goes uncaught, and offset_start divides two numbers near 10 uV. An overload without a resettle still leaves charge on Cf, which leaves only through the saturated elements.
     - serious
     - The transistor bench of the model (benches/model/release.sp) keeps the full-scale sampled case, with the crossed pair held off through the window. The model's decay of that case is the row decay_full_scale (3 s), which carries the replica fault, and offset_start and the drift comparison move to it. offset_ready judged the short wait until bias_ready replaced it (DR24 to DR28).
     - model at every corner (rows decay_full_scale, offset_start and offset_drift); the fault double_replica_units, caught by decay_full_scale
   * - DR22
     - A SAR whose acquisition falls in a hold takes an undriven pin, and one that ends just after the hold loses the OTA's settling. An unsynchronised SAR with 1 us acquisition meets this in about 40% of samples.
     - moderate
     - The logic brings out a signal that marks the acquisition window, the datasheet states it, and the gain rows read the pins at its last instant.
     - acquire from pipvane_ctrl (logic_bench, logic_cosim); chop_gain and chop_gain_100, read 20 ns before each window's end
   * - DR23
     - The hold samples the whole output noise out to π/2·f_high for 3 us in 16, which folds it into the band by 1.63 in power, so the chopped floor is about 57 nV/rtHz and not 46.
     - moderate
     - The chopped noise estimate adds the hold's folding, from f_high.
     - chop_noise, an estimate from the noise bench's .noise run, at tt and printed at every corner

Power-down and the whole macro
------------------------------

A fourth review read the plan for power-down and for the drawing of the whole macro, after release at zero was built. The power-down cases were run in short scratch transients on copies of the schematics, with the reviewer's own stand-ins for the enable devices, and DR27 and DR28 were checked against the kit's rule files. Power-down is built with the fixes below. DR27 and DR28 come with the drawing of the whole macro, which signoff/pending lists.

The same review found that the model's row offset_ready could not fail. It started its decay from 12 mV, the limit of release_offset, and read 1.98% of full scale at every corner whatever the wait W was, because 4.1 ms is short against R_pr·Cf. The row is retired in favour of bias_ready, which W moves: what W covers after a power-up is the replica gates' approach, and bias_ready judges it on transistors at the logic's own W. The model still prints the residue at ready.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - enable falls from the running state with only vbn and vbp pulled. Each WTA tail's driver then acts as a diode under its pair, and with fast_settle tying the outputs to the OTA inputs the outputs latch at 1.794 V at tt, with 64.6 uA from vdd (24.1 uA when on) and 106.5 uA at ff_hot. The operating point with enable low lands in the latched state at all three corners.
     - serious
     - An enable switch in series with the driver sources of each of the three WTA tails (the input stage's two and the CMFB's): an nfet 8/0.15 in wta_tail_n and a pfet 24/0.15 in wta_tail_p. iq_off and wake start from a power-up in which enable falls later, never from an operating point with enable low.
     - iq_off, iq_off_hot, wake, slew and pm_dm at every corner; the planted fault core_enable_tied_on, caught by iq_off
   * - DR25
     - wake_cm against vocm. The ac bench already prints an output common mode 9.86 mV above vocm at ss_cold on the extracted core, so an absolute wake_cm of ±10 mV would judge the static error again.
     - serious
     - wake_cm is the outputs' common mode at the rise of ready against the same run's mean over the gain fit's period. The absolute level stays under the vocm row.
     - wake_cm at every corner and crossing
   * - DR26
     - Both input chopper pairs conduct while fast_settle is high, which would join inp and inn through about 1 kohm for the whole sleep. A sensor driven at full scale through 1 kohm a side would then supply about 75 uA.
     - moderate
     - chop_drive gates both input pairs with enable, so they are open in power-down. The wake window closes both before the release, so release at zero is unchanged.
     - the pins' current in the iq_off run (iq_off_inp and iq_off_inn, printed, with a full-scale dc input through 1 kohm a side)
   * - DR27
     - Extraction is capacitance only, so the leaf rows first planned for the drawing (noise for input_chopper, pm_dm for output_chopper, function for chop_drive, start-up for bias_dist) cannot see their leaf.
     - moderate
     - Each leaf's locked row is one that its capacitance moves: the chopped gain for input_chopper and chop_drive, the common-mode margin in the hold for output_chopper, gain_1k for feedback_net and f_low for bias_dist.
     - comes with the drawing of the whole macro
   * - DR28
     - The kit's rule capm.10 forbids a capm edge across nwell, diff, tap, poly, li1 or met1, and the KLayout deck that signoff runs does not hold it, so MIM arrays drawn over the replica arrays would pass signoff.
     - moderate
     - The MIM arrays stay off the devices, and a make target runs the kit's other KLayout deck's capm.10 rule on the macro's GDS, with a pending row whose reason starts with 'tool:'.
     - comes with the drawing of the whole macro
