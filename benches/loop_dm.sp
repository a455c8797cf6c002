pipvane differential loop gain
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0

vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

* the top level of pipvane_afe, opened at the ota inputs for injection
xcore vdd 0 gatep gaten outp outn outp outn vocm vbn vbp ota_core
xchop vdd 0 inp inn cinp cinn vdd fast_settle input_chopper
xfeedback vdd 0 cinp cinn vinp vinn outp outn fast_settle vgp vgn vocm feedback_net
xbias vdd 0 ibias vocm vbn vbp vgp vgn bias_dist
cw_cinp cinp 0 10f
cw_cinn cinn 0 10f
cw_vinp vinp 0 15f
cw_vinn vinn 0 15f
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vgp vgp 0 15f
cw_vgn vgn 0 15f

* middlebrook injection, differential
vzp gatep vinp dc 0 ac 1
vzn gaten vinn dc 0 ac -1
izp 0 gatep dc 0 ac 0
izn 0 gaten dc 0 ac 0

.control
set num_threads=1

* the sense resistors' body model has false solutions at kilovolts, where gmin stepping can
* land or overflow, so every node gets 1e16 ohm to ground, which steers the iteration and
* moves the OTA inputs by under 0.1 mV
option rshunt=1e16
save v(gatep) v(gaten) v(vinp) v(vinn) i(vzp) i(vzn) v(vdd) v(outp) v(outn)
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let in_cm = (v(vinp) + v(vinn)) / 2
* a balanced input must leave the outputs and inputs balanced. the shunt steers a few
* mismatch samples to a false solution that plain gmin stepping avoids, so such an
* operating point is solved once more with the shunt at 1e25 ohm, since ngspice
* keeps the old value for rshunt=0
if abs(out_cm - 0.9) > 0.1 | abs(out_dm) > 0.1 | abs(in_cm - out_cm) > 0.1
  option rshunt=1e25
  op
  let out_cm = (v(outp) + v(outn)) / 2
  let out_dm = v(outp) - v(outn)
  let in_cm = (v(vinp) + v(vinn)) / 2
end
print out_cm out_dm in_cm > op.txt
let high = v(vdd)
set high = "$&high"
ac dec 20 10 1g
wrdata loop_v.txt v(gatep) v(gaten) v(vinp) v(vinn)
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=-1
ac dec 20 10 1g
wrdata loop_i.txt i(vzp) i(vzn)

* with the gates closed the operating point is taken from a 300 us transient after the
* supplies step on, which gmin stepping cannot always find at ss_cold. a ramped start
* failed on the extracted core with too small a time step
optran 0 0 0 0.1u 300u 0
alter vfs dc=$high
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let in_cm = (v(vinp) + v(vinn)) / 2
print out_cm out_dm in_cm > op_settle.txt
ac dec 20 10 1g
wrdata loop_settle_i.txt i(vzp) i(vzn)
alter vzp acmag=1
alter vzn acmag=-1
alter izp acmag=0
alter izn acmag=0
ac dec 20 10 1g
wrdata loop_settle_v.txt v(gatep) v(gaten) v(vinp) v(vinn)
.endc
.end
