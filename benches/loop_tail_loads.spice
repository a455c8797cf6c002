* the drawn core carries its own parasitics, so the tail loop bench, which builds its stage
* from the schematic blocks, takes the core's extracted wire capacitance here
* signoff extract signoff/ota_core.toml ota_core, 2026-12-25, on the layout of commit 5a4e3fe
* couplings under 5 fF, and those to nets that are ac ground in this stage or absent from it
* (supplies, inputs, outputs, bias lines, cmfb), are lumped into each node's load to vss

* to vss
cw_sn sn vss 59.8f
cw_sp sp vss 60.2f
cw_dna dna vss 72.4f
cw_dnb dnb vss 73.1f
cw_dpa dpa vss 45.4f
cw_dpb dpb vss 47.4f
cw_casp casp vss 18.1f
cw_casn casn vss 18.2f
cw_tn_y1 xtn.y1 vss 95.3f
cw_tn_y2 xtn.y2 vss 84.9f
cw_tp_y1 xtp.y1 vss 69.1f
cw_tp_y2 xtp.y2 vss 73.0f

* couplings
cc_dna_sn dna sn 40.0f
cc_dnb_sn dnb sn 39.1f
cc_tp_y1_tp_y2 xtp.y1 xtp.y2 38.7f
cc_tn_y1_tn_y2 xtn.y1 xtn.y2 23.8f
cc_sn_tn_y1 sn xtn.y1 14.2f
cc_dna_dnb dna dnb 14.2f
cc_dpa_sp dpa sp 13.4f
cc_sn_tn_y2 sn xtn.y2 13.0f
cc_dpb_sp dpb sp 12.8f
cc_tn_y2_tp_y1 xtn.y2 xtp.y1 12.7f
cc_dpa_dpb dpa dpb 11.1f
cc_sn_tp_y2 sn xtp.y2 8.5f
cc_dnb_tn_y2 dnb xtn.y2 5.5f
cc_dpb_tp_y2 dpb xtp.y2 5.3f
cc_dpa_tp_y1 dpa xtp.y1 5.2f
cc_dna_tn_y1 dna xtn.y1 5.2f
