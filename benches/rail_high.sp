pipvane release from the upper rail with fast_settle high
.include ../circuits/pipvane_afe.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 {vdd}

vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

* a bench current pushes both outputs past vdd for 20 us, then lets go
ipushp 0 outp pwl(0 0 1u 300u 20u 300u 21u 0)
ipushn 0 outn pwl(0 0 1u 300u 20u 300u 21u 0)

xdut vdd 0 inp inn outp outn vocm ibias fast_settle 0 0 vdd pipvane_afe

.control
set num_threads=1
save v(outp) v(outn)
tran 0.1u 300u 0 1u
meas tran outp_forced find v(outp) at=19u
meas tran outp_end avg v(outp) from=250u to=300u
meas tran outn_end avg v(outn) from=250u to=300u
let rail_cm_v = (outp_end + outn_end) / 2
echo "rail_cm_v = $&rail_cm_v"
.endc
.end
