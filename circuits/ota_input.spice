.subckt ota_input vdd vss vinp vinn sn sp dna dnb dpa dpb

* nmos pair
* 8 units of 40/0.5 a side. the 320 um2 area sets the flicker noise, and the
* width keeps 2 ua in weak inversion for the most gm per ua
xna1 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna2 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna3 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna4 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna5 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna6 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna7 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xna8 dna vinp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb1 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb2 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb3 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb4 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb5 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb6 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb7 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb8 dnb vinn sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* lvt pmos pair
* 4 units of 25/1 a side. at l=1 the pair and its tail followers keep the 4:1 current
* ratio against their different drain voltages, so the pmos pair carries what the
* nmos pair does at every corner and the cmfb has little to absorb
xpa1 dpa vinp sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpa2 dpa vinp sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpa3 dpa vinp sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpa4 dpa vinp sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpb1 dpb vinn sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpb2 dpb vinn sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpb3 dpb vinn sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpb4 dpb vinn sp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends
