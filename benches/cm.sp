pipvane output and input common mode
.include ../circuits/pipvane_afe.spice

* a power-up from every node at 0 V, because res_xhigh_po can give a false operating point
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)
vfs fast_settle 0 pwl(0 0 10u {vdd} 74u {vdd} 74.01u 0)

vsp sp 0 pwl(0 0 10u 0.9)
vsn sn 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle 0 0 vdd pipvane_afe

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vinp) v(xdut.vinn)
tran 0.2u 300u 0 1u uic
meas tran outp_avg avg v(outp) from=250u to=300u
meas tran outn_avg avg v(outn) from=250u to=300u
meas tran vinp_avg avg v(xdut.vinp) from=250u to=300u
meas tran vinn_avg avg v(xdut.vinn) from=250u to=300u
let vocm_v = (outp_avg + outn_avg) / 2
let vin_cm_v = (vinp_avg + vinn_avg) / 2
echo "vocm_v = $&vocm_v"
echo "vin_cm_v = $&vin_cm_v"
.endc
.end
