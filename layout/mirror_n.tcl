namespace eval mirror_n {
    namespace import ::draw::*
    variable axis 58.5
    variable vias [dict create]
}

proc mirror_n::connect {net x y} {
    variable vias
    via1 $x $y
    dict lappend vias "$net $y" $x
}

# one gencell with its lower diffusion edge at y and its gate contacts facing up
# (side 1) or down (side -1). strips and gates name the net of every diffusion
# strip and every finger. devices right of the axis are flipped
proc mirror_n::device {name model w l strips gates tracks x y side} {
    variable axis
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set flip [expr {$x > $axis + 0.01 ? -1 : 1}]

    # the generator centres the device with its gate contact included, which
    # shifts the diffusion 0.155 um away from the contact
    if {$side > 0} {
        set origin [expr {$y + $w / 2.0 + 0.155}]
        set pad [expr {$y + $w + 0.275}]
        set outer $y
        set orient [expr {$flip > 0 ? "0" : "h"}]
    } else {
        set origin [expr {$y + $w / 2.0 - 0.155}]
        set pad [expr {$y - 0.275}]
        set outer [expr {$y + $w}]
        set orient [expr {$flip > 0 ? "v" : "180"}]
    }
    set cell [unit $model $w $l $nf]
    box values [snap $x]um [snap $origin]um [snap $x]um [snap $origin]um
    getcell $cell $orient child 0 0
    identify $name

    # strips reach tracks over the diffusion or beyond its outer edge
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $strips $j]
        set at [expr {$x + $flip * ($j - $nf / 2.0) * $pitch}]
        set track [dict get $tracks $net]
        if {$track > $y + 0.16 && $track < $y + $w - 0.16} {
            connect $net $at $track
        } elseif {($track - $outer) * $side < 0} {
            rect metal1 [expr {$at - 0.13}] $outer [expr {$at + 0.13}] $track
            connect $net $at $track
        }
    }

    # gate bars over runs of fingers that share a gate
    set first 0
    for {set k 0} {$k < $nf} {incr k} {
        set gate [lindex $gates $k]
        if {$k < $nf - 1 && [lindex $gates [expr {$k + 1}]] eq $gate} continue
        set from [expr {$x + $flip * ($first - ($nf - 1) / 2.0) * $pitch}]
        set to [expr {$x + $flip * ($k - ($nf - 1) / 2.0) * $pitch}]
        rect metal1 [expr {$from - $flip * ($l / 2 - 0.02)}] [expr {$pad - 0.115}] \
            [expr {$to + $flip * ($l / 2 - 0.02)}] [expr {$pad + 0.115}]
        set tied [lsearch [lrange $strips $first [expr {$k + 1}]] $gate]
        if {$tied >= 0} {
            set j [expr {$first + $tied}]
            set at [expr {$x + $flip * ($j - $nf / 2.0) * $pitch}]
            set before [expr {$j > $first ? -0.315 : -0.115}]
            set after [expr {$j <= $k ? 0.315 : 0.115}]
            rect metal1 [expr {$at + $flip * $before}] [expr {$outer + $side * ($w - 0.1)}] \
                [expr {$at + $flip * $after}] [expr {$pad + $side * 0.115}]
        }
        set track [dict get $tracks $gate]
        if {($track - $pad) * $side > 0} {
            set middle [expr {($from + $to) / 2}]
            rect metal1 [expr {$middle - 0.13}] [expr {$pad - $side * 0.115}] \
                [expr {$middle + 0.13}] $track
            connect $gate $middle $track
        }
        set first [expr {$k + 1}]
    }
}

# units of one or two fingers from a pattern, centred on x. roles give the
# source, drain and gate of each letter
proc mirror_n::row {name model w l nf pattern roles tracks x y side} {
    set pitch [expr {$nf * ($l + 0.29) + 0.59}]
    set x [expr {$x - ([llength $pattern] - 1) * $pitch / 2}]
    set index 0
    foreach letter $pattern {
        lassign [dict get $roles $letter] source drain gate
        set strips [lrange [list $source $drain $source] 0 $nf]
        device ${name}_$index $model $w $l $strips [lrepeat $nf $gate] $tracks $x $y $side
        incr index
        set x [expr {$x + $pitch}]
    }
}

