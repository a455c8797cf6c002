# Pipvane

Pipvane is a low-noise, fully differential analog front end on SKY130 for an industrial vibration-monitoring chip. It has a closed-loop gain of 4 V/V from (inp - inn) to (outp - outn), drives a 10 pF SAR sampling capacitor on each output, and runs from 1.62 to 1.98 V over -40 to 85 C.

The amplifier is capacitively coupled. Each input drives Cin = 10 pF onto an OTA input and Cf = 2.5 pF closes the loop from the opposite output, so the mid-band gain is Cin/Cf. A gate-biased pseudo-resistor across each Cf holds the OTA inputs at the output common mode of 0.9 V, and an lvt transmission gate across it, driven by fast_settle, shorts it at power-up.

The OTA is a single-stage class-AB transconductor. An NMOS pair and a wide pfet_01v8_lvt pair share the inputs, and both stay on at 0.9 V, so their transconductances add. A winner-take-all (WTA) circuit drives the common source of each pair, so the pair current stays at 2 uA a device for a common-mode input and grows exponentially for a large differential one. Mirrors of ratio 1.5 take the pair currents to the outputs. A continuous-time CMFB senses the outputs through 30 Mohm res_xhigh_po resistors and steers both the source and the sink half of each output. Its error pair has a WTA tail of its own, so it can pull the outputs back from either rail.

```
              fast_settle ───────────┬───────────────┐
                                   [TG]            [TG]
                               ┌─[pseudo-R]─┐   ┌─[pseudo-R]─┐
                               ├──── Cf ────┤   ├──── Cf ────┤
 inp ── Cin ── vinp ──┬────────┤            │   │            │
                      │  ┌─────┴────────────┴───┴──┐         │
                      └──┤ ota_core                ├── outn ─┘── 10 pF
 inn ── Cin ── vinn ─────┤  NMOS and PMOS pairs,   ├── outp ──── 10 pF
                         │  WTA tails, class-AB    │
 vocm ───────────────────┤  outputs, CMFB          │
                         └───────────┬─────────────┘
 ibias (1 uA) ── bias_dist ──────────┴── pseudo-resistor gate bias
```

The feedback of outp returns to vinn and that of outn to vinp. One of each pair is drawn.

## Ports

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| inp, inn | input | AC-coupled, 0.3 Vpp differential at most | |
| outp, outn | output | 0.6 to 1.2 V each | 10 pF SAR load on each |
| vocm | input | 0.9 V | output common-mode reference, draws under 1 nA |
| ibias | input | 1 uA into the pin | from the chip's reference, not counted in the vdd current |
| fast_settle | input | 1.8 V logic | high shorts the pseudo-resistors |

## Blocks

| Block | File | Contents |
|---|---|---|
| Input stage | circuits/ota_input.spice | NMOS pair (8 x 40/0.5 a side) and pfet_01v8_lvt pair (4 x 50/0.4 a side) |
| WTA tails | circuits/wta_tail_n.spice, circuits/wta_tail_p.spice | minimum selector on the NMOS pair's source, maximum selector on the PMOS pair's |
| Class-AB output | circuits/class_ab_out.spice | 2:3 mirrors from the pair drains to the outputs, NMOS devices 8 um long |
| CMFB | circuits/cmfb.spice | 2 x 30 Mohm res_xhigh_po sense, 0.5 pF sense capacitors, NMOS error pair with a WTA tail, source and sink halves |
| OTA core | circuits/ota_core.spice | the four blocks above |
| Bias distribution | circuits/bias_dist.spice | NMOS diode on ibias, vbn and vbp lines for 0.5 uA units, replicas for the pseudo-resistor gates |
| Feedback network | circuits/feedback_net.spice | 20 identical 1.25 pF cap_mim_m3_1 units, PMOS and NMOS pseudo-resistor stacks, lvt transmission gates and their inverter. The PMOS stacks sit in wells of their own on the OTA inputs. The NMOS stacks share the substrate, and their replica carries the same body bias |
| Front end | circuits/pipvane_afe.spice | ota_core, feedback_net and bias_dist |

## Results

The table gives the figures of `signoff run signoff/pipvane.toml` on 2026-12-25, on the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so no figure is from an extracted netlist. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives) and ff_hot (1.98 V, 85 C, low passives).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_1k (V/V) | 3.92 to 4.08 | 3.964 | 3.957 | 3.962 |
| f_high (kHz) | at least 40 | 335 | 332 | 360 |
| f_low (Hz) | at most 200 | 3.75 | 3.15 | 3.83 |
| pm_dm (deg) | at least 60 | 89.5 | 89.8 | 89.5 |
| pm_cm (deg) | at least 50 | 79.5 | 78.1 | 58.9 |
| noise, 100 Hz to 20 kHz (uVrms) | at most 25 | 12.98 | 12.44 | 13.43 |
| slew (V/us) | at least 0.5 | 2.20 | 1.79 | 1.59 |
| vocm, mean -3 sigma to mean +3 sigma of 16 samples (V) | 0.85 to 0.95 | 0.887 to 0.914 | 0.895 to 0.919 | 0.867 to 0.889 |
| iq (uA) | at most 40 | 25.06 | | |
| function_tt, function (V/V) | 3.92 to 4.08 | 3.954 | 3.948 | 3.955 |
| startup (us) | at most 200 | 33.6 | 45.3 | 22.3 |
| pm_settle, fast_settle high (deg) | at least 45 | 60.6 | 57.6 | 64.6 |
| pm_tail_n (deg) | at least 45 | 81.5 | 81.3 | 81.9 |
| pm_tail_p (deg) | at least 45 | 88.8 | 86.1 | 81.7 |
| gain_swing_200, 1.2 Vpp at 200 Hz (V/V) | 3.92 to 4.08 | 3.958 | 3.951 | 3.959 |
| vin_cm_release (V) | 0.85 to 0.95 | 0.904 | 0.918 | 0.879 |

The last five rows are the project's own. The model, the settle logic and its flow are not built yet, so their rows (model_noise, thd_model, logic_bench, logic_reset, flow_violations, flow_slack_slow, flow_slack_fast) have no figure and stand in signoff/pending. The gain at 1 kHz is about 1% below 4. Read as a loop-gain error, this puts A times beta near 110 at 1 kHz, so the margin to the 3.92 limit is also about 1%. The crossing runs outside CI are recorded in doc/crossings.rst. The lowest whole-circuit gain there is 3.929 V/V, at ff, 85 C and 1.62 V.

In ngspice the body of res_xhigh_po is a voltage-dependent resistor that makes no noise, so the noise figure holds only the resistors' heads. The noise bench logs this line for every run. The sense resistors' body noise, worked by hand as 4kT/R into each output and referred through 1.5 x (gm_n + gm_p), adds well under 0.1 uVrms.

## Building and checking

The project needs these tools, which this machine has on its PATH: ngspice, make, Python 3 with venv, and `signoff`, the machine's sign-off command. `signoff` judges the benches against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The test command is:

    make check

It installs numpy, scipy and pytest from PyPI into build/venv, runs the tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints the pending list. `make sim` runs the whole front end at tt from power-up and prints its function figures. One bench at one corner runs with, for example:

    PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/pipvane.toml noise --corner ss_cold

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block |
| benches/ | ngspice decks, one a bench |
| pipvane/measure.py | slew, noise integration, phase margin, sine fit and settling time |
| pipvane/post.py | the post scripts of the benches |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| crossings/ | the configuration of the crossing runs, `make crossings` |
| doc/ | the design review table, the design failures and the crossing runs |
