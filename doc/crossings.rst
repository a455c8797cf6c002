Crossing and mismatch runs
==========================

The crossings of the specification's ranges are run outside CI by ``make crossings``, which runs every block's shortest bench from crossings/pipvane_crossings.toml at seven corners. The corners ss_cold_lowpass and ff_hot_highpass set each process against the opposite passives. The OTA core is simulated as its extracted layout, and input_chopper, output_chopper, chop_drive, feedback_net and bias_dist as schematics with estimated wire loads. The figures below are from that command on 2026-12-25, with power-down in the circuit (the enable switches in the drawn core and the enable logic in pipvane_ctrl), and the tables are written from its logs by doc/crossing_tables.py (``make crossing-tables``). Every row of the crossing configuration was met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - tt
     - tt, 1.8 V, 27 C, nominal
   * - ss_cold
     - ss, 1.62 V, -40 C, high
   * - ff_hot
     - ff, 1.98 V, 85 C, low
   * - ss_hot
     - ss, 1.62 V, 85 C, high
   * - ff_hot_low
     - ff, 1.62 V, 85 C, low
   * - ss_cold_lowpass
     - ss, 1.62 V, -40 C, low
   * - ff_hot_highpass
     - ff, 1.98 V, 85 C, high

Whole circuit
-------------

ac and thd start from an operating point and from a power-up respectively, and func is the whole-circuit bench of the main configuration, from every node at 0 V. The crossing configuration holds the gain at 1 kHz within 1% of 4 (3.96 to 4.04 V/V), tighter than the specification's 2%.

.. include:: crossings_gain.rst

The lowest THD margin is at ff, 1.62 V, 85 C, where the PMOS devices on each output keep 0.42 V at the 1.2 V peak.

Operating point and release at zero
-----------------------------------

ac prints the outputs' and the OTA inputs' common mode at its operating point. The pseudo-resistor wells sit on vocm, so the OTA inputs stay within 11 mV of the outputs at 85 C. swing holds 1.2 Vpp at the outputs at 200 Hz, where the elements see their largest excursion. release opens the gates at a full-scale input peak with both input chopper pairs conducting through the window, and fits the differential offset just after release (one sample a corner here; the main configuration holds 16 mismatch samples at tt, ss_cold and ff_hot).

.. include:: crossings_operating.rst

Stability and large signals
---------------------------

loop_dm opens the differential loop at the OTA inputs, with fast_settle low (pm_dm) and high (pm_settle). loop_cm opens the common-mode loop at the OTA outputs. slew steps the output by 1.2 V differential through a 100 ns input edge, and the tail settling time is how long the WTA tail nodes take to return within 2 mV of their final level after each edge.

.. include:: crossings_stability.rst

Blocks
------

bias loads the vbn and vbp lines of bias_dist with the core's unit devices after a power-up. pseudo_r sweeps the far end of one pseudo-resistor with its OTA end held at 0.9 V and its gates biased by bias_dist. gate measures one fast-settle path, its transmission gate and 300 kohm in series, with 1 mV across it, from 0 to 1.0 V, with the pins joined through the input chopper as in the window.

.. include:: crossings_blocks.rst

R_pr stays inside its 6.4 to 100 Gohm window. R_TG at its worst, 421 kohm at ss_cold, gives R_TG (Cin + Cf + Cp) of about 6 us with Cp = 2 pF, against 13 us.

Rails, release and resettle
---------------------------

rail_high pushes both outputs above vdd with 300 uA for 20 us, with fast_settle high, and reads the output common mode 230 to 280 us after release. resettle powers up, releases, drives a 1.2 V differential overload (four times full scale) from 120 to 280 us, and asserts fast_settle again from 300 to 364 us from a bench source with 10 ns edges. It reads the OTA inputs' common mode when the gates open, and the outputs' common mode and differential offset 86 to 136 us later. func releases at 76.5 us from settle_ctrl.

.. include:: crossings_rails.rst

Model
-----

The model bench runs at every crossing in ``make crossings``. The THD columns compare the model's record of 64 periods with the transistor bench thd of the same run. The offset and drift columns compare the model with the transistor bench model/release.sp, which holds the input chopper's crossed pair off through the window so that a full-scale offset is sampled. The decay is the model's time for that offset to fall to 2% of the 0.6 V full scale with the 1 kHz, 0.3 Vpp input present, and the residue at ready is what the model leaves of a 12 mV offset, the largest that release at zero may leave, after settle_ctrl's wait of 2^12 cycles.