# one-finger units turned so that the channel runs down, centred on x with the
# gates centred on y. sources face up onto the vss track, the gate contact
# runs the length of the channel and meets gate tracks anywhere along it, and a
# drain that is not tied to its gate leaves downward
proc mirror_n::column {name model w l pattern roles tracks x y} {
    variable axis
    set pitch [expr {$w + 0.87}]
    set half [expr {($l + 0.29) / 2}]
    set cell [unit $model $w $l 1]
    set x [expr {$x - ([llength $pattern] - 1) * $pitch / 2}]
    set index 0
    foreach letter $pattern {
        set flip [expr {$x > $axis + 0.01 ? -1 : 1}]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $cell [expr {$flip > 0 ? "90" : "90h"}] child 0 0
        identify ${name}_$index
        lassign [dict get $roles $letter] drain gate
        set strip [expr {$x - $flip * 0.155}]
        set pad [expr {$x + $flip * ($w / 2 + 0.12)}]
        set near [expr {$x + $flip * ($w / 2 - 0.255)}]
        set far [expr {$x + $flip * ($w / 2 + 0.235)}]
        connect vss $strip [expr {$y + $half}]
        if {$drain eq "vss"} {
            rect metal1 $near [expr {$y + $l / 2 - 0.1}] $far [expr {$y + $half + 0.115}]
        } else {
            connect $gate $pad [dict get $tracks $gate]
        }
        if {$drain eq $gate || $drain eq "vss"} {
            rect metal1 $near [expr {$y - $half - 0.115}] $far [expr {$y - $l / 2 + 0.1}]
        } else {
            set track [dict get $tracks $drain]
            rect metal1 [expr {$strip - 0.13}] $track [expr {$strip + 0.13}] [expr {$y - $half}]
            connect $drain $strip $track
        }
        incr index
        set x [expr {$x + $pitch}]
    }
}

# buses, jog columns and pins

proc mirror_n::wire {} {
    mirror_wire mirror_n vss 2.3 {0.2 0.7 1.2 1.7}
}

proc mirror_n::bands {} {
    variable axis

    # tail drivers, pmos tail loads and cascode bias diode

    set bottom {
        vss 1.01 tp_y1 1.6 tp_y2 2.1 sn 2.6 tn_y1 4.2 tn_y2 4.7 vbn 5.7 vcn 6.2 tn_driver -0.8
    }
    foreach name {n3a n3c n3v n3d n3b} w {2 2 0.42 2 2} l {2 4 8 4 2} \
            pattern {{x a x} {x c x} v {x d x} {x b x}} x {-24.8 -12.46 0 12.46 24.8} {
        row $name nfet_01v8 $w $l 1 $pattern {
            x {vss vss vss} a {tn_driver sn tn_y1} b {tn_driver sn tn_y2} c {vss tp_y1 vbn}
            d {vss tp_y2 vbn} v {vss vcn vcn}
        } $bottom [expr {$axis + $x}] 0.8 1
    }

    # tail enable switch, gate contacts facing down
    # drawn as two halves, each straight below its own driver's source, so that the slew
    # current leaves either driver through a metal1 drop of under a micron. the tn_driver
    # link only joins the halves, and each switch source has a second via to vss

    set switches {vss -1.9 tn_driver -0.8 en -4.8}
    foreach name {n4a n4b} x {-26.165 26.165} {
        device $name nfet_01v8 4 0.15 {vss tn_driver} en $switches [expr {$axis + $x}] -4.1 -1
        connect vss [expr {$axis + $x + ($x > 0 ? 0.22 : -0.22)}] -3.1
    }

    # cmfb error array, tail drivers and sink cascodes, gate contacts facing down

    set middle {
        vss 11.0 cm_tail 11.6 cm_dsense 12.8 cm_dref 13.4 cm_y1 14.6 cm_y2 15.2 outp 18.0 outn 19.6
        cm_sense 8.7 vocm 9.2 vcn 6.2 casp 21.6 casn 22.1
    }
    set drivers {vss 11.0 cm_tail 11.6 cm_y1 7.2 cm_y2 7.7 cm_driver 16.5}

    set strips {}
    set gates {}
    foreach letter {A B C D D C B A} {
        set drain [dict get {A cm_dsense B cm_dref C cm_y1 D cm_y2} $letter]
        lappend strips cm_tail $drain cm_tail $drain
        lappend gates {*}[lrepeat 4 [dict get {A cm_sense B vocm C cm_sense D vocm} $letter]]
    }
    device n2 nfet_01v8 10 0.5 [list {*}$strips cm_tail] $gates $middle $axis 10.6 -1
    foreach name {n2_left n2_right} x {-14.02 14.02} {
        device $name nfet_01v8 10 0.5 {vss vss vss} {vss vss} $middle [expr {$axis + $x}] 10.6 -1
    }
    foreach name {n2a n2b} pattern {{x a x} {x b x}} x {-20.125 20.125} {
        row $name nfet_01v8 2 2 1 $pattern {
            x {vss vss vss} a {cm_driver cm_tail cm_y1} b {cm_driver cm_tail cm_y2}
        } $drivers [expr {$axis + $x}] 10.6 -1
    }

    # cmfb tail enable switch, halved in the same way, above the drivers

    set switches {vss 14.0 cm_driver 16.5 en 18.8}
    foreach name {n2sa n2sb} x {-21.49 21.49} {
        device $name nfet_01v8 4 0.15 {vss cm_driver} en $switches [expr {$axis + $x}] 12.9 1
        connect vss [expr {$axis + $x + ($x > 0 ? 0.22 : -0.22)}] 15.8
    }
    foreach name {n2p n2n} pattern {{x P x} {x N x}} x {-29.4 29.4} {
        row $name nfet_01v8_lvt 10 0.5 2 $pattern {
            x {vss vss vss} P {casp outp vcn} N {casn outn vcn}
        } $middle [expr {$axis + $x}] 10.6 -1
    }

    # class-ab and cmfb sink mirrors, turned

    set top {dpa 24.4 dpb 26.0 cm_fold 27.6 casp 21.6 casn 22.1}
    column n1p nfet_01v8_lvt 2 16 {x O D O D O x} {
        x {vss vss} O {casp dpa} D {dpa dpa}
    } $top [expr {$axis - 27.79}] 30.8
    column n1c nfet_01v8_lvt 4 16 {x P N F P N x} {
        x {vss vss} P {casp cm_fold} N {casn cm_fold} F {cm_fold cm_fold}
    } $top $axis 30.8
    column n1n nfet_01v8_lvt 2 16 {x o d o d o x} {
        x {vss vss} o {casn dpb} d {dpb dpb}
    } $top [expr {$axis + 27.79}] 30.8
}

