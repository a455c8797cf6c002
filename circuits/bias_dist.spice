.include pr_replicas.spice

.subckt bias_dist vdd vss ibias vocm vbn vbp vgp vgn en en_b

* reference diode, two nmos units
xdiode_n1 reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.5 ua each
xdiode_n2 reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.5 ua each

* power-down
* the chip's reference keeps flowing into the diode unless the pin itself is opened,
* because vbn's pull-down sits behind the filter
xenable_ref ibias en reference vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mv at 1 ua, long against leakage from the open pin
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the decap within a microsecond
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoff_vbn

* vbn filter
xfilter_n reference vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=70 $ about 400 kohm, pole near 200 khz with the decap
xdecap_n vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ about 1.6 pf, lvt so it stays inverted at vbn

* vbp diode, fed by two nmos units
xfeed_p1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.5 ua
xfeed_p2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.5 ua
xdiode_p1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua each
xdiode_p2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.5 ua each
xdecap_p vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ about 1.6 pf, lvt as on vbn

* nanoampere reference
* the narrow units set every ratio below by count
* nmos units stop at l=8, because stacks from the 8 to 20 um bin give nan at ss and -40 c
xsmall_sink1 vsmall_p vbn small_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, about 30 na
xsmall_sink2 small_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series
xsmall_p1 vsmall_p vsmall_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of four units
xsmall_p2 vsmall_p vsmall_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of four units
xsmall_p3 vsmall_p vsmall_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of four units
xsmall_p4 vsmall_p vsmall_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of four units
xsmall_copy vsmall_n vsmall_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ quarter of the reference
xsmall_n vsmall_n vsmall_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nmos diode, one unit

* replica source into vgn, five units in series
xsource1 vdd vsmall_p source_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five, 1/20 of the reference
xsource2 source_1 vsmall_p source_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five
xsource3 source_2 vsmall_p source_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five
xsource4 source_3 vsmall_p source_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five
xsource5 source_4 vsmall_p vgn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five

* replica sink from vgp, five units in series
xsink1 vgp vsmall_n sink_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five, 1/20 of the reference
xsink2 sink_1 vsmall_n sink_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five
xsink3 sink_2 vsmall_n sink_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five
xsink4 sink_3 vsmall_n sink_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five
xsink5 sink_4 vsmall_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of five

* pseudo-resistor replicas
* both replica currents meet at vocm and cancel, so vocm only carries their mismatch
* vgp and vgn need 1 to 2 ms after power-up, because about 1.4 na charges the replica gates, and they approach from the high-resistance side
xreplica_n vgn vocm vss pr_replica_n
xreplica_p vgp vocm pr_replica_p

* wire load
cw_ibias ibias vss 5f
cw_reference reference vss 3f
cw_vbn vbn vss 40f
cw_vbp vbp vss 40f
cw_vgp vgp vss 30f
cw_vgn vgn vss 30f
cw_vocm vocm vss 10f
cw_vsmall_p vsmall_p vss 3f
cw_vsmall_n vsmall_n vss 3f

.ends
