Crossing and mismatch runs
==========================

The crossings of the specification's ranges are run outside CI by ``make crossings``, which runs every block's shortest bench from crossings/pipvane_crossings.toml at seven corners. The corners ss_cold_lowpass and ff_hot_highpass set each process against the opposite passives. The OTA core is simulated as its extracted layout, and feedback_net and bias_dist as schematics with estimated wire loads. The figures below are from that command on 2026-12-25, after the last change to the circuits, the layout and the benches, and every row of the crossing configuration was met at every corner.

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

.. list-table::
   :header-rows: 1

   * - Corner
     - gain at 1 kHz, ac (V/V)
     - gain from power-up, func (V/V)
     - upper corner (kHz)
     - lower corner (Hz)
     - THD, thd (dB)
     - noise (uVrms)
   * - tt
     - 3.9897
     - 3.9795
     - 357
     - 3.92
     - -84.7
     - 10.30
   * - ss_cold
     - 3.9853
     - 3.9782
     - 355
     - 3.15
     - -82.6
     - 9.49
   * - ff_hot
     - 3.9900
     - 3.9798
     - 359
     - 4.31
     - -82.6
     - 10.80
   * - ss_hot
     - 3.9843
     - 3.9770
     - 296
     - 2.35
     - -76.5
     - 10.72
   * - ff_hot_low
     - 3.9872
     - 3.9751
     - 317
     - 4.23
     - -73.4
     - 11.13
   * - ss_cold_lowpass
     - 3.9840
     - 3.9751
     - 360
     - 4.01
     - -81.6
     - 10.23
   * - ff_hot_highpass
     - 3.9904
     - 3.9824
     - 352
     - 3.39
     - -85.1
     - 10.22

The lowest THD margin is at ff, 1.62 V, 85 C, where the PMOS devices on each output keep 0.42 V at the 1.2 V peak.

Stability and large signals
---------------------------

loop_dm opens the differential loop at the OTA inputs, with fast_settle low (pm_dm) and high (pm_settle). loop_cm opens the common-mode loop at the OTA outputs. slew steps the output by 1.2 V differential through a 100 ns input edge, and the tail settling time is how long the WTA tail nodes take to return within 2 mV of their final level after each edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_dm (deg)
     - pm_settle (deg)
     - pm_cm (deg)
     - slew (V/us)
     - tail settling (us)
     - startup (us)
   * - tt
     - 82.5
     - 60.6
     - 74.4
     - 1.16
     - 1.31
     - 38.6
   * - ss_cold
     - 84.0
     - 68.6
     - 71.9
     - 0.88
     - 1.68
     - 48.3
   * - ff_hot
     - 81.6
     - 54.3
     - 78.5
     - 1.07
     - 1.41
     - 29.6
   * - ss_hot
     - 83.0
     - 63.6
     - 73.3
     - 0.94
     - 2.12
     - 48.4
   * - ff_hot_low
     - 82.3
     - 54.0
     - 71.4
     - 0.93
     - 1.83
     - 32.6
   * - ss_cold_lowpass
     - 84.1
     - 61.6
     - 72.1
     - 0.90
     - 1.53
     - 32.6
   * - ff_hot_highpass
     - 81.6
     - 62.8
     - 77.3
     - 1.03
     - 1.45
     - 43.5

Blocks
------

bias loads the vbn and vbp lines of bias_dist with the core's unit devices after a power-up. pseudo_r sweeps the far end of one pseudo-resistor with its OTA end held at 0.9 V and its gates biased by bias_dist. gate measures one fast-settle path, its transmission gate and 300 kohm in series, with 1 mV across it, from 0 to 1.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbn unit (uA)
     - vbp unit (uA)
     - R_pr (Gohm)
     - at +0.3 V (pA)
     - at -0.3 V (pA)
     - R_TG (kohm)
   * - tt
     - 0.508
     - 0.501
     - 17.4
     - 2.85
     - 2.30
     - 315
   * - ss_cold
     - 0.508
     - 0.487
     - 19.0
     - 2.01
     - 1.92
     - 421
   * - ff_hot
     - 0.509
     - 0.510
     - 16.7
     - 2.88
     - 3.46
     - 261
   * - ss_hot
     - 0.508
     - 0.498
     - 23.5
     - 1.84
     - 2.57
     - 388
   * - ff_hot_low
     - 0.509
     - 0.499
     - 16.9
     - 2.90
     - 3.42
     - 275
   * - ss_cold_lowpass
     - 0.508
     - 0.487
     - 19.0
     - 2.01
     - 1.92
     - 332
   * - ff_hot_highpass
     - 0.509
     - 0.510
     - 16.7
     - 2.88
     - 3.46
     - 349

