pipvane resettle after an input overload
.include ../circuits/pipvane_afe.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)

* first settle to 74 us, then a resettle from 300 us to 364 us, 10 ns edges
vfs fast_settle 0 pwl(0 0 10u {vdd} 74u {vdd} 74.01u 0 300u 0 300.01u {vdd} 364u {vdd} 364.01u 0)

* a 1.2 V differential overload from 120 us to 280 us, four times full scale, 100 ns edges
vsp sp base pwl(0 0 120u 0 120.1u 0.6 280u 0.6 280.1u 0)
vsn sn base pwl(0 0 120u 0 120.1u -0.6 280u -0.6 280.1u 0)
vbase base 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle 0 0 vdd pipvane_afe

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vinp) v(xdut.vinn)
tran 0.2u 500u 0 1u uic
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let in_cm = (v(xdut.vinp) + v(xdut.vinn)) / 2
meas tran overload_dm find out_dm at=270u
meas tran release_in_cm find in_cm at=364u
meas tran settled_cm avg out_cm from=450u to=500u
meas tran settled_dm avg out_dm from=450u to=500u
let overload_dm_v = abs(overload_dm)
let resettle_offset_mv = abs(settled_dm) * 1e3
echo "overload_dm_v = $&overload_dm_v"
echo "resettle_vin_cm_v = $&release_in_cm"
echo "resettle_cm_v = $&settled_cm"
echo "resettle_offset_mv = $&resettle_offset_mv"
.endc
.end
