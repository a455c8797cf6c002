pipvane fast-settle gate on-resistance over the common mode
.include ../circuits/input_chopper.spice
.include ../circuits/feedback_net.spice
.include ../circuits/bias_dist.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 {vdd}
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist

* 1 mv across the gate, swept from 0 v to 1.0 v, the range met at power-up
vlevel vinp 0 0.5
vdelta outn vinp 1m
vvinn vinn 0 0.9
voutp outp 0 0.9
* the pins held at 0.9 v and joined through the input chopper's two pairs, as in the window
vinp inp 0 0.9
vinn inn 0 0.9
xchop vdd 0 inp inn cinp cinn vdd fast_settle input_chopper
xdut vdd 0 cinp cinn vinp vinn outp outn fast_settle vgp vgn vocm feedback_net

.control
set num_threads=1
save i(vdelta)
dc vlevel 0 1.0 0.02
let resistance = 1m / abs(i(vdelta))
let r_gate_kohm = vecmax(resistance) / 1e3
echo "r_gate_kohm = $&r_gate_kohm"
.endc
.end
