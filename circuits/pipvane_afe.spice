.include ota_core.spice
.include input_chopper.spice
.include output_chopper.spice
.include chop_drive.spice
.include feedback_net.spice
.include bias_dist.spice

* chop and hold come from the control logic and are low in the normal mode, where both
* choppers stay straight and the crossed input pair joins only while fast_settle is high
.subckt pipvane_afe vdd vss inp inn outp outn vocm ibias fast_settle chop hold enable
xdrive vdd vss chop hold fast_settle enable in_straight in_cross out_straight out_cross en en_b chop_drive
xchop vdd vss inp inn cinp cinn in_straight in_cross input_chopper
xcore vdd vss vinp vinn otap otan otap otan vocm vbn vbp en en_b ota_core
xfeedback vdd vss cinp cinn vinp vinn otap otan fast_settle vgp vgn vocm feedback_net
xoutput vdd vss otap otan outp outn out_straight out_cross output_chopper
xbias vdd vss ibias vocm vbn vbp vgp vgn en en_b bias_dist

* wire estimates of the top-level routes
cw_cinp cinp vss 10f
cw_cinn cinn vss 10f
cw_vinp vinp vss 15f
cw_vinn vinn vss 15f
cw_otap otap vss 30f
cw_otan otan vss 30f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vgp vgp vss 15f
cw_vgn vgn vss 15f
cw_in_straight in_straight vss 10f
cw_in_cross in_cross vss 10f
cw_out_straight out_straight vss 10f
cw_out_cross out_cross vss 10f
cw_en en vss 20f
cw_en_b en_b vss 20f
.ends pipvane_afe
