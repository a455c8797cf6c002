namespace eval sense_caps {
    namespace import ::draw::rect ::draw::snap
    variable pitch 0.83
    variable fingers 6
    variable length 112.69
    variable strip_zero 43.275
    variable center 21.86
    variable head_low 6.9
    variable pins [dict create]
}

proc sense_caps::units {value} {
    return [expr {round($value * [magic::u2i 1])}]
}

proc sense_caps::place {cell name x y {flip 0}} {
    box values [units $x] [units $y] [units $x] [units $y]
    getcell $cell child 0 0
    identify $name
    if {$flip} {sideways}
}

proc sense_caps::strip_x {s} {
    variable pitch
    variable strip_zero
    return [expr {$strip_zero + $s * $pitch}]
}

proc sense_caps::via {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc sense_caps::pin {net y {feed ""} {tall 0.8}} {
    variable pins
    set half [expr {$tall / 2.0}]
    rect metal3 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]
    if {$feed ne ""} {
        rect metal3 1.0 [expr {$y - $half}] 2.4 [expr {$y + $half}]
        via $feed 2.0 $y
    }
    box values 0 [units [expr {$y - $half}]] [units 1.0] [units [expr {$y + $half}]]
    label $net c metal3
    port make
    dict set pins $net [list 0.5 [expr {round($y * 1000) / 1000.0}]]
}

# device cells
# six fingers of 112.69 extract as exactly 677.99 (6 l + 0.13 per bend + 1.2), and an even
# count puts both heads of a piece at the bottom. a head adds 2.16 beyond 0.52 of mask
# clearance, so the dummy, with a head at each end, is 2.68 shorter to span the same height.
set sense_caps::piece [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    w 0.35 l $sense_caps::length nx $sense_caps::fingers snake 1 guard 0]
set sense_caps::dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    w 0.35 l [expr {$sense_caps::length - 2.68}] nx 1 guard 0]
foreach size {16 11 7} {
    set sense_caps::cap($size) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $size l $size]
}

cellname create sense_caps
load sense_caps
namespace eval sense_caps {

    # resistor array
    # strips 0 and 73 are the dummies
    set pattern {p1 n6 p2 n5 p3 n4 p4 n3 p5 n2 p6 n1}
    set span [expr {$length + 2.68}]
    set head_high [expr {$head_low + $span}]
    set array_y [expr {$head_low + $span / 2.0}]
    set heads [dict create]
    set k 0
    foreach unit $pattern {
        set first [expr {1 + $fingers * $k}]
        set last [expr {$first + $fingers - 1}]
        place $piece xcmfb_xr$unit [expr {([strip_x $first] + [strip_x $last]) / 2.0}] $array_y
        dict set heads $unit [list $first $last]
        incr k
    }
    set end_strip [expr {$fingers * $k + 1}]
    set axis [expr {$end_strip / 2.0}]
    place $dummy xdummy_left [strip_x 0] $array_y
    place $dummy xdummy_right [strip_x $end_strip] $array_y

    # head contacts
    foreach unit $pattern {
        foreach s [dict get $heads $unit] {
            set x [strip_x $s]
            rect viali [expr {$x - 0.095}] [expr {$head_low + 0.085}] [expr {$x + 0.095}] [expr {$head_low + 2.07}]
            rect metal1 [expr {$x - 0.125}] [expr {$head_low + 0.025}] [expr {$x + 0.125}] [expr {$head_low + 2.13}]
        }
    }

