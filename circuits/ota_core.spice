.include ota_input.spice
.include wta_tail_n.spice
.include wta_tail_p.spice
.include class_ab_out.spice
.include cmfb.spice

* sensep and sensen are the cmfb's kelvin taps, joined to outp and outn at the pins
.subckt ota_core vdd vss vinp vinn outp outn sensep sensen vocm vbn vbp en en_b
xinput vdd vss vinp vinn sn sp dna dnb dpa dpb ota_input
xtailn vdd vss vinp vinn sn vbp en wta_tail_n
xtailp vdd vss vinp vinn sp vbn en_b wta_tail_p
xout vdd vss dna dnb dpa dpb outp outn casp casn vbp class_ab_out
xcmfb vdd vss outp outn casp casn sensep sensen vocm vbn vbp en cmfb

.ends ota_core
