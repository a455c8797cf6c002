.subckt class_ab_out vdd vss dna dnb dpa dpb outp outn casp casn vbp

* source mirrors
* 2 diode and 3 output units a side for the 1.5 ratio. 12/8 lvt keeps the output
* units saturated with 0.42 v of v_sd at the 1.2 v peak from 1.62 v and 85 c, where
* shorter or narrower units lose their output resistance and raise the third harmonic
xmpda1 dna dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpda2 dna dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpoa1 outp dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpoa2 outp dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpoa3 outp dna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpdb1 dnb dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpdb2 dnb dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpob1 outn dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpob2 outn dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpob3 outn dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sink mirrors
* lvt 2/16 in strong inversion: the long channel quarters their flicker noise against
* 2/8, and the low threshold holds dpa 0.3 v under the pmos pair source at ff_hot.
* the output units drain into the cascodes below
xmnda1 dpa dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnda2 dpa dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnoa1 casp dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnoa2 casp dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnoa3 casp dpa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndb1 dpb dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndb2 dpb dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnob1 casn dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnob2 casn dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnob3 casn dpb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink cascodes
* the nmos side has 0.6 v down to vss at the low peak, enough for a cascode, which
* takes the sink mirrors' conductance out of the dc gain. the cmfb sink units share
* them through casp and casn, and the width carries their 30 ua when the outputs start
* near vdd
xcasp outp vcn casp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcasn outn vcn casn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
xcasbias_p vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.5 ua bias unit
xcasbias_n vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow diode, about 0.85 v, which tracks the sink units' threshold
.ends class_ab_out
