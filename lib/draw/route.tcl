# Give each net of TERMINALS {net x x0 y0 x1 y1}, the m1 straps of a row, an
# m2 track at ORIGIN + level * STEP and extend its straps to it. Nets whose
# spans do not meet share a level. The option -reach maps a net to more x
# that its track must reach with room for a via2, -force names nets that get
# a track for a single terminal and -skip nets that get none. Nets named by
# -order take their levels first and in that order, the rest from the left.
# The option -stack gives the nets of the first levels outright. A net that
# it names more than once shields the others and runs as far as all of them.
# The straps of the nets named by -even all reach as far as the farthest
# track among these nets.
#
# The option -partners pairs each net with its image in a mirror about
# x = 0, and nets it leaves out are their own images. The track of a net
# then runs the mirror image of its partner's: on one level when the two
# stay apart, and otherwise as a twisted pair on two levels that cross over
# at x = 0. The net of a twisted pair that comes first in the order runs
# straight and the other crosses it on an m3 bridge, unless its terminals
# leave no room for the bridge.
#
# The tracks of the result map each net to its segments {y low high}, one
# for each plain track and two from the left for a twisted one.
proc vietile::draw::band {terminals origin step args} {
    variable rule
    set options [dict merge {-reach {} -force {} -skip {} -order {} -partners {} -stack {} -even {} -apart {}} $args]
    set reach [dict get $options -reach]
    set partners [dict get $options -partners]

    # spans
    set points [dict create]
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni [dict get $options -skip]} {
            dict lappend points $net [lindex $terminal 1]
        }
    }
    set spans [dict create]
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
        dict set spans $net [list $low $high]
    }
    if {[llength $partners]} {
        set spans [mirror_spans $spans $partners]
    }

    # levels, first fit
    set order [dict get $options -order]
    set entries [lsort -index 0 -integer [lsort -index 2 [lmap {net span} $spans {
        list {*}$span $net
    }]]]
    set first [lsort -command [list vietile::draw::rank $order] [lmap entry $entries {
        if {[lindex $entry 2] ni $order} continue
        set entry
    }]]
    set entries [concat $first [lmap entry $entries {
        if {$entry in $first} continue
        set entry
    }]]
    set taken {}
    set hops {}
    set placed [dict create]

    # stacked levels
    set stack [lmap net [dict get $options -stack] {
        if {![dict exists $spans $net]} continue
        set net
    }]
    foreach net [lsort -unique $stack] {
        if {[llength [lsearch -all -exact $stack $net]] < 2} {
            continue
        }
        lassign [dict get $spans $net] low high
        foreach other $stack {
            lassign [dict get $spans $other] from to
            set low [expr {min($low, $from)}]
            set high [expr {max($high, $to)}]
        }
        dict set spans $net [list $low $high]
    }
    set level 0
    foreach net $stack {
        lassign [dict get $spans $net] low high
        lappend taken [list $level $low $high]
        dict lappend placed $net $level
        incr level
    }
    dict for {net levels} $placed {
        dict set placed $net [list plain $levels]
    }

    foreach entry $entries {
        lassign $entry low high net
        if {[dict exists $placed $net]} {
            continue
        }
        set image $net
        if {[llength $partners]} {
            set image [image_of $partners $net]
        }
        if {$image eq $net || ![dict exists $spans $image] || [dict exists $placed $image]} {
            set level [first_free $taken 0 $low $high]
            lappend taken [list $level $low $high]
            dict set placed $net [list plain [list $level]]
            continue
        }
        lassign [dict get $spans $image] image_low image_high

        # a net and its image apart, on one level
        if {$high + $rule(metal_space) <= $image_low || $image_high + $rule(metal_space) <= $low} {
            set level 0
            while {![free $taken $level $low $high] || ![free $taken $level $image_low $image_high]} {
                incr level
            }
            lappend taken [list $level $low $high] [list $level $image_low $image_high]
            dict set placed $net [list plain [list $level]]
            dict set placed $image [list plain [list $level]]
            continue
        }

        # Overlapping images twist. The crossovers of two twisted pairs need
        # a level between them, or their m3 bridges would be too close. A
        # pair named in -apart keeps an empty level between its two tracks.
        set low [expr {min($low, $image_low)}]
        set high [expr {max($high, $image_high)}]
        dict set spans $net [list $low $high]
        dict set spans $image [list $low $high]
        set width [expr {$net in [dict get $options -apart] || $image in [dict get $options -apart] ? 2 : 1}]
        set level 0
        while {![levels_free $taken $level $width $low $high] || ![clear_of $hops $level $width]} {
            incr level
        }
        for {set used $level} {$used <= $level + $width} {incr used} {
            lappend taken [list $used $low $high]
        }
        set roles [twist_roles $terminals $reach $net $image]
        if {![llength $roles]} {
            dict set placed $net [list plain [list $level]]
            dict set placed $image [list plain [list [expr {$level + $width}]]]
            continue
        }
        lappend hops [list $level [expr {$level + $width}]]
        lassign $roles straight bridged
        dict set placed $straight [list straight [list $level $width]]
        dict set placed $bridged [list bridged [list $level $width]]
    }

    # tracks
    set shapes {}
    set tracks [dict create]
    dict for {net entry} $placed {
        lassign $entry kind levels
        lassign [dict get $spans $net] low high
        if {$kind eq "plain"} {
            set segments [lmap level $levels {
                list [expr {$origin + $level * $step}] $low $high
            }]
        } else {
            lassign $levels level width
            set y [expr {$origin + $level * $step}]
            lassign [crossover $kind $y [expr {$y + $width * $step}] $low $high] segments more
            lappend shapes {*}$more
        }
        foreach segment $segments {
            lassign $segment y from to
            lappend shapes [box m2 $from [expr {$y - $rule(track) / 2}] $to [expr {$y + $rule(track) / 2}]]
        }
        dict set tracks $net $segments
    }

    # vias and straps
    set even {}
    foreach net [dict get $options -even] {
        if {[dict exists $tracks $net]} {
            lappend even {*}[lmap segment [dict get $tracks $net] {lindex $segment 0}]
        }
    }
    set half [expr {$rule(wire) / 2}]
    set reach_via [expr {$rule(via1) / 2 + $rule(via1_margin)}]
    foreach terminal $terminals {
        lassign $terminal net x x0 y0 x1 y1
        if {![dict exists $tracks $net]} {
            continue
        }
        set ys [tracks_at [lindex [dict get $placed $net] 0] [dict get $tracks $net] $x]
        foreach y $ys {
            lappend shapes [square via1 $x $y $rule(via1)]
        }
        if {$net in [dict get $options -even]} {
            lappend ys {*}$even
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        lappend shapes [box m1 [expr {$x - $half}] [expr {min($y0, $low - $reach_via)}] \
            [expr {$x + $half}] [expr {max($y1, $high + $reach_via)}]]
    }
    dict create shapes $shapes tracks $tracks levels [llength [lsort -unique [lmap entry $taken {lindex $entry 0}]]]
}

