pipvane model check, common-mode drift of the OTA inputs under a chopped full-scale input, no OTA
.include cells.spice
.include levels.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist
xdut vdd 0 inp inn vinp vinn outp outn fast_settle vgp vgn vocm feedback_net

* the gates tie each ota input to its output for 20 us, as after a resettle
vfs fast_settle 0 pwl(0 {vdd} 20u {vdd} 20.05u 0)

* chopper phase: zero until 25 us, then +1 and -1 for 16 us each with 50 ns edges
vphase phase 0 pwl(0 0 25u 0 25.05u 1 41u 1 41.05u -1 57u -1 57.05u 1 r=25.05u)

* the differential input input_dm and the outputs that the ota's virtual ground would give,
* 4 times its half in the chopper's phase, so that each ota input takes no charge from its cin
* and cf together
vpins pins 0 0.9
vouts outs 0 {out_cm}
einp inp pins phase 0 {input_dm / 2}
einn inn pins phase 0 {-input_dm / 2}
eoutp outp outs phase 0 {2 * input_dm}
eoutn outn outs phase 0 {-2 * input_dm}

.control
set num_threads=1

* the drift comes from a few pa on about 12 pf, so the current and charge tolerances sit far
* below the defaults of 1 pa and 1e-14 c. reltol=1e-5, or gear integration, moves the slope
* by under 3%
option abstol=1e-16 chgtol=1e-20 reltol=1e-4 vntol=1e-8
save v(vinp) v(vinn) v(phase)
tran 0.1u 2m 0 0.5u
wrdata chop_drift.txt v(vinp) v(vinn) v(phase)
.endc
.end
