.subckt class_ab_out vdd vss dna dnb dpa dpb outp outn

* outp source
xmpda1 dna dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit, lvt keeps dna above 0.65 v at ss_cold, w=4 keeps the output v_sd,sat small at the 1.2 v peak from 1.62 v
xmpda2 dna dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit, lvt keeps dna above 0.65 v at ss_cold, w=4 keeps the output v_sd,sat small at the 1.2 v peak from 1.62 v
xmpoa1 outp dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit repeated, three of them set the 1.5 ratio
xmpoa2 outp dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit repeated, three of them set the 1.5 ratio
xmpoa3 outp dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit repeated, three of them set the 1.5 ratio

* outp sink
xmnda1 dpa dpa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit, wide enough to hold dpa 0.3 v under the pmos pair source at ff_hot
xmnda2 dpa dpa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit, wide enough to hold dpa 0.3 v under the pmos pair source at ff_hot
xmnoa1 outp dpa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, 8 um long for output resistance, half the gds of an lvt unit
xmnoa2 outp dpa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, 8 um long for output resistance, half the gds of an lvt unit
xmnoa3 outp dpa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, 8 um long for output resistance, half the gds of an lvt unit

* outn source
xmpdb1 dnb dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit, lvt keeps dnb above 0.65 v at ss_cold, w=4 keeps the output v_sd,sat small at the 1.2 v peak from 1.62 v
xmpdb2 dnb dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit, lvt keeps dnb above 0.65 v at ss_cold, w=4 keeps the output v_sd,sat small at the 1.2 v peak from 1.62 v
xmpob1 outn dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit repeated, three of them set the 1.5 ratio
xmpob2 outn dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit repeated, three of them set the 1.5 ratio
xmpob3 outn dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit repeated, three of them set the 1.5 ratio

* outn sink
xmndb1 dpb dpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit, wide enough to hold dpa 0.3 v under the pmos pair source at ff_hot
xmndb2 dpb dpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit, wide enough to hold dpa 0.3 v under the pmos pair source at ff_hot
xmnob1 outn dpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, 8 um long for output resistance, half the gds of an lvt unit
xmnob2 outn dpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, 8 um long for output resistance, half the gds of an lvt unit
xmnob3 outn dpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode unit repeated, 8 um long for output resistance, half the gds of an lvt unit

* wire load
cw_dna dna vss 5f
cw_dnb dnb vss 5f
cw_dpa dpa vss 5f
cw_dpb dpb vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends class_ab_out
