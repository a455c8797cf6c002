pipvane input-referred noise
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0

* the source resistors are noiseless, so the figure is the amplifier's own
vsn sn 0 0.9
vin sp sn dc 0 ac 1
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle pipvane_afe

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let in_cm = (v(xdut.vinp) + v(xdut.vinn)) / 2
* gmin stepping can land on a false solution of the sense resistors' body model,
* so an operating point off balance is solved once more by source stepping
if abs(out_cm - 0.9) > 0.1 | abs(out_dm) > 0.1 | abs(in_cm - out_cm) > 0.1
  optran 1 0 1 0 10u 0
  op
  let out_cm = (v(outp) + v(outn)) / 2
  let out_dm = v(outp) - v(outn)
  let in_cm = (v(xdut.vinp) + v(xdut.vinn)) / 2
end
print out_cm out_dm in_cm > op.txt
ac dec 20 100 20k
let gain = v(outp) - v(outn)
wrdata gain.txt gain
noise v(outp,outn) vin dec 40 100 25k 1
setplot noise1
wrdata onoise.txt onoise_spectrum
setplot noise2
print all > contributors.txt
.endc
.end