.. include:: crossings_model.rst

The slowest decay of a full-scale sampled offset is 2.50 s at ss_hot, against the 3 s of the row decay_full_scale. The model's noise lies within 0.35 dB of the transistors' at every crossing. The model's THD is the higher of the two at every crossing, by 0.6 dB at ff_hot_low and 0.9 dB at ss_hot, the two worst crossings, and by up to 14.5 dB at ff_hot, where the transistors reach -94.8 dB.

Chopped mode
------------

chop_gain, chop_sine and chop_offset run the chopped mode with the logic's timing at 1 MHz/32 from bench sources, from the operating point with the gates closed. chop_gain drives 12.5 mV DC, half the chopped full scale, and reads the pins at the last instant of each acquisition window. chop_sine drives a 100 Hz sine at the chopped full scale of 25 mV and fits one period of those readings. chop_offset holds both inputs at 0.9 V and averages the pins over 16 whole chopper periods (one sample a corner here; the main configuration holds 16 mismatch samples at tt, ss_cold and ff_hot). The noise estimate and the model's balance of the OTA inputs come from the noise and model benches of the same run.

.. include:: crossings_chopped.rst

The chopped gain lies between 3.975 and 3.982 V/V at every crossing, both at DC and at 100 Hz. Without mismatch the chopped offset is under 0.005 uV, which is the simulation's resolution rather than a figure of the circuit, and the ripple under 6 uV. The noise estimate from 1 to 100 Hz is 0.47 to 0.61 uVrms against 9.4 to 13.0 uVrms in the normal mode over the same band. The model puts the OTA inputs' balance at the chopped full scale of 25 mV between 0.877 and 0.885 V, and the largest chopped input that keeps it within 0.85 to 0.95 V is 46.7 mV at tt, the lowest of the seven, and 50 mV or more, the end of the model's table, at the other six. The model's start of the drift lies within 4.3 to 14.4% of the transistor transient's.

Power-down and wake
-------------------

iq_off drops enable at 300 us from the running state, raises chop_en 10 us later with the clock running, and averages the vdd current over two chopper periods 0.7 ms after the fall, with a full-scale dc input through 1 kohm a side. wake powers up at settle_sel = 0, moves settle_sel to 3, drops enable at 5 ms after ready has risen and raises it at 15 ms, and reads the time to ready, the 1 kHz gain over the first whole period after it and the common mode at ready against that period's mean. bias_ready reads the replica gates at the rise of ready after a power-up against their level over the run's last millisecond. The logic runs in Icarus through d_cosim in all three. The crossing configuration holds iq_off to 1 uA, the fast, hot corner's limit, at every crossing.

.. include:: crossings_power_down.rst

The current in power-down is leakage, highest at ff and 1.98 V with 85 C (102 nA) and under 3 nA at every ss and typical crossing. The wake takes 130.5 us at every crossing, because the logic counts it. While enable is low the replica gates drift towards vocm, by up to 0.31 V at the hot ff crossings, and the gain and the common mode at ready stay within 3.976 to 3.983 V/V and 0.2 mV.

Mismatch
--------

``make mismatch`` runs ac, loop_dm, loop_cm, noise and rejection at tt, ss_cold and ff_hot over 16 fixed mismatch seeds, with the extracted core and input_chopper, output_chopper, chop_drive, feedback_net and bias_dist as schematics, so signoff labels its figures schematic ones. rejection drives the inputs differentially, then in common mode, then the supply, and prints CMRR and PSRR at 1 kHz. The figures below are from that command on 2026-12-25 with power-down in the circuit, over the 16 samples at each corner, and doc/crossing_tables.py writes the tables from its logs. Every run passed its operating-point check. loop_dm and loop_cm also print the margins in the chopped mode's hold. The common-mode one, pm_cm_hold, falls to 49.4 degrees in the worst sample at ff_hot (mean 55.3, sigma 2.7 over the 16 samples), below the 50 degrees that the row holds at each corner without mismatch. The row is not judged over mismatch, so this is recorded here and not gated. The same command on loop_cm at ff_hot before power-down (the circuit of commit 1877856, rerun on 2026-12-25) gave 52.8 degrees at worst, with mean 56.6 and sigma 2.1.

.. include:: mismatch_rejection.rst

The worst sample is the lowest. The other figures of the same runs follow.

.. include:: mismatch_figures.rst

The common-mode margin spreads more than the differential one, because the CMFB error pair's offset moves its WTA tail's current, and with it the CM loop's crossover.
