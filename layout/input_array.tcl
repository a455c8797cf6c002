namespace eval input_array {

    # unit patterns, bottom row first, X is a dummy
    variable nmos_rows {XABABCDABABX XBABADCBABAX}
    variable pmos_rows {XEFGEFX XFEHFEX}
    variable unit_nets {
        A {dna vinp} B {dnb vinn} C {tn_y1 vinp} D {tn_y2 vinn}
        E {dpa vinp} F {dpb vinn} G {tp_y1 vinp} H {tp_y2 vinn}
    }

    # unit geometry in the generator's own coordinates
    variable nmos_geometry {
        stripes {-1.58 -0.79 0 0.79 1.58} bottom -5.155 top 4.845
        bar_half 1.415 bar_bottom 5.005 bar_top 5.235 diff_half 1.725
    }
    variable pmos_geometry {
        stripes {-2.58 -1.29 0 1.29 2.58} bottom -3.305 top 2.945
        bar_half 2.415 bar_bottom 3.15 bar_top 3.38 diff_half 2.725
    }

    variable nmos_pitch 4.0
    variable pmos_pitch 6.0
    variable gap 0.6
    variable ring_width 0.17
    variable well_margin 0.3
    variable channel 3.4
    variable strap_pitch 0.8

    namespace import ::draw::snap ::draw::rect

    proc grid {value} {
        return [snap $value]um
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc track {x0 x1 y width} {
        rect metal2 $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
    }

    proc ring {tap contact x0 y0 x1 y1} {
        variable ring_width
        set w $ring_width
        set sides [list \
            $x0 $y0 $x1 [expr {$y0 + $w}] \
            $x0 [expr {$y1 - $w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $w}] $y1 \
            [expr {$x1 - $w}] $y0 $x1 $y1]
        foreach {a b c d} $sides {
            rect $tap $a $b $c $d
            rect locali $a $b $c $d
            rect metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
        }

        # contacts stop short of the corners, as in the kit's own guard rings
        set inset 0.48
        set strips [list \
            [expr {$x0 + $inset}] $y0 [expr {$x1 - $inset}] [expr {$y0 + $w}] \
            [expr {$x0 + $inset}] [expr {$y1 - $w}] [expr {$x1 - $inset}] $y1 \
            $x0 [expr {$y0 + $inset}] [expr {$x0 + $w}] [expr {$y1 - $inset}] \
            [expr {$x1 - $w}] [expr {$y0 + $inset}] $x1 [expr {$y1 - $inset}]]
        foreach {a b c d} $strips {
            rect $contact $a $b $c $d
            rect viali $a $b $c $d
        }
    }

    # draws one two-row array and returns its track and ring coordinates
    proc draw_array {prefix cell geometry rows x0 y0 pitch track_nets track_pitch track_width tap contact} {
        variable unit_nets
        variable gap
        variable ring_width
        variable channel
        dict with geometry {}

        set count [string length [lindex $rows 0]]
        set row_y [list $y0 [expr {$y0 + 2 * $bar_top + $channel}]]
        set centre [expr {($bottom + $top) / 2}]
        set x_last [expr {$x0 + $pitch * ($count - 1)}]

        set inner_left [expr {$x0 - $diff_half - $gap}]
        set inner_right [expr {$x_last + $diff_half + $gap}]
        set inner_bottom [expr {$y0 + $bottom - $gap}]
        set inner_top [expr {[lindex $row_y 1] - $bottom + $gap}]
        set outer [list [expr {$inner_left - $ring_width}] [expr {$inner_bottom - $ring_width}] \
            [expr {$inner_right + $ring_width}] [expr {$inner_top + $ring_width}]]
        ring $tap $contact {*}$outer

        # row tracks keep one order in both rows so that every strap has the same length
        set tracks [dict create]
        foreach y $row_y row {0 1} {
            foreach net $track_nets k {0 1 2 3 4} {
                dict lappend tracks $net [expr {$y + $centre + $track_pitch * ($k - 2)}]
            }
        }

        # gate channel, vinp vinn vinp vinn from the bottom
        set channel_base [expr {$y0 + $bar_top}]
        set gate_tracks {}
        foreach j {0 1 2 3} {
            lappend gate_tracks [expr {$channel_base + 0.5 + 0.8 * $j}]
        }
        dict set tracks vinp [list [lindex $gate_tracks 0] [lindex $gate_tracks 2]]
        dict set tracks vinn [list [lindex $gate_tracks 1] [lindex $gate_tracks 3]]

        set stripe_edge [expr {[lindex $stripes end] + 0.115}]
        foreach pattern $rows y $row_y row {0 1} {
            set sign [expr {$row ? -1 : 1}]
            set bar_y0 [expr {$y + $sign * $bar_bottom}]
            set bar_y1 [expr {$y + $sign * $bar_top}]
            set stripe_end [expr {$y + $sign * $bottom}]
            for {set i 0} {$i < $count} {incr i} {
                set x [expr {$x0 + $pitch * $i}]
                set letter [string index $pattern $i]
                box 0 0 0 0
                if {$row} {
                    getcell $cell v child 0 0 parent [grid $x] [grid $y]
                } else {
                    getcell $cell child 0 0 parent [grid $x] [grid $y]
                }
                identify ${prefix}_${row}_$i
                rect metal1 [expr {$x - $bar_half}] $bar_y0 [expr {$x + $bar_half}] $bar_y1

                if {$letter eq "X"} {
                    set ring_edge [expr {$row ? $inner_top + 0.1 : $inner_bottom - 0.1}]
                    rect metal1 [expr {$x - $stripe_edge}] $ring_edge [expr {$x + $stripe_edge}] \
                        [expr {$stripe_end + $sign * 0.1}]
                    if {$i == 0} {
                        rect metal1 [expr {$inner_left - 0.1}] $bar_y0 $x $bar_y1
                    } else {
                        rect metal1 $x $bar_y0 [expr {$inner_right + 0.1}] $bar_y1
                    }
                    continue
                }

                lassign [dict get $unit_nets $letter] drain gate
                set source [lindex $track_nets 2]
                set gate_y [lindex [dict get $tracks $gate] $row]
                rect metal1 [expr {$x - 0.13}] $bar_y0 [expr {$x + 0.13}] \
                    [expr {$gate_y - $sign * 0.16}]
                via1 $x $gate_y
                foreach offset $stripes s {0 1 2 3 4} {
                    set net [expr {$s % 2 ? $drain : $source}]
                    via1 [expr {$x + $offset}] [lindex [dict get $tracks $net] $row]
                }
            }
        }

        return [dict create tracks $tracks outer $outer \
            x_left [expr {$x0 + $pitch - $diff_half}] track_width $track_width]
    }

    proc draw {} {
        variable nmos_rows
        variable pmos_rows
        variable nmos_geometry
        variable pmos_geometry
        variable nmos_pitch
        variable pmos_pitch
        variable strap_pitch
        variable ring_width
        variable well_margin
        variable gap

        set nmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w 10 l 0.5 nf 4 guard 0 topc 1 botc 0]
        set pmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
            w 6.25 l 1 nf 4 guard 0 topc 1 botc 0]
        cellname create input_array
        load input_array

        # nmos array, ring corner at (0.505, 1.4)
        set nmos_x0 [expr {0.505 + $ring_width + $gap + [dict get $nmos_geometry diff_half]}]
        set nmos_y0 [expr {1.4 + $ring_width + $gap - [dict get $nmos_geometry bottom]}]
        set nmos [draw_array nmos $nmos_cell $nmos_geometry $nmos_rows $nmos_x0 $nmos_y0 $nmos_pitch \
            {tn_y1 dna sn dnb tn_y2} 2.0 0.5 psd psc]
        lassign [dict get $nmos outer] nx0 ny0 nx1 ny1

        # pmos array centred over the nmos array, in its own well
        set nmos_span [expr {$nmos_pitch * ([string length [lindex $nmos_rows 0]] - 1)}]
        set pmos_span [expr {$pmos_pitch * ([string length [lindex $pmos_rows 0]] - 1)}]
        set pmos_x0 [expr {$nmos_x0 + ($nmos_span - $pmos_span) / 2}]
        set pmos_ring [expr {$ny1 + 1.5 + $well_margin}]
        set pmos_y0 [expr {$pmos_ring + $ring_width + $gap - [dict get $pmos_geometry bottom]}]
        set pmos [draw_array pmos $pmos_cell $pmos_geometry $pmos_rows $pmos_x0 $pmos_y0 $pmos_pitch \
            {tp_y1 dpa sp dpb tp_y2} 1.2 0.4 nsd nsc]
        lassign [dict get $pmos outer] px0 py0 px1 py1
        rect nwell [expr {$px0 - $well_margin}] [expr {$py0 - $well_margin}] \
            [expr {$px1 + $well_margin}] [expr {$py1 + $well_margin}]

        # straps right of both rings, one column per net
        set columns {vinp vinn {sn sp} {dna dpa} {dnb dpb} {tn_y1 tp_y1} {tn_y2 tp_y2}}
        set strap_x [dict create]
        foreach nets $columns k {0 1 2 3 4 5 6} {
            foreach net $nets {
                dict set strap_x $net [expr {$nx1 + 0.8 + $strap_pitch * $k}]
            }
        }
        set bus_end [expr {$nx1 + 0.8 + $strap_pitch * 6 + 0.45}]
        set edge [expr {$bus_end + 2.0}]

        # full-width buses, so each side of a pair has the same wire length
        set tracks [dict create]
        foreach block [list $nmos $pmos] {
            dict for {net ys} [dict get $block tracks] {
                foreach y $ys {
                    track [dict get $block x_left] $bus_end $y [dict get $block track_width]
                    dict lappend tracks $net $y
                }
            }
        }
        dict for {net ys} $tracks {
            set ys [lsort -real $ys]
            set x [dict get $strap_x $net]
            rect metal1 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] \
                [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
            foreach y $ys {
                via1 $x $y
            }
        }

        # pins on the right edge
        set pin_x [expr {$edge - 0.5}]
        set pins [dict create]
        set nmos_tracks [dict get $nmos tracks]
        set pmos_tracks [dict get $pmos tracks]
        foreach {net k} {tn_y1 0 dna 0 sn 0 dnb 0 tn_y2 0 vinp 0 vinn 1} {
            dict set pins $net [lindex [dict get $nmos_tracks $net] $k]
            track $bus_end [expr {$edge - 0.2}] [dict get $pins $net] 0.5
        }
        foreach {net k} {tp_y1 0 sp 0 tp_y2 0 dpa 1 dpb 1} {
            dict set pins $net [lindex [dict get $pmos_tracks $net] $k]
            track $bus_end [expr {$edge - 0.2}] [dict get $pins $net] 0.4
        }
        dict for {net y} $pins {
            via2 $pin_x $y
        }

        # supply feeds from the ring corners
        set vss_y [expr {$ny0 - 0.35}]
        set vdd_y [expr {$py1 + 0.35}]
        foreach y [list $vss_y $vdd_y] x0 [list [expr {$nx1 - 3.0}] [expr {$px1 - 3.0}]] {
            rect metal1 $x0 [expr {$y - 0.55}] [expr {$x0 + 2.6}] [expr {$y + 0.55}]
            rect via1 [expr {$x0 + 0.1}] [expr {$y - 0.45}] [expr {$x0 + 2.5}] [expr {$y + 0.45}]
            rect metal2 $x0 [expr {$y - 0.55}] [expr {$edge - 0.2}] [expr {$y + 0.55}]
            rect via2 [expr {$edge - 0.8}] [expr {$y - 0.4}] [expr {$edge - 0.3}] [expr {$y + 0.4}]
        }
        dict set pins vss $vss_y
        dict set pins vdd $vdd_y

        set pin_table [dict create]
        dict for {net y} $pins {
            set half [expr {$net in {vss vdd} ? 1.0 : 0.4}]
            rect metal3 [expr {$edge - 1.0}] [expr {$y - $half}] $edge [expr {$y + $half}]
            label $net center metal3
            port make
            dict set pin_table $net [list [snap $pin_x] [snap $y]]
        }

        set top [expr {max($py1 + $well_margin, $vdd_y + 1.0)}]
        set ::pins(input_array) $pin_table
        set ::bbox(input_array) [list 0 0 [snap $edge] [snap $top]]
    }
}

input_array::draw
