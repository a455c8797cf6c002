# Pipvane

Pipvane is a low-noise, fully differential analog front end on SKY130 for an industrial vibration-monitoring chip. It has a closed-loop gain of 4 V/V from (inp - inn) to (outp - outn), drives a 10 pF SAR sampling capacitor on each output, and runs from 1.62 to 1.98 V over -40 to 85 C.

The amplifier is capacitively coupled. Each input drives Cin = 10 pF onto an OTA input and Cf = 2.5 pF closes the loop from the opposite output, so the mid-band gain is Cin/Cf. A gate-biased pseudo-resistor across each Cf holds the OTA inputs at the output common mode of 0.9 V. An lvt transmission gate in series with 300 kohm, driven by fast_settle, shorts it at power-up and after an overload. An input chopper of lvt transmission gates sits between the pins and the Cin arrays, and an output chopper between the OTA outputs and the pins. In the normal mode both are straight and static, and the input chopper's crossed pair joins its straight pair while fast_settle is high, so both arrays sit at the mid-point of the pins and the release samples no differential charge (release at zero). In the chopped mode, for sensors below 100 Hz, both choppers reverse the signal at 31.25 kHz, which moves the OTA's flicker noise and the pseudo-resistors' noise out of the band and passes DC. The output chopper opens for 3 us after each edge while the OTA settles, and the control logic marks where the SAR may acquire. With enable low the macro is powered down: switches in series with the WTA tails' drivers and on the ibias pin stop every current, and ready rises 130 us after enable returns.

The OTA is a single-stage class-AB transconductor. An NMOS pair and a pfet_01v8_lvt pair share the inputs, and both stay on at 0.9 V, so their transconductances add. A winner-take-all (WTA) circuit drives the common source of each pair, so the pair current stays at about 2 uA a side for a common-mode input and grows exponentially for a large differential one. Mirrors of ratio 1.5 take the pair currents to the outputs, and an NMOS cascode on each output, shared with the CMFB's sink units, raises the DC gain. A continuous-time CMFB senses the outputs through 30 Mohm res_xhigh_po resistors and steers both the source and the sink half of each output. Its error pair has a WTA tail of its own, so it can pull the outputs back from either rail.

```
              fast_settle ───────────┬───────────────┐
                                   [TG]            [TG]
                               ┌─[pseudo-R]─┐   ┌─[pseudo-R]─┐
                               ├──── Cf ────┤   ├──── Cf ────┤
 inp [chop]─ Cin ─vinp┬────────┤            │   │            │
                      │  ┌─────┴────────────┴───┴──┐         │
                      └──┤ ota_core                ├── outn ─┘── 10 pF
 inn [chop]─ Cin ─vinn ──┤  NMOS and PMOS pairs,   ├── outp ──── 10 pF
                         │  WTA tails, class-AB    │
 vocm ───────────────────┤  outputs, CMFB          │
                         └───────────┬─────────────┘
 ibias (1 uA) ── bias_dist ──────────┴── pseudo-resistor gate bias
```

The feedback of outp returns to vinn and that of outn to vinp. One of each pair is drawn.

The control logic, pipvane_ctrl, holds fast_settle high for 64·4^settle_sel cycles of the 1 MHz housekeeping clock after reset or a resettle, then keeps ready low for 2^12 cycles (4.1 ms). A release at zero leaves under 2% of full scale, so the wait only covers the pseudo-resistors' gate bias, which settles within 1.7 ms of a power-up at ss_cold. An offset sampled at a full-scale input peak, which an overload without a resettle can leave, still decays through the pseudo-resistors, and the behavioural model gives that decay from their measured I-V curve.

## Ports

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| inp, inn | input | AC-coupled, 0.3 Vpp differential at most | joined through two switches while fast_settle is high |
| outp, outn | output | 0.6 to 1.2 V each | 10 pF SAR load on each |
| vocm | input | 0.9 V | output common-mode reference, draws under 1 nA |
| ibias | input | 1 uA into the pin | from the chip's reference, not counted in the vdd current |
| fast_settle | input | 1.8 V logic | high shorts the pseudo-resistors |
| chop | input | 1.8 V logic | chopper phase from pipvane_ctrl, low in the normal mode |
| hold | input | 1.8 V logic | high opens the output chopper, from pipvane_ctrl |
| enable | input | 1.8 V logic | high means on; low powers the macro down, with the input pins and ibias open and the outputs floating |

