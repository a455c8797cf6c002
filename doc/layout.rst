OTA core layout
===============

The OTA core (ota_core) is drawn in Magic from the kit's device generators by the Tcl scripts in layout/. ``make layout`` builds it into build/layout, and nothing that it generates is committed. Each region of the core is a piece with a script of its own, and layout/ota_core.tcl places the pieces and wires them together on fixed tracks, with no router. The steps that every piece shares (rectangles, vias, tap rings and the generator cells) are in layout/draw.tcl.

.. image:: ota_core_layout.png

The picture is drawn from the GDS by ``make layout-png``.

Floorplan
---------

The core is about 292 um wide and 140 um tall. Its bounding box is 41,056 um2 in the ota_core configuration's signoff run on the layout of commit 0733b2e, against 40,719 um2 before the enable switches were added. The difference is the channel tracks of en and en_b, 2.4 um of width, because the switches lie within the height that the channel's bridges already take. The pieces form one column from vdd down, with a routing channel to its right and the sense resistors and capacitors beyond the channel.

.. list-table::
   :header-rows: 1

   * - Piece
     - Contents
     - Size (um)
     - Lower left (um)
   * - mirror_p
     - class-AB source mirrors, CMFB source half and fold mirror, WTA tail loads, PMOS tail drivers and their enable switch, cascode bias source
     - 126.9 x 28.0
     - (0, 96.5)
   * - input_array
     - PMOS input array above the NMOS input array, each holding its tail's followers
     - 57.5 x 48.6
     - (69.4, 43.9)
   * - mirror_n
     - CMFB error array, class-AB sink mirrors and cascodes, CMFB sink half and tail drivers, NMOS tail drivers, enable switches of the NMOS and CMFB tails, PMOS tail loads, cascode bias diode
     - 126.9 x 45.3
     - (0, -5.4)
   * - sense_caps
     - the twelve sense resistor serpentines and the eight MIM capacitors
     - 105.3 x 123.3
     - (187.2, 0)

Every piece brings its ports to one edge as metal3 pins. In the channel each net has a vertical metal2 track, 0.6 um wide at a 1.2 um pitch (3 um for vdd and vss), and each pin reaches its track by a straight metal3 stub. The column's pins reach a left set of tracks and sense_caps' pins a right set, so that no stub from one side can cross one from the other. A net on both sides is joined by a metal3 bridge below the pieces. The script stops with an error if two stubs of different nets would meet, and ``make layout`` then fails and prints that error. The core's ports are labelled on their tracks.

Enable switches
---------------

Power-down opens a switch between the drivers' sources and the supply in each of the three WTA tails. The two drivers of a tail are mirror images on either side of the axis, 42 to 75 um apart, so a single switch could sit beside only one of them. Each switch is therefore drawn in two halves of half its width, one beside each driver. The source of each driver drops on metal1 straight onto the drain of its own half, through 0.3 to 1.1 um of wire and no via. A metal2 link joins the drains of the two halves, as the schematic has one drain node, and LVS merges the halves into the schematic's device.

.. list-table::
   :header-rows: 1

   * - Switch
     - Schematic device
     - Drawn as
     - Place
   * - NMOS input tail (xtailn)
     - nfet_01v8 8/0.15
     - two 4/0.15 units, gate contacts facing down
     - mirror_n, below the tail drivers, where the p-tap ring is extended 5.3 um down and its former bottom side is kept as a rung
   * - CMFB tail (xcmfb.xtail)
     - nfet_01v8 8/0.15
     - two 4/0.15 units
     - mirror_n, above the tail drivers
   * - PMOS input tail (xtailp)
     - pfet_01v8 24/0.15
     - two groups of three 4/0.15 units, gate contacts facing down, drains joined by a metal1 bar
     - mirror_p, below the tail drivers

The links are 0.32 um wide and 42 to 76 um long, about 17 to 30 ohm at metal2's 0.125 ohm/sq. When one driver takes the whole slew current, the far half carries part of it through the link, which adds about a quarter of the link's resistance to the switch's on-resistance. These resistances are estimates, because extraction is capacitance only.

en reaches the gates of the four NMOS halves on two metal2 buses, one below the lower halves and one midway between the outp and outn buses, so that it couples equally to both outputs. It turns in a column of its own to its pin. en_b runs on a metal2 bus below the PMOS halves and rises on metal3 over the end dummy of the class-AB source mirror to its pin, because the turn columns of mirror_p leave no room for another column before the pin edge. In the channel, en and en_b take the first two tracks, so that their stubs are short and run beside no stub of a pair.

On the layout of commit 0733b2e, ``signoff sim signoff/pipvane.toml slew loop_dm --corner ss_cold`` gave the figures below, with the OTA core extracted and the other blocks as schematics. The datasheet's run on the layout before the switches gave a slew rate of 0.689 V/us at ss_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
   * - slew (V/us)
     - 0.680
   * - tail_settle (us)
     - 2.215
   * - pm_dm (deg)
     - 87.1
   * - pm_settle (deg)
     - 66.3
   * - pm_hold (deg)
     - 79.0

Matching
--------

.. list-table::
   :header-rows: 1

   * - Array
     - Units
     - Pattern
   * - NMOS input array
     - 16 pair units (A on vinp, B on vinn) and 4 tail followers (C, D), nfet_01v8 40/0.5 drawn as 4 fingers of 10 um, one p-tap ring
     - two rows, XABABCDABABX over XBABADCBABAX (X a dummy), so A, B, C and D share the array's centroid
   * - PMOS input array
     - 8 pair units (E, F) and 2 tail followers (G, H), pfet_01v8_lvt 25/1 drawn as 4 fingers, an n-well and ring of their own
     - two rows, XEFGEFX over XFEHFEX, E and F common-centroid, G and H mirror images about the centre
   * - CMFB error array
     - 4 pair units and 4 tail followers, nfet_01v8 40/0.5 in one diffusion
     - ABCDDCBA, common-centroid
   * - class-AB mirrors
     - 2 diode and 3 output units a side, lvt 12/8 (source) and lvt 2/16 (sink)
     - ODODO interdigitated at 2:3 with dummies at the ends, the outn side the mirror image of the outp side
   * - CMFB source and sink halves
     - diode, 2 outp and 2 outn units, lvt 6/8 (source) and lvt 4/16 (sink)
     - PNRPN and PNFPN, so that the outp and outn units alternate
   * - sense resistors
     - twelve res_xhigh_po 0.35 um serpentines of six fingers, each extracting at 677.99 um
     - p and n pieces interleaved (p1 n6 p2 n5 ... p6 n1), a dummy strip at each end, one p-tap ring

In each piece of the column the outp and outn halves are mirror images about the piece's vertical centre line, which mirror_p and mirror_n share, and in sense_caps the p and n resistors mirror each other about the array's centre line and each capacitor pair about the capacitor block's. Each pair of nets (vinp and vinn, outp and outn, dna and dnb, dpa and dpb, the tail nodes) is wired to its pins with equal lengths. The CMFB source and sink units alternate but are not exactly common-centroid, because one diode unit sits among four output units. The p3 to p4 and n3 to n4 links cross at the resistor array's centre, where their metal1 drops differ by 2 um.

Parasitic capacitance
---------------------

Extraction is capacitance only. In the ota_core signoff run on the layout of commit 0733b2e, the extracted netlist carries 2,331 fF of wiring capacitance in all, against 2,238 fF before the enable switches. The nets that matter most are listed below from that run, each as the sum of its capacitance to ground and to other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - vinp, vinn (OTA inputs)
     - 107.9, 108.7
   * - outp, outn (OTA outputs)
     - 97.6, 99.9
   * - sensep, sensen (CMFB sense taps)
     - 47.1, 46.5
   * - sn, sp (tail nodes)
     - 175.2, 87.1
   * - xtailn_y1, xtailn_y2 (NMOS WTA tail)
     - 140.1, 141.5
   * - xtailp_y1, xtailp_y2 (PMOS WTA tail)
     - 126.8, 126.8
   * - dna, dnb (NMOS pair drains)
     - 132.7, 132.5
   * - dpa, dpb (PMOS pair drains)
     - 75.8, 77.3
   * - casp, casn (sink cascode sources)
     - 18.1, 18.3
   * - xtailn_driver, xcmfb_xtail_driver, xtailp_driver (enable switch drains)
     - 9.4, 12.7, 26.6
   * - en, en_b
     - 27.6, 19.5

Against the layout before the switches, outp and outn gained 2.6 and 2.7 fF, mostly from the en bus between them, and every other net above gained at most 1.6 fF. The two nets of each pair gained within 0.3 fF of each other.

The input parasitic adds to the input stage's own gate capacitance, which sets the feedback factor. In ``signoff sim`` runs of the ac bench at tt, ss_cold and ff_hot on the layout before the switches, the 1 kHz gain was 3.9857 to 3.9904 V/V on the schematic with estimated wire loads and 3.9853 to 3.9900 V/V with the extracted core.

The tail loop bench takes the extracted figures of the tail, WTA, drain and cascode nodes as its loads. They were read from ``signoff extract signoff/ota_core.toml ota_core`` on 2026-12-25, on the layout of commit 5a4e3fe before the switches, and each node's total lies within 1.6 fF of its figure in the table above. Each coupling above 5 fF among these nodes is a capacitor between the two nets, and the rest of each net's capacitance goes to ground. The largest couplings, from that extraction, are listed below.

.. list-table::
   :header-rows: 1

   * - Nets
     - fF
   * - xtailn_y1 to xtailn_y2
     - 23.8
   * - xtailp_y1 to xtailp_y2
     - 38.7
   * - sn to dna, sn to dnb
     - 40.0, 39.1
   * - sn to xtailn_y1, sn to xtailn_y2
     - 14.2, 13.0
   * - xtailn_y2 to xtailp_y1
     - 12.7
   * - sn to xtailp_y2
     - 8.5

The y nodes carry the tail loop's dominant pole, so the extracted loads lower its crossover and raise its phase margin. The table gives ``signoff sim signoff/pipvane.toml loop_tail`` at each corner on 2026-12-25, before the enable switches, with the earlier wire estimates (3 fF on each y node, 25 fF on sn and sp, 15 fF on the drains) and with the extracted loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Loads
     - tt
     - ss_cold
     - ff_hot
   * - pm_tail_n (deg)
     - wire estimates
     - 81.9
     - 81.6
     - 82.3
   * - pm_tail_n (deg)
     - extracted
     - 84.3
     - 83.9
     - 84.9
   * - pm_tail_p (deg)
     - wire estimates
     - 86.3
     - 89.8
     - 78.4
   * - pm_tail_p (deg)
     - extracted
     - 87.9
     - 90.8
     - 85.4

Checks
------

``signoff run signoff/ota_core.toml`` runs the kit's KLayout DRC deck and Magic's full DRC rules (zero errors), LVS by Magic and netgen, capacitance extraction, and the differential loop's phase margin with the extracted core in the whole circuit (row core_pm_dm). signoff/pipvane.toml simulates every row of the front end on the extracted core, while input_chopper, output_chopper, chop_drive, feedback_net and bias_dist stay schematic. Antenna and density rules are not run. The tail loop bench (loop_tail) builds its own stage from the schematic blocks with the extracted loads given above, so its rows are schematic figures with extracted wire loads, and the tail's stability on the whole extracted core is held by the row tail_settle of the slew bench.

The ota_core signoff run on the layout of commit 0733b2e ended SIGNOFF PASS with the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in either deck
   * - lvs
     - 109 devices and 13 ports match
   * - pex
     - 2,331 fF of wiring
   * - core_pm_dm (deg)
     - 85.0 at tt, 87.1 at ss_cold, 84.1 at ff_hot
   * - faults
     - follower_on_wrong_input caught by LVS
