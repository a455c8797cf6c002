pipvane slew rate, 1.2 V differential output step
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0

* 0.3 V differential input step, 100 ns edges
vsp sp 0 pwl(0 0.9 5u 0.9 5.1u 1.05 30u 1.05 30.1u 0.9 60u 0.9)
vsn sn 0 pwl(0 0.9 5u 0.9 5.1u 0.75 30u 0.75 30.1u 0.9 60u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle pipvane_afe

.control
set num_threads=1

* the sense resistors' body model has false solutions at kilovolts, where gmin stepping can
* land or overflow, so every node gets 1e16 ohm to ground, which steers the iteration
option rshunt=1e16
save v(outp) v(outn) v(xdut.xcore.sn) v(xdut.xcore.sp)
tran 5n 60u 0 10n
wrdata slew.txt v(outp) v(outn) v(xdut.xcore.sn) v(xdut.xcore.sp)
.endc
.end
