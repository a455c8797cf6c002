namespace eval draw {
    variable cells [dict create]
    namespace export snap rect square via1 via2 tap ring unit turn_columns bus_rows pins_out supply_exit mirror_wire
}

proc draw::snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc draw::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc draw::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc draw::via2 {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
}

# tap bars, n for an n-well tie and p for a substrate tie
proc draw::tap {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect ${kind}subdiffcont [expr {$x0 + 0.5}] $y0 [expr {$x1 - 0.5}] $y1
    } else {
        rect ${kind}subdiffcont $x0 [expr {$y0 + 0.5}] $x1 [expr {$y1 - 0.5}]
    }
}

# only the sides carry metal1, so gate stubs cross the rungs
proc draw::ring {kind left bottom right top rungs} {
    foreach x [list $left $right] {
        tap $kind [expr {$x - 0.085}] [expr {$bottom - 0.085}] [expr {$x + 0.085}] [expr {$top + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.6}] [expr {$x + 0.085}] [expr {$top - 0.6}]
        rect metal1 [expr {$x - 0.115}] [expr {$bottom + 0.3}] [expr {$x + 0.115}] [expr {$top - 0.3}]
    }
    foreach y [list $bottom {*}$rungs $top] {
        tap $kind $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
    }
}

# one generator cell for each model and size
proc draw::unit {model w l {nf 1}} {
    variable cells
    set key "$model $w $l $nf"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 botc 0]
    }
    dict get $cells $key
}

# one metal2 bus for each net and row, from the vias that connect to it. supply buses
# join the ring's two sides, and a bus whose net turns in a column stops at that column.
# returns the buses' heights for each net
proc draw::bus_rows {supply vias pins columns pairs left right edge} {
    set buses [dict create]
    dict for {key xs} $vias {
        lassign $key net y
        if {$net eq $supply} {
            via1 $left $y
            via1 $right $y
            rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            continue
        }
        dict lappend buses $net $y
        set start [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set end [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {$net in $pairs} {
            set start [expr {$left + 0.5}]
        }
        if {[dict exists $pins $net]} {
            set index [lsearch $columns $net]
            if {$index >= 0 && $y != [dict get $pins $net]} {
                set end [expr {$right + 0.8 + 0.6 * $index}]
            } else {
                set end [expr {$edge - 0.3}]
            }
        }
        rect metal2 $start [expr {$y - 0.16}] $end [expr {$y + 0.16}]
    }
    return $buses
}

# each net turns in its own metal1 column right of the ring and leaves on metal2 to the
# pin edge. the column order keeps each pin stub clear of the buses that turn further right
proc draw::turn_columns {columns pins buses right edge} {
    foreach net $columns {
        set x [expr {$right + 0.8 + 0.6 * [lsearch $columns $net]}]
        set pin [dict get $pins $net]
        set ys [dict get $buses $net]
        set near [lindex $ys 0]
        foreach y $ys {
            if {abs($y - $pin) < abs($near - $pin)} {set near $y}
        }
        if {abs($near - $pin) < 0.5} {
            rect metal2 [expr {$x - 0.16}] $near [expr {$x + 0.16}] $pin
        } else {
            lappend ys $pin
        }
        set ys [lsort -real $ys]
        if {[llength $ys] > 1} {
            rect metal1 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] \
                [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
            foreach y $ys {
                via1 $x $y
            }
        }
        rect metal2 $x [expr {$pin - 0.16}] [expr {$edge - 0.3}] [expr {$pin + 0.16}]
    }
}

# one metal3 pin a port on the piece's channel edge, numbered in the piece's port order
proc draw::pin {piece order edge net y0 y1} {
    rect metal3 [expr {$edge - 1.0}] $y0 $edge $y1
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
    dict set ::pins($piece) $net [list [snap [expr {$edge - 0.5}]] [snap [expr {($y0 + $y1) / 2}]]]
}

proc draw::pins_out {piece pins order edge} {
    dict for {net y} $pins {
        via2 [expr {$edge - 0.5}] $y
        pin $piece $order $edge $net [expr {$y - 0.4}] [expr {$y + 0.4}]
    }
}

# the supply leaves the ring's right side on a 2 um strap from low
proc draw::supply_exit {piece order net right low edge rungs} {
    foreach y $rungs {
        via1 $right [expr {$low + $y}]
    }
    rect metal2 [expr {$right - 0.16}] $low [expr {$edge - 0.3}] [expr {$low + 2.0}]
    foreach y {0.3 0.7 1.1 1.5} {
        square via2 [expr {$edge - 0.5}] [expr {$low + $y}] 0.14
    }
    pin $piece $order $edge $net $low [expr {$low + 2.0}]
}

# a mirror piece's buses, jog columns, pins and supply exit, from its namespace's variables
proc draw::mirror_wire {piece supply drop rungs} {
    foreach name {vias ring edge pins columns order pairs shields} {
        upvar #0 ::${piece}::$name $name
    }
    lassign $ring left bottom right top
    foreach y $shields {
        dict set vias "$supply $y" {}
    }
    set buses [bus_rows $supply $vias $pins $columns $pairs $left $right $edge]

    turn_columns $columns $pins $buses $right $edge

    pins_out $piece $pins $order $edge
    supply_exit $piece $order $supply $right [expr {$top - $drop}] $edge $rungs
}
