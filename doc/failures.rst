Design failures
===============

Each entry is a failure met in the design, with its cause and the fix that went into it. The entries up to the counter's width were met while the first cut was brought up, and their figures are from the schematic netlists. The later entries were met with the OTA core drawn, and their figures are from the extracted core with feedback_net and bias_dist as schematics unless the entry says otherwise. Each figure comes from the bench named beside it or from a scratch bench that is not kept.

Output common mode stuck near vdd
---------------------------------

With fast_settle high and the outputs released from the upper rail, the outputs stayed at 1.55 V (tt) and 1.81 V (ff_hot) instead of returning to 0.9 V. The operating point of the differential loop bench with fast_settle high found the same state. The transmission gates tie the OTA inputs to the outputs, so the inputs rise above the NMOS pair's range. The pair then runs in triode with its source at its drain, the NMOS tail driver conducts like a diode, and the pair delivers about 7 uA a side into the source mirrors. The first CMFB had a fixed 1 uA tail and a 1:5 mirror, so its sink authority of 5 uA an output could not win. A second attempt with a 1:2 mirror and a wide fold mirror was limited by the long fold diode (w=0.42, l=16) at 4.2 uA and latched at ff_hot.

Fix: the CMFB error pair takes a copy of the NMOS WTA tail, so its current grows exponentially with the common-mode error. The fold mirror is short and wide (w=4, l=1), and the fold diode and sink units are w=1, l=8, so the sink half can carry about 20 uA a unit. The bench rail_high of the crossing runs pushes both outputs to 2.4 to 2.8 V with 300 uA and lets go, and they return to 0.878 to 0.908 V at all seven crossing corners.

PMOS pair starved by the sink mirrors
-------------------------------------

The first sink mirrors (nfet_01v8, w=0.5, l=12) held dpa near 1.0 V. The lvt PMOS pair's source sits only 0.13 V above its gate at ff_hot (1.03 V), so the pair had no V_SD left and its current fell to 1.0 to 1.7 uA. nfet_01v8_lvt units (w=1, l=12) lowered dpa to 0.73 to 0.77 V but had twice the output conductance of a regular device, and the closed-loop gain at 1 kHz was 3.954 at ss_cold. The sink mirrors are now nfet_01v8, w=2, l=8, which in a bench of one unit at 1 uA hold the diode at 0.68 to 0.76 V with half the conductance, and the gain at 1 kHz is 3.957 to 3.964 after the later widening of the PMOS mirrors.

Input common mode pulled by gmin
--------------------------------

With ngspice's default gmin of 1 pS across each junction, the OTA input sat 25 mV below the output common mode at tt, because the pseudo-resistors run near 20 Gohm. The configuration sets gmin to 1e-15 for every simulation, so the kit's own junction models set the leakage.

False operating point in a mismatch sample
------------------------------------------

One of 16 mismatch samples of the common-mode bench stopped with an overflow (1.9e201) inside the res_xhigh_po body expression, a false operating point of the sense resistors. The bench now starts from every node at 0 V with a supply ramp and reads the common mode at the end of the transient.

Common-mode loop margin
-----------------------

Widening the CMFB error pair into weak inversion doubled the common-mode crossover to 520 kHz and the phase margin fell to 48 to 51 degrees, because the CMFB mirror diodes (w=2, l=8, ten output units each) put poles near 2 MHz. With the WTA tail in place the mirrors were rebuilt from w=1, l=8 units with four output units an output, and the margin is 58.9 to 79.5 degrees (lowest at ff_hot).

Rectifying pseudo-resistor
--------------------------

In a scratch bench at tt that is not kept, a single gate-biased pfet_01v8 (w=0.42, l=10) biased to 22 Gohm carries 3.0 nA with +0.3 V across it and 1.3 pA with -0.3 V at tt, more than the 0.94 nA that Cf carries at 200 Hz and full swing. The pseudo-resistor is a stack of four pfet_01v8 in series with four nfet_01v8_lvt, each gate-biased from its replica. Whichever device has the fixed end as its source saturates, and the current at +-0.3 V is 1.8 to 3.5 pA at every corner of the crossing bench pseudo_r.

