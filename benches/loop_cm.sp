pipvane common-mode loop gain
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0
vhold hold 0 0

vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

* the top level of pipvane_afe, opened at the ota outputs, through which every
* common-mode loop passes: the cmfb and the input pairs' own path through the feedback network
xdrive vdd 0 0 hold fast_settle vdd in_straight in_cross out_straight out_cross en en_b chop_drive
xchop vdd 0 inp inn cinp cinn in_straight in_cross input_chopper
xcore vdd 0 vinp vinn corep coren otap otan vocm vbn vbp en en_b ota_core
xfeedback vdd 0 cinp cinn vinp vinn otap otan fast_settle vgp vgn vocm feedback_net
xoutput vdd 0 otap otan outp outn out_straight out_cross output_chopper
xbias vdd 0 ibias vocm vbn vbp vgp vgn en en_b bias_dist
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
cw_in_straight in_straight 0 10f
cw_in_cross in_cross 0 10f
cw_out_straight out_straight 0 10f
cw_out_cross out_cross 0 10f

* middlebrook injection, common mode
vzp otap corep dc 0 ac 1
vzn otan coren dc 0 ac 1
izp 0 otap dc 0 ac 0
izn 0 otan dc 0 ac 0

.control
set num_threads=1

* a failed operating point must void the run, so ngspice's transient fallback, whose end
* need not be a dc solution, is deselected and a failure stops ngspice
optran 0 1 1 0 10u 0
set strict_errorhandling

* the sense resistors' body model has false solutions at kilovolts, where gmin stepping can
* land or overflow, so every node gets 1e16 ohm to ground, which steers the iteration and
* moves the OTA inputs by under 0.1 mV. every solve starts with gmin stepping, so the
* ac analyses' own solves repeat the one checked here
option rshunt=1e16 noopiter
save v(otap) v(otan) v(corep) v(coren) v(vinp) v(vinn) i(vzp) i(vzn) v(vdd)

* a balanced input must leave the outputs and inputs balanced. a few mismatch samples
* latch at one gmin step factor and not at another, so the factors are tried in turn
foreach factor 3 2 5 4 1.5 10
  option gminfactor=$factor
  op
  let out_cm = (v(otap) + v(otan)) / 2
  let out_dm = v(otap) - v(otan)
  let in_cm = (v(vinp) + v(vinn)) / 2
  if abs(out_cm - 0.9) < 0.1 & abs(out_dm) < 0.1 & abs(in_cm - out_cm) < 0.1
    break
  end
end
print out_cm out_dm in_cm > op.txt
let high = v(vdd)
set high = "$&high"
ac dec 20 10 1g
wrdata loop_v.txt v(otap) v(otan) v(corep) v(coren)
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 20 10 1g
wrdata loop_i.txt i(vzp) i(vzn)

* the output chopper open, as in the hold after each chopper edge
alter vhold dc=$high
foreach factor 3 2 5 4 1.5 10
  option gminfactor=$factor
  op
  let out_cm = (v(otap) + v(otan)) / 2
  let out_dm = v(otap) - v(otan)
  let in_cm = (v(vinp) + v(vinn)) / 2
  if abs(out_cm - 0.9) < 0.1 & abs(out_dm) < 0.1 & abs(in_cm - out_cm) < 0.1
    break
  end
end
print out_cm out_dm in_cm > op_hold.txt
ac dec 20 10 1g
wrdata loop_hold_i.txt i(vzp) i(vzn)
alter vzp acmag=1
alter vzn acmag=1
alter izp acmag=0
alter izn acmag=0
ac dec 20 10 1g
wrdata loop_hold_v.txt v(otap) v(otan) v(corep) v(coren)
.endc
.end
