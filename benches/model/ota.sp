pipvane model, ota core open loop with its outputs held
.include cells.spice
.include levels.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 1u
vcm vocm 0 0.9

* differential drive of the inputs and of the outputs about the closed loop's common modes
vid did 0 dc 0 ac 0
vod dod 0 dc 0 ac 0
vicm icm 0 {in_cm}
vocm_hold ocm 0 {out_cm}
einp vinp icm did 0 0.5
einn vinn icm did 0 -0.5
eoutp drivep ocm dod 0 0.5
eoutn driven ocm dod 0 -0.5

* ammeters on the output pins and the cmfb's sense taps
vmp drivep outp dc 0
vmn driven outn dc 0
vsp drivep sensep dc 0
vsn driven sensen dc 0
vmi vinp vinp_core dc 0

xcore vdd 0 vinp_core vinn outp outn sensep sensen vocm vbn vbp vdd 0 ota_core
xbias vdd 0 ibias vocm vbn vbp vgp vgn vdd 0 bias_dist

* the ota needs neither pseudo-resistor gate line, and their nanoampere replica nodes
* can make every sweep point fall back to gmin stepping, so both are held near their level
vhold_gp vgp 0 0.3
vhold_gn vgn 0 1.3
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f

* differential short-circuit output current, for the noise run
hp half 0 vmp -0.5
hn current half vmn 0.5

.control
set num_threads=1

* the sense resistors' body model has false solutions at kilovolts, so every node gets
* 1e16 ohm to ground, as in the closed-loop benches
option rshunt=1e16
op
print i(vmp) i(vmn) i(vsp) i(vsn) > ota_op.txt

* the noise run comes first, because a save list leaves it nothing to write
alter @vid[acmag] = 1
noise v(current) vid dec 40 100 25k 1
setplot previous
wrdata ota_noise.txt inoise_spectrum
alter @vid[acmag] = 0

save i(vmp) i(vmn) i(vsp) i(vsn) i(vmi)

dc vid -0.4 0.4 0.002
wrdata ota_input_sweep.txt i(vmp) i(vmn) i(vsp) i(vsn)
dc vod -1.3 1.3 0.01
wrdata ota_output_sweep.txt i(vmp) i(vmn) i(vsp) i(vsn)

alter @vid[acmag] = 1
ac dec 20 0.1 10meg
wrdata ota_ac_input.txt i(vmp) i(vmn) i(vsp) i(vsn) i(vmi)
alter @vid[acmag] = 0
alter @vod[acmag] = 1
ac dec 20 0.1 10meg
wrdata ota_ac_output.txt i(vmp) i(vmn) i(vsp) i(vsn)
.endc
.end
