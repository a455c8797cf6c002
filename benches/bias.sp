pipvane bias distribution into the core's unit loads
.include ../circuits/bias_dist.spice

* supply ramp from 0 V over 10 us, every node starting at 0 V
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref 0 pwl(0 0 10u {vdd})
iref ref ibias 1u
vcm vocm 0 pwl(0 0 10u 0.9)
xdut vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist

* the core's loads on each line, drains held at mid-supply
xloadn1 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn2 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn dn 0 0.9
xloadp1 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp2 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp3 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp4 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp5 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp dp 0 0.9
cwn vbn 0 60f
cwp vbp 0 60f

.control
set num_threads=1
save i(vdn) i(vdp) v(vgp) v(vgn) v(vbn) v(vbp)
tran 0.2u 3m 0 5u uic
meas tran in avg i(vdn) from=2.5m to=3m
meas tran ip avg i(vdp) from=2.5m to=3m
meas tran gp avg v(vgp) from=2.5m to=3m
meas tran gn avg v(vgn) from=2.5m to=3m
let unit_n_ua = -in / 2 * 1e6
let unit_p_ua = ip / 5 * 1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "vgp_v = $&gp"
echo "vgn_v = $&gn"
.endc
.end
