namespace eval mirror_p {
    namespace import ::draw::*
    variable axis 58.5
    variable vias [dict create]
}

proc mirror_p::connect {net x y} {
    variable vias
    via1 $x $y
    dict lappend vias "$net $y" $x
}

# one-finger units centred on x, diffusion bottom at y. units right of the axis
# are flipped, so the two halves of a row are mirror images. a source goes to vdd
# unless the role names a third net, whose track may lie below the unit
proc mirror_p::row {name model w l pattern roles tracks xcentre y} {
    variable axis
    set span [expr {$l + 0.58}]
    set pitch [expr {$span + 0.3}]
    set half [expr {($l + 0.29) / 2}]
    set top [expr {$y + $w}]
    set pad [expr {$top + 0.32}]
    set cell [unit $model $w $l]
    set x [expr {$xcentre - ([llength $pattern] * $pitch - 0.3) / 2 + $span / 2}]
    set placed {}
    foreach letter $pattern {
        set flip [expr {$x > $axis + 0.01 ? -1 : 1}]

        # the generator centres the unit with its gate contact included, which
        # leaves the diffusion 0.18 um low
        box values [snap $x]um [snap [expr {$y + $w / 2.0 + 0.18}]]um \
            [snap $x]um [snap [expr {$y + $w / 2.0 + 0.18}]]um
        getcell $cell [expr {$flip < 0 ? "h" : "0"}] child 0 0
        identify ${name}_[llength $placed]
        lassign [dict get $roles $letter] drain gate feed
        if {$feed eq ""} {
            set feed vdd
        }
        set source [expr {$x - $flip * $half}]
        set sink [expr {$x + $flip * $half}]
        set track [dict get $tracks $feed]
        if {$track < $y} {
            rect metal1 [expr {$source - 0.13}] $track [expr {$source + 0.13}] $y
        }
        connect $feed $source $track
        connect $drain $sink [dict get $tracks $drain]
        if {$drain eq "vdd"} {
            rect metal1 [expr {$source - $flip * 0.115}] [expr {$top - 0.1}] \
                [expr {$source + $flip * 0.315}] [expr {$pad + 0.115}]
        } elseif {$drain eq $gate} {
            rect metal1 [expr {$sink + $flip * 0.115}] [expr {$top - 0.1}] \
                [expr {$sink - $flip * 0.315}] [expr {$pad + 0.115}]
        }
        lappend placed [list $x $drain $gate]
        set x [expr {$x + $pitch}]
    }

    # gate bars over each run of units that share a gate
    set runs {}
    foreach unit $placed {
        lassign $unit x drain gate
        if {$drain eq "vdd"} {
            set gate ""
        }
        if {[llength $runs] && [lindex $runs end 0] eq $gate} {
            lset runs end 2 $x
            if {$drain eq $gate} {lset runs end 3 1}
        } else {
            lappend runs [list $gate $x $x [expr {$drain eq $gate}]]
        }
    }
    foreach run $runs {
        lassign $run gate first last diode
        if {$gate eq ""} continue
        rect metal1 [expr {$first - $l / 2 + 0.02}] [expr {$pad - 0.115}] \
            [expr {$last + $l / 2 - 0.02}] [expr {$pad + 0.115}]
        if {!$diode} {
            set middle [expr {($first + $last) / 2}]
            set track [dict get $tracks $gate]
            rect metal1 [expr {$middle - 0.13}] [expr {$pad - 0.115}] \
                [expr {$middle + 0.13}] [expr {$track + 0.16}]
            connect $gate $middle $track
        }
    }
}

# one-finger units at a 1 um pitch centred on x, diffusion bottom at y, with their gate
# contacts facing down. each entry of units names the unit's left and right strips as drawn
# left of the axis. the strips off vdd rise into a metal1 bar over the unit tops, and the
# gates join in a bar below
proc mirror_p::switch {name model w l units gate tracks x y} {
    variable axis
    set flip [expr {$x > $axis + 0.01 ? -1 : 1}]
    set step [expr {$l + 0.29}]
    set top [expr {$y + $w}]
    set pad [expr {$y - 0.32}]
    set cell [unit $model $w $l]
    set first [expr {$x - $flip * ([llength $units] - 1) / 2.0}]
    set drains {}
    set index 0
    foreach strips $units {
        set at [expr {$first + $flip * $index}]
        box values [snap $at]um [snap [expr {$y + $w / 2.0 - 0.18}]]um \
            [snap $at]um [snap [expr {$y + $w / 2.0 - 0.18}]]um
        getcell $cell v child 0 0
        identify ${name}_$index
        foreach net $strips side {-1 1} {
            set strip [expr {$at + $flip * $side * $step / 2}]
            foreach track [dict get $tracks $net] {
                connect $net $strip $track
            }
            if {$net ne "vdd"} {
                rect metal1 [expr {$strip - 0.16}] $top [expr {$strip + 0.16}] [expr {$top + 0.5}]
                lappend drains $strip
            }
        }
        incr index
    }
    set drains [lsort -real $drains]
    rect metal1 [expr {[lindex $drains 0] - 0.13}] [expr {$top + 0.4}] \
        [expr {[lindex $drains end] + 0.13}] [expr {$top + 0.9}]

    set ends [list [expr {$first - $flip * 0.145}] [expr {$first + $flip * ($index - 0.855)}]]
    rect metal1 [tcl::mathfunc::min {*}$ends] [expr {$pad - 0.115}] \
        [tcl::mathfunc::max {*}$ends] [expr {$pad + 0.115}]
    set track [dict get $tracks $gate]
    rect metal1 [expr {$x - 0.16}] $track [expr {$x + 0.16}] $pad
    connect $gate $x $track
}

