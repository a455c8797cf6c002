pipvane model, element current into the OTA inputs under a chopped input, inputs held
.include cells.spice
.include levels.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist
xdut vdd 0 inp inn vinp vinn outp outn 0 vgp vgn vocm feedback_net

* chopper phase: zero until 5 us, then +1 and -1 for 16 us each with 50 ns edges
vphase phase 0 pwl(0 0 5u 0 5.05u 1 21u 1 21.05u -1 37u -1 37.05u 1 r=5.05u)

* the pins and outputs that the ota's virtual ground would give for a dc input input_dm, so
* that each held ota input takes no charge from its cin and cf together and its source
* carries only the elements' current
.param input_dm=0.025
vpins pins 0 0.9
vouts outs 0 {out_cm}
einp inp pins phase 0 {input_dm / 2}
einn inn pins phase 0 {-input_dm / 2}
eoutp outp outs phase 0 {2 * input_dm}
eoutn outn outs phase 0 {-2 * input_dm}
vvinp vinp 0 0.86
vvinn vinn 0 0.86

.control
set num_threads=1

* the stacks' inner nodes take some 0.3 ms to settle into the chopped state, and the current
* is averaged over the 9 whole periods after that
option abstol=1e-16 chgtol=1e-20 reltol=1e-4 vntol=1e-8
save i(vvinp) i(vvinn)
foreach drive 0.0125 0.025 0.05
  alterparam input_dm = $drive
  reset
  foreach level 0.81 0.84 0.87 0.90 0.93
    alter vvinp dc = $level
    alter vvinn dc = $level
    tran 0.1u 0.62m 0 0.5u
    meas tran into_p avg i(vvinp) from=325.05u to=613.05u
    meas tran into_n avg i(vvinn) from=325.05u to=613.05u
    let current = (into_p + into_n) / 2
    echo "element $drive $level $&current" >> chop_element.txt
  end
end
.endc
.end
