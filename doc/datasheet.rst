Pipvane front end
=================

Pipvane is a fully differential, capacitively coupled amplifier on SKY130 with a closed-loop gain of 4 V/V from (inp - inn) to (outp - outn). It drives the 10 pF sampling capacitor of a SAR converter on each output and integrates 9.5 to 10.8 uVrms of input-referred noise from 100 Hz to 20 kHz on 24 uA from a 1.8 V supply. Each input drives Cin = 10 pF onto an OTA input, and Cf = 2.5 pF closes the loop from the opposite output. A gate-biased pseudo-resistor across each Cf sets the OTA inputs to the output common mode, and an lvt transmission gate in series with 300 kohm, driven by fast_settle, shorts it at power-up and after an overload. An input chopper of lvt transmission gates lies between the pins and the Cin arrays, and an output chopper between the OTA outputs and the pins. In the normal mode both are static and straight, and the input chopper's crossed pair joins its straight pair while fast_settle is high. In the chopped mode, for sensors below 100 Hz, both reverse the signal at 31.25 kHz (section Chopped mode).

The OTA is a single-stage class-AB transconductor. An NMOS pair and a pfet_01v8_lvt pair share the inputs and both stay on at 0.9 V, so their transconductances add. A winner-take-all (WTA) circuit drives the common source of each pair, so the pair current stays at about 2 uA a side at balance and grows exponentially with a large differential input. A continuous-time CMFB senses the outputs through 30 Mohm res_xhigh_po resistors and steers both the source and the sink half of each output. The control logic, pipvane_ctrl, sequences fast_settle, raises ready a short wait after the gates open, and in the chopped mode makes the chopper phase, the output hold and the SAR's acquisition window.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 26 46

   * - Pin
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - vss is the substrate
   * - inp, inn
     - input
     - 0.3 Vpp differential at most
     - AC-coupled through the input chopper and Cin. While fast_settle is high the pins are joined through two switches, each at most 0.19 kohm at tt and 0.62 kohm at ss_cold from 0.3 to 1.5 V (scratch DC sweep of one switch), so the source must tolerate that load for the window
   * - outp, outn
     - output
     - 0.6 to 1.2 V each
     - 10 pF load on each
   * - vocm
     - input
     - 0.9 V
     - output common-mode reference, draws under 1 nA
   * - ibias
     - input
     - 1 uA into the pin
     - from the chip's reference, not counted in the vdd current; open while enable is low
   * - fast_settle
     - input
     - 1.8 V logic
     - high shorts the pseudo-resistors; driven by pipvane_ctrl through a buffer
   * - chop
     - input
     - 1.8 V logic
     - from pipvane_ctrl; low is the straight phase of both choppers, high the crossed one, and it stays low in the normal mode
   * - hold
     - input
     - 1.8 V logic
     - from pipvane_ctrl; high opens the output chopper for 3 us after each chopper edge, and the pins hold on their loads
   * - enable
     - input
     - 1.8 V logic
     - high means on; low stops every current in the macro (section Power-down and wake). The same signal goes to pipvane_ctrl's enable

The control logic pipvane_ctrl (rtl/pipvane_ctrl.sv) is synthesisable SystemVerilog clocked by the chip's 1 MHz housekeeping clock. It contains the settle sequence settle_ctrl, the chopper divider chop_div and the power-down sequencing enable_seq.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz; the flow times the block at 20 ns
   * - rst_n
     - input
     - asserted low asynchronously, released through a two-flop synchroniser
   * - resettle
     - input
     - sampled high on a rising edge, restarts the sequence in any phase
   * - settle_sel[1:0]
     - input
     - sampled at the start edge; the window is 64·4^settle_sel cycles
   * - chop_en
     - input
     - taken through a two-flop synchroniser; high selects the chopped mode, and a change restarts the sequence as resettle does
   * - chop_sel
     - input
     - taken through the same synchroniser; low gives f_ch = 1 MHz/32 and high 1 MHz/64, and a change restarts the sequence
   * - enable
     - input
     - 1.8 V logic, high means on; low forces the power-down state asynchronously, and a rise, released through the reset synchroniser, starts a wake
   * - fast_settle
     - output
     - high during reset, while enable is low, and for the window after each start edge
   * - ready
     - output
     - rises W = 2^12 cycles (4.1 ms at 1 MHz) after fast_settle falls, or 64 cycles after it in a wake
   * - chop
     - output
     - in the chopped mode toggles every 16 (or 32) cycles from the fall of fast_settle, low otherwise
   * - hold
     - output
     - high for 3 cycles from each toggle of chop, while the output chopper is open, and high while enable is low
   * - acquire
     - output
     - low from each toggle of chop until 7 cycles after it and while enable is low, high otherwise; marks the SAR's acquisition window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Bias current
     - 1 uA into ibias
   * - Output common-mode reference
     - 0.9 V on vocm
   * - Load
     - 10 pF on each output
   * - Signal
     - up to 0.3 Vpp differential at the input, 1.2 Vpp differential at the output

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low resistors and capacitors).

Performance
-----------