# buses, jog columns and pins

proc mirror_p::wire {} {
    mirror_wire mirror_p vdd 1.8 {0.2 0.7 1.2}
}

# piece

# a second run starts from an empty cell
if {[lsearch [cellname list allcells] mirror_p] >= 0} {
    load mirror_p
    select top cell
    select area
    delete
} else {
    cellname create mirror_p
    load mirror_p
}

set mirror_p::edge 126.9
set mirror_p::order {
    tn_y1 vbp vdd tn_y2 sp tp_y1 tp_y2 dna outp dnb outn vcn cm_y1 cm_y2 cm_dref cm_dsense cm_fold en_b
}
set mirror_p::pins {
    vcn 0.4 tn_y1 2.0 cm_y1 3.6 cm_y2 5.2 tn_y2 6.8 vbp 8.4 cm_dsense 10.0 cm_fold 11.6
    sp 13.2 cm_dref 14.8 tp_y1 16.4 tp_y2 18.0 dna 20.4 dnb 22.0 outp 23.6 outn 25.2
}
set mirror_p::columns {outp outn tp_y1 tp_y2 cm_dref sp cm_fold cm_dsense vbp tn_y2 tn_y1 cm_y2 cm_y1 vcn}
set mirror_p::pairs {outp outn dna dnb tn_y1 tn_y2 cm_y1 cm_y2 tp_y1 tp_y2}
set ::pins(mirror_p) [dict create]
set ::bbox(mirror_p) [list 0 0 $mirror_p::edge 28.0]

# vdd tracks beside each pair give both of its buses the same neighbours
set mirror_p::shields {4.6 9.5 11.3 12.9 14.4 19.6 22.8 26.0}
set mirror_p::ring {0.3 0.3 116.7 27.7}
set mirror_p::rungs {5.6 13.6}

# tail loads and cascode bias

mirror_p::row p3 pfet_01v8 4 4 {x T C V c t x} {
    x {vdd vdd} T {tn_y1 vbp} C {cm_y1 vbp} V {vcn vbp} c {cm_y2 vbp} t {tn_y2 vbp}
} {
    vcn 1.0 vdd 1.6 tn_y1 2.2 cm_y1 2.8 cm_y2 3.4 tn_y2 4.0 vbp 5.72
} $mirror_p::axis 0.8

# tail drivers, cmfb source half and fold mirror

set mirror_p::middle {
    vdd 6.5 cm_dsense 7.1 cm_fold 7.7 sp 8.3 cm_dref 8.9 outp 10.1 outn 10.7 tp_y1 13.4 tp_y2 13.9
    tp_driver 5.16
}
mirror_p::row p2a pfet_01v8 6 2 {x A x} {x {vdd vdd} A {sp tp_y1 tp_driver}} $mirror_p::middle \
    [expr {$mirror_p::axis - 36.1}] 6.1
mirror_p::row p2s pfet_01v8_lvt 6 8 {x P N R P N x} {
    x {vdd vdd} P {outp cm_dref} N {outn cm_dref} R {cm_dref cm_dref}
} $mirror_p::middle $mirror_p::axis 6.1
mirror_p::row p2b pfet_01v8 6 2 {x B x} {x {vdd vdd} B {sp tp_y2 tp_driver}} $mirror_p::middle \
    [expr {$mirror_p::axis + 36.1}] 6.1
mirror_p::row p2f pfet_01v8_lvt 4 1 {x F M x} {
    x {vdd vdd} F {cm_dsense cm_dsense} M {cm_fold cm_dsense}
} $mirror_p::middle [expr {$mirror_p::axis + 45.9}] 6.1

# tail enable switch
# drawn as two halves of three units, each below its own driver, so that the driver's source
# drops straight into the drain bar. the tp_driver link only joins the halves

foreach name {p4a p4b} x {-37.025 37.025} {
    mirror_p::switch $name pfet_01v8 4 0.15 {{vdd tp_driver} {tp_driver vdd} {vdd tp_driver}} en_b {
        vdd {1.6 4.6} tp_driver 5.16 en_b 0.35
    } [expr {$mirror_p::axis + $x}] 1.05
}

# class-ab source mirrors

mirror_p::row p1 pfet_01v8_lvt 12 8 {x O D O D O x o d o d o x} {
    x {vdd vdd} O {outp dna} D {dna dna} o {outn dnb} d {dnb dnb}
} {vdd 15.3 dna 20.4 dnb 22.0 outp 23.6 outn 25.2} $mirror_p::axis 14.8

draw::ring n {*}$mirror_p::ring $mirror_p::rungs
mirror_p::wire

# en_b leaves its bus on metal3 over the end dummy of p1, because the turn columns
# already fill the room before the pin edge
namespace eval mirror_p {
    set riser 113.5
    rect metal2 [expr {$axis + 37.025}] 0.19 [expr {$riser + 0.2}] 0.51
    via2 $riser 0.35
    rect metal3 [expr {$riser - 0.3}] 0.05 [expr {$riser + 0.3}] 19.6
    rect metal3 [expr {$riser - 0.3}] 18.8 [expr {$edge - 1.0}] 19.6
    draw::pin mirror_p $order $edge en_b 18.8 19.6
}
