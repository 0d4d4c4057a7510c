# Give each net of TERMINALS {net x x0 y0 x1 y1}, the m1 straps of a row, an
# m2 track at ORIGIN + level * STEP and extend its straps to it. Nets whose
# spans do not meet share a level. The option -reach maps a net to more x
# that its track must reach with room for a via2, -force names nets that get
# a track for a single terminal and -skip nets that get none. Nets named by
# -order take their levels first and in that order, the rest from the left.
proc vietile::draw::band {terminals origin step args} {
    variable rule
    set options [dict merge {-reach {} -force {} -skip {} -order {}} $args]
    set reach [dict get $options -reach]

    # spans
    set points [dict create]
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni [dict get $options -skip]} {
            dict lappend points $net [lindex $terminal 1]
        }
    }
    set spans {}
    dict for {net xs} $points {
        set ends {}
        if {[dict exists $reach $net]} {
            set ends [dict get $reach $net]
        }
        if {[llength $xs] + [llength $ends] < 2 && $net ni [dict get $options -force]} {
            continue
        }
        set margin [expr {$rule(via1) / 2 + $rule(via1_margin)}]
        set low [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
        set margin [expr {$rule(via2) / 2 + $rule(via2_margin)}]
        foreach x $ends {
            set low [expr {min($low, $x - $margin)}]
            set high [expr {max($high, $x + $margin)}]
        }
        lappend spans [list $low $high $net]
    }

    # levels, first fit
    set order [dict get $options -order]
    set spans [lsort -index 0 -integer [lsort -index 2 $spans]]
    set first [lsort -command [list vietile::draw::rank $order] [lmap span $spans {
        if {[lindex $span 2] ni $order} continue
        set span
    }]]
    set spans [concat $first [lmap span $spans {
        if {$span in $first} continue
        set span
    }]]
    set taken {}
    set levels [dict create]
    foreach span $spans {
        lassign $span low high net
        set level 0
        while {![free $taken $level $low $high]} {
            incr level
        }
        lappend taken [list $level $low $high]
        dict set levels $net [list $level $low $high]
    }

    # tracks, vias and straps
    set shapes {}
    set tracks [dict create]
    dict for {net entry} $levels {
        lassign $entry level low high
        set y [expr {$origin + $level * $step}]
        lappend shapes [box m2 $low [expr {$y - $rule(track) / 2}] $high [expr {$y + $rule(track) / 2}]]
        dict set tracks $net [list $y $low $high]
    }
    set half [expr {$rule(wire) / 2}]
    set reach_via [expr {$rule(via1) / 2 + $rule(via1_margin)}]
    foreach terminal $terminals {
        lassign $terminal net x x0 y0 x1 y1
        if {![dict exists $tracks $net]} {
            continue
        }
        set y [lindex [dict get $tracks $net] 0]
        lappend shapes [square via1 $x $y $rule(via1)]
        lappend shapes [box m1 [expr {$x - $half}] [expr {min($y0, $y - $reach_via)}] \
            [expr {$x + $half}] [expr {max($y1, $y + $reach_via)}]]
    }
    dict create shapes $shapes tracks $tracks levels [llength [lsort -unique [lmap entry $taken {lindex $entry 0}]]]
}

proc vietile::draw::free {taken level low high} {
    variable rule
    foreach entry $taken {
        lassign $entry used from to
        if {$used == $level && $low < $to + $rule(metal_space) && $high + $rule(metal_space) > $from} {
            return 0
        }
    }
    return 1
}

proc vietile::draw::rank {order a b} {
    expr {[lsearch -exact $order [lindex $a 2]] - [lsearch -exact $order [lindex $b 2]]}
}

# straps of NET among TERMINALS, extended to the rail edge Y
proc vietile::draw::reach {terminals net y} {
    variable rule
    set half [expr {$rule(wire) / 2}]
    lmap terminal $terminals {
        lassign $terminal name x x0 y0 x1 y1
        if {$name ne $net} continue
        box m1 [expr {$x - $half}] [expr {min($y0, $y)}] [expr {$x + $half}] [expr {max($y1, $y)}]
    }
}

# substrate or well tap on the axis Y from X0 to X1, with its m1 rail
proc vietile::draw::tap {kind x0 x1 y} {
    variable rule
    switch -- $kind {
        substrate {
            lassign {psd psc} diffusion contact
        }
        well {
            lassign {nsd nsc} diffusion contact
        }
        default {
            error "tap: kind is substrate or well"
        }
    }
    set cut [expr {$rule(cut) / 2}]
    set inner [expr {$x0 + $rule(tap_cut_margin)}]
    set outer [expr {$x1 - $rule(tap_cut_margin)}]
    list \
        [box $diffusion $x0 [expr {$y - $rule(tap) / 2}] $x1 [expr {$y + $rule(tap) / 2}]] \
        [box $contact $inner [expr {$y - $cut}] $outer [expr {$y + $cut}]] \
        [box li [expr {$x0 + $rule(tap_li_margin)}] [expr {$y - $cut}] \
            [expr {$x1 - $rule(tap_li_margin)}] [expr {$y + $cut}]] \
        [box mcon $inner [expr {$y - $cut}] $outer [expr {$y + $cut}]] \
        [box m1 $x0 [expr {$y - $rule(rail) / 2}] $x1 [expr {$y + $rule(rail) / 2}]]
}

# m1 rail up to m2 under a column
proc vietile::draw::drop {x y} {
    variable rule
    set half [expr {$rule(via2) / 2 + $rule(via2_margin)}]
    list [square via1 $x $y $rule(via1)] \
        [box m2 [expr {$x - $half}] [expr {$y - $rule(track) / 2}] \
            [expr {$x + $half}] [expr {$y + $rule(track) / 2}]]
}

# m3 at the x of each column of COLUMNS, with a via2 on every track {net y}
# of its net
proc vietile::draw::columns {tracks columns} {
    variable rule
    set shapes {}
    dict for {net xs} $columns {
        set ys [lsort -integer -unique [lmap entry $tracks {
            if {[lindex $entry 0] ne $net} continue
            lindex $entry 1
        }]]
        if {[llength $ys] < 2} {
            error "columns: net $net has [llength $ys] tracks to join"
        }
        set margin [expr {$rule(column) / 2}]
        set low [expr {[lindex $ys 0] - $margin}]
        set high [expr {max([lindex $ys end] + $margin, $low + $rule(column_length))}]
        foreach x $xs {
            lappend shapes [box m3 [expr {$x - $margin}] $low [expr {$x + $margin}] $high]
            foreach y $ys {
                lappend shapes [square via2 $x $y $rule(via2)]
            }
        }
    }
    return $shapes
}