    # guard ring
    set ring_left [expr {[strip_x 0] - 1.275}]
    set ring_right [expr {[strip_x $end_strip] + 1.275}]
    set ring_bottom [expr {$head_low - 0.9}]
    set ring_top [expr {$head_high + 0.9}]
    foreach {x0 x1} [list $ring_left [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $ring_right] {
        rect psd $x0 $ring_bottom $x1 $ring_top
        rect li $x0 $ring_bottom $x1 $ring_top
        rect metal1 $x0 $ring_bottom $x1 $ring_top
        set middle [expr {($x0 + $x1) / 2.0}]
        rect psc [expr {$middle - 0.085}] [expr {$ring_bottom + 0.6}] [expr {$middle + 0.085}] [expr {$ring_top - 0.6}]
        rect viali [expr {$middle - 0.095}] [expr {$ring_bottom + 0.6}] [expr {$middle + 0.095}] [expr {$ring_top - 0.6}]
    }
    foreach {y0 y1} [list $ring_bottom [expr {$ring_bottom + 0.3}] [expr {$ring_top - 0.3}] $ring_top] {
        rect psd $ring_left $y0 $ring_right $y1
        rect li $ring_left $y0 $ring_right $y1
        set middle [expr {($y0 + $y1) / 2.0}]
        rect psc [expr {$ring_left + 0.8}] [expr {$middle - 0.085}] [expr {$ring_right - 0.8}] [expr {$middle + 0.085}]
    }

    # dummy ends to the ring
    foreach y [list [expr {$head_low + 0.7}] [expr {$head_high - 1.5}]] {
        rect metal1 $ring_left $y [expr {[strip_x 0] + 0.125}] [expr {$y + 0.8}]
        rect metal1 [expr {[strip_x $end_strip] - 0.125}] $y $ring_right [expr {$y + 0.8}]
    }

    # series links
    # a link jumps one piece of the other side, so p and n links overlap. mirror images share
    # a track, except the two links across the centre, which overlap each other and so take
    # the inner and the outer track.
    set tracks [list [expr {$head_low - 0.5}] [expr {$head_low - 1.5}] [expr {$head_low - 2.5}]]
    foreach side {p n} {
        for {set index 1} {$index < 6} {incr index} {
            lassign [dict get $heads $side$index] a0 a1
            lassign [dict get $heads $side[expr {$index + 1}]] b0 b1
            if {$a0 < $b0} {
                set ends [list $a1 $b0]
            } else {
                set ends [list $b1 $a0]
            }
            lassign $ends first last
            if {$first < $axis && $last > $axis} {
                set track [expr {$side eq "p" ? 0 : 2}]
            } else {
                set track [expr {($side eq "p") == ($first < $axis) ? 0 : 1}]
            }
            set y [lindex $tracks $track]
            rect metal2 [expr {[strip_x $first] - 0.2}] [expr {$y - 0.2}] \
                [expr {[strip_x $last] + 0.2}] [expr {$y + 0.2}]
            foreach s $ends {
                set x [strip_x $s]
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 1.0}]
                via via1 $x $y 0.32
            }
        }
    }

    # sense buses
    # every stub reaches the lowest bus, so the sensep and sensen stubs are alike
    set bus_y [dict create sensen 0.4 cm_sense 2.0 sensep 3.6]
    dict for {net y} $bus_y {
        rect metal2 1.6 [expr {$y - 0.3}] [strip_x $end_strip] [expr {$y + 0.3}]
        pin $net $y via2
    }
    foreach {unit end net} {p1 0 sensep n1 1 sensen p6 1 cm_sense n6 0 cm_sense} {
        set x [strip_x [lindex [dict get $heads $unit] $end]]
        rect metal1 [expr {$x - 0.13}] [expr {[dict get $bus_y sensen] - 0.16}] [expr {$x + 0.13}] [expr {$head_low + 1.0}]
        via via1 $x [dict get $bus_y $net] 0.32
    }

    # sense capacitors
    # both top plates join across the gap and drop there to the cm_sense bus, which runs
    # between the sensep and sensen buses so that it couples equally to both
    set row_y 13.0
    set offset [expr {1.0 + 8.93}]
    place $cap(16) xcmfb_xcp [expr {$center - $offset}] $row_y 1
    place $cap(16) xcmfb_xcn [expr {$center + $offset}] $row_y
    set y [dict get $bus_y cm_sense]
    rect metal4 [expr {$center - 2.0}] [expr {$row_y - 3.2}] [expr {$center + 2.0}] [expr {$row_y + 3.2}]
    rect metal4 [expr {$center - 0.5}] [expr {$y - 0.4}] [expr {$center + 0.5}] [expr {$row_y - 3.2}]
    rect metal3 [expr {$center - 0.4}] [expr {$y - 0.4}] [expr {$center + 0.4}] [expr {$y + 0.4}]
    via via3 $center $y
    via via2 $center $y
    foreach {x net} [list [expr {$center - $offset}] sensep [expr {$center + $offset}] sensen] {
        rect metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] [expr {$row_y - 8.0}]
        via via2 $x [dict get $bus_y $net]
    }

    # tail capacitors
    # the left cap of each pair is flipped so that both bottom plate contacts face outward
    set rows {
        {7 27.3 xtailp_xca tp_y1 xtailp_xcb tp_y2 vdd}
        {11 41.5 xtailn_xca tn_y1 xtailn_xcb tn_y2 vss}
        {11 57.7 xtail_xca cm_y1 xtail_xcb cm_y2 vss}
    }
    foreach row $rows {
        lassign $row size row_y left top_left right top_right bottom
        set half [expr {$size / 2.0}]
        set offset [expr {1.0 + $half + 0.93}]
        set tap [expr {$half + 1.2}]
        set plate_left [expr {$center - $offset - $half - 0.93}]
        set plate_right [expr {$center + $offset + $half + 0.93}]
        place $cap($size) $left [expr {$center - $offset}] $row_y 1
        place $cap($size) $right [expr {$center + $offset}] $row_y
        rect metal3 [expr {$center - 1.1}] [expr {$row_y - $half - 0.2}] \
            [expr {$center + 1.1}] [expr {$row_y + $half + 0.2}]

        set above [expr {$row_y + $half + 1.6}]
        set below [expr {$row_y - $half - 1.6}]
        foreach {net y x y_plate} [list $top_left $above [expr {$center - $tap}] [expr {$row_y + $half - 0.7}] \
                $top_right $below [expr {$center + $tap}] [expr {$row_y - $half + 0.7}]] {
            rect metal4 1.6 [expr {$y - 0.4}] $plate_right [expr {$y + 0.4}]
            rect metal4 [expr {$x - 0.5}] [expr {min($y, $y_plate)}] [expr {$x + 0.5}] [expr {max($y, $y_plate)}]
            pin $net $y via3
        }

        if {$bottom eq "vss"} {
            set x [expr {$ring_left - 0.5}]
            rect metal3 [expr {$plate_right - 0.2}] [expr {$row_y - 0.5}] [expr {$x + 0.3}] [expr {$row_y + 0.5}]
            rect metal2 [expr {$x - 0.3}] [expr {$row_y - 0.3}] [expr {$x + 0.3}] [expr {$row_y + 0.3}]
            rect metal1 [expr {$x - 0.3}] [expr {$row_y - 0.3}] [expr {$ring_left + 0.5}] [expr {$row_y + 0.3}]
            via via2 $x $row_y
            via via1 $x $row_y 0.32
        }
        if {![dict exists $pins $bottom]} {
            rect metal3 0 [expr {$row_y - 1.0}] [expr {$plate_left + 0.5}] [expr {$row_y + 1.0}]
            pin $bottom $row_y "" 2.0
        }
    }

    # the tap implant reaches 0.125 beyond the ring
    variable width [snap [expr {$ring_right + 0.125}]]
    variable height [snap [expr {$ring_top + 0.125}]]
}

set ::pins(sense_caps) $sense_caps::pins
set ::bbox(sense_caps) [list 0 0 $sense_caps::width $sense_caps::height]
