pipvane whole circuit from power-up, fast_settle from pipvane_ctrl
.include ../circuits/pipvane_afe.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)

* pipvane_ctrl in Icarus in the normal mode, settle_sel = 0, reset released at the end of the ramp
* the wrapper's clock rises at n + 0.5 us, so the start edge is at 12.5 us and fast_settle falls 64 cycles later
* make builds the image from benches/pipvane_ctrl_cosim.sv
* the logic's enable and the macro's enable pin are tied high, so the macro stays on
.param release = 76.5u
vrstn reset_level 0 pwl(0 0 10u 0 10.01u 1)
venable enable_level 0 1
areset [reset_level 0 0 0 0 0 enable_level] [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable] logic_in
.model logic_in adc_bridge(in_low=0.4 in_high=0.6)
actrl [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable] [settle_logic ready chop_logic hold_logic acquire] pipvane_ctrl
.model pipvane_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pipvane_ctrl_cosim.vvp"] delay=0.35n

* clock-to-output and edge of the kit's dfstp_1 at tt, into a kit buffer on the supply
* fast_settle's reset value leaves d_cosim only at the first time step (about 2 ns), later than its 0.35 ns
* delay allows, so d_cosim can warn once of an impossible delay there
asettle [settle_logic chop_logic hold_logic] [settle_drive chop hold] settle_bridge
.model settle_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xsettle settle_drive 0 0 vdd vdd fast_settle sky130_fd_sc_hd__buf_2

* 1 kHz, 0.3 Vpp differential, starting at release
vsp sp base sin(0 0.075 1k {release})
vsn sn base sin(0 -0.075 1k {release})
vbase base 0 pwl(0 0 10u 0.9)
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 inp inn outp outn vocm ibias fast_settle chop hold vdd pipvane_afe

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vinp) v(xdut.vinn) v(fast_settle) v(sp) v(sn)
tran 0.2u 2.1m 0 1u uic
let source = v(sp) - v(sn)
wrdata func.txt v(outp) v(outn) v(xdut.vinp) v(xdut.vinn) v(fast_settle)
wrdata func_sine.txt source v(outp) v(outn)
.endc
.end
