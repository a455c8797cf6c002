wta tail local loop gain and phase margin
.include ../circuits/ota_input.spice
.include ../circuits/wta_tail_n.spice
.include ../circuits/wta_tail_p.spice
.include ../circuits/class_ab_out.spice

.subckt stage vdd vss vinp vinn sn sp vbn vbp
* the class-ab mirrors load the pair drains, with the outputs held at mid-supply
xin vdd vss vinp vinn sn sp dna dnb dpa dpb ota_input
xtn vdd vss vinp vinn sn vbp vdd wta_tail_n
xtp vdd vss vinp vinn sp vbn vss wta_tail_p
xout vdd vss dna dnb dpa dpb outp outn casp casn vbp class_ab_out
voutp outp vss 0.9
voutn outn vss 0.9
.include loop_tail_loads.spice
.ends

vdd vdd 0 {vdd}
* bias units
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 0.5u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn vdd vbn 0.5u

* inputs: quiescent, and a differential step for each tail
vq vq 0 0.9
vhn vhn 0 0.9
vln vln 0 0.9
vhp vhp 0 0.9
vlp vlp 0 0.9

* the loop closes inside the tail cell, so it is not cut. copy b of each case has
* its active driver gate held at ac ground by 1 f, and blackman's relation at the
* tail node gives t = z(b)/z(a) - 1. only the active y is held at peak, because the
* losing follower is in triode and would short the tail node. note that the deck
* reaches into the cells by their internal names (y1, y2, xda, xdb, xla, xlb)
xnqa vdd 0 vq vq snqa spnqa vbn vbp stage
xnqb vdd 0 vq vq snqb spnqb vbn vbp stage
xnpa vdd 0 vhn vln snpa spnpa vbn vbp stage
xnpb vdd 0 vhn vln snpb spnpb vbn vbp stage
xpqa vdd 0 vq vq snpqa spqa vbn vbp stage
xpqb vdd 0 vq vq snpqb spqb vbn vbp stage
xppa vdd 0 vhp vlp snppa sppa vbn vbp stage
xppb vdd 0 vhp vlp snppb sppb vbn vbp stage
cka1 xnqb.xtn.y1 0 1
cka2 xnqb.xtn.y2 0 1
ckb2 xnpb.xtn.y2 0 1
ckc1 xpqb.xtp.y1 0 1
ckc2 xpqb.xtp.y2 0 1
ckd1 xppb.xtp.y1 0 1

* unit ac current into the tail node of each copy
ia1 0 snqa dc 0 ac 1
ia2 0 snqb dc 0 ac 1
ia3 0 snpa dc 0 ac 1
ia4 0 snpb dc 0 ac 1
ia5 0 spqa dc 0 ac 1
ia6 0 spqb dc 0 ac 1
ia7 0 sppa dc 0 ac 1
ia8 0 sppb dc 0 ac 1

.control
set num_threads=1
save snqa snqb snpa snpb spqa spqb sppa sppb

* peak case: the largest step up to 0.3 v whose driver current stays at or under 17 ua
* with the active follower load still saturated, so the loop still regulates
let best_n = 0
let best_p = 0
let step = 0.02
while step < 0.301
  alter vhn dc = 0.9 + step/2
  alter vln dc = 0.9 - step/2
  alter vhp dc = 0.9 + step/2
  alter vlp dc = 0.9 - step/2
  op
  let idn = abs(@m.xnpa.xtn.xda.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xnpa.xtn.xdb.msky130_fd_pr__nfet_01v8[id])
  let idp = abs(@m.xppa.xtp.xda.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xppa.xtp.xdb.msky130_fd_pr__pfet_01v8[id])
  let hn = abs(@m.xnpa.xtn.xlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xnpa.xtn.xlb.msky130_fd_pr__pfet_01v8[vdsat])
  let hp = abs(@m.xppa.xtp.xla.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xppa.xtp.xla.msky130_fd_pr__nfet_01v8[vdsat])
  if idn le 17u and hn gt 0
    let best_n = step
  end
  if idp le 17u and hp gt 0
    let best_p = step
  end
  let step = step + 0.02
