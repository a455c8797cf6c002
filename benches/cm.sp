pipvane output and input common mode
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

* the operating point is checked by a transient, because res_xhigh_po can give a false one
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vinp) v(xdut.vinn)
tran 100n 100u 0 1u
meas tran out_cm_avg avg v(outp) from=80u to=100u
meas tran outn_avg avg v(outn) from=80u to=100u
meas tran vinp_avg avg v(xdut.vinp) from=80u to=100u
meas tran vinn_avg avg v(xdut.vinn) from=80u to=100u
let vocm_v = (out_cm_avg + outn_avg) / 2
let vin_cm_v = (vinp_avg + vinn_avg) / 2
echo "vocm_v = $&vocm_v"
echo "vin_cm_v = $&vin_cm_v"
.endc
.end
