* the drawn core carries its own parasitics, so the tail loop bench, which builds its stage
* from the schematic blocks, keeps these wire estimates itself
cw_sn sn vss 25f
cw_sp sp vss 25f
cw_dna dna vss 15f
cw_dnb dnb vss 15f
cw_dpa dpa vss 15f
cw_dpb dpb vss 15f
cw_casp casp vss 3f
cw_casn casn vss 3f
cw_tn_y1 xtn.y1 vss 3f
cw_tn_y2 xtn.y2 vss 3f
cw_tp_y1 xtp.y1 vss 3f
cw_tp_y2 xtp.y2 vss 3f
