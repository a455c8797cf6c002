.subckt wta_tail_p vdd vss vinp vinn sp vbn en_b

* followers
* one 25/1 unit each, a quarter of one pair side, so a pair device carries 4x
xfa y1 vinp sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfb y2 vinn sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* follower loads
* one nmos bias unit each, 0.5 ua
xla y1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb y2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers
* standard-vt 6/2 sources the slew current with sp near vdd - 0.2 v at ss_cold.
* the high threshold keeps y below sp at ff_hot, so the followers stay saturated
xda sp y1 driver vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdb sp y2 driver vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* enable switch
* opens the drivers' sources in power-down, as in wta_tail_n. three times the nmos width
* for its mobility, so it takes little of the slew headroom at ss_cold
xenable driver en_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* loop compensation
* returned to vdd like the driver sources. bottom plate on vdd
xca y1 vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb y2 vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
