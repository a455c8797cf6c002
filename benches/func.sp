pipvane whole circuit from power-up
.include ../circuits/pipvane_afe.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)

* fast_settle follows the supply and falls 64 us after the ramp, with a 10 ns edge
vfs fast_settle 0 pwl(0 0 10u {vdd} 74u {vdd} 74.01u 0)

* 1 kHz, 0.3 Vpp differential, starting at release
vsp sp base sin(0 0.075 1k 74u)
vsn sn base sin(0 -0.075 1k 74u)
vbase base 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle pipvane_afe

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vinp) v(xdut.vinn) v(sp) v(sn)
tran 0.2u 2.1m 0 1u uic
let source = v(sp) - v(sn)
wrdata func.txt v(outp) v(outn) v(xdut.vinp) v(xdut.vinn)
wrdata func_sine.txt source v(outp) v(outn)
.endc
.end