The table gives every row of the specification and of the project at each corner, from ``make check`` on a clean clone of commit 4d1b7d6 on 2026-12-26, which ran ``signoff run signoff/pipvane.toml`` and ``signoff run signoff/ota_core.toml`` and ended SIGNOFF PASS on both. doc/plot_datasheet.py drew the plots below from that run. doc/datasheet_table.py wrote the table from the later ``.ci/run`` of commit b96cde9 on the same day, whose circuits are the same and whose benches in signoff differ only by a comment, and which gave the same figure in every cell. The logic and flow rows are printed under tt, because their benches run once. A transistor figure comes from the OTA core as its extracted layout (capacitance only) with input_chopper, output_chopper, chop_drive, feedback_net and bias_dist as schematics with junction areas and estimated wire loads, which signoff prints as "met on the schematic". loop_tail builds its own stage from the schematic blocks. Model figures come from pipvane/model.py fitted at that corner. A vocm or release_offset cell gives mean - 3 sigma to mean + 3 sigma of 16 mismatch samples. Rows marked stretch gate nothing.

.. include:: datasheet_rows.rst

Frequency response
------------------

.. image:: closed_loop.png

The lower -3 dB corner is set by the pseudo-resistors and Cf, and the upper one by the OTA's transconductance, the feedback factor of 0.16 and the 16 pF that each OTA output drives in effect, the 10 pF load and the output chopper's 3.75 pF of hold capacitance among them. Both corners hold at every corner and crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - lower -3 dB corner (Hz)
     - upper -3 dB corner (kHz)
     - source
   * - tt
     - 5.03
     - 258
     - ac, extracted core
   * - ss_cold
     - 4.08
     - 247
     - ac, extracted core
   * - ff_hot
     - 4.19
     - 265
     - ac, extracted core
   * - tt
     - 5.03
     - 264
     - model
   * - ss_cold
     - 4.07
     - 258
     - model
   * - ff_hot
     - 4.18
     - 271
     - model

Noise
-----

.. image:: noise_density.png

The OTA's input noise, as the model fits it, has its flicker corner near 7.6 kHz at tt, so most of the band's noise is flicker noise, raised by the noise gain (Cin + Cf + Cp)/Cin of about 1.56. The largest single generators in the noise bench's log are the lvt NMOS sink devices on the outputs, at 1.5 uVrms each at tt. The noise bench's source resistors are noiseless, so the figure is the amplifier's own. In ngspice the body of res_xhigh_po makes no noise, so the figure holds only the resistors' heads. The sense resistors' body noise, worked by hand as 4kT/R into each output and referred through 1.5 x (gm_n + gm_p), adds well under 0.1 uVrms.

Large signals
-------------

.. image:: slew_step.png

The slew bench steps the differential output by 1.2 V through a 100 ns input edge. The falling edges are the slow ones, because each output sinks about a fifth of the current that it can source (the curves below), and the slowest is outp falling at ss_cold, at 0.68 V/us. The output chopper's hold capacitors, which the chopped mode needs, take it down from 0.88 V/us.

.. image:: output_stage.png

The output stage's static curves come from the model's DC sweeps of the OTA core with its outputs held: each output's current against the differential input, and the differential output current against the differential output voltage with the inputs balanced. The second curve carries the compression of the output devices near the ends of the 0.6 to 1.2 V swing.

Model
-----

pipvane/model.py describes the front end by its equations in the differential half circuit. Its command bench (pipvane/model_bench.py) simulates ota_core, input_chopper, output_chopper, chop_drive, feedback_net and bias_dist at the run's corner: DC sweeps and AC runs of the core with its outputs held, a .noise run of the core, a DC sweep and AC runs of the feedback network with its ports held, an AC run of the output chopper with its 10 pF loads, the noise bench on the whole front end, the bench model/release.sp, which holds the input chopper's crossed pair off through the window so that a full-scale offset is sampled, and two transient benches of the feedback network under the chopped drive (section Chopped mode). From these it takes the OTA's transconductance and output admittance, the input and feedback capacitances, the load that each OTA output drives (13.9 pF at tt), the output stage's static curves, the pseudo-resistor's I-V curve, the elements' current under the chopped drive and the OTA's white and flicker noise. For the chopped mode it gives the gain read at the end of each phase, from a Fourier sum of its closed-loop response over f_ch's odd harmonics, the noise estimate from its own density, and the OTA inputs' balance. ngspice drops the temperature coefficient of res_xhigh_po's body, so the model divides the sense resistors' simulated conductance by R(T)/R(25 C) = 1 + tc1 (T - 25) + tc2 (T - 25)^2, where tc1 = -1.47e-3 and tc2 = 2.7e-6 are the kit's values for the body instance and T is in C. From the model's equations this factor is 0.922 at ff_hot (85 C) and 1.107 at ss_cold (-40 C).

THD is taken from a record of 64 periods at 1 kHz and 1.2 Vpp differential output, solved in time through the static curves and the pseudo-resistor's curve, with harmonics 2 to 7 in a Hann window.

.. image:: thd_spectrum.png

