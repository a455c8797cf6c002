pipvane replica gates at ready after a power-up, pipvane_ctrl in d_cosim
.include ../circuits/pipvane_afe.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vdig dig 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)

* settle_sel = 0, so ready rises the logic's own wait after the gates open at 76.5 us. the run
* goes on for 2 ms after that, and the gates count as final over its last millisecond
* enable is high before the reset ends, so the start is a power-on and not a wake
vrstn reset_level 0 pwl(0 0 10u 0 10.01u 1)
venable enable_level 0 pwl(0 0 5u 0 5.01u 1)
areset [reset_level 0 0 0 0 0 enable_level] [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable_logic] logic_in
.model logic_in adc_bridge(in_low=0.4 in_high=0.6)
actrl [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable_logic] [settle_logic ready chop_logic hold_logic acquire] pipvane_ctrl
.model pipvane_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pipvane_ctrl_cosim.vvp"] delay=0.35n

alevels [settle_logic chop_logic hold_logic ready] [settle_level chop_level hold_level ready_level] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xsettle settle_level 0 0 dig dig fast_settle sky130_fd_sc_hd__buf_2
xchop chop_level 0 0 dig dig chop sky130_fd_sc_hd__buf_2
xhold hold_level 0 0 dig dig hold sky130_fd_sc_hd__buf_2

* both inputs at 0.9 V through 1 kohm
vsp sp 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sp inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle chop hold dig pipvane_afe

.control
set num_threads=1
save v(ready_level) v(fast_settle) v(xdut.vgp) v(xdut.vgn)
tran 0.2u 6.5m 0 1u uic
set numdgt=15
wrdata bias_ready.txt v(ready_level) v(fast_settle) v(xdut.vgp) v(xdut.vgn)
.endc
.end
