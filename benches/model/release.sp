pipvane model check, full-scale offset sampled when the gates open at the input's peak
.include ../../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9

* gates closed at the operating point, opened with a 10 ns edge at the sine's positive peak
vfs fast_settle 0 pwl(0 {vdd} 250u {vdd} 250.01u 0)

vsp sp base sin(0 0.075 1k)
vsn sn base sin(0 -0.075 1k)
vbase base 0 0.9
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

* the top level of pipvane_afe with the input chopper's crossed pair held off through the
* window, so that each cin array samples the input at release, as after an overload that
* no resettle follows
xchop vdd 0 inp inn cinp cinn vdd 0 input_chopper
xcore vdd 0 vinp vinn otap otan otap otan vocm vbn vbp vdd 0 ota_core
xfeedback vdd 0 cinp cinn vinp vinn otap otan fast_settle vgp vgn vocm feedback_net
xoutput vdd 0 otap otan outp outn vdd 0 output_chopper
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist
cw_cinp cinp 0 10f
cw_cinn cinn 0 10f
cw_vinp vinp 0 15f
cw_vinn vinn 0 15f
cw_otap otap 0 30f
cw_otan otan 0 30f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vgp vgp 0 15f
cw_vgn vgn 0 15f

.control
set num_threads=1

* a failed operating point must void the run, so ngspice's transient fallback is
* deselected and a failure stops ngspice
optran 0 1 1 0 10u 0
set strict_errorhandling

* every node gets 1e16 ohm to ground against the sense resistors' false solutions, and
* every solve starts with gmin stepping, so the transient's own solve repeats the one
* checked here. with the gates closed the ota inputs sit at the outputs' common mode
option rshunt=1e16 noopiter
save v(outp) v(outn) v(sp) v(sn) v(vinp) v(vinn)
foreach factor 3 2 5 4 1.5 10
  option gminfactor=$factor
  op
  let out_cm = (v(outp) + v(outn)) / 2
  let out_dm = v(outp) - v(outn)
  let in_cm = (v(vinp) + v(vinn)) / 2
  if abs(out_cm - 0.9) < 0.1 & abs(out_dm) < 0.1 & abs(in_cm - out_cm) < 0.1
    break
  end
end
print out_cm out_dm in_cm > op.txt
tran 0.5u 2.25m 0 1u
let source = v(sp) - v(sn)
wrdata release.txt source v(outp) v(outn)
.endc
.end
