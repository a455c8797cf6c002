pipvane in a chip-level deck
.include ../circuits/pipvane_afe.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* operating point options, as the datasheet gives them
.option gmin=1e-15 nodedamping

vdd vdd 0 {vdd}
iref 0 ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0
vchop chop 0 0
vhold hold 0 0
venable enable 0 {vdd}

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xafe vdd 0 inp inn outp outn vocm ibias fast_settle chop hold enable pipvane_afe

.control
set num_threads=1
op

* balance check
let out_cm_v = (v(outp) + v(outn)) / 2
let out_dm_v = v(outp) - v(outn)
let in_cm_v = (v(xafe.vinp) + v(xafe.vinn)) / 2
let idd_ua = -i(vdd) * 1e6
let balanced = abs(out_cm_v - 0.9) lt 0.05 and abs(in_cm_v - 0.9) lt 0.05 and abs(out_dm_v) lt 0.05 and idd_ua gt 10 and idd_ua lt 40
echo "balanced = $&balanced"
echo "out_cm_v = $&out_cm_v"
echo "out_dm_v = $&out_dm_v"
echo "in_cm_v = $&in_cm_v"
echo "idd_ua = $&idd_ua"

* the ac analysis solves the same operating point again with the same options
ac lin 1 1k 1k
let gain_1k = abs(v(outp) - v(outn))
echo "gain_1k = $&gain_1k"
.endc
.end