NaN in long regular NMOS stacks at ss_cold
------------------------------------------

Regular nfet_01v8 devices of 8 to 20 um length in the bias replica and the pseudo-resistor stack gave NaN at the ss_cold operating point. The bias units use l=8 and the pseudo-resistor NMOS is nfet_01v8_lvt.

Gain at ff, 85 C and 1.62 V
---------------------------

The whole-circuit bench gave 3.919 V/V at ff, 85 C and 1.62 V, a crossing outside CI, against the specification's 3.92. At 1.62 V the PMOS output devices (pfet_01v8_lvt, w=2, l=4) kept only about 0.4 V of V_SD at the 1.2 V peak, so the output resistance fell over the top of the swing. The PMOS mirror units are now w=4, l=4, which lowers their saturation voltage, and the gain there is 3.929 V/V. The phase margin with fast_settle high, which the wider diode's pole could have moved, stays at 57.6 degrees or more.

Distortion at low supply and 85 C
---------------------------------

A 1 kHz sine at 1.2 Vpp differential output gave THD of -55.8 dB at ff, 1.62 V, 85 C and -59.5 dB at ss, 1.62 V, 85 C, with the third harmonic dominant, against -78 dB at tt (bench thd, schematic). At the 1.2 V peak the PMOS devices on each output keep 0.42 V of V_SD. A transient probe of the operating point at ff, 1.62 V, 85 C showed the CMFB source units (pfet_01v8_lvt, w=1, l=8, 0.5 uA each) with a saturation voltage of 0.43 V, so they entered triode and their conductance rose from 8.8 nS to 207 nS a unit. The class-AB source units (w=4, l=4) rose from 31 nS to 121 nS for three units. A DC survey of single lvt PMOS units at 1 uA found that 12/8 rises only from 16.8 nS to 40.2 nS between 0.9 V and 1.2 V at that crossing.

Fix: the class-AB source units are 12/8 and the CMFB source units 6/8, two an output. The thd bench gives -73.4 dB at ff, 1.62 V, 85 C and -76.5 dB at ss, 1.62 V, 85 C on the schematic, and a row of the project's own holds -70 dB at every corner.

Upper-rail latch through the sink cascodes
------------------------------------------

The first cascoded version ran the CMFB sink units through the class-AB sink cascodes, which were nfet_01v8_lvt w=10, l=0.5 under a 0.78 V gate at ff_hot. With fast_settle high and the outputs near vdd, the NMOS pair delivered 15.6 uA into each output, and the cascode held casp at 0.25 V, so the two CMFB sink units (w=1, l=8) ran in triode at 6.4 uA each and the outputs stayed at 1.80 V. A later attempt with lvt w=1, l=16 sink units and the sinks straight on the outputs latched at 1.70 V at ff_hot in the bench rail_high for the same reason. These runs were on scratch copies of the schematic.

Fix: the cascodes are w=20, l=0.5, and the CMFB fold diode and sink units are nfet_01v8_lvt w=4, l=16, which still pull each output down from vdd through the cascode. rail_high returns to 0.903 to 0.910 V at tt, ss_cold and ff_hot.

False operating points of the sense resistors
---------------------------------------------

With lvt sink mirrors, the noise bench at tt converged by gmin stepping to a solution with the CMFB sense node at -15.8 kV and printed 1.5e6 uVrms. The body expression of res_xhigh_po multiplies its resistance by 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2), which goes negative for several kilovolts across a 678 um piece, so such solutions exist. In the loop bench at ss_cold, gmin stepping in the settle-mode operating point overflowed the same expression (1.2e187) and ngspice reported an error.

