.subckt feedback_net vdd vss inp inn vinp vinn outp outn fast_settle vgp vgn vocm

* input capacitors
* every capacitor is the same 1.25 pf unit (25 um square after the kit's 0.15 um growth), so cin/cf is 8/2 by count
* the bottom plate c1 goes on the driven side because it carries the substrate parasitic
xcin_p1 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p2 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p3 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p4 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p5 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p6 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p7 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_p8 vinp inp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n1 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n2 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n3 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n4 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n5 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n6 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n7 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf
xcin_n8 vinn inn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of eight for 10 pf

* feedback capacitors
xcf_p1 vinp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of two for 2.5 pf
xcf_p2 vinp outn sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of two for 2.5 pf
xcf_n1 vinn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of two for 2.5 pf
xcf_n2 vinn outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one of two for 2.5 pf

* pseudo-resistors
* a gate-biased pmos stack on the amplifier input in series with an nmos stack on the output
* whichever stack has the quiet end as its source saturates, so the current stays at a few pa either way at full swing
* each pmos stack sits in a well of its own on vocm, not on its ota input, because the well leaks
* about 2.8 pa to the substrate at 85 c, which would pull an input held only by its element tens of mv down
xpr_p_p1 pr_p_p1 vgp vinp vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four against 160 replica units
xpr_p_p2 pr_p_p2 vgp pr_p_p1 vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_p_p3 pr_p_p3 vgp pr_p_p2 vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_p_p4 pr_p_mid vgp pr_p_p3 vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_p_n1 pr_p_n1 vgn pr_p_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four against 40 replica units, lvt like the replica
xpr_p_n2 pr_p_n2 vgn pr_p_n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_p_n3 pr_p_n3 vgn pr_p_n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_p_n4 outn vgn pr_p_n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_n_p1 pr_n_p1 vgp vinn vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four against 160 replica units
xpr_n_p2 pr_n_p2 vgp pr_n_p1 vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_n_p3 pr_n_p3 vgp pr_n_p2 vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_n_p4 pr_n_mid vgp pr_n_p3 vocm sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_n_n1 pr_n_n1 vgn pr_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four against 40 replica units, lvt like the replica
xpr_n_n2 pr_n_n2 vgn pr_n_n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_n_n3 pr_n_n3 vgn pr_n_n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four
xpr_n_n4 outp vgn pr_n_n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four

* fast settle switches
xsettle_pn settle_p fast_settle vinp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to conduct near 0.9 v at ss, l=0.5 for low leakage
xsettle_pp settle_p settle_b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts where the nmos drops out, near 1 v
xsettle_nn settle_n fast_settle vinn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to conduct near 0.9 v at ss, l=0.5 for low leakage
xsettle_np settle_n settle_b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts where the nmos drops out, near 1 v

* settle resistors
* 300 kohm in series with each gate keeps the feedback factor near cf/(cin + cf) above
* 50 khz with fast_settle high, so that loop crosses over where the normal one does.
* a bare gate raised it towards 1, and the margin fell to 46 degrees at ff, 85 c and 1.62 v.
* the charging time of cin + cf + cp stays near 5 us
xsettle_rp outn settle_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
xsettle_rn outp settle_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=40

* switch drive
xinvert_n settle_b fast_settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
xinvert_p settle_b fast_settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, drives two gates

* wire load
* the driven nodes also carry the bottom plates, about 20 ff a unit, which the kit's capacitor model leaves out
cw_inp inp vss 180f
cw_inn inn vss 180f
cw_vinp vinp vss 15f
cw_vinn vinn vss 15f
cw_outp outp vss 60f
cw_outn outn vss 60f
cw_pr_p_mid pr_p_mid vss 2f
cw_pr_n_mid pr_n_mid vss 2f
cw_fast_settle fast_settle vss 10f
cw_settle_b settle_b vss 5f
cw_settle_p settle_p vss 2f
cw_settle_n settle_n vss 2f
cw_vgp vgp vss 20f
cw_vgn vgn vss 20f

.ends
