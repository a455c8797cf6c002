set layout_dir [file dirname [file normalize [info script]]]
drc off
foreach piece {draw mirror_p input_array mirror_n sense_caps} {
    source [file join $layout_dir $piece.tcl]
}

namespace eval ota_core {
    namespace import ::draw::snap ::draw::rect
    # column pieces from the bottom, with their right edges on the channel
    variable column {mirror_n input_array mirror_p}
    variable stack_gap 4.0

    # channel tracks from left to right. the column's pins reach the left set and sense_caps'
    # pins the right set, so no stub from one side can meet one from the other. a net on both
    # sides is bridged below the pieces. en and en_b take the first tracks, so that their stubs
    # stay short and run beside no stub of a pair
    variable left_tracks {
        en en_b vinp vinn sn sp dna dnb dpa dpb vcn cm_dref cm_dsense cm_fold vbp vbn vocm outp outn
        vss vdd tn_y1 tn_y2 tp_y1 tp_y2 cm_y1 cm_y2 cm_sense
    }
    variable right_tracks {cm_sense tn_y1 tn_y2 tp_y1 tp_y2 cm_y1 cm_y2 sensep sensen vss vdd}
    variable track_pitch 1.2
    variable track_width 0.6
    variable supply_width 3.0
    variable margin 1.5
    variable sense_y 0.0

    variable ports {vdd vss vinp vinn outp outn sensep sensen vocm vbn vbp en en_b}
}

proc ota_core::width {net} {
    variable supply_width
    variable track_width
    expr {$net in {vss vdd} ? $supply_width : $track_width}
}

proc ota_core::via {x y w h} {
    set dx [expr {$w / 2 - 0.1}]
    set dy [expr {$h / 2 - 0.1}]
    rect via2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc ota_core::draw {} {
    variable column
    variable stack_gap
    variable left_tracks
    variable right_tracks
    variable track_pitch
    variable track_width
    variable margin
    variable sense_y
    variable ports

    cellname create ota_core
    load ota_core

    # placement
    set right 0.0
    foreach piece $column {
        set right [expr {max($right, [lindex $::bbox($piece) 2])}]
    }
    # the lowest piece keeps its origin at y 0 and may reach below it, beside the bridges
    set origin [dict create]
    set y [lindex $::bbox([lindex $column 0]) 1]
    foreach piece $column {
        lassign $::bbox($piece) x0 y0 x1 y1
        dict set origin $piece [list [expr {$right - $x1}] [expr {$y - $y0}]]
        set y [expr {$y + $y1 - $y0 + $stack_gap}]
    }

    # track centres
    set space [expr {$track_pitch - $track_width}]
    set x [expr {$right + $margin}]
    set track [dict create]
    foreach side {left right} nets [list $left_tracks $right_tracks] {
        foreach net $nets {
            set w [width $net]
            dict set track $side $net [expr {$x + $w / 2}]
            set x [expr {$x + $w + $space}]
        }
        set x [expr {$x + $margin}]
    }
    set sense_x [expr {$x - $space}]
    dict set origin sense_caps [list $sense_x $sense_y]

    # one metal3 stub from each pin to its track
    set stubs {}
    dict for {piece position} $origin {
        lassign $position px py
        set side [expr {$piece eq "sense_caps" ? "right" : "left"}]
        set edge [expr {$side eq "right" ? $sense_x : $right}]
        dict for {net pin} $::pins($piece) {
            set half [expr {$net in {vss vdd} ? 1.0 : 0.4}]
            set y [expr {$py + [lindex $pin 1]}]
            set tx [dict get $track $side $net]
            set reach [expr {$side eq "right" ? $tx - [width $net] / 2 : $tx + [width $net] / 2}]
            lappend stubs [list $side $net [expr {min($edge, $reach)}] [expr {$y - $half}] \
                [expr {max($edge, $reach)}] [expr {$y + $half}]]
        }
    }
    foreach a $stubs {
        foreach b $stubs {
            lassign $a sa na ax0 ay0 ax1 ay1
            lassign $b sb nb bx0 by0 bx1 by1
            if {$na ne $nb && $ax0 < $bx1 + 0.299 && $bx0 < $ax1 + 0.299 && $ay0 < $by1 + 0.299 && $by0 < $ay1 + 0.299} {
                error "stubs of $na and $nb meet at y [snap $ay0]"
            }
        }
    }

    dict for {piece position} $origin {
        box values [snap [lindex $position 0]]um [snap [lindex $position 1]]um \
            [snap [lindex $position 0]]um [snap [lindex $position 1]]um
        getcell $piece child 0 0
        identify x$piece
    }

    set span [dict create]
    foreach stub $stubs {
        lassign $stub side net x0 y0 x1 y1
        rect metal3 $x0 $y0 $x1 $y1
        set tx [dict get $track $side $net]
        via $tx [expr {($y0 + $y1) / 2}] [width $net] [expr {$y1 - $y0}]
        dict lappend span $side,$net $y0 $y1
    }

    # bridges below the pieces for nets on both sides
    set y [expr {-$margin}]
    foreach net $left_tracks {
        if {$net ni $right_tracks} continue
        set h [expr {$net in {vss vdd} ? 2.0 : 0.8}]
        set y [expr {$y - $h / 2}]
        set xl [dict get $track left $net]
        set xr [dict get $track right $net]
        rect metal3 [expr {$xl - [width $net] / 2}] [expr {$y - $h / 2}] [expr {$xr + [width $net] / 2}] [expr {$y + $h / 2}]
        foreach tx [list $xl $xr] side {left right} {
            via $tx $y [width $net] $h
            dict lappend span $side,$net [expr {$y - $h / 2}] [expr {$y + $h / 2}]
        }
        set y [expr {$y - $h / 2 - $track_pitch + $track_width}]
    }

    # tracks
    dict for {side nets} $track {
        dict for {net tx} $nets {
            set ys [dict get $span $side,$net]
            set half [expr {[width $net] / 2}]
            rect metal2 [expr {$tx - $half}] [tcl::mathfunc::min {*}$ys] [expr {$tx + $half}] [tcl::mathfunc::max {*}$ys]
        }
    }

    # ports labelled on their tracks
    foreach net $ports {
        set side [expr {[dict exists $track left $net] ? "left" : "right"}]
        set ys [dict get $span $side,$net]
        set tx [dict get $track $side $net]
        set ym [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        box values [snap [expr {$tx - 0.3}]]um [snap [expr {$ym - 0.3}]]um [snap [expr {$tx + 0.3}]]um [snap [expr {$ym + 0.3}]]um
        label $net center metal2
        port make
    }
}

ota_core::draw