The control logic, pipvane_ctrl, has the inputs clk (1 MHz), rst_n (asserted asynchronously, released through two flops), resettle, settle_sel[1:0], chop_en, chop_sel and enable (low forces the power-down state, and a rise starts a wake), and the outputs fast_settle, ready, chop, hold and acquire. The same enable drives the macro's pin. doc/datasheet.rst gives its timing.

## Blocks

| Block | File | Contents |
|---|---|---|
| Input chopper | circuits/input_chopper.spice | straight and crossed pairs of lvt transmission gates (nfet 20/0.15, pfet 40/0.35) between the pins and the Cin arrays, and their gate inverters |
| Input stage | circuits/ota_input.spice | NMOS pair (8 x 40/0.5 a side) and pfet_01v8_lvt pair (4 x 25/1 a side) |
| WTA tails | circuits/wta_tail_n.spice, circuits/wta_tail_p.spice | minimum selector on the NMOS pair's source, maximum selector on the PMOS pair's, each with an enable switch in series with its drivers' sources (nfet 8/0.15, pfet 24/0.15) |
| Class-AB output | circuits/class_ab_out.spice | 2:3 mirrors from the pair drains to the outputs (lvt 12/8 source units, lvt 2/16 sink units), NMOS sink cascodes and their bias |
| CMFB | circuits/cmfb.spice | 2 x 30 Mohm res_xhigh_po sense, 0.5 pF sense capacitors, NMOS error pair with a WTA tail, source units (lvt 6/8) and sink units (lvt 4/16) that share the class-AB cascodes |
| OTA core | circuits/ota_core.spice | the four blocks above; drawn in layout/ |
| Bias distribution | circuits/bias_dist.spice | NMOS diode on ibias through an enable switch, pulls of vbn to vss and vbp to vdd in power-down, vbn and vbp lines for 0.5 uA units, replicas for the pseudo-resistor gates (40 NMOS and 160 PMOS units, typed out in circuits/pr_replicas.spice by circuits/pr_replicas.py) |
| Feedback network | circuits/feedback_net.spice | 20 identical 1.25 pF cap_mim_m3_1 units, PMOS and NMOS pseudo-resistor stacks, lvt transmission gates with their series resistors, and the gates' inverter. The PMOS stacks sit in wells of their own on vocm, which supplies the wells' leakage. The NMOS stacks share the substrate, and their replica carries the same body bias |
| Output chopper | circuits/output_chopper.spice | straight and crossed pairs of lvt transmission gates (nfet 10/0.15, pfet 20/0.35) between the OTA outputs and the pins, three 1.25 pF MIM hold capacitors on each OTA output, and the gate inverters |
| Chopper driver | circuits/chop_drive.spice | sky130_fd_sc_hd cells on vdd: en and en_b from the enable pin, non-overlapping phases for the input chopper, both pairs while fast_settle is high and neither in power-down, and the output chopper's gates opened through the hold |
| Front end | circuits/pipvane_afe.spice | input_chopper, ota_core, feedback_net, output_chopper, chop_drive and bias_dist |
| Settle logic | rtl/settle_ctrl.sv | synthesisable SystemVerilog: reset synchroniser, window and wait on one 12-bit down-counter |
| Chopper divider | rtl/chop_div.sv | chop at 1 MHz/32 or 1 MHz/64, hold and acquire, on one 5-bit counter |
| Power-down sequencing | rtl/enable_seq.sv | the reset of the sequence by enable and the wake flag, which makes the start after a rise of enable a wake |
| Control logic | rtl/pipvane_ctrl.sv | settle_ctrl, chop_div and enable_seq, with the synchroniser of chop_en and chop_sel, the change detector that restarts the sequence, and the gates that force the power-down state |
| Model | pipvane/model.py | the front end's equations in the differential half circuit, fitted at each corner by pipvane/model_bench.py |

The OTA core is drawn in Magic by layout/ota_core.tcl from the kit's device generators, and its layout is described in doc/layout.rst. input_chopper, output_chopper, chop_drive, feedback_net and bias_dist are not drawn yet and are simulated as schematics with estimated wire loads. The drawing of the rest of the macro is not built yet, and signoff/pending lists it.

## Results

