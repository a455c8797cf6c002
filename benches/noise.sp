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
ac dec 20 100 20k
let gain = v(outp) - v(outn)
wrdata gain.txt gain
noise v(outp,outn) vin dec 40 100 25k 1
* the integrated totals are the current plot and the spectrum the one before, whatever
* numbers the tries at the operating point gave them
print all > contributors.txt
setplot previous
wrdata onoise.txt onoise_spectrum

* wide sweeps for the chopped mode's estimate, which reads the density at the chopper's
* odd harmonics up to 2 mhz, and for the normal mode's noise from 1 to 100 hz
ac dec 20 1 3meg
let gain = v(outp) - v(outn)
wrdata gain_wide.txt gain
noise v(outp,outn) vin dec 20 1 3meg
setplot previous
wrdata onoise_wide.txt onoise_spectrum
.endc
.end