R_pr stays inside its 6.4 to 100 Gohm window. R_TG at its worst, 421 kohm at ss_cold, gives R_TG (Cin + Cf + Cp) of about 6 us with Cp = 2 pF, against 13 us.

Rails, release and resettle
---------------------------

rail_high pushes both outputs above vdd with 300 uA for 20 us, with fast_settle high, and reads the output common mode 230 to 280 us after release. resettle powers up, releases, drives a 1.2 V differential overload (four times full scale) from 120 to 280 us, and asserts fast_settle again from 300 to 364 us from a bench source with 10 ns edges. It reads the OTA inputs' common mode when the gates open, and the outputs' common mode and differential offset 86 to 136 us later.

.. list-table::
   :header-rows: 1

   * - Corner
     - release from vdd, rail_high (V)
     - OTA inputs at release, func (V)
     - overload output (V)
     - OTA inputs at resettle (V)
     - outputs after resettle (V)
     - offset after resettle (mV)
   * - tt
     - 0.908
     - 0.913
     - 1.78
     - 0.908
     - 0.908
     - 0.002
   * - ss_cold
     - 0.910
     - 0.924
     - 1.56
     - 0.911
     - 0.910
     - 0.000
   * - ff_hot
     - 0.903
     - 0.904
     - 1.93
     - 0.903
     - 0.903
     - 0.016
   * - ss_hot
     - 0.910
     - 0.924
     - 1.56
     - 0.910
     - 0.910
     - 0.013
   * - ff_hot_low
     - 0.910
     - 0.911
     - 1.54
     - 0.910
     - 0.910
     - 0.018
   * - ss_cold_lowpass
     - 0.910
     - 0.911
     - 1.56
     - 0.910
     - 0.910
     - 0.000
   * - ff_hot_highpass
     - 0.903
     - 0.915
     - 1.94
     - 0.902
     - 0.903
     - 0.016

Model and settle logic
----------------------

The model and func, now with settle_ctrl in Icarus through d_cosim, were run after the rest, with ``signoff sim crossings/pipvane_crossings.toml BENCH --corner CORNER`` (model at the four crossings outside CI, func at all seven) and ``signoff sim signoff/pipvane.toml model`` at tt, ss_cold and ff_hot, on 2026-12-25. ``make crossings`` now includes both. The table above of the OTA inputs at release is from func with fast_settle from a bench source at 74 us; settle_ctrl opens the gates at 76.5 us. The THD columns compare the model's record of 64 periods with the transistor bench thd of the crossing run above, and the decay is the model's time for a full-scale offset to fall to 2% of the 0.6 V full scale with the 1 kHz, 0.3 Vpp input present.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise, model (uVrms)
     - model against transistors (dB)
     - THD, model (dB)
     - THD, thd (dB)
     - offset at release, model against transistors (%)
     - decay to 2% (s)
     - offset at ready (%)
     - func gain (V/V)
     - func startup (us)
     - func inputs at release (V)
   * - tt
     - 10.16
     - 0.12
     - -82.0
     - -84.7
     - 0.05
     - 1.65
     - 0.006
     - 3.9795
     - 39.2
     - 0.912
   * - ss_cold
     - 9.27
     - 0.21
     - -81.9
     - -82.6
     - 0.01
     - 2.40
     - 0.118
     - 3.9782
     - 48.9
     - 0.923
   * - ff_hot
     - 10.85
     - 0.04
     - -80.1
     - -82.6
     - 0.10
     - 1.22
     - 0.000
     - 3.9798
     - 29.9
     - 0.904
   * - ss_hot
     - 10.69
     - 0.03
     - -76.7
     - -76.5
     - 0.04
     - 2.22
     - 0.069
     - 3.9770
     - 48.1
     - 0.922
   * - ff_hot_low
     - 11.21
     - 0.06
     - -73.7
     - -73.4
     - 0.11
     - 1.04
     - 0.000
     - 3.9751
     - 32.8
     - 0.911
   * - ss_cold_lowpass
     - 9.85
     - 0.33
     - -80.7
     - -81.6
     - 0.00
     - 1.89
     - 0.020
     - 3.9751
     - 32.8
     - 0.911
   * - ff_hot_highpass
     - 10.29
     - 0.06
     - -82.1
     - -85.1
     - 0.07
     - 1.56
     - 0.003
     - 3.9824
     - 43.4
     - 0.914

The model's THD lies within 3.0 dB of the transistors' at every crossing. It is the higher of the two except at ss_hot and ff_hot_low, the two worst crossings, where the two agree within 0.3 dB. The slowest decay, 2.40 s at ss_cold, sets the wait of 2^22 cycles (4.19 s).