The model is compared with the transistors at each corner below. Its figures are from the model bench in the run named above, and the transistor figures from the benches of the same run (ac, noise, thd, slew) and from the bench model/release.sp, which the model bench runs itself. The seven crossings are recorded in "Crossing and mismatch runs", section Model, where the model's noise lies within 0.35 dB of the transistors' and its THD is the higher of the two by 0.7 to 14.8 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain at 1 kHz, model / transistors (V/V)
     - 3.9930 / 3.9932
     - 3.9882 / 3.9878
     - 3.9893 / 3.9900
   * - noise, model / transistors (uVrms)
     - 10.20 / 10.34
     - 9.29 / 9.53
     - 10.80 / 10.79
   * - noise error of the model (dB)
     - 0.12
     - 0.23
     - 0.01
   * - THD at 1.2 Vpp, model / transistors (dB)
     - -79.9 / -88.7
     - -80.7 / -83.2
     - -80.4 / -94.8
   * - THD difference, model less transistors (dB)
     - 8.8
     - 2.5
     - 14.5
   * - slew, model / transistors (V/us)
     - 1.11 / 0.94
     - 0.66 / 0.69
     - 0.84 / 0.86
   * - offset when the gates open at a full-scale peak with the crossed pair held off, model / transistors (V)
     - -0.597 / -0.597
     - -0.595 / -0.595
     - -0.596 / -0.597
   * - drift just after that release, model / transistors (V/s)
     - 2.41 / 2.34
     - 1.81 / 1.75
     - 2.37 / 2.41

The model takes each output's DC current at the full input kick of 96 mV, so it reads high where the transient never reaches that current, by 18% at tt. It agrees within 5% at ss_cold and ff_hot. The model's THD is the higher of the two at every corner, by up to 14.5 dB at ff_hot, so it is the pessimistic figure. At the two worst crossings it lies within 1 dB of the transistors'.

Settling after a resettle
-------------------------

While fast_settle is high both pairs of the input chopper conduct, so both Cin arrays sit at the mid-point of the pins with the input's own common mode and no differential charge. When the gates open, the differential input reaches the arrays as a step, which the amplifier passes with its gain and no offset. The pins see each other through two switches for the window, which a sensor with a driven output tolerates. What is left at release is the switches' charge injection, the mismatch of their on-resistances and the OTA's own offset. The release bench opens the gates at a full-scale input peak (1 kHz, 0.3 Vpp differential through 1 kohm a side) and fits the differential offset just after release, over 16 mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - offset just after release, mean - 3 sigma to mean + 3 sigma (mV)
     - -1.88 to 2.04
     - -2.83 to 3.43
     - -1.84 to 2.06

That residue is under 2% of the 0.6 V full scale (12 mV) when the gates open, so ready waits for no decay. settle_ctrl waits W = 2^12 cycles (4.1 ms at 1 MHz), which covers the pseudo-resistors' gate bias after a power-up: in a scratch transient of bias_dist from a supply ramp, vgp settles within 5 mV in 1.65 ms at ss_cold, 1.17 ms at tt and 0.85 ms at ff_hot, so the wait leaves more than twice that. ready therefore rises 64 + 4096 cycles (4.16 ms) after the start edge at settle_sel = 0 and 8.19 ms after it at settle_sel = 3. The row bias_ready judges that wait on transistors: after a power-up at the logic's own W, the replica gates sit within 0.0001 mV of their final level at every corner (section Power-down and wake). The model still prints the residue that a 12 mV offset, the largest that release_offset admits, leaves when ready rises, 1.98% of full scale at every corner, because 4.1 ms is short against the small-signal time constant R_pr·Cf of 32 to 39 ms. It no longer stands as a row, because a wait of a few milliseconds hardly moves it and it could not fail.

Full-scale sampled offset
-------------------------

An overload that no resettle follows can still leave charge on Cf, up to the offset that a full-scale input sampled at its peak would leave. The model's transistor bench (benches/model/release.sp) keeps that case: it holds the input chopper's crossed pair off through the window, so each Cin keeps the input's value when the gates open, and the outputs start 0.6 V apart. The offset then leaves Cf only through the pseudo-resistors. With the 1 kHz, 0.3 Vpp input still present each element swings 0.3 V about its offset and spends most of each period at its saturated current of a few pA, so the decay is far slower than the small-signal time constant R_pr·Cf of 32 to 39 ms suggests. The model integrates the period-averaged element current on Cf, cf d(od)/dt = -(<Ipr(od/2 + a sin)> - <Ipr(-od/2 - a sin)>), from the offset that it predicts at release.

.. image:: offset_decay.png

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - offset when the gates open, model / transistors (V)
     - -0.596 / -0.597
     - -0.595 / -0.595
     - -0.596 / -0.597
   * - drift just after release, model / transistors (V/s)
     - 2.41 / 2.34
     - 1.81 / 1.75
     - 2.37 / 2.41
   * - time for the offset to fall to 2% of full scale (s)
     - 1.28
     - 1.83
     - 1.28

The slowest decay over the seven crossings is 2.50 s at ss_hot ("Crossing and mismatch runs", section Model), against the 3 s of the row decay_full_scale.

The planted fault tests/faults/double_replica_units.patch instantiates each replica twice, which halves the elements' current, and lengthens the decay to 2.58 s at tt, 3.69 s at ss_cold and 3.29 s at ff_hot in a run of the model bench on a patched copy, so the row decay_full_scale fails.

