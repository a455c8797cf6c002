.subckt wta_tail_n vdd vss vinp vinn sn vbp en

* followers
* two 40/0.5 units each, a quarter of one pair side, so a pair device carries 4x
xfa1 y1 vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfa2 y1 vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfb1 y2 vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfb2 y2 vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* follower loads
* one pmos bias unit each, 0.5 ua
xla y1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb y2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drivers
* w/l of 1 sinks the slew current in triode with sn near 0.2 v at ss_cold, and is
* weak enough that y stays 0.2 v above sn at quiescent, so the followers stay saturated
xda sn y1 driver vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb sn y2 driver vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable switch
* with the bias gone each driver's gate follows sn and the driver acts as a diode under
* the pair, so power-down opens the drivers' sources. short and wide, because the slew
* current flows through it at ss_cold where sn has 0.2 v to spare
xenable driver en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loop compensation
* the y node is the dominant pole. 11x11 mim keeps 45 deg at peak current, where
* the winning pair device nears triode and adds phase at sn
xca y1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcb y2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
