pipvane quiescent supply current
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0

vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle pipvane_afe

* ibias comes from its own supply, so vdd carries only the ip's current
.control
set num_threads=1

* the sense resistors' body model has false solutions at kilovolts, where gmin stepping can
* land or overflow, so every node gets 1e16 ohm to ground, which steers the iteration
option rshunt=1e16
save i(vdd)
tran 100n 200u 0 1u
meas tran idd avg i(vdd) from=100u to=200u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