# Widen the span of each net to hold the mirror image of its partner's.
proc vietile::draw::mirror_spans {spans partners} {
    set mirrored [dict create]
    dict for {net span} $spans {
        lassign $span low high
        set image [image_of $partners $net]
        if {[dict exists $spans $image]} {
            lassign [dict get $spans $image] image_low image_high
            set low [expr {min($low, -$image_high)}]
            set high [expr {max($high, -$image_low)}]
        }
        dict set mirrored $net [list $low $high]
    }
    return $mirrored
}

proc vietile::draw::image_of {partners net} {
    dict for {one other} $partners {
        if {$one eq $net} {
            return $other
        }
        if {$other eq $net} {
            return $one
        }
    }
    return $net
}

# The straight net of a twisted pair takes the inner level left of x = 0 and
# the outer one right of it, with an m2 jog between them on the axis. The
# bridged net takes the other two halves and crosses over the jog on m3.
proc vietile::draw::crossover_sizes {} {
    variable rule
    set jog [expr {$rule(via1) / 2 + $rule(via1_margin)}]
    set bridge [expr {$jog + $rule(metal_space) + $rule(via2) / 2 + $rule(via2_margin)}]
    set end [expr {$bridge - $rule(via2) / 2 - $rule(via2_margin)}]
    dict create jog $jog bridge $bridge end $end
}

