.subckt chop_drive vdd vss chop hold fast_settle enable in_straight in_cross out_straight out_cross en en_b

* non-overlapping phases
* each phase waits for the other's delayed fall, so the input chopper's pairs never
* conduct together while chopping and the cin arrays are open for only a few ns
xchop_b chop vss vss vdd vdd chop_b sky130_fd_sc_hd__inv_1
xstraight chop cross_late vss vss vdd vdd straight sky130_fd_sc_hd__nor2_1
xcross chop_b straight_late vss vss vdd vdd cross sky130_fd_sc_hd__nor2_1
xdelay_s straight vss vss vdd vdd straight_late sky130_fd_sc_hd__dlygate4sd1_1
xdelay_c cross vss vss vdd vdd cross_late sky130_fd_sc_hd__dlygate4sd1_1

* enable for the core and the bias
xenable_b enable vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xenable en_b vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* input chopper, both pairs while fast_settle is high and neither in power-down,
* so the pins are not joined while the macro sleeps
xin_straight straight fast_settle en vss vss vdd vdd in_straight sky130_fd_sc_hd__o21a_2
xin_cross cross fast_settle en vss vss vdd vdd in_cross sky130_fd_sc_hd__o21a_2

* output chopper, open through the hold
xhold_b hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xout_straight straight hold_b vss vss vdd vdd out_straight sky130_fd_sc_hd__and2_1
xout_cross cross hold_b vss vss vdd vdd out_cross sky130_fd_sc_hd__and2_1

.ends
