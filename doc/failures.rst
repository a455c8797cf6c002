Design failures
===============

Each entry is a failure met while the first cut was brought up at schematic level, with its cause and the fix that went into the design. Every figure below is from the schematic netlists, in the bench named beside it or in a scratch bench that is not kept.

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
