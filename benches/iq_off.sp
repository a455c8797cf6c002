pipvane supply current in power-down, pipvane_ctrl in d_cosim
.include ../circuits/pipvane_afe.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V. the logic's drivers and the
* chip's reference have supplies of their own, so vdd carries only the macro's current
vdd vdd 0 pwl(0 0 10u {vdd})
vdig dig 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
vcm vocm 0 pwl(0 0 10u 0.9)

* the chip's 1 uA reference as a pfet mirror, because an ideal source would drive the open pin anywhere
iref mirror 0 1u
xmirror_in mirror mirror ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out reference mirror ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias reference ibias 0

* normal mode at settle_sel = 0, so the gates open at 76.5 us. enable falls at 300 us, and chop_en
* rises 10 us later with the clock running
vrstn reset_level 0 pwl(0 0 10u 0 10.01u 1)
* enable is high before the reset ends, so the start is a power-on and not a wake
venable enable_level 0 pwl(0 0 5u 0 5.01u 1 300u 1 300.01u 0)
vchop_en chop_en_level 0 pwl(0 0 310u 0 310.01u 1)
areset [reset_level 0 0 0 chop_en_level 0 enable_level] [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable_logic] logic_in
.model logic_in adc_bridge(in_low=0.4 in_high=0.6)
actrl [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable_logic] [settle_logic ready chop_logic hold_logic acquire] pipvane_ctrl
.model pipvane_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pipvane_ctrl_cosim.vvp"] delay=0.35n

* kit buffers on the logic's supply drive the macro's logic pins
alevels [settle_logic chop_logic hold_logic enable_logic] [settle_level chop_level hold_level enable_pin_level] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xsettle settle_level 0 0 dig dig fast_settle sky130_fd_sc_hd__buf_2
xchop chop_level 0 0 dig dig chop sky130_fd_sc_hd__buf_2
xhold hold_level 0 0 dig dig hold sky130_fd_sc_hd__buf_2
xenable enable_pin_level 0 0 dig dig enable sky130_fd_sc_hd__buf_2

* a full-scale dc input through 1 kohm a side, which joined pins would show as 75 uA
vsp sp 0 pwl(0 0 10u 0.975)
vsn sn 0 pwl(0 0 10u 0.825)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle chop hold enable pipvane_afe

.control
set num_threads=1
save i(vdd) i(vsp) i(vsn) i(vibias) v(fast_settle) v(chop) v(hold) v(enable)
tran 0.2u 1m 0 1u uic

* two chopper periods at 1 MHz/32, 0.7 ms after enable fell
meas tran idd avg i(vdd) from=936u to=1000u
meas tran iinp avg i(vsp) from=936u to=1000u
meas tran iinn avg i(vsn) from=936u to=1000u
meas tran iref avg i(vibias) from=936u to=1000u
meas tran chop_max max v(chop) from=936u to=1000u
meas tran settle_min min v(fast_settle) from=936u to=1000u
meas tran hold_min min v(hold) from=936u to=1000u
meas tran enable_max max v(enable) from=936u to=1000u
let idd_off_na = -idd * 1e9
let inp_na = -iinp * 1e9
let inn_na = -iinn * 1e9
let ibias_na = iref * 1e9
print idd_off_na inp_na inn_na ibias_na chop_max settle_min hold_min enable_max > iq_off.txt
.endc
.end
