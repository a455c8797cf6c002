pipvane release at zero, fast-settle gates opened at the input's peak
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9

* gates closed at the operating point, opened with a 10 ns edge at the sine's positive peak.
* both input chopper pairs conduct until then, so the cin arrays hold no differential charge
vfs fast_settle 0 pwl(0 {vdd} 250u {vdd} 250.01u 0)

vsp sp base sin(0 0.075 1k)
vsn sn base sin(0 -0.075 1k)
vbase base 0 0.9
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
* checked here. with the gates closed the ota inputs sit at the outputs' common mode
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
tran 0.5u 2.35m 0 1u
let source = v(sp) - v(sn)
wrdata release.txt source v(outp) v(outn)
.endc
.end
