.include ota_core.spice
.include feedback_net.spice
.include bias_dist.spice

.subckt pipvane_afe vdd vss inp inn outp outn vocm ibias fast_settle
xcore vdd vss vinp vinn outp outn outp outn vocm vbn vbp ota_core
xfeedback vdd vss inp inn vinp vinn outp outn fast_settle vgp vgn feedback_net
xbias vdd vss ibias vocm vbn vbp vgp vgn bias_dist

* wire estimates of the top-level routes
cw_vinp vinp vss 15f
cw_vinn vinn vss 15f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vgp vgp vss 15f
cw_vgn vgn vss 15f
.ends pipvane_afe