end
alter vhn dc = 0.9 + best_n/2
alter vln dc = 0.9 - best_n/2
alter vhp dc = 0.9 + best_p/2
alter vlp dc = 0.9 - best_p/2
op
let idn = abs(@m.xnpa.xtn.xda.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xnpa.xtn.xdb.msky130_fd_pr__nfet_01v8[id])
let idp = abs(@m.xppa.xtp.xda.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xppa.xtp.xdb.msky130_fd_pr__pfet_01v8[id])
let tail_n_peak_ua = idn*1e6
let tail_p_peak_ua = idp*1e6
let step_n_mv = best_n*1e3
let step_p_mv = best_p*1e3
echo "step_n_mv = $&step_n_mv"
echo "step_p_mv = $&step_p_mv"
echo "tail_n_peak_ua = $&tail_n_peak_ua"
echo "tail_p_peak_ua = $&tail_p_peak_ua"

ac dec 40 1k 10g
let tnq = v(snqb)/v(snqa) - 1
let tnp = v(snpb)/v(snpa) - 1
let tpq = v(spqb)/v(spqa) - 1
let tpp = v(sppb)/v(sppa) - 1

* phase margin at the first fall of |t| through 1, or none
let pm = vector(4)
let found = vector(4)
let c = 0
while c < 4
  if c = 0
    let t = tnq
  end
  if c = 1
    let t = tnp
  end
  if c = 2
    let t = tpq
  end
  if c = 3
    let t = tpp
  end
  let m = mag(t)
  let ph = cph(t)*180/pi
  let found[c] = 0
  let k = 1
  while k < length(m)
    if found[c] = 0 and m[k-1] ge 1 and m[k] lt 1
      let x = (m[k-1] - 1)/(m[k-1] - m[k])
      let pm[c] = 180 + ph[k-1] + x*(ph[k] - ph[k-1])
      let found[c] = 1
    end
    let k = k + 1
  end
  let c = c + 1
end
if found[0] = 1
  let pm_n_quiescent_deg = pm[0]
  echo "pm_n_quiescent_deg = $&pm_n_quiescent_deg"
else
  echo "wta_tail_n quiescent: no unity-gain crossing"
end
if found[1] = 1
  let pm_n_peak_deg = pm[1]
  echo "pm_n_peak_deg = $&pm_n_peak_deg"
else
  echo "wta_tail_n peak: no unity-gain crossing"
end
if found[2] = 1
  let pm_p_quiescent_deg = pm[2]
  echo "pm_p_quiescent_deg = $&pm_p_quiescent_deg"
else
  echo "wta_tail_p quiescent: no unity-gain crossing"
end
if found[3] = 1
  let pm_p_peak_deg = pm[3]
  echo "pm_p_peak_deg = $&pm_p_peak_deg"
else
  echo "wta_tail_p peak: no unity-gain crossing"
end

* a case without a crossing leaves the figure unprinted, so the row cannot pass on the other case alone
if found[0] = 1 and found[1] = 1
  let pm_tail_n_deg = pm[0]
  if pm[1] lt pm_tail_n_deg
    let pm_tail_n_deg = pm[1]
  end
  echo "pm_tail_n_deg = $&pm_tail_n_deg"
else
  echo "wta_tail_n: a case has no unity-gain crossing"
end
if found[2] = 1 and found[3] = 1
  let pm_tail_p_deg = pm[2]
  if pm[3] lt pm_tail_p_deg
    let pm_tail_p_deg = pm[3]
  end
  echo "pm_tail_p_deg = $&pm_tail_p_deg"
else
  echo "wta_tail_p: a case has no unity-gain crossing"
end
.endc
.end
