.subckt cmfb vdd vss outp outn sinkp sinkn sensep sensen vocm vbn vbp en

* one nmos pair steers both halves and the sink half is folded, because a pmos error pair
* with its gates at 0.9 v runs out of headroom at ss_cold. vbn is not used here.

* common-mode sense, from kelvin taps that the top level joins to the outputs
* six 5 mohm pieces a side make 30 mohm, each at the length that the
* kit's serpentine generator draws. the caps put the cm loop zero near the crossover,
* with the bottom plate on the low-impedance output
xrp1 sensep rp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrp2 rp1 rp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrp3 rp2 rp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrp4 rp3 rp4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrp5 rp4 rp5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrp6 rp5 sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrn1 sensen rn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrn2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrn3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrn4 rn3 rn4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrn5 rn4 rn5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xrn6 rn5 sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=677.99
xcp sense sensep sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn sense sensen sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error pair
* the pair takes the input stage's own wta tail, so its current grows with the cm error.
* a fixed tail runs out of sink authority when the outputs start near vdd: with fast_settle
* high the ota inputs follow them above the nmos pair's range and the pair pours current
* into the source mirrors.
* each unit matches a tail follower, so each side idles at 0.5 ua
xm1a dsense sense tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm1b dsense sense tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2a dref vocm tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2b dref vocm tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wta_tail_n is read once, by ota_core, which holds this block
xtail vdd vss sense vocm tail vbp en wta_tail_n

* source half
* one diode unit and two output units an output, 1 ua at idle. the wta tail gives the
* authority. 6/8 lvt stays saturated at the 1.2 v peak from 1.62 v and 85 c, where the
* first 1/8 units went into triode and set the distortion at low supply
xmpr dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpsp1 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpsp2 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpsn1 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpsn2 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink half
* the fold mirror is short and wide, so it can carry tens of ua when the outputs start near vdd.
* the fold diode and sink units are lvt 4/16 in strong inversion for low flicker noise. the
* sink units drain into the class-ab cascodes through sinkp and sinkn, and at full gate drive
* they still pull the outputs down from vdd through them
xmpf dsense dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm fold dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf fold fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsp1 sinkp fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsp2 sinkp fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsn1 sinkn fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsn2 sinkn fold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmfb
