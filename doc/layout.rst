OTA core layout
===============

The OTA core (ota_core) is drawn in Magic from the kit's device generators by the Tcl scripts in layout/. ``make layout`` builds it into build/layout, and nothing that it generates is committed. Each region of the core is a piece with a script of its own, and layout/ota_core.tcl places the pieces and wires them together on fixed tracks, with no router. The steps that every piece shares (rectangles, vias, tap rings and the generator cells) are in layout/draw.tcl.

.. image:: ota_core_layout.png

Floorplan
---------

The core is about 290 um wide and 140 um tall. Its bounding box is 40,719 um2, as the ota_core configuration's signoff run reports it. The pieces form one column from vdd down, with a routing channel to its right and the sense resistors and capacitors beyond the channel.

.. list-table::
   :header-rows: 1

   * - Piece
     - Contents
     - Size (um)
     - Lower left (um)
   * - mirror_p
     - class-AB source mirrors, CMFB source half and fold mirror, WTA tail loads, PMOS tail drivers, cascode bias source
     - 126.9 x 28.0
     - (0, 96.5)
   * - input_array
     - PMOS input array above the NMOS input array, each holding its tail's followers
     - 57.5 x 48.6
     - (69.4, 43.9)
   * - mirror_n
     - CMFB error array, class-AB sink mirrors and cascodes, CMFB sink half, NMOS tail drivers, PMOS tail loads, cascode bias diode
     - 126.9 x 39.9
     - (0, 0)
   * - sense_caps
     - the twelve sense resistor serpentines and the eight MIM capacitors
     - 105.3 x 123.3
     - (184.8, 0)

Every piece brings its ports to one edge as metal3 pins. In the channel each net has a vertical metal2 track, 0.6 um wide at a 1.2 um pitch (3 um for vdd and vss), and each pin reaches its track by a straight metal3 stub. The column's pins reach a left set of tracks and sense_caps' pins a right set, so that no stub from one side can cross one from the other. A net on both sides is joined by a metal3 bridge below the pieces. The script stops with an error if two stubs of different nets would meet, and ``make layout`` then fails and prints that error. The core's ports are labelled on their tracks.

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

Extraction is capacitance only. The extracted netlist of ``signoff run signoff/ota_core.toml`` carries 2,238 fF of wiring capacitance in all. The nets that matter most are listed below, each as the sum of its capacitance to ground and to other nets. The rows from xtailn_y1 down were read from ``signoff extract signoff/ota_core.toml ota_core`` on 2026-12-25, on the layout of commit 5a4e3fe, whose netlist gives the same total and the same figures for the nets above them.

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - vinp, vinn (OTA inputs)
     - 107.6, 108.4
   * - outp, outn (OTA outputs)
     - 95.0, 97.2
   * - sensep, sensen (CMFB sense taps)
     - 47.1, 46.5
   * - sn, sp (tail nodes)
     - 174.5, 86.4
   * - xtailn_y1, xtailn_y2 (NMOS WTA tail)
     - 138.5, 139.9
   * - xtailp_y1, xtailp_y2 (PMOS WTA tail)
     - 125.7, 125.4
   * - dna, dnb (NMOS pair drains)
     - 131.7, 131.8
   * - dpa, dpb (PMOS pair drains)
     - 75.1, 76.6
   * - casp, casn (sink cascode sources)
     - 18.1, 18.2

The input parasitic adds to the input stage's own gate capacitance, which sets the feedback factor. In ``signoff sim`` runs of the ac bench at tt, ss_cold and ff_hot, the 1 kHz gain was 3.9857 to 3.9904 V/V on the schematic with estimated wire loads and 3.9853 to 3.9900 V/V with the extracted core.

The tail loop bench takes the extracted figures of the tail, WTA, drain and cascode nodes as its loads. Each coupling above 5 fF among these nodes is a capacitor between the two nets, and the rest of each net's capacitance goes to ground. The largest couplings, from the same extraction, are listed below.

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

The y nodes carry the tail loop's dominant pole, so the extracted loads lower its crossover and raise its phase margin. The table gives ``signoff sim signoff/pipvane.toml loop_tail`` at each corner on 2026-12-25, with the earlier wire estimates (3 fF on each y node, 25 fF on sn and sp, 15 fF on the drains) and with the extracted loads.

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