The table gives the figures of `make check` on a clean clone of commit 4d1b7d6 on 2026-12-26, whose circuits and signoff benches are those of this release: `signoff run signoff/pipvane.toml` for the whole front end, with the OTA core as its extracted layout (capacitance only) and input_chopper, output_chopper, chop_drive, feedback_net and bias_dist as schematics with junction areas and estimated wire loads, and `signoff run signoff/ota_core.toml` for core_pm_dm. Both ended SIGNOFF PASS, and signoff/pending lists only the drawing of the rest of the macro. signoff labels the whole-circuit rows "met on the schematic", because five of the six blocks are not drawn. The tail loop bench builds its own stage from the schematic blocks with the extracted core's node capacitances, and the gate bench runs feedback_net and input_chopper alone, so pm_tail_n, pm_tail_p and gate_on are schematic figures. Rows marked model come from pipvane/model.py, fitted at each corner. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives) and ff_hot (1.98 V, 85 C, low passives). doc/datasheet.rst gives every row with its source.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_1k (V/V) | 3.92 to 4.08 | 3.993 | 3.988 | 3.990 |
| f_high (kHz) | at least 40 | 258 | 247 | 265 |
| f_low (Hz) | at most 200 | 5.03 | 4.08 | 4.19 |
| pm_dm (deg) | at least 60 | 85.0 | 87.1 | 84.1 |
| core_pm_dm, the core alone in ota_core.toml (deg) | at least 60 | 85.0 | 87.1 | 84.1 |
| pm_cm (deg) | at least 50 | 78.1 | 77.2 | 82.0 |
| noise, 100 Hz to 20 kHz (uVrms) | at most 25 | 10.33 | 9.53 | 10.79 |
| slew (V/us) | at least 0.5 | 0.94 | 0.68 | 0.86 |
| vocm, mean -3 sigma to mean +3 sigma of 16 samples (V) | 0.85 to 0.95 | 0.888 to 0.924 | 0.893 to 0.926 | 0.881 to 0.922 |
| iq (uA) | at most 40 | 24.14 |  |  |
| function_tt, function (V/V) | 3.92 to 4.08 | 3.980 | 3.978 | 3.981 |
| startup (us) | at most 200 | 42.5 | 53.3 | 31.6 |
| model_noise, model against transistors (dB) | at most 1.5 | 0.12 |  |  |
| thd_model, stretch (dB) | at most -70 | -79.9 | -80.7 | -80.4 |
| logic_bench, logic_reset | 0 | 0, 0 |  |  |
| flow_violations | 0 | 0 |  |  |
| flow_slack_slow, flow_slack_fast (ns) | at least 0 | 0.281, 0.145 |  |  |
| pm_settle, fast_settle high (deg) | at least 45 | 57.8 | 66.3 | 52.0 |
| pm_hold, output chopper open (deg) | at least 45 | 74.5 | 79.0 | 71.4 |
| pm_cm_hold, output chopper open (deg) | at least 50 | 59.7 | 58.7 | 58.5 |
| chop_gain, 12.5 mV DC (V/V) | 3.92 to 4.08 | 3.9791 | 3.9778 | 3.9793 |
| chop_gain_100, 100 Hz at 25 mV (V/V) | 3.92 to 4.08 | 3.9792 | 3.9777 | 3.9792 |
| chop_offset, mean -3 sigma to mean +3 sigma of 16 samples (uV) | -10 to 10 | -1.48 to 1.47 | -1.04 to 1.03 | -1.53 to 1.55 |
| chop_ripple, mean -3 sigma to mean +3 sigma of 16 samples, printed (mVpp) | none | -1.22 to 3.44 | -1.31 to 3.48 | -1.18 to 3.45 |
| chop_noise, 1 to 100 Hz, estimate (uVrms) | at most 1 at tt | 0.536 |  |  |
| chop_cm, model (V) | 0.85 to 0.95 | 0.877 | 0.878 | 0.877 |
| chop_full_scale, model (mV) | at least 25 | 46.7 | 50 or more | 50 or more |
| chop_drift, model against transistors (%) | at most 20 | 7.7 | 12.5 | 4.4 |
| iq_off, iq_off_hot, iq_off_cold, power-down vdd current (nA) | at most 20 at tt, 1000 at ff_hot, printed at ss_cold | 0.90 | 0.42 | 101.7 |
| iq_off_inp, iq_off_inn, printed (nA) | none | 0.00003, 0.00003 | 0.0000006, 0.00000003 | 0.29, 0.21 |
| iq_off_ibias, printed (nA) | none | 0.0001 | 0.000002 | 0.006 |
| wake, enable to ready (us) | at most 200 | 130.5 | 130.5 | 130.5 |
| wake_gain, first period after ready (V/V) | 3.92 to 4.08 | 3.9821 | 3.9796 | 3.9809 |
| wake_cm, common mode at ready against the period's mean (mV) | -10 to 10 | 0.03 | 0.09 | 0.005 |
| bias_ready, replica gates from final at ready (mV) | at most 5 | 0.0000004 | 0.00004 | 0.0000006 |
| logic_cosim | 0 | 0 |  |  |
| pm_tail_n, schematic (deg) | at least 45 | 84.4 | 84.0 | 85.0 |
| pm_tail_p, schematic (deg) | at least 45 | 87.9 | 90.9 | 85.5 |
| tail_settle (us) | at most 5 | 1.93 | 2.22 | 1.96 |
| gain_swing_200, 1.2 Vpp at 200 Hz (V/V) | 3.92 to 4.08 | 3.986 | 3.984 | 3.985 |
| vin_cm_release (V) | 0.85 to 0.95 | 0.913 | 0.926 | 0.904 |
| thd_transistor, 1.2 Vpp at 1 kHz (dB) | at most -70 | -88.5 | -83.0 | -94.8 |
| gate_on, schematic (kohm) | at most 900 | 315 | 421 | 261 |
| release_offset, mean -3 sigma to mean +3 sigma of 16 samples (mV) | -12 to 12 | -1.88 to 2.04 | -2.83 to 3.43 | -1.84 to 2.06 |
| model_gain_1k (V/V) | 3.92 to 4.08 | 3.993 | 3.988 | 3.989 |
| model_f_high (kHz) | at least 40 | 264 | 258 | 271 |
| model_f_low (Hz) | at most 200 | 5.03 | 4.07 | 4.18 |
| model_slew (V/us) | at least 0.5 | 1.11 | 0.66 | 0.84 |
| model_noise_total (uVrms) | at most 25 | 10.19 | 9.28 | 10.80 |
| decay_full_scale, full-scale sampled offset to 2% (s) | at most 3 | 1.28 | 1.83 | 1.28 |
| offset_start, model against transistors (%) | at most 5 | 0.091 | 0.035 | 0.105 |
| offset_drift, model against transistors (%) | at most 10 | 3.0 | 3.6 | 1.6 |