# half the width of the strip around x = 0 where no m3 but a bridge may lie
proc vietile::draw::crossover_clearance {} {
    variable rule
    set bridge [dict get [crossover_sizes] bridge]
    expr {$bridge + $rule(column) / 2 + $rule(column_pitch) - $rule(column)}
}

# roles {straight bridged} for twisting NET and IMAGE, or none when each of
# them has a terminal too close to the axis to be bridged
proc vietile::draw::twist_roles {terminals reach net image} {
    variable rule
    set sizes [crossover_sizes]
    set via1 [expr {$rule(via1) / 2 + $rule(via1_margin)}]
    set via2 [expr {$rule(via2) / 2 + $rule(via2_margin)}]
    set end [dict get $sizes end]
    foreach roles [list [list $net $image] [list $image $net]] {
        set bridged [lindex $roles 1]
        set fits 1
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $bridged && abs([lindex $terminal 1]) < $end + $via1} {
                set fits 0
            }
        }
        if {[dict exists $reach $bridged]} {
            foreach x [dict get $reach $bridged] {
                if {abs($x) < $end + $via2} {
                    set fits 0
                }
            }
        }
        if {$fits} {
            return $roles
        }
    }
    return {}
}

# segments and the other shapes of one net of a twisted pair on the levels
# INNER and OUTER
proc vietile::draw::crossover {kind inner outer low high} {
    variable rule
    set sizes [crossover_sizes]
    set jog [dict get $sizes jog]
    set bridge [dict get $sizes bridge]
    set end [dict get $sizes end]
    set half [expr {$rule(track) / 2}]
    if {$kind eq "straight"} {
        set segments [list [list $inner $low $jog] [list $outer [expr {-$jog}] $high]]
        set shapes [list [box m2 [expr {-$jog}] [expr {min($inner, $outer) - $half}] \
            $jog [expr {max($inner, $outer) + $half}]]]
        return [list $segments $shapes]
    }
    set segments [list [list $outer $low [expr {-$end}]] [list $inner $end $high]]
    set margin [expr {$rule(column) / 2}]
    set shapes [list \
        [square via2 [expr {-$bridge}] $outer $rule(via2)] \
        [square via2 $bridge $inner $rule(via2)] \
        [box m3 [expr {-$bridge - $margin}] [expr {min($inner, $outer) - $margin}] \
            [expr {$bridge + $margin}] [expr {max($inner, $outer) + $margin}]]]
    list $segments $shapes
}

# y of the tracks of a net of KIND with SEGMENTS that a terminal at x joins,
# every plain one or the half of a twisted one on the side of x
proc vietile::draw::tracks_at {kind segments x} {
    if {$kind eq "plain"} {
        return [lmap segment $segments {lindex $segment 0}]
    }
    list [lindex $segments [expr {$x < 0 ? 0 : 1}] 0]
}

# levels LEVEL to LEVEL + WIDTH free over the span
proc vietile::draw::levels_free {taken level width low high} {
    for {set used $level} {$used <= $level + $width} {incr used} {
        if {![free $taken $used $low $high]} {
            return 0
        }
    }
    return 1
}

# a crossover on LEVEL to LEVEL + WIDTH at least one level away from every hop
proc vietile::draw::clear_of {hops level width} {
    foreach hop $hops {
        lassign $hop from to
        if {$level <= $to + 1 && $from <= $level + $width + 1} {
            return 0
        }
    }
    return 1
}

