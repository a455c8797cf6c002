* the drawn core carries its own parasitics, so the tail loop bench, which builds its stage
* from the schematic blocks, takes the core's extracted wire capacitance here
* signoff extract signoff/ota_core.toml ota_core, 2026-12-25, on the layout with the enable switches (commit 0733b2e)
* couplings under 5 fF, and those to nets that are ac ground in this stage or absent from it
* (supplies, inputs, outputs, bias lines, enable lines, cmfb), are lumped into each node's load to vss

* to vss
cw_sn sn vss 60.0f
cw_sp sp vss 60.9f
cw_dna dna vss 73.0f
cw_dnb dnb vss 73.4f
cw_dpa dpa vss 45.8f
cw_dpb dpb vss 47.8f
cw_casp casp vss 18.1f
cw_casn casn vss 18.3f
cw_tn_y1 xtn.y1 vss 96.6f
cw_tn_y2 xtn.y2 vss 86.3f
cw_tp_y1 xtp.y1 vss 69.9f
cw_tp_y2 xtp.y2 vss 74.0f
cw_tn_driver xtn.driver vss 9.4f
cw_tp_driver xtp.driver vss 26.6f

* couplings
cc_dna_sn dna sn 40.1f
cc_dnb_sn dnb sn 39.2f
cc_tp_y1_tp_y2 xtp.y1 xtp.y2 39.0f
cc_tn_y1_tn_y2 xtn.y1 xtn.y2 23.9f
cc_sn_tn_y1 sn xtn.y1 14.4f
cc_dna_dnb dna dnb 14.3f
cc_dpa_sp dpa sp 13.4f
cc_sn_tn_y2 sn xtn.y2 13.0f
cc_dpb_sp dpb sp 12.8f
cc_tn_y2_tp_y1 xtn.y2 xtp.y1 12.7f
cc_dpa_dpb dpa dpb 11.4f
cc_sn_tp_y2 sn xtp.y2 8.6f
cc_dnb_tn_y2 dnb xtn.y2 5.6f
cc_dpb_tp_y2 dpb xtp.y2 5.3f
cc_dpa_tp_y1 dpa xtp.y1 5.2f
cc_dna_tn_y1 dna xtn.y1 5.3f
