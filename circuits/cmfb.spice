.subckt cmfb vdd vss outp outn sensep sensen vocm vbn vbp

* vbp is not used. with its gates at 0.9 v a pmos error pair runs out of headroom at ss_cold,
* so one nmos pair steers both halves and the sink half is folded.

* common-mode sense, from kelvin taps that the top level joins to the outputs
xrp1 sensep rp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrp2 rp1 rp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrp3 rp2 rp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrp4 rp3 rp4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrp5 rp4 rp5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrp6 rp5 sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrn1 sensen rn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrn2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrn3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrn4 rn3 rn4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrn5 rn4 rn5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xrn6 rn5 sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=678  $ 5 mohm piece, six in series make 30 mohm
xcp sense sensep sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pf, cm loop zero, bottom plate on the low-impedance output
xcn sense sensen sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pf, cm loop zero, bottom plate on the low-impedance output

* error pair
xm1 dsense sense tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt for tail headroom, long for a slow cm loop
xm2 dref vocm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt for tail headroom, long for a slow cm loop
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 0.5 ua
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 0.5 ua

* source half
xmpr dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt diode leaves the pair drain room at ss_cold
xmpsp1 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsp2 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsp3 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsp4 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsp5 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsn1 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsn2 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsn3 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsn4 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source
xmpsn5 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, five give 5 ua of start-up source

* sink half
xmpf dsense dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same unit as the source diode
xmpm fold dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one to one into the sink diode
xmnf fold fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 16 um long for low flicker at the outputs
xmnsp1 outp fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsp2 outp fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsp3 outp fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsp4 outp fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsp5 outp fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsn1 outn fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsn2 outn fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsn3 outn fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsn4 outn fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink
xmnsn5 outn fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode unit repeated, five give 5 ua of start-up sink

* wire load
cw_sense sense vss 5f
cw_rp1 rp1 vss 2f
cw_rp2 rp2 vss 2f
cw_rp3 rp3 vss 2f
cw_rp4 rp4 vss 2f
cw_rp5 rp5 vss 2f
cw_rn1 rn1 vss 2f
cw_rn2 rn2 vss 2f
cw_rn3 rn3 vss 2f
cw_rn4 rn4 vss 2f
cw_rn5 rn5 vss 2f
cw_tail tail vss 3f
cw_dref dref vss 5f
cw_dsense dsense vss 3f
cw_fold fold vss 5f
.ends cmfb