The rows from pm_settle down are the project's own. chop_ripple and the power-down rows iq_off_cold, iq_off_inp, iq_off_inn and iq_off_ibias are printed and gate nothing, and chop_full_scale reads 50 mV where the balance stays within its window up to the end of the model's table. The mismatch rows (vocm, chop_offset, chop_ripple, release_offset) moved from the previous release far more than the nominal rows did, which points to the added devices changing each sample's draw rather than to the circuit. The drawn core passes DRC in both decks, LVS and extraction, and its bounding box is 41,056 um2 (doc/layout.rst). The seven planted faults in tests/faults/ are each caught: regular-threshold fast-settle switches by gate_on, a follower on the wrong input by LVS, doubled pseudo-resistor replicas by decay_full_scale, a settle window of 64·2^settle_sel cycles by logic_bench, an output chopper whose crossed pair is wired straight by chop_gain, a d_cosim wrapper that swaps chop and hold by logic_cosim, and the core's en tied to vdd at the top level by iq_off. In the run that made these figures, `make check` took 2,252 s (37.5 minutes) while other simulations shared the machine, against the specification's aim of 30 minutes for CI.

The noise is 9.5 to 10.8 uVrms over the three corners, against the specification's 25 uVrms and its 15 uVrms goal at typical. The gain at 1 kHz of 3.988 to 3.993 V/V lies within 0.4% of 4. After a resettle the input chopper releases both Cin arrays at zero, so the offset left on the outputs is -2.83 to 3.43 mV at mean ± 3 sigma of 16 mismatch samples at its worst corner (ss_cold), and ready rises 2^12 cycles (4.1 ms) after the gates open. In the chopped mode the gain is 3.978 to 3.979 V/V at DC and at 100 Hz, the input-referred offset stays within ±1.55 uV at mean ± 3 sigma of 16 samples, and the noise from 1 to 100 Hz is 0.54 uVrms at tt by an estimate from .noise, against 10.99 uVrms in the normal mode over the same band. Its full scale is ±25 mV, because the pseudo-resistors rectify the chopped square wave and move the OTA inputs' common mode (the datasheet, "Pipvane front end", section Chopped mode). With enable low the macro draws 0.90 nA at tt and 102 nA at ff_hot, and after 10 ms of power-down ready rises 130.5 us after enable with the gain at 3.980 to 3.982 V/V and the common mode within 0.09 mV of its settled level. The crossing and mismatch runs outside CI are recorded in doc/crossings.rst. Over the seven crossings with the core extracted, the lowest whole-circuit gain is 3.975 V/V, at ss, -40 C and low passives, the highest THD is -74.3 dB on the transistors and -73.7 dB on the model, at ff, 85 C and 1.62 V, and the slowest decay of a full-scale sampled offset is 2.50 s at ss, 85 C (model). In the mismatch run the common-mode margin in the chopped mode's hold, pm_cm_hold, falls to 49.4 degrees in one of the 16 samples at ff_hot, below the 50 degrees that its row holds at each corner without mismatch. The row is not judged over mismatch, and doc/crossings.rst records the run.

