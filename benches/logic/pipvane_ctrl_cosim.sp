pipvane_ctrl alone through d_cosim in the chopped mode
.param supply=1.8

* control inputs
* every step lies at least 0.2 us from the wrapper's clock edges, which rise at n + 0.5 us,
* and each resettle pulse spans one edge alone (483.5 us and 1320.5 us). the enable pulses
* at 1200.7 us and 1540.2 us are shorter than a cycle, and only the second holds an edge
vrstn rst_n_in 0 pwl(0 0 10u 0 10.01u {supply})
vresettle resettle_in 0 pwl(0 0 483.2u 0 483.21u {supply} 484u {supply} 484.01u 0
+ 1320.2u 0 1320.21u {supply} 1321u {supply} 1321.01u 0)
vsel1 settle_sel1_in 0 pwl(0 0 920.2u 0 920.21u {supply} 1010.2u {supply} 1010.21u 0)
vsel0 settle_sel0_in 0 pwl(0 0 450u 0 450.01u {supply} 845u {supply} 845.01u 0)
vchop_en chop_en_in 0 pwl(0 {supply} 850.2u {supply} 850.21u 0 1083.2u 0 1083.21u {supply})
vchop_sel chop_sel_in 0 pwl(0 0 316.2u 0 316.21u {supply} 1430.2u {supply} 1430.21u 0)
venable enable_in 0 pwl(0 {supply} 930.2u {supply} 930.21u 0 935.2u 0 935.21u {supply}
+ 1080.2u {supply} 1080.21u 0 1090.2u 0 1090.21u {supply} 1200.7u {supply} 1200.71u 0
+ 1201.3u 0 1201.31u {supply} 1300.2u {supply} 1300.21u 0 1305.2u 0 1305.21u {supply}
+ 1350.2u {supply} 1350.21u 0 1352.2u 0 1352.21u {supply} 1540.2u {supply} 1540.21u 0
+ 1540.8u 0 1540.81u {supply} 1650.2u {supply} 1650.21u 0 1652.2u 0 1652.21u {supply})

acontrol [rst_n_in resettle_in settle_sel1_in settle_sel0_in chop_en_in chop_sel_in enable_in]
+ [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable] control_bridge
.model control_bridge adc_bridge(in_low=0.6 in_high=1.2)

* the image comes from make cosim, and $ROOT is the repository's root. the reset values leave
* d_cosim at ngspice's first time step, so a delay shorter than that step (0.35 ns, say) is
* scheduled in the past and d_cosim warns. 10 ns clears that step and is far below the 0.1 us
* that the edge comparison allows
actrl [rst_n resettle settle_sel1 settle_sel0 chop_en chop_sel enable]
+ [fast_settle_logic ready_logic chop_logic hold_logic acquire_logic] pipvane_ctrl
.model pipvane_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pipvane_ctrl_cosim.vvp"] delay=10n

* status outputs
* an unknown output sits at half the supply, where the edge search refuses it
astatus [fast_settle_logic ready_logic chop_logic hold_logic acquire_logic]
+ [fast_settle ready chop hold acquire] status_bridge
.model status_bridge dac_bridge(out_low=0 out_high={supply} out_undef={supply/2} t_rise=1n t_fall=1n)
cfast_settle fast_settle 0 10f
cready ready 0 10f
cchop chop 0 10f
chold hold 0 10f
cacquire acquire 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 1.8m 0 0.5u
wrdata cosim.txt v(rst_n_in) v(resettle_in) v(settle_sel1_in) v(settle_sel0_in) v(chop_en_in) v(chop_sel_in)
+ v(enable_in) v(fast_settle) v(ready) v(chop) v(hold) v(acquire)
.endc
.end