Chopped mode
------------

For sensors below 100 Hz the front end has a chopped mode. A chopper at the inputs (input_chopper, between the pins and the Cin arrays) and one at the outputs (output_chopper, between the OTA outputs, where Cf, the CMFB taps and the pseudo-resistors join, and the pins with their loads) reverse the signal together at f_ch = 1 MHz/32 (31.25 kHz), or 1 MHz/64 with chop_sel high. Everything between them, the OTA with its flicker noise and the pseudo-resistors with their noise and their high-pass corner, then works at f_ch, so the mode passes DC with the gain Cin/Cf and its noise from 1 to 100 Hz is the normal mode's floor at f_ch and its odd harmonics. pipvane_ctrl makes chop, hold and acquire from the 1 MHz clock while chop_en is high, and chop_drive, built from the kit's sky130_fd_sc_hd cells on vdd, turns chop into non-overlapping phases for the input chopper and opens the output chopper for the hold. In the normal mode chop and hold are low, both choppers are straight and static, and every row of the normal mode holds with them in the path.

Both input pairs conduct while fast_settle is high in either mode, so a mode change, which restarts the settle sequence, releases at zero as a resettle does. The chopper starts in the straight phase when fast_settle falls, and ready rises after the same wait W.

Output hold
~~~~~~~~~~~

Cf sits on the OTA side of the output chopper, so at each edge the OTA's own nodes must swing from one phase's level to the other's. The output chopper stays open for 3 clock cycles (3 us) after each edge, the pins hold on their 10 pF loads, and the OTA settles with only the network as its load. Both loops are compensated for that state by three 1.25 pF MIM units on each OTA output inside output_chopper. loop_dm and loop_cm open the loops with the hold pin high, and the rows pm_hold and pm_cm_hold give their margins. The hold capacitors add to the normal mode's load, which sets the slew and the upper corner given above.

The SAR must acquire only while acquire is high, from 7 cycles after each edge to the next edge: 9 us of each 16 us half period at 1 MHz/32 and 25 us of each 32 us at 1 MHz/64. The gain rows read the pins at the last instant of each window (20 ns before the edge) and average the two phases.

Full scale
~~~~~~~~~~

Each pseudo-resistor sees its OTA output's square wave of ±2 vd (vd the differential input) while its OTA input holds, and its two stacks' inner nodes cannot follow f_ch. The output-side NMOS stack rectifies the square wave, its middle node settles towards the low level, and the element draws current out of its OTA input in both phases. The OTA inputs' common mode therefore drifts down, at about 0.17 V/s at first at the full scale (the model bench's transistor transient at tt, in the run named under Performance), to where that current vanishes. The model takes the elements' current from transient runs of feedback_net under the chopped drive with its inputs held (benches/model/chop_element.sp), at OTA input levels from 0.81 to 0.93 V and inputs of 12.5, 25 and 50 mV, and solves for that balance. A transistor transient of the network with its inputs free (benches/model/chop_drift.sp) checks the drift's start against it (row chop_drift). The chopped full scale is ±25 mV differential, where the balance stays within 0.85 to 0.95 V with margin at every corner and crossing, and the mode's rows run at it and at half of it. The normal mode's ±150 mV is not reached in the chopped mode ("Design failures", section "Chopped full scale set by the elements' rectification").

Figures
~~~~~~~

The figures below are from the run named under Performance, on the extracted core with the other blocks as schematics. The chopped noise figures are estimates from the noise bench's .noise run, because .noise knows no clocked circuit: the output density at f_ch's odd harmonics, weighted 8/(π²n²), raised by the hold's folding of the whole output noise out to π/2·f_high (1 + 2τ_h²B/T_h with τ_h = 3 us and T_h = 16 us) and referred by the gain at f_ch. The offset and ripple come from 16 mismatch samples at each corner. Every chopped bench runs at 1 MHz/32, and 1 MHz/64 is not simulated on transistors.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - chop_gain, 12.5 mV DC (V/V)
     - 3.9792
     - 3.9777
     - 3.9792
   * - chop_gain_100, 100 Hz sine of 25 mV peak (V/V)
     - 3.9792
     - 3.9778
     - 3.9792
   * - input-referred offset, mean / sigma / least to greatest (uV)
     - -0.04 / 0.41 / -0.60 to 0.55
     - -0.03 / 0.29 / -0.42 to 0.40
     - -0.04 / 0.43 / -0.62 to 0.59
   * - ripple at the pins, mean / sigma / greatest (mVpp)
     - 1.38 / 1.13 / 3.59
     - 1.35 / 1.07 / 3.35
     - 1.40 / 1.20 / 3.80
   * - differential input impedance from the sources' mean current (Mohm)
     - 1.55
     - 1.39
     - 1.77
   * - noise from 1 to 100 Hz, chopped, estimate (uVrms)
     - 0.536
     - 0.471
     - 0.586
   * - noise floor, chopped, estimate (nV/rtHz)
     - 53.9
     - 47.3
     - 58.9
   * - noise from 1 to 100 Hz, normal mode (uVrms)
     - 10.99
     - 9.36
     - 12.20
   * - OTA inputs' balance at 25 mV, model (V)
     - 0.877
     - 0.878
     - 0.877
   * - largest chopped input with the balance within 0.85 to 0.95 V, model (mV)
     - 46.7
     - 50 or more
     - 50 or more
   * - pm_hold, with its crossover (deg, kHz)
     - 74.5, 566
     - 79.0, 540
     - 71.4, 602
   * - pm_cm_hold, with its crossover (deg, kHz)
     - 59.7, 553
     - 58.7, 590
     - 58.6, 534

