pipvane common-mode loop gain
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

* the top level of pipvane_afe, opened between the outputs and the cmfb's sense taps
xcore vdd 0 vinp vinn outp outn sensep sensen vocm vbn vbp ota_core
xfeedback vdd 0 inp inn vinp vinn outp outn fast_settle vgp vgn feedback_net
xbias vdd 0 ibias vocm vbn vbp vgp vgn bias_dist
cw_vinp vinp 0 15f
cw_vinn vinn 0 15f
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vgp vgp 0 15f
cw_vgn vgn 0 15f

* middlebrook injection, common mode
vzp sensep outp dc 0 ac 1
vzn sensen outn dc 0 ac 1
izp 0 sensep dc 0 ac 0
izn 0 sensen dc 0 ac 0

.control
set num_threads=1
save v(sensep) v(outp) v(outn) v(vinp) v(vinn) i(vzp)
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let in_cm = (v(vinp) + v(vinn)) / 2
* gmin stepping can land on a false solution of the sense resistors' body model,
* so an operating point off balance is solved once more by source stepping
if abs(out_cm - 0.9) > 0.1 | abs(out_dm) > 0.1 | abs(in_cm - out_cm) > 0.1
  optran 1 0 1 0 10u 0
  op
  let out_cm = (v(outp) + v(outn)) / 2
  let out_dm = v(outp) - v(outn)
  let in_cm = (v(vinp) + v(vinn)) / 2
end
print out_cm out_dm in_cm > op.txt
ac dec 20 10 1g
wrdata loop_v.txt v(sensep) v(outp)
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 20 10 1g
wrdata loop_i.txt i(vzp)
.endc
.end
