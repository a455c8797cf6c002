.subckt cmfb vdd vss outp outn sensep sensen vocm vbn vbp

* one nmos pair steers both halves and the sink half is folded, because a pmos error pair
* with its gates at 0.9 v runs out of headroom at ss_cold. vbn is not used here.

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
* the pair takes the input stage's own wta tail, so its current grows with the cm error.
* a fixed tail runs out of sink authority when the outputs start near vdd: with fast_settle
* high the ota inputs follow them above the nmos pair's range and the pair pours current
* into the source mirrors.
xm1a dsense sense tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same unit as the tail followers, so each side idles at 0.5 ua
xm1b dsense sense tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same unit as the tail followers, so each side idles at 0.5 ua
xm2a dref vocm tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same unit as the tail followers, so each side idles at 0.5 ua
xm2b dref vocm tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same unit as the tail followers, so each side idles at 0.5 ua
* wta_tail_n is read once, by ota_core, which holds this block
xtail vdd vss sense vocm tail vbp wta_tail_n

* source half
xmpr dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt diode leaves the pair drain room at ss_cold, long for output resistance and flicker
xmpsp1 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsp2 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsp3 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsp4 outp dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsn1 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsn2 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsn3 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmpsn4 outn dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority

* sink half
xmpf dsense dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short and wide, so the sink half can carry tens of ua when the outputs start near vdd
xmpm fold dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one to one into the sink diode
xmnf fold fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ w/l of 1/8 still sinks about 20 ua at full gate drive, 8 um long for output resistance
xmnsp1 outp fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsp2 outp fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsp3 outp fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsp4 outp fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsn1 outn fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsn2 outn fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsn3 outn fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority
xmnsn4 outn fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode unit repeated, four give 2 ua at idle for cm loop gain, the wta tail gives the authority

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