proc vietile::draw::first_free {taken level low high} {
    while {![free $taken $level $low $high]} {
        incr level
    }
    return $level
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

# diffusion and contact of a substrate or well tap
proc vietile::draw::tap_layers {kind} {
    switch -- $kind {
        substrate {
            return {psd psc}
        }
        well {
            return {nsd nsc}
        }
        default {
            error "tap: kind is substrate or well, not $kind"
        }
    }
}

# substrate or well tap on the axis Y from X0 to X1, with its m1 rail
proc vietile::draw::tap {kind x0 x1 y} {
    variable rule
    tap_along $kind $x0 $x1 $y -metal [expr {$rule(rail) / 2}]
}

# substrate or well tap on the upright axis X from Y0 to Y1, with its m1
# strap last
proc vietile::draw::tap_strap {kind x y0 y1} {
    variable rule
    tap_along $kind $y0 $y1 $x -metal [expr {$rule(wire) / 2}] -upright 1
}

# Tap from LOW to HIGH along its axis at ACROSS. The option -width gives the
# tap's width and -metal half the width of its m1. With -ends the li runs to
# both ends, so that pieces laid end to end share one li, and -upright swaps
# the two coordinates of every box.
proc vietile::draw::tap_along {kind low high across args} {
    variable rule
    set options [dict merge [list -width $rule(tap) -metal [expr {$rule(tap) / 2}] \
        -upright 0 -ends 0] $args]
    lassign [tap_layers $kind] diffusion contact
    set width [dict get $options -width]
    set metal [dict get $options -metal]
    set cut [expr {$rule(cut) / 2}]
    set side [expr {$width / 2}]
    set li_margin [expr {[dict get $options -ends] ? 0 : $rule(tap_li_margin)}]
    set inner [expr {$low + $rule(tap_cut_margin)}]
    set outer [expr {$high - $rule(tap_cut_margin)}]
    set boxes [list [list $diffusion $low [expr {$across - $side}] $high [expr {$across + $width - $side}]]]
    if {$outer - $inner >= $rule(cut)} {
        lappend boxes \
            [list $contact $inner [expr {$across - $cut}] $outer [expr {$across + $cut}]] \
            [list mcon $inner [expr {$across - $cut}] $outer [expr {$across + $cut}]]
    }
    lappend boxes \
        [list li [expr {$low + $li_margin}] [expr {$across - $cut}] \
            [expr {$high - $li_margin}] [expr {$across + $cut}]] \
        [list m1 $low [expr {$across - $metal}] $high [expr {$across + $metal}]]
    lmap entry $boxes {
        lassign $entry layer a0 b0 a1 b1
        if {[dict get $options -upright]} {
            box $layer $b0 $a0 $b1 $a1
        } else {
            box $layer $a0 $b0 $a1 $b1
        }
    }
}

# m1 rail up to m2 under a column
proc vietile::draw::drop {x y} {
    variable rule
    set half [expr {$rule(via2) / 2 + $rule(via2_margin)}]
    list [square via1 $x $y $rule(via1)] \
        [box m2 [expr {$x - $half}] [expr {$y - $rule(track) / 2}] \
            [expr {$x + $half}] [expr {$y + $rule(track) / 2}]]
}

# m3 at the x of each column of COLUMNS, with a via2 on every track
# {net y low high} of its net that passes the column. With PARTNERS, a
# column runs at least as far as the mirror image of its partner's.
proc vietile::draw::columns {tracks columns {partners {}}} {
    variable rule
    set shapes {}
    set margin [expr {$rule(column) / 2}]
    dict for {net xs} $columns {
        foreach x $xs {
            set ys [column_stops $tracks $net $x]
            if {[llength $ys] < 2} {
                error "columns: the $net column at x [um $x] meets [llength $ys] tracks"
            }
            set ends $ys
            if {[llength $partners]} {
                lappend ends {*}[column_stops $tracks [image_of $partners $net] [expr {-$x}]]
            }
            set low [expr {[tcl::mathfunc::min {*}$ends] - $margin}]
            set high [expr {max([tcl::mathfunc::max {*}$ends] + $margin, $low + $rule(column_length))}]
            lappend shapes [box m3 [expr {$x - $margin}] $low [expr {$x + $margin}] $high]
            foreach y $ys {
                lappend shapes [square via2 $x $y $rule(via2)]
            }
        }
    }
    return $shapes
}

# y of the tracks of NET that pass x, from the bottom
proc vietile::draw::column_stops {tracks net x} {
    lsort -integer -unique [lmap entry $tracks {
        lassign $entry name y low high
        if {$name ne $net || $x < $low || $x > $high} continue
        set y
    }]
}