# piece

# a second run starts from an empty cell
if {[lsearch [cellname list allcells] mirror_n] >= 0} {
    load mirror_n
    select top cell
    select area
    delete
} else {
    cellname create mirror_n
    load mirror_n
}

set mirror_n::edge 126.9
set mirror_n::order {
    sn tn_y1 vss tn_y2 tp_y1 vbn tp_y2 dpa dpb outp vcn outn cm_dsense cm_sense cm_dref vocm cm_y1 cm_y2 cm_fold
    en
}
set mirror_n::pins {
    tp_y1 0.4 tp_y2 2.0 sn 3.6 tn_y1 5.2 tn_y2 6.8 vbn 8.4 vcn 10.0 cm_sense 11.6 vocm 13.2
    cm_y1 14.8 cm_y2 16.4 outp 18.0 outn 19.6 cm_dsense 21.2 cm_dref 22.8 dpa 24.4 dpb 26.0 cm_fold 27.6
    en 29.2
}
set mirror_n::columns {cm_dsense cm_dref cm_y2 cm_y1 vocm cm_sense vcn vbn tn_y2 tn_y1 sn tp_y1 tp_y2 en}
set mirror_n::pairs {outp outn dpa dpb tn_y1 tn_y2 tp_y1 tp_y2 cm_y1 cm_y2 cm_sense vocm}
set ::pins(mirror_n) [dict create]
set ::bbox(mirror_n) [list 0 -5.4 $mirror_n::edge 39.9]

# vss tracks beside each pair give both of its buses the same neighbours
set mirror_n::shields {3.7 5.2 6.7 8.2 9.7 12.2 14.0 15.8 17.2 20.4 21.1 22.6 23.6 26.8}
set mirror_n::ring {19.5 -5.0 97.5 39.5}
set mirror_n::rungs {0.3 6.45 21.0}

mirror_n::bands
draw::ring p {*}$mirror_n::ring $mirror_n::rungs
mirror_n::wire
