pipvane full-swing gain at 200 Hz
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0

* 1.2 Vpp differential at the outputs, where the pseudo-resistors see their largest excursion
vsp sp 0 sin(0.9 0.075 200)
vsn sn 0 sin(0.9 -0.075 200)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle 0 0 vdd pipvane_afe

.control
set num_threads=1

* a failed operating point must void the run, so ngspice's transient fallback is
* deselected and a failure stops ngspice
optran 0 1 1 0 10u 0
set strict_errorhandling

* every node gets 1e16 ohm to ground against the sense resistors' false solutions, and
* every solve starts with gmin stepping, so the transient's own solve repeats the one
* checked here. a few corners latch at one gmin step factor and not at another
option rshunt=1e16 noopiter
save v(outp) v(outn) v(sp) v(sn) v(xdut.vinp) v(xdut.vinn)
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
tran 1u 15m 0 5u
let source = v(sp) - v(sn)
let vin_cm = (v(xdut.vinp) + v(xdut.vinn)) / 2
wrdata swing.txt source v(outp) v(outn)
meas tran vin_cm_start find vin_cm at=1u
meas tran vin_cm_end avg vin_cm from=10m to=15m
let vin_cm_shift_mv = (vin_cm_end - vin_cm_start) * 1000
echo "vin_cm_shift_mv = $&vin_cm_shift_mv"
.endc
.end
