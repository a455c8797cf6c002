pipvane pseudo-resistor dc sweep, ota input end held at 0.9 v
.include ../circuits/feedback_net.spice
.include ../circuits/bias_dist.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
vfs fast_settle 0 0
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist

* the sweep moves outn, the far end of the element from vinp
vvinp vinp 0 0.9
vvinn vinn 0 0.9
vsweep outn 0 0.9
voutp outp 0 0.9
vinp inp 0 0.9
vinn inn 0 0.9
xdut vdd 0 inp inn vinp vinn outp outn fast_settle vgp vgn vocm feedback_net

.control
set num_threads=1
save i(vvinp)
dc vsweep 0.5 1.3 0.01
let current = i(vvinp)
meas dc i_low find current at=0.6
meas dc i_high find current at=1.2
meas dc i_below find current at=0.89
meas dc i_above find current at=0.91
let r_pr_gohm = 0.02 / abs(i_below - i_above) / 1e9
let i_plus_pa = abs(i_high) * 1e12
let i_minus_pa = abs(i_low) * 1e12
echo "r_pr_gohm = $&r_pr_gohm"
echo "i_plus_pa = $&i_plus_pa"
echo "i_minus_pa = $&i_minus_pa"
.endc
.end