Mismatch
--------

``make mismatch`` runs ac, loop_dm, loop_cm, noise and rejection at tt, ss_cold and ff_hot over 16 fixed mismatch seeds, with the extracted core and feedback_net and bias_dist as schematics, so signoff labels its figures schematic ones. rejection drives the inputs differentially, then in common mode, then the supply, and prints CMRR and PSRR at 1 kHz. The figures below are from that command on 2026-12-25, over the 16 samples at each corner. Every run found the balanced operating point by gmin stepping and printed its figures, and none fell back to a transient. Of the 288 operating points, 16 were found at the second gmin step factor and one (loop_dm at ss_cold, seed 14) at the third.

.. list-table::
   :header-rows: 1

   * - Corner
     - CMRR mean (dB)
     - CMRR sigma (dB)
     - CMRR worst (dB)
     - PSRR mean (dB)
     - PSRR sigma (dB)
     - PSRR worst (dB)
   * - tt
     - 83.2
     - 8.8
     - 69.9
     - 89.2
     - 10.2
     - 75.6
   * - ss_cold
     - 86.8
     - 10.6
     - 72.3
     - 83.0
     - 9.0
     - 69.8
   * - ff_hot
     - 80.7
     - 11.2
     - 65.3
     - 86.3
     - 10.4
     - 73.4

The worst sample is the lowest. The other figures of the same runs follow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Least
     - Greatest
   * - gain at 1 kHz (V/V)
     - tt
     - 3.9893
     - 0.0011
     - 3.9866
     - 3.9915
   * - gain at 1 kHz (V/V)
     - ss_cold
     - 3.9850
     - 0.0015
     - 3.9828
     - 3.9885
   * - gain at 1 kHz (V/V)
     - ff_hot
     - 3.9897
     - 0.0013
     - 3.9862
     - 3.9910
   * - upper corner (kHz)
     - tt
     - 360
     - 10
     - 350
     - 383
   * - upper corner (kHz)
     - ss_cold
     - 358
     - 12
     - 345
     - 384
   * - upper corner (kHz)
     - ff_hot
     - 361
     - 8.5
     - 352
     - 380
   * - lower corner (Hz)
     - tt
     - 3.71
     - 0.29
     - 3.20
     - 4.20
   * - lower corner (Hz)
     - ss_cold
     - 2.95
     - 0.23
     - 2.66
     - 3.45
   * - lower corner (Hz)
     - ff_hot
     - 4.13
     - 0.24
     - 3.72
     - 4.59
   * - output common mode at the operating point (V)
     - tt
     - 0.908
     - 0.0072
     - 0.894
     - 0.919
   * - output common mode at the operating point (V)
     - ss_cold
     - 0.910
     - 0.0066
     - 0.898
     - 0.921
   * - output common mode at the operating point (V)
     - ff_hot
     - 0.903
     - 0.0080
     - 0.888
     - 0.915
   * - pm_dm (deg)
     - tt
     - 82.4
     - 0.13
     - 82.2
     - 82.6
   * - pm_dm (deg)
     - ss_cold
     - 83.9
     - 0.15
     - 83.7
     - 84.2
   * - pm_dm (deg)
     - ff_hot
     - 81.6
     - 0.11
     - 81.4
     - 81.8
   * - pm_settle (deg)
     - tt
     - 60.7
     - 0.30
     - 60.3
     - 61.3
   * - pm_settle (deg)
     - ss_cold
     - 68.7
     - 0.46
     - 68.1
     - 69.7
   * - pm_settle (deg)
     - ff_hot
     - 54.4
     - 0.26
     - 54.0
     - 55.0
   * - pm_cm (deg)
     - tt
     - 73.0
     - 4.2
     - 68.9
     - 81.4
   * - pm_cm (deg)
     - ss_cold
     - 72.2
     - 4.2
     - 67.5
     - 80.4
   * - pm_cm (deg)
     - ff_hot
     - 72.5
     - 4.2
     - 67.1
     - 79.4
   * - noise (uVrms)
     - tt
     - 10.16
     - 0.20
     - 9.62
     - 10.33
   * - noise (uVrms)
     - ss_cold
     - 9.38
     - 0.18
     - 8.93
     - 9.53
   * - noise (uVrms)
     - ff_hot
     - 10.67
     - 0.18
     - 10.16
     - 10.86

The common-mode margin spreads more than the differential one, because the CMFB error pair's offset moves its WTA tail's current, and with it the CM loop's crossover (from 266 to 345 kHz at tt).