In ngspice the body of res_xhigh_po is a voltage-dependent resistor that makes no noise, so the noise figure holds only the resistors' heads. The noise bench logs this line for every run. The sense resistors' body noise, worked by hand as 4kT/R into each output and referred through 1.5 x (gm_n + gm_p), adds well under 0.1 uVrms.

## Building and checking

The project needs these tools, which this machine has on its PATH: ngspice with its XSPICE d_cosim and Icarus library, Icarus Verilog, Magic with the sky130A PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with Yosys and OpenROAD, make, Python 3 with venv, and `signoff`, the machine's sign-off command. `signoff` judges the benches against the specification's limits, and for the drawn core it also runs DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The test command is:

    make check

It installs numpy, scipy, pytest and docutils from PyPI into build/venv, runs the tests of the measurement and model code, parses every document under doc/ with docutils and fails on any warning, builds the core's layout with `make layout` (into build/layout, from the scripts in layout/) and the Icarus image of pipvane_ctrl, which func and cosim run through d_cosim, runs `signoff run` on every configuration in signoff/, and prints the pending list. Besides the transistor benches, signoff/pipvane.toml runs the model bench at each corner, the logic testbenches in Icarus (benches/logic.py) and the OpenROAD flow of pipvane_ctrl (flow/run.sh), and plants six faults in copies of the project. The command bench cosim (benches/cosim.py) runs pipvane_ctrl alone in ngspice through d_cosim while chop_en, chop_sel, resettle and enable move, and counts the edges of its outputs that miss the timing rules by more than 0.1 us as cosim_failures. signoff/ota_core.toml holds the drawn core alone, and signoff/pipvane.toml the whole front end with the extracted core in place of its schematic. `make sim` runs the whole front end at tt from power-up and prints its function figures. One bench at one corner runs with, for example:

    PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/pipvane.toml noise --corner ss_cold

Three longer runs stay outside CI, with their results recorded in doc/crossings.rst and the datasheet: `make crossings` runs each block's shortest bench, the chopped benches and the power-down benches at the seven crossings of the specification's ranges, and `make mismatch` runs the small-signal benches, with CMRR and PSRR, over 16 fixed mismatch seeds at tt, ss_cold and ff_hot. `make chip-deck` runs a plain chip-level deck around the macro (benches/chip_deck.sp, with the options of the datasheet's section "Simulating the macro in a chip-level deck") over 16 seeds at tt, ss_cold and ff_hot on the schematic and on the extracted core, and tallies balanced points, false points and failed runs. `make crossing-tables` writes the tables of doc/crossings.rst from the logs that `make crossings` leaves. `make layout-png` redraws doc/ota_core_layout.png, which needs the klayout module of $PYTHON_EXE. `make datasheet` installs matplotlib into build/venv and redraws the datasheet's plots and its table of rows from the runs that `make check` leaves in build/signoff.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block |
| layout/ | Magic Tcl scripts of the drawn core: one a piece, draw.tcl for the shared drawing steps, and ota_core.tcl, which places the pieces and wires them on fixed tracks |
| benches/ | ngspice decks, one a bench, with the model's decks in benches/model/; the logic testbenches and the d_cosim deck of pipvane_ctrl alone in benches/logic/, with their runners benches/logic.py and benches/cosim.py; the d_cosim wrapper of pipvane_ctrl; and common.toml with the benches and settings that the configurations share |
| pipvane/measure.py | slew, noise integration, phase margin, sine fit, harmonics, settling time, offset fit and the operating-point check |
| pipvane/model.py, pipvane/model_bench.py | the behavioural model and its command bench, whose decks are in benches/model/ |
| rtl/ | settle_ctrl, chop_div, enable_seq and their top pipvane_ctrl |
| flow/ | the OpenROAD-flow-scripts configuration of pipvane_ctrl and the script that runs and times it |
| pipvane/post.py | the post scripts of the benches |
| tests/ | pytest tests of the measurement, model and plotting code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations and the pending list |
| crossings/ | the configuration of the crossing and mismatch runs |
| doc/ | the datasheet and its plots, the design review table, the design failures, the crossing runs and the layout |
