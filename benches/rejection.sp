pipvane common-mode and supply rejection at 1 kHz
.include ../circuits/pipvane_afe.spice

vdd vdd 0 dc {vdd} ac 0
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle 0 0 vdd pipvane_afe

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
save v(outp) v(outn) v(xdut.vinp) v(xdut.vinn)

* a balanced input must leave the outputs and inputs balanced. a few mismatch samples
* latch at one gmin step factor and not at another, so the factors are tried in turn
foreach factor 3 2 5 4 1.5 10
  option gminfactor=$factor
  op
  let out_cm = (v(outp) + v(outn)) / 2
  let out_dm = v(outp) - v(outn)
  let in_cm = (v(xdut.vinp) + v(xdut.vinn)) / 2
  if abs(out_cm - 0.9) < 0.1 & abs(out_dm) < 0.1 & abs(in_cm - out_cm) < 0.1
    break
  end
end
print out_cm out_dm in_cm > op.txt

* differential, common-mode and supply drive in turn
ac lin 3 900 1.1k
wrdata rejection_dm.txt v(outp) v(outn)
alter vsn acmag=0.5
ac lin 3 900 1.1k
wrdata rejection_cm.txt v(outp) v(outn)
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac lin 3 900 1.1k
wrdata rejection_supply.txt v(outp) v(outn)
.endc
.end
