.include ota_core.spice
.include input_chopper.spice
.include feedback_net.spice
.include bias_dist.spice

* the input chopper is static in this mode: the straight pair always conducts and the
* crossed pair joins it while fast_settle is high, so the cin arrays sit at the pins' mid-point
.subckt pipvane_afe vdd vss inp inn outp outn vocm ibias fast_settle
xchop vdd vss inp inn cinp cinn vdd fast_settle input_chopper
xcore vdd vss vinp vinn outp outn outp outn vocm vbn vbp ota_core
xfeedback vdd vss cinp cinn vinp vinn outp outn fast_settle vgp vgn vocm feedback_net
xbias vdd vss ibias vocm vbn vbp vgp vgn bias_dist

* wire estimates of the top-level routes
cw_cinp cinp vss 10f
cw_cinn cinn vss 10f
cw_vinp vinp vss 15f
cw_vinn vinn vss 15f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vgp vgp vss 15f
cw_vgn vgn vss 15f
.ends pipvane_afe
