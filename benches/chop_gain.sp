pipvane chopped mode, dc input at half the chopped full scale
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9

* the logic's chopped-mode timing at 1 MHz/32, from sources, because d_cosim's simulation
* cannot step back when ngspice rejects a time step at a chopper edge. the gates close at the
* operating point and open at 20 us, the first chopper edge comes 16 us later and one every
* 16 us after it, each followed by 3 us of hold and 7 us without acquisition
vfs fast_settle 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vchop chop 0 pulse(0 {vdd} 36u 1n 1n 16u 32u)
vhold hold 0 pulse(0 {vdd} 36u 1n 1n 3u 16u)
vacquire acquire 0 pulse({vdd} 0 36u 1n 1n 7u 16u)

* 12.5 mV differential, half the chopped full scale of 25 mV
vsp sp 0 0.90625
vsn sn 0 0.89375
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle chop hold vdd pipvane_afe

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
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn) v(xdut.vinp) v(xdut.vinn) v(fast_settle) v(acquire)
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
tran 50n 350u 0 200n
* the edges put time steps closer than the default 10 digits can tell apart
set numdgt=15
let source = v(sp) - v(sn)
wrdata chop.txt source v(outp) v(outn) v(acquire) v(fast_settle) v(xdut.vinp) v(xdut.vinn) v(sp) v(inp) v(sn) v(inn)
.endc
.end