.. image:: noise_modes.png

From 1 to 100 Hz at tt the chopped mode's full scale of 25 mV peak (17.7 mVrms) stands 90.4 dB above its estimated noise, against 79.7 dB for the normal mode's 150 mV peak over its own noise in that band. The ripple is mostly the OTA's offset, which the output chopper turns into a square wave at f_ch. A SAR that averages the two phases, or filters at f_ch, removes it. The input chopper charges each Cin array to the input's reverse at every edge, so a source sees 1/(2·f_ch·Cin), 1.6 Mohm differential at nominal capacitance, and a 1 kohm source loses under 0.1% of the signal.

A change of chop_en or chop_sel restarts the settle sequence: fast_settle is high for the window of settle_sel, both input pairs conduct so the release is at zero, and ready rises the wait W after the gates open. The chopper starts in the straight phase and its first edge comes 16 (or 32) cycles after fast_settle falls. In the normal mode chop and hold stay low, so the choppers are static and straight.

Power-down and wake
-------------------

enable low stops every current in the macro. chop_drive turns the pin into en and en_b with two kit inverters on vdd. Each of the three WTA tails (the NMOS and PMOS tails of the input stage and the CMFB's NMOS tail) has an enable switch in series with its drivers' sources: an nfet 8/0.15 under each NMOS tail and a pfet 24/0.15 over the PMOS tail. Without them each driver acts as a diode under its pair once the bias is gone, and with fast_settle tying the outputs to the OTA inputs the amplifier latches with its outputs near vdd and draws more than when it runs. bias_dist opens the ibias pin from the reference diode, pulls vbn to vss on the gate side of its filter and vbp to vdd, so the mirrors, the nanoampere reference and the replica sources carry only leakage. pipvane_ctrl holds fast_settle and hold high and chop low, so the chopper driver does not switch and the output chopper is open, and chop_drive opens both input chopper pairs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Pin
     - State while enable is low
   * - inp, inn
     - open: both input chopper pairs are off, so the pins are not joined
   * - outp, outn
     - floating on their loads, the output chopper open
   * - ibias
     - open: the pin takes no current, so the chip's reference must tolerate an open output or be gated with enable
   * - vocm
     - draws under 1 nA, as when on
   * - fast_settle, chop, hold
     - high, low and high from pipvane_ctrl

The enable switches sit in the slew path. On the schematic at ss_cold the slew went from 0.821 to 0.828 V/us with them and pm_dm stayed at 87.7 degrees (``signoff sim`` of slew and loop_dm before and after, 2026-12-25), and the extracted core's figures are in the table of rows.

iq_off is the vdd current averaged over two chopper periods, 0.7 ms after enable falls from the running state, with chop_en high and the clock running, and with a full-scale dc input through 1 kohm a side. The logic's buffers and the chip's reference mirror sit on supplies of their own, so vdd carries only the macro. The figures below are from ``signoff sim signoff/pipvane.toml iq_off wake bias_ready`` on 2026-12-25 with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Power-down and wake
     - tt
     - ss_cold
     - ff_hot
   * - iq_off, vdd current in power-down (nA)
     - 0.90
     - 0.42
     - 101.7
   * - current into inp, inn (nA)
     - 0.00003
     - 0.000001
     - 0.29, 0.21
   * - current into ibias (nA)
     - 0.0001
     - 0.000002
     - 0.006
   * - wake, rise of enable to the rise of ready (us)
     - 130.5
     - 130.5
     - 130.5
   * - wake_gain, first whole period after ready (V/V)
     - 3.9821
     - 3.9796
     - 3.9809
   * - wake_cm, common mode at ready against the period's mean (mV)
     - 0.03
     - 0.09
     - 0.005
   * - replica gates at the rise of enable, vgp / vgn (V)
     - 0.497 / 1.104
     - 0.368 / 1.242
     - 0.738 / 0.964
   * - replica gates when settled, vgp / vgn (V)
     - 0.308 / 1.310
     - 0.197 / 1.400
     - 0.430 / 1.229

At ff_hot most of the current is the leakage of chop_drive's kit cells. While enable is low the replica gates drift towards vocm, the high-resistance side of the pseudo-resistors. At a wake they are still on their way back, which lowers the high-pass corner for a few milliseconds and leaves the 1 kHz gain and the output common mode where they belong at the rise of ready, as wake_gain and wake_cm show, so the replica current needs no boost.

When enable rises, the bias returns within the 64-cycle window, which pipvane_ctrl uses whatever settle_sel is, and ready follows a wake wait of 64 cycles (section Control logic). The wake bench powers up at settle_sel = 0, moves settle_sel to 3, lets ready rise, drops enable at 5 ms and raises it at 15 ms, with pipvane_ctrl in Icarus through d_cosim and a 1 kHz, 0.3 Vpp input throughout.

.. image:: wake.png

After a power-up, bias_ready reads the replica gates at the rise of ready, the logic's own W after the gates open, against their level over the last millisecond of a run 2 ms longer. They settle within about 2 ms at ss_cold, so at ready they sit within 0.0001 mV of their final level at every corner.

The three modes:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Mode
     - Inputs of pipvane_ctrl and the macro
     - Signal path
     - Entering it
   * - normal
     - enable high, chop_en low
     - both choppers static and straight, gain 4 between the corners of section Frequency response, 24 uA
     - from power-down by a wake; from the chopped mode by a change of chop_en, which restarts the settle sequence
   * - chopped
     - enable high, chop_en high, chop_sel for 1 MHz/32 or 1 MHz/64
     - both choppers at f_ch, DC to 100 Hz, full scale ±25 mV, read in the acquisition windows
     - from the normal mode by a change of chop_en; from power-down by a wake, whose window and wake wait come before the first chopper edge
   * - power-down
     - enable low
     - no current; pins as in the table above
     - at once, asynchronously, from any state

Control logic
-------------

settle_ctrl counts the window and the wait on one 12-bit down-counter. chop_div counts the chopper's half period on a 5-bit counter, and chop, hold and acquire come from its flops through one gate each, which enable low overrides, because they drive analog switches. The divider runs while the synchronised chop_en is high and fast_settle is low. It stops on the edge that raises fast_settle, with chop and hold low and acquire high, and starts afresh when fast_settle falls, so every chopped run begins in the straight phase. A change of chop_en or chop_sel takes effect on the third rising edge after it, where it restarts the sequence exactly as a resettle does.

.. list-table::
   :header-rows: 1

   * - Chopped mode at 1 MHz
     - chop_sel = 0
     - chop_sel = 1
   * - f_ch
     - 31.25 kHz
     - 15.625 kHz
   * - first toggle of chop after fast_settle falls
     - 16 us
     - 32 us
   * - hold after each toggle (HOLD_CYCLES)
     - 3 us
     - 3 us
   * - acquire low after each toggle (HOLD_CYCLES + SETTLE_CYCLES)
     - 7 us
     - 7 us
   * - acquisition window in each half period
     - 9 us
     - 25 us

Before the first toggle, and outside the chopped mode, hold is low and acquire high while enable is high.

enable low resets the settle sequence and the divider asynchronously, and the outputs take the power-down state at once: fast_settle and hold high, ready, chop and acquire low. The mode synchroniser follows rst_n alone and keeps running. The divider's flops are reset by enable too, so when enable rises they sit at their idle levels, and hold falls and acquire rises as soon as enable does. The rise is released through settle_ctrl's two-flop reset synchroniser, so the sequence starts on the third rising edge after it, as after a release of rst_n.

A start that follows a rise of enable is a wake. Its window is 64 cycles whatever settle_sel is, and ready rises a wake wait of 64 cycles after fast_settle falls, in place of W. A start that follows a release of rst_n runs the window of settle_sel and W, also when enable rose while rst_n was low. If rst_n is released while enable is low, the later rise of enable is a wake. enable_seq keeps that order in a flop that enable clocks and rst_n clears, so a low pulse of enable shorter than a clock cycle still forces the power-down state and is followed by a whole wake. A resettle or a change of chop_en or chop_sel that lands on any edge after the wake's start edge restarts the full sequence, with the window of settle_sel and W. One on the start edge itself leaves the start a wake. In the chopped mode the divider starts when the wake's window ends, in the straight phase.

.. list-table::
   :header-rows: 1

   * - Wake at 1 MHz
     - Cycles
     - Time
   * - rise of enable to the start edge
     - third rising edge
     - 2 to 3 us
   * - window
     - 64
     - 64 us
   * - wake wait (WAKE_WAIT_CYCLES)
     - 64
     - 64 us
   * - rise of enable to the rise of ready
     - start edge + 128
     - 130 to 131 us

The logic bench (benches/logic.py) runs two self-checking testbenches against reference models in Icarus and two reset tests that count unknown outputs. The settle_ctrl testbench covers every settle_sel, a resettle and a reset in each phase of the full sequence and of a wake, and a resettle on a wake's start edge. The pipvane_ctrl testbench compares every output after each rising and falling edge and after each move of enable, over 600,000 cycles of random stimulus from a fixed seed. In it enable falls for anything from a glitch shorter than a cycle, between rising edges or across one, to a few hundred cycles, sometimes with a mode change while it is low. The testbench fails unless chop_en, chop_sel, resettle and a fall of enable have each cut the sequence in the window, the wait, the ready state, a hold, the settling after a hold, an acquisition window, a wake's window and a wake's wait, and unless both kinds of glitch have occurred. It also checks these cases against fixed edge numbers:

* the first chopped periods after reset, a change of chop_sel, a fall of chop_en and a resettle
* the power-down state one step after enable falls in a hold, in an acquisition window (a glitch between edges), after a hold, in a wake's window, in the wait and in reset, and the timing of the wakes after the first two
* a resettle and a change of chop_sel in a wake, and a mode change on a wake's start edge
* a release of rst_n with enable low, and a rise of enable while rst_n is low

The pipvane_ctrl reset test also holds the clock still while rst_n is released with enable low and enable then rises. The flow script flow/run.sh takes pipvane_ctrl through OpenROAD-flow-scripts on sky130hd and times the routed netlist at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing, DRC, antenna, slew, capacitance and fanout violations
     - 0
   * - worst setup or hold slack, slow corner (ns)
     - 0.2808
   * - worst setup or hold slack, fast corner (ns)
     - 0.1454
   * - logic bench failures against the reference model
     - 0
   * - outputs unknown after reset
     - 0

The figures in this table come from ``signoff sim`` runs of the logic and flow benches with enable in place, so they are newer than the logic and flow rows of the table under Performance. The worst slack at both corners is a removal check of settle_ctrl's synchronised reset at a counter register, which is timed like a hold check against the same edge. The worst setup-type path at the slow corner runs from enable through its gate to chop, with 10.75 ns of slack against the 4 ns input and output delays of the constraints. enable also clocks the wake flag, which has no clock of its own in the constraints because settle_ctrl reads it only on the start edge, the third edge of clk after enable rises.

In the whole-circuit bench func, pipvane_ctrl runs in Icarus through d_cosim in the normal mode with settle_sel = 0, its clock kept inside Icarus, and a sky130_fd_sc_hd__buf_2 from the kit drives fast_settle. The macro's enable pin and the logic's enable are tied high there. The command bench cosim runs pipvane_ctrl alone through d_cosim while chop_en, chop_sel, settle_sel, resettle and enable move, and compares every edge of its five outputs with the timing rules above within 0.1 us (row logic_cosim). Over its 1.8 ms, enable falls in the wait, in the ready state after a wake with the wrapper's clock stopped, in a hold, in an acquisition window (a 0.6 us pulse between rising edges), in a window and in a wake's wait, and for a 0.6 us pulse across a rising edge, and a resettle and a change of chop_sel each land in a wake. The wrapper stops its clock only while ready is high with chop_en low, so enable low and a wake keep it running. The chopped benches take the same timing from bench sources, because d_cosim's simulation cannot step back when ngspice rejects a time step at a chopper edge. The gates open at 76.5 us, 64 cycles after the start edge that follows the reset's release at 10 us. In a rerun of signoff's func deck at tt with ngspice's rusage, func took 8.7 s of CPU time against 6.9 s with the bench source that it replaced, because ngspice tightens its truncation error control whenever an XSPICE device is present.

Mismatch
--------

``make mismatch`` runs the small-signal benches over 16 fixed mismatch seeds at tt, ss_cold and ff_hot with the extracted core, and signoff labels the figures schematic ones because input_chopper, output_chopper, chop_drive, feedback_net and bias_dist are not drawn. The ranges below span all 48 samples of the run of 2026-12-25 with power-down in the circuit, and the figures of each corner are given in "Crossing and mismatch runs", section Mismatch.

.. include:: mismatch_ranges.rst

Simulating the macro in a chip-level deck
-----------------------------------------

The OTA inputs are held at DC only by the pseudo-resistors, near 20 Gohm, and the CMFB senses the outputs through 30 Mohm of res_xhigh_po, whose body model in the kit has false solutions far outside the supply. A deck around pipvane_afe takes the two ngspice options below for its operating point, and it should check that point before it reads any figure. The pins are tied as in the normal mode: fast_settle, chop and hold low, enable at vdd, 1 uA into ibias from its own source and 0.9 V on vocm. The lines below are the core of benches/chip_deck.sp, whose instance of the macro is xafe::

   .option gmin=1e-15 nodedamping

   .control
   op
   let out_cm_v = (v(outp) + v(outn)) / 2
   let out_dm_v = v(outp) - v(outn)
   let in_cm_v = (v(xafe.vinp) + v(xafe.vinn)) / 2
   let idd_ua = -i(vdd) * 1e6
   print out_cm_v out_dm_v in_cm_v idd_ua
   ac lin 1 1k 1k
   .endc

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Option
     - Reason
   * - gmin=1e-15
     - ngspice's default of 1 pS across each junction pulls the OTA inputs about 25 mV below the outputs ("Design failures", section "Input common mode pulled by gmin")
   * - nodedamping
     - ngspice shortens each Newton step of an operating point whose largest node change exceeds 10 V, by up to a factor of 10. Without it an iterate can carry a sense resistor's body far outside the supply, where its expression overflows. ngspice then prints an error such as "2.1217e+183, 2 out of range for ^" and goes on to the balanced point, but a flow that stops at any ngspice error, as a sign-off run does, loses the run

The two options were tallied with the deck above at tt, ss_cold and ff_hot, which needed neither rshunt nor noopiter. In a scratch run of a deck with ibias from a pfet mirror, buffered control pins and vocm through 1 kohm, one mismatch sample of the extracted core at sf, 1.62 V, -40 C ended at a false point with them, which the window below flags, and reached the balanced point without nodedamping.

rshunt and noopiter must not be set together. In a scratch run of the deck over the 48 samples of the extracted core, ``option noopiter rshunt=1e16`` in place of nodedamping ended at a false point in 5 samples, with both outputs at -0.87, 2.56 or 2.75 V, or 1.7 V apart, and up to 2 mA through vdd. Each later analysis (ac, noise or tran) solves its operating point again from the same start with the same options, so it repeats the one that was checked.

A balanced point has the levels below. The window is the check that benches/chip_deck.sp applies, and a run that misses any of them has found a false point. The gain at 1 kHz does not show a false point: in a scratch run at ss_cold without mismatch and with gmin stepping switched off (gminsteps=0), ngspice fell back to a short transient (its optran), whose end need not be a DC solution, and stopped with both outputs at 1.13 V and 39 uA flowing into vdd while the gain still read 4.000 V/V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Level
     - 16 seeds at tt, ss_cold and ff_hot, extracted core
     - Window of the check
   * - outputs' common mode, (outp + outn)/2
     - 0.888 to 0.917 V
     - 0.85 to 0.95 V
   * - OTA inputs' common mode, from the nets vinp and vinn of pipvane_afe
     - 0.887 to 0.917 V
     - 0.85 to 0.95 V
   * - differential output, outp - outn
     - -1.2 to 2.2 mV
     - -50 to 50 mV
   * - vdd current, ibias not included
     - 22.7 to 25.5 uA at tt, 20.1 to 27.6 uA in all
     - 10 to 40 uA
   * - gain at 1 kHz, (outp - outn)/(inp - inn)
     - 3.985 to 3.996 V/V
     - none

``make chip-deck`` runs benches/chip_deck.sp through ``signoff sim`` at 16 fixed mismatch seeds at each of tt, ss_cold and ff_hot, on the schematic and on the extracted core, and tallies the runs that found the balanced point, the false points and the runs that ngspice failed or marked with an error. ``CHIP_DECK_BENCHES=chip_deck_plain`` runs the same deck with gmin=1e-15 alone. The table gives both runs of 2026-12-26 (``make chip-deck JOBS=2``, with and without that setting) as balanced / false / failed runs.

.. list-table::
   :header-rows: 1

   * - Deck
     - Core
     - tt
     - ss_cold
     - ff_hot
   * - gmin=1e-15 nodedamping
     - schematic
     - 16 / 0 / 0
     - 16 / 0 / 0
     - 16 / 0 / 0
   * - gmin=1e-15 nodedamping
     - extracted
     - 16 / 0 / 0
     - 16 / 0 / 0
     - 16 / 0 / 0
   * - gmin=1e-15 alone
     - schematic
     - 16 / 0 / 0
     - 15 / 0 / 1
     - 16 / 0 / 0
   * - gmin=1e-15 alone
     - extracted
     - 16 / 0 / 0
     - 16 / 0 / 0
     - 15 / 0 / 1

Both failed runs printed an overflow of a sense resistor's body and then reached the balanced point. In scratch runs with the deck's elements in two other orders, the deck with nodedamping found the balanced point with no error in all 96 runs of each order.

Area
----

.. image:: ota_core_layout.png

The OTA core is drawn in Magic from the kit's device generators (doc/layout.rst). input_chopper, output_chopper, chop_drive, feedback_net and bias_dist are not drawn, so their areas are estimates.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Source
   * - ota_core
     - 41,056
     - bounding box of the drawn layout (``make layout``)
   * - feedback_net
     - 17,300
     - estimate: 20 cap_mim_m3_1 units of 24.85 um at (w + 1)(l + 1), MOS devices at (w + 0.6)(l + 1) and resistors at (w + 1)(l + 2), plus 25% for wells, rings and wiring
   * - input_chopper
     - 400
     - estimate by the same rule
   * - bias_dist
     - 6,600
     - estimate by the same rule, mostly the 200 replica units
   * - output_chopper
     - 5,200
     - estimate by the same rule, mostly the six hold capacitors
   * - chop_drive
     - 90
     - the twelve sky130_fd_sc_hd cells' footprints from the kit's LEF (70.1 um²), plus 25% for taps and wiring
   * - front end
     - 70,650
     - sum, of which 29,590 um² are estimates

Changes from the 0.8 V form
---------------------------

The technique comes from "0.8 V Low Power Operational Transconductance Amplifier" (P. P. Deshmukh, M. B. Mali, V. G. Raut, G. Namdev), whose OTA runs in subthreshold from 0.8 V with complementary input pairs, winner-take-all adaptive bias, a class-AB output and common-mode feedforward.

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - 0.8 V form
     - Pipvane
     - Reason
   * - 0.8 V supply
     - 1.8 V
     - the PMOS pair has no headroom at 0.8 V when slow and cold
   * - pfet_01v8 inputs
     - wide pfet_01v8_lvt inputs
     - pfet_01v8's threshold near 1 V leaves no headroom at 1.62 V and -40 C either
   * - common-mode feedforward
     - continuous-time CMFB on both output halves
     - feedforward cannot hold a high-impedance output under mismatch, and a sink-only loop cannot lift the outputs at power-up
   * - open-loop OTA
     - capacitive feedback, gain 4
     - the product is a front end for a SAR input
   * - complementary pairs for a rail-to-rail input range
     - both pairs on at the fixed 0.9 V input common mode
     - their transconductances add, which lowers the noise for the current
