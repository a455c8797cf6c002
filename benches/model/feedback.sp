pipvane model, feedback network with its ports held
.include cells.spice
.include levels.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist

vvinp vinp 0 dc {in_cm} ac 0
vvinn vinn 0 dc {in_cm}
voutp outp 0 dc {out_cm}
vhold hold 0 {out_cm}
voutn outn hold dc 0 ac 0
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9
xdut vdd 0 inp inn vinp vinn outp outn fast_settle vgp vgn vocm feedback_net

.control
set num_threads=1
save i(vvinp) i(voutn) v(outn) v(vinp)

* the element between outn and vinp, swept over the whole swing
dc voutn -0.7 0.7 0.005
let across = v(outn) - v(vinp)
wrdata pseudo_r_sweep.txt across i(vvinp)

alter @vvinp[acmag] = 1
ac dec 20 0.1 10meg
wrdata feedback_ac_self.txt i(vvinp)
alter @vvinp[acmag] = 0
alter @vinp[acmag] = 1
ac dec 20 0.1 10meg
wrdata feedback_ac_input.txt i(vvinp)
alter @vinp[acmag] = 0
alter @voutn[acmag] = 1
ac dec 20 0.1 10meg
wrdata feedback_ac_output.txt i(vvinp) i(voutn)
.endc
.end
