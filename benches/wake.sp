pipvane wake from power-down, pipvane_ctrl in d_cosim
.include ../circuits/pipvane_afe.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vdig dig 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
vcm vocm 0 pwl(0 0 10u 0.9)

* the chip's 1 uA reference as a pfet mirror, because an ideal source would drive the open pin anywhere
iref mirror 0 1u
xmirror_in mirror mirror ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out reference mirror ref ref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias reference ibias 0

* power-up at settle_sel = 0, so ready rises near 4.17 ms. settle_sel moves to 3 at 200 us, which
* restarts nothing, enable falls at 5 ms and rises 10 ms later
vrstn reset_level 0 pwl(0 0 10u 0 10.01u 1)
vsel sel_level 0 pwl(0 0 200u 0 200.01u 1)
* enable is high before the reset ends, so the start is a power-on and not a wake
venable enable_level 0 pwl(0 0 5u 0 5.01u 1 5m 1 5.00001m 0 15m 0 15.00001m 1)
areset [reset_level 0 sel_level sel_level 0 0 enable_level] [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable_logic] logic_in
.model logic_in adc_bridge(in_low=0.4 in_high=0.6)
actrl [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable_logic] [settle_logic ready chop_logic hold_logic acquire] pipvane_ctrl
.model pipvane_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pipvane_ctrl_cosim.vvp"] delay=0.35n

* kit buffers on the logic's supply drive the macro's logic pins
alevels [settle_logic chop_logic hold_logic enable_logic ready] [settle_level chop_level hold_level enable_pin_level ready_level] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xsettle settle_level 0 0 dig dig fast_settle sky130_fd_sc_hd__buf_2
xchop chop_level 0 0 dig dig chop sky130_fd_sc_hd__buf_2
xhold hold_level 0 0 dig dig hold sky130_fd_sc_hd__buf_2
xenable enable_pin_level 0 0 dig dig enable sky130_fd_sc_hd__buf_2

* 1 kHz, 0.3 Vpp differential through 1 kohm a side, from the first release on
vsp sp base sin(0 0.075 1k 76.5u)
vsn sn base sin(0 -0.075 1k 76.5u)
vbase base 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle chop hold enable pipvane_afe

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn) v(fast_settle) v(ready_level) v(enable) v(xdut.vgp) v(xdut.vgn)
tran 0.2u 16.2m 0 1u uic
set numdgt=15
let source = v(sp) - v(sn)
wrdata wake.txt source v(outp) v(outn) v(fast_settle) v(ready_level) v(enable) v(xdut.vgp) v(xdut.vgn)
.endc
.end
