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
