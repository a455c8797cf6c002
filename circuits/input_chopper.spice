.subckt input_chopper vdd vss inp inn cinp cinn straight cross

* straight pair
* lvt transmission gates stay near 1 kohm at 0.9 v even at ss and -40 c, and their
* width keeps the pins close to each other while both pairs conduct, so that the
* on-resistance mismatch moves the plates off the mid-point by little
xstraight_pn cinp straight inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short for low charge
xstraight_pp cinp straight_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the nmos width for its mobility
xstraight_nn cinn straight inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xstraight_pn
xstraight_np cinn straight_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xstraight_pp

* crossed pair
xcross_pn cinp cross inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the straight pair
xcross_pp cinp cross_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the straight pair
xcross_nn cinn cross inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the straight pair
xcross_np cinn cross_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the straight pair

* gate drive
xinvert_sn straight_b straight vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two pmos gates, about 0.25 pf
xinvert_sp straight_b straight vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge of a few ns
xinvert_cn cross_b cross vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two pmos gates, about 0.25 pf
xinvert_cp cross_b cross vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge of a few ns

* wire load
cw_cinp cinp vss 20f
cw_cinn cinn vss 20f
cw_straight straight vss 10f
cw_straight_b straight_b vss 10f
cw_cross cross vss 10f
cw_cross_b cross_b vss 10f

.ends
