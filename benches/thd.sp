pipvane harmonic distortion at 1 kHz and 1.2 Vpp differential output
.include ../circuits/pipvane_afe.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)
vfs fast_settle 0 pwl(0 0 10u {vdd} 74u {vdd} 74.01u 0)

* 0.3 Vpp differential from release, analysed over four periods after the first
vsp sp base sin(0 0.075 1k 74u)
vsn sn base sin(0 -0.075 1k 74u)
vbase base 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle 0 0 vdd pipvane_afe

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5u 5.1m 0 0.5u uic
linearize v(outp) v(outn)
wrdata thd.txt v(outp) v(outn)
.endc
.end