Fix: every small-signal bench sets 1e16 ohm from every node to ground (ngspice's rshunt) before its operating point, which steers gmin stepping clear of those solutions and moves the OTA inputs by under 0.1 mV. With the shunt and ngspice's default gmin step factor of 10, a few mismatch samples still converged to a false solution (2 of 16 at tt in ac, loop_dm, noise and rejection, and 1 of 16 at ss_cold in rejection), and solving those once more with the shunt at 1e25 ohm overflowed the body expression at ss_cold. The benches now step gmin by a factor of 3, then 2, then 5, and keep the first solution that is balanced. Every solve starts with gmin stepping (ngspice's noopiter), so the solves of the ac and noise analyses repeat the checked one. Source stepping failed outright at ss_cold on the extracted core, and gmin stepping without the shunt overflowed the body expression in one of 16 mismatch samples of loop_cm. The benches print their operating point's common modes, and their post scripts refuse one whose outputs are more than 0.1 V from 0.9 V or from each other, or whose OTA inputs are more than 0.1 V from the outputs, so that a false operating point never prints a figure.

With fast_settle high, loop_dm took its operating point from ngspice's transient fallback (optran), a 300 us transient after the supplies step on, whose end need not be a DC solution. It is now solved by gmin stepping like the other operating points. ngspice falls back to a transient by default once gmin and source stepping fail, so every small-signal bench deselects that fallback (optran with a step of 0) and sets strict_errorhandling, which stops ngspice on a failed operating point and voids the run.

Longer input pairs raised the noise
-----------------------------------

NMOS input units of 40/1 and 20/1 were tried to reduce flicker noise and the pair's drain-voltage sensitivity. 40/1 raised the input capacitance, and with it the noise gain, so the integrated noise rose from 13.0 to 13.6 uVrms at tt. 20/1 has the area of 40/0.5 but the flicker parameters of the longer bin gave 5.2 uVrms for the pair against 4.6 uVrms. Both were scratch runs of the noise bench on the schematic. The NMOS pair stays at 40/0.5. The PMOS pair is 25/1, where the longer channel holds its 4:1 ratio to the tail followers against their different drain voltages, so the PMOS pair's quiescent current spreads by about 15% over the corners instead of 36%.

Settle-mode margin with the larger mirrors
------------------------------------------

The larger class-AB units lowered the phase margin with fast_settle high to 46 degrees at ff, 1.62 V, 85 C, against a row of 45 degrees (loop_dm, scratch schematic). With the gates closed the feedback factor rose towards 1 above 0.5 MHz, and the loop crossed over near 0.8 MHz, where the mirror poles take phase.

Fix: 300 kohm of res_xhigh_po in series with each gate keeps the feedback factor at its normal value above about 50 kHz, so that loop crosses over near 0.35 MHz like the normal one. pm_settle is 55 to 69 degrees at the seven crossings, and the gate's resistance stays between 261 and 421 kohm, well under the 900 kohm that the settling budget allows.

Common-mode loop opened at the sense taps
-----------------------------------------

loop_cm opened the common-mode loop between the outputs and the CMFB's sense taps. At ff_hot the return ratio read there had a phase of -150 degrees at 10 Hz and -172 degrees at 100 Hz, both on the first cut and on the revised schematic, although a scratch AC run of the closed loop at ff_hot gave a positive common-mode output impedance of 29 kohm at low frequency, and the outputs return from above vdd in rail_high. The input pairs have a common-mode path of their own through the feedback network, which an injection at the sense taps leaves closed, so the reading at the taps was not the loop's whole return ratio. The first cut's 58.9 degrees at ff_hot was computed from that reading, because the phase margin was taken without checking the phase at low frequency.

Fix: loop_cm opens the loop at the OTA outputs, through which every common-mode loop passes, and its return ratio is 460 to 500 at 10 Hz with a phase of -1 degree at tt, ss_cold and ff_hot. The phase-margin measurement now refuses a return ratio whose phase at the lowest frequency is beyond 90 degrees.

Differential loop read from one half
------------------------------------

loop_dm took its return ratio from the injection into the p half alone. Over 16 mismatch samples at tt with the extracted core, its crossover spread from 167 to 425 kHz while the closed-loop bandwidth of the ac bench spread only from 350 to 383 kHz, and three samples gave 414 degrees with fast_settle high, a low-frequency phase of 180 degrees offset by a turn. With the halves unequal, each half's reading mixes the differential and common-mode loops.

Fix: loop_dm and loop_cm read both halves' injections and take their difference or their sum. Over the same 16 samples the differential margin is 82.2 to 82.6 degrees and the crossover 293 to 320 kHz.

Model noise fit in a false minimum
----------------------------------

The model's first fit of the OTA's input noise, S(f) = white + flicker / f^n by least squares in linear parameters from a flat start, settled at a white density of 184 nV/rtHz with no flicker term. In a scratch run of the model bench at tt (extracted core) the model then gave 40.5 uVrms against the transistors' 10.30 uVrms, an error of 11.9 dB against the row's 1.5 dB. The density falls as f^-0.45 up to the OTA's flicker corner near 7.6 kHz, so a flat start lies far from the fit.

Fix: the fit works in logarithms of the white and flicker terms, starts its exponent from the slope of the lowest decade, and refuses a fit that misses the simulated spectrum by more than 0.43 dB anywhere. The model is now within 0.03 to 0.33 dB of the transistors at the seven crossings (doc/crossings.rst).

Model slew from the differential current
----------------------------------------

The model's first slew figure divided the half-differential current at the input kick, (I(outp) - I(outn))/2, by the effective load, and gave 4.8 V/us at tt in a scratch run of the model bench, against the transistor bench's 1.16 V/us (extracted core). At the kick of 96 mV on each input the WTA tails let outp source 108 uA while outn sinks only 19 uA, so the mean hides the slow edge.

Fix: the model takes each output's own current at both signs of the kick and keeps the smallest, as the slew bench keeps the worst output and edge. It gives 1.44 V/us at tt and 0.87 V/us at ss_cold, against the transistors' 1.16 and 0.88.

Wait before ready from the small-signal resistance
--------------------------------------------------

The first wait of 2^19 cycles (0.52 s) was set from the saturated current at 0.3 V and the small-signal time constant, with the input quiet after release. With the 1 kHz, 0.3 Vpp input still present, each output swings 0.3 V about its offset, the elements spend most of each period in saturation, and their mean conductance is far below the small-signal one. In scratch runs of the model bench the model left 26.9% of the sampled offset at tt and 39.4% at ss_cold when ready rose, and needed 1.65 s and 2.40 s to reach 2%.

Fix: settle_ctrl waited 2^22 cycles (4.19 s), the power of two above the slowest crossing's 2.40 s, until the release at zero below removed the sampled offset.

Common-mode rectification in the half circuit
---------------------------------------------

The model's first sine records, from scratch runs of the model bench, drifted in differential offset by 4.5 mV at tt and 15 mV at ss_cold over 64 periods. The half circuit took the pseudo-resistor's measured curve whole, and that curve is not odd (2.9 pA at +0.3 V against 3.4 pA at -0.3 V at tt). The two elements see opposite voltages, so the even part of their current is the same at both OTA inputs and is common mode, which the CMFB and the feedback network hold, while the half circuit turned it into a differential drift.

Fix: the half circuit carries only the odd part of the element's curve. The period-averaged decay of a sampled offset already took the difference of the two elements' currents.

Counter too narrow for a short wait
-----------------------------------

settle_ctrl first took the width of its one down-counter from the wait alone, $clog2(WAIT_CYCLES). In a scratch run of the logic testbench with a wait of 2048 cycles and settle_sel = 3, fast_settle fell 2048 edges after the start instead of 4096, because the 12-bit window did not fit. The default wait was never affected, but any instance with a wait of 2048 cycles or fewer cut its window short.

Fix: the counter takes the wider of the wait and the longest window (4096 cycles). The testbench keeps a second instance with a wait of 3000 cycles, shorter than the longest window.

Sampled offset at every release
-------------------------------

Each Cin kept the input's value when fast_settle fell, so a release at a full-scale peak left 0.6 V of differential offset that only the saturated pseudo-resistors could remove, and ready had to wait 4.19 s after every release. The same sampled state would also have stopped a chopped mode from working (DR15).

Fix: the input chopper sits between the pins and the Cin arrays, and its straight and crossed pairs both conduct while fast_settle is high, so both arrays sit at the mid-point of the pins and the input reaches them as a step at release. In the release bench (16 mismatch samples, extracted core, the final replicas) the offset left just after release is -1.26 to 2.16 mV at ss_cold, 3.82 mV at mean + 3 sigma against the 12 mV allowed. settle_ctrl now waits 2^12 cycles (4.1 ms), which covers the pseudo-resistors' gate bias. It settles within 5 mV 1.65 ms after a supply ramp at ss_cold, 1.17 ms at tt and 0.85 ms at ff_hot, in a scratch transient of bias_dist alone with the replica counts of the entry on the slow decay at ss and 85 C. The full-scale sampled case stays as the model's row decay_full_scale, for an overload that no resettle follows.

OTA inputs pulled down by the pseudo-resistor wells
---------------------------------------------------

Each PMOS pseudo-resistor stack sat in a well of its own on its OTA input, which only the element holds, at a few pA. The kit's pfet model carries no well-to-substrate diode and extraction adds none. With the kit's sky130_fd_pr__model__parasitic__diode_ps2nw added at the planned well's 150 um2 and 170 um of edge on each OTA input, scratch runs of the ac deck (extracted core, the kit's own model file included by hand) put the OTA inputs 71 mV below the outputs at ss_hot (0.838 against 0.909 V) and 54 mV below at ff_hot (0.848 against 0.902 V), where the diode leaks about 2.8 pA.

Fix: both wells sit on vocm, which supplies the leakage from the pin, and the replica's well was already there. The ac bench of ``make crossings`` then puts the OTA inputs 10.8 mV below the outputs at ss_hot, 6.1 mV at ff_hot and 8.8 mV at ff_hot_low, with feedback_net as a schematic and the core extracted, and with the replica counts of the entry on the slow decay at ss and 85 C.

Replica units sharing one mismatch draw
---------------------------------------

The pseudo-resistor replicas in bias_dist were single instances with m=50 and m=200. ngspice scales their current, but every copy shares one mismatch draw, so the replicas' spread in mismatch runs was that of one unit, sqrt(50) and sqrt(200) times (7 and 14 times) too wide.

Fix: circuits/pr_replicas.py types out the units as separate instances in circuits/pr_replicas.spice, which bias_dist includes (50 and 200 at first, 40 and 160 after the slow decay at ss and 85 C below). The planted replica fault now instantiates each replica block twice.

Body temperature coefficient of the sense resistors
---------------------------------------------------

The model took res_xhigh_po's tc1 as -1.47e-3 - 5e-7 rs, from a model that the kit's body instance does not use, so it scaled the sense conductance by 0.87 at 85 C and 1.18 at -40 C where the kit's tc1 = -1.47e-3 and tc2 = 2.7e-6 give 0.922 and 1.107. The model now uses the kit's values, and its test checks them at -40, 27 and 85 C. In the model bench at ff_hot with the later circuit, the model's gain at 1 kHz is 3.9868 V/V against 3.9875 on transistors.

Tail loop bench with estimated loads
------------------------------------

benches/loop_tail_loads.spice put 3 fF on each WTA y node, 25 fF on the tail nodes and 15 fF on the mirror nodes, where the extracted core carries 125 to 140 fF, 174.5 and 86.4 fF, and 75 to 132 fF, with 24 and 39 fF between y1 and y2. The bench now takes the extracted values and couplings from ``signoff extract signoff/ota_core.toml ota_core`` (doc/layout.rst). The margins rose, because the y nodes set the tail loop's dominant pole: pm_tail_n from 81.9, 81.6 and 82.3 to 84.3, 83.9 and 84.9 degrees, and pm_tail_p from 86.3, 89.8 and 78.4 to 87.9, 90.8 and 85.4 degrees at tt, ss_cold and ff_hot (schematic stage).

Slow decay at ss and 85 C with the wells on vocm
------------------------------------------------

With the wells moved to vocm and the replicas at 50 and 200 units, the model's decay of a full-scale sampled offset took 3.43 s at ss_hot in ``make crossings``, against the 3 s of the row decay_full_scale, while it had been 2.22 s there before. With each well on its OTA input, the junction leakage of the stack's inner p+ nodes at 85 C reached the OTA input and added to the element's current. On vocm it reaches the pin, so the element's saturated current at ±0.3 V fell from 1.84 and 2.57 pA to 1.18 and 1.73 pA at ss_hot, and from 2.88 and 3.46 pA to 2.09 and 2.56 pA at ff_hot (pseudo_r).

Fix: the replicas have 40 and 160 units, which bias each element for 1.25 times the current. In scratch runs of the model bench the decay is then 2.50 s at ss_hot and 1.83 s at ss_cold, and 3.69 s at ss_cold with the planted replica fault, which the row still catches. A trial with 35 and 140 units gave 2.09 s at ss_hot but would have left the fault at about 3.2 s, too close to the row.

Offset check blind to the decay
-------------------------------

offset_start compared the model's offset at release with the transistors', which is the sampled peak times Cin/Cf, so a model with a zero-current pseudo-resistor passed it as well, while the wait depends on the decay rate. measure.offset_at fitted the drift and dropped it. It now returns the drift, and the row offset_drift holds the model's drift just after release within 10% of the transistors'. In the model bench at tt, ss_cold and ff_hot the model gives 1.93, 1.48 and 1.79 V/s against 1.84, 1.41 and 1.81 V/s on transistors (4.7, 5.3 and 1.1%).

False operating points after the input chopper was added
--------------------------------------------------------

With the input chopper and the typed-out replicas in place, the slew, iq and swing decks at ss_cold stopped with an overflow in a sense resistor's body expression during dynamic gmin stepping, which voids the run, although true gmin stepping then converged. These decks now give every node 1e16 ohm to ground, as the small-signal decks already did. With the replicas at 40 and 160 units, slew and swing at ss_cold then started their transients from a false operating point (outputs at several volts) in ``make crossings``, and the release bench did so in one of 16 mismatch samples at tt (sample 7) in a full signoff run. Each of them now solves its operating point with the small-signal decks' ladder of gmin step factors, checks it for balance, and its post script refuses a transient whose first point is not that operating point. In ``make mismatch`` one noise sample (ss_cold, seed 16) latched at the first three factors, so the ladder gained three more (4, 1.5 and 10), and the fourth finds its balanced point.

Model sweeps stalled by the replica nodes
-----------------------------------------

In the first CI run with the planted replica fault, the model bench at tt ran past its 10 minutes, because nearly every point of the OTA's DC sweeps fell back to gmin stepping (over 700 times in the input sweep alone, against 172 in the whole OTA deck without the fault). The sweeps of model/ota.sp carry bias_dist for vbn and vbp, and with it the replica nodes vgp and vgn, which settle at a few nA through up to 400 units and which the OTA never uses. The fault was not caught, because its row had no value at tt.

Fix: model/ota.sp holds vgp and vgn at 0.3 and 1.3 V. A scratch rerun of that deck's input sweep took 131 s with 156 gmin steps, and the model bench on the patched copy then finished at every corner, with decay_full_scale at 2.58 s (tt), 3.69 s (ss_cold) and 3.29 s (ff_hot).

Common-mode loop margin in the hold
-----------------------------------

With the output chopper open for the hold after each chopper edge, the OTA outputs carry only the feedback network, and loop_cm with the hold pin high gave 33.1, 33.6 and 32.4 degrees at tt, ss_cold and ff_hot (crossover 1.04 to 1.19 MHz), against the 50 degrees of pm_cm_hold. The differential loop kept 60 degrees there.

Fix: three of the feedback network's 1.25 pF MIM units on each OTA output, inside the output chopper. In scratch runs of loop_cm at tt, 1, 2, 3 and 5 pF a side gave 43.0, 50.4, 56.2 and 64.3 degrees, and the 3.75 pF of three units gives 58.6 to 59.7 degrees at the three corners (crossover 534 to 590 kHz). They add to the normal mode's load: at ss_cold slew fell from 0.879 to 0.689 V/us and f_high from 350 to 247 kHz, against 0.5 V/us and 40 kHz, and pm_settle at ff_hot from 53.6 to 52.0 degrees.

The chopped benches and d_cosim
-------------------------------

The chopped benches first ran pipvane_ctrl in Icarus through d_cosim, as func does. An operating point before the transient leaves the Icarus simulation spent ("This VVP simulation has already run and can not be reused"), so the benches started from a supply ramp with uic instead. Then ngspice rejected time steps just after the logic's edges at the end of each hold, and each rejection asked the Icarus simulation to step back in time ("time reversal in Icarus Shim VPI", 10 times in a run at tt with a 200 ns step limit), which voids the run. With a 500 ns step limit the same happened, and with 100 ns it did not in one run, which is no guarantee over the mismatch samples.

Fix: the chopped benches drive chop, hold, acquire and fast_settle from sources with the logic's timing at 1 MHz/32, and start from the checked operating point like the other transient benches. func still runs the logic through d_cosim in the normal mode, where its outputs change only at the release and no step rejection follows.

Chopped full scale set by the elements' rectification
-----------------------------------------------------

The first model of the chopped mode took each element's dc current against the voltage across it and its OTA input's level, averaged over the two phases, and put the inputs' balance at 0.898 to 0.905 V at the three corners with ±150 mV of chopped input. A transistor transient of feedback_net and bias_dist under the same drive (benches/model/chop_drift.sp) drifted 6 to 20 times faster, down at 0.23 to 0.32 V/s. The stacks' inner nodes cannot follow 31.25 kHz: the output-side NMOS stack rectifies the square wave, its middle node settles near the low level (0.69 V at ±0.3 V a side), and the input-side PMOS stack then draws current out of the input in both phases. Scratch runs with the inputs held put the balance near 0.78 V at tt.

Three attempts followed:

- A second element a side with the stacks in the other order, whose middle node rectifies towards the high level and pushes current in. In scratch runs with four-unit stacks the pair balanced near 0.92 V at ±150 mV at tt, ss_cold and ff_hot. Stacks of l=40 have no model bin in the kit (lmax is 20 um), so each became eight units of l=20. The second element puts NMOS diffusion on the OTA input, which leaks to the substrate at 85 C: pseudo_r read -4.1 to -5.0 pA with 0 to ±10 mV across at ff_hot and ss_hot, enough to pull an input held by about 20 Gohm some 100 mV down, and the ac deck found no balanced operating point at tt, ss_cold or ff_hot. It was taken out.
- A low-pass between each OTA output and its element, so that the element sees the output's mean and not its square wave. Keeping the triangle that is left within ±10 mV needs a time constant near 250 us, for example 100 Mohm and 2.5 pF, and 100 Mohm of res_xhigh_po is about 17,500 um of strip. This was worked by hand and not simulated.
- A smaller chopped full scale with the element as it is. The model now takes the element's current from transient runs of feedback_net under the chopped drive with its inputs held (benches/model/chop_element.sp), and the inputs' balance from it. In the model bench at tt the balance is 0.877 V at ±25 mV, and it leaves the 0.85 to 0.95 V window at ±44.8 mV with the table of five inputs that the crossing runs used, or ±46.7 mV with the three inputs (12.5, 25 and 50 mV) that CI runs.

The chopped full scale is ±25 mV, where chop_cm holds with margin, and the rows chop_gain and chop_gain_100 run at half of it and at it. The ±150 mV that the plan aimed at is not reached.

Chopped record cut short by its own digits
------------------------------------------

In ``make crossings`` the post script of chop_sine at tt refused its record, because two time points less than 0.1 ps apart near a chopper edge printed alike at ngspice's default 10 digits, so time did not increase. The chopped decks now set numdgt to 15 before they write their waveforms, and the run was repeated.

CI past 30 minutes
------------------

The first CI run with the chopped benches took 2,003 s in ``make check``. chop_sine ran about 14 minutes a corner, and the planted replica fault reruns the model bench at three corners one after another, which had grown by its table of chopped element currents. The table now has three inputs (12.5, 25 and 50 mV) in place of five, and chop_sine may step up to 1 us between edges, which moved its gain by under 0.0001. The next run took 1,473 s.

Wake flag with two asynchronous controls
----------------------------------------

The first enable_seq released the power-down through its own synchroniser of enable, in flops with both an asynchronous reset (enable low) and an asynchronous set (rst_n low with enable high), and the wake flag followed that synchroniser. Icarus ran it, but the flow's SystemVerilog reader stopped at elaboration with "multiple asynchronous loads unsupported". One asynchronous load with a data input would have synthesised to the same cell, but Icarus misses a change of the data while the load is held, so a rise of enable while rst_n is low, with no clock edge before the release, would have read as a wake in simulation and not in the cell.

Fix: the wake flag only needs to know whether enable or rst_n rose last, so enable clocks it (data tied high) and rst_n clears it. enable low resets the settle sequence and the divider through the gate rst_n && enable, and the outputs are forced by one gate each, so no flop has two asynchronous controls.

Power-down benches that started with a wake
-------------------------------------------

The first bias_ready deck raised the logic's enable at the same instant as rst_n, 10.01 us into the supply ramp. pipvane_ctrl took the start as a wake, with the 64-cycle window and the 64-cycle wait, so ready rose at 0.14 ms while the replica gates were still 1.07 V from their final level, and the row read 1,070 mV. A chip holds enable high before it releases its reset. The power-down decks now raise enable at 5 us, during the reset, so the first start is a power-on with W, and the wake deck checks that ready rose before enable fell.

Bias-line pulls alone
---------------------

In scratch runs of the power-down transient at tt and ff_hot, removing either the vbn pull-down or the vbp pull-up of bias_dist left the vdd current within 1 nA at tt and 40 nA at ff_hot, because the tails' enable switches and the ibias switch already stop every path. A planted fault in those pulls would therefore not be caught, so the planted fault of power-down ties the core's en to vdd at the top level instead, which brings back the latch of the review's case and reads 62 uA at tt. Both pulls stay, so that vbn and vbp sit at the rails in power-down and not wherever the leakage leaves them.

Operating point in a chip-level deck
------------------------------------

A deck around pipvane_afe with gmin=1e-15 as its only option (benches/chip_deck_plain.sp) ended at the balanced point in all 96 runs of ``make chip-deck`` (16 seeds at tt, ss_cold and ff_hot, on the schematic and on the extracted core). In two of them, ss_cold seed 5 on the schematic and ff_hot seed 12 on the extracted core, ngspice's first direct iteration overflowed the body expression of a CMFB sense resistor (-4.5e154 and 2.1e183 out of range for ^) before gmin stepping found the point, and that error voids a sign-off run. The extracted sample did so in each of the six forms of the deck that ran it, with its elements in other orders or other names. In scratch runs the project's own small-signal options, noopiter and rshunt=1e16, without their ladder of gmin step factors, let gmin stepping complete at a false point in 5 of the 48 extracted samples, with both outputs at -0.87, 2.56 or 2.75 V, or 1.7 V apart. noopiter alone moved the overflow into gmin stepping, at tt seed 15 and ss_cold seed 6 on the schematic.

Fix: the datasheet's section "Simulating the macro in a chip-level deck" gives ngspice's nodedamping beside gmin=1e-15, and the levels that show a balanced point. With it, ``make chip-deck`` found the balanced point with no error in all 96 runs, and scratch runs with the deck's elements in two other orders did so too. The circuits are unchanged, because the resistors that overflow sit inside the OTA core, and the blocks outside it reach them only through the OTA outputs, which already carry the output chopper's drain junctions to both rails.
