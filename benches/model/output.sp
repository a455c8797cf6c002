pipvane model, the output chopper straight with its 10 pF loads, driven from the ota side
.include cells.spice
.include levels.spice

vdd vdd 0 {vdd}
votap otap 0 dc {out_cm} ac 1
votan otan 0 dc {out_cm}
clp outp 0 10p
cln outn 0 10p
xdut vdd 0 otap otan outp outn vdd 0 output_chopper

.control
set num_threads=1
save i(votap)
ac dec 10 1k 100k
wrdata output_ac.txt i(votap)
.endc
.end
