.subckt output_chopper vdd vss otap otan outp outn straight cross

* straight pair
* each gate sits in series with a 10 pf load, so about 1 kohm leaves its zero above 10 mhz,
* and the outputs swing from 0.6 to 1.2 v, where one device of the two always conducts
xstraight_pn outp straight otap vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the input chopper's, the load is not a sampled plate
xstraight_pp outp straight_b otap vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the nmos width for its mobility
xstraight_nn outn straight otan vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xstraight_pn
xstraight_np outn straight_b otan vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xstraight_pp

* crossed pair
xcross_pn outp cross otan vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the straight pair
xcross_pp outp cross_b otan vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the straight pair
xcross_nn outn cross otap vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the straight pair
xcross_np outn cross_b otap vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the straight pair

* hold capacitors
* with the pins cut off in the hold, the ota outputs carry only the network, and the
* common-mode loop crossed over near 1.1 mhz with 33 degrees of margin. three units a side
* bring it back to about 600 khz. bottom plates on vss
xhold_p1 otap vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ the feedback network's unit, 1.25 pf
xhold_p2 otap vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of three for 3.75 pf
xhold_p3 otap vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of three for 3.75 pf
xhold_n1 otan vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as xhold_p1
xhold_n2 otan vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of three for 3.75 pf
xhold_n3 otan vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of three for 3.75 pf

* gate drive
xinvert_sn straight_b straight vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two pmos gates, about 0.12 pf
xinvert_sp straight_b straight vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge of a few ns
xinvert_cn cross_b cross vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two pmos gates, about 0.12 pf
xinvert_cp cross_b cross vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge of a few ns

* wire load
cw_otap otap vss 15f
cw_otan otan vss 15f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_straight straight vss 10f
cw_straight_b straight_b vss 5f
cw_cross cross vss 10f
cw_cross_b cross_b vss 5f

.ends
