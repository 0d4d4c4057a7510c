namespace eval vietile::grid {
    # wiring sizes in internal units of 5 nm
    variable size
    array set size {
        pad 64
        wire 28
        space 28
        via1 52
        mcon 34
        mcon_pad 58
        mcon_end 6
    }

    # step costs of the search
    variable cost
    array set cost {
        m1_along 2
        m1_across 5
        m2_along 2
        m2_across 4
        via 6
    }

    variable xs
    variable ys
    variable owner
    variable obstacles
    variable patches
    variable shapes
    variable terminals

    # nodes that lie over a pin or patch of their net and carry no wire yet
    variable opened
}

# A routing grid of nodes at XS by YS, on m1 and m2, with rows of YS
# listed in M2_ONLY, the rail levels, closed to m1. Nodes are 0.46 um
# apart or more, so the pads of two nets on neighbouring nodes keep the
# metal spacing.
proc vietile::grid::create {x_list y_list m2_only} {
    variable xs $x_list
    variable ys $y_list
    variable owner
    variable obstacles {}
    variable patches {}
    variable shapes {}
    variable terminals
    variable opened
    array unset owner
    array unset terminals
    array unset opened
    array set owner {}
    array set terminals {}
    array set opened {}
    for {set i 0} {$i < [llength $xs]} {incr i} {
        for {set j 0} {$j < [llength $ys]} {incr j} {
            set owner($i,$j,1) [expr {$j in $m2_only ? "#" : ""}]
            set owner($i,$j,2) ""
        }
    }
}

# the pad at node I J, or a square of HALF each way
proc vietile::grid::pad {i j {half ""}} {
    variable xs
    variable ys
    variable size
    if {$half eq ""} {
        set half [expr {$size(pad) / 2}]
    }
    set x [lindex $xs $i]
    set y [lindex $ys $j]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vietile::grid::meets {a b {gap 0}} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 + $gap && $bx0 < $ax1 + $gap && $ay0 < $by1 + $gap && $by0 < $ay1 + $gap}
}

proc vietile::grid::bloat {box amount} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]
}

proc vietile::grid::union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
}

# node indices whose pads lie within GAP of BOX
proc vietile::grid::near {box gap} {
    variable xs
    variable ys
    variable size
    lassign [bloat $box [expr {$gap + $size(pad) / 2}]] x0 y0 x1 y1
    set found {}
    set i 0
    foreach x $xs {
        if {$x > $x0 && $x < $x1} {
            set j 0
            foreach y $ys {
                if {$y > $y0 && $y < $y1} {
                    lappend found [list $i $j]
                }
                incr j
            }
        }
        incr i
    }
    return $found
}

# m1 of a placed cell: its own net's metal opens the nodes over it to that
# net, and any metal closes the nodes within spacing of it
proc vietile::grid::obstruct {box net} {
    variable owner
    variable obstacles
    variable opened
    variable size
    lappend obstacles [list $net {*}$box]
    foreach node [near $box $size(space)] {
        lassign $node i j
        set here $owner($i,$j,1)
        if {$net ne "" && [meets [pad $i $j] $box]} {
            set owner($i,$j,1) [expr {$here in [list "" $net] ? $net : "#"}]
            if {$owner($i,$j,1) eq $net && $here eq ""} {
                set opened($i,$j) 1
            }
        } elseif {$net eq "" || $here ne $net} {
            set owner($i,$j,1) "#"
            unset -nocomplain opened($i,$j)
        }
    }
}

# Reach a pin of NET from a node. An li1 pin takes an mcon inside one of
# its shapes and an m1 patch from the mcon to the node. Where no patch fits,
# the m1 ends 0.03 um beyond the mcon above and below, the least that the
# kit allows. Returns the node.
proc vietile::grid::access {net pin_shapes {label ""}} {
    variable owner
    variable opened
    variable obstacles
    variable patches
    variable shapes
    variable size
    variable terminals
    set best [reach $net $pin_shapes [expr {($size(mcon_pad) - $size(mcon)) / 2}]]
    if {![llength $best]} {
        set best [reach $net $pin_shapes $size(mcon_end)]
    }
    if {![llength $best]} {
        error "grid: no node reaches the pin [expr {$label eq "" ? "" : "$label "}]of $net"
    }
    lassign $best score i j mcon patch
    if {[llength $mcon]} {
        lappend shapes [list mcon {*}$mcon]
    }
    if {[llength $patch]} {
        lappend patches [list $net {*}$patch]
        lappend shapes [list m1 {*}$patch]
        foreach node [near $patch $size(space)] {
            lassign $node k l
            if {$owner($k,$l,1) eq "#"} continue
            if {$owner($k,$l,1) eq $net && ![info exists opened($k,$l)]} continue
            set owner($k,$l,1) [expr {[meets [pad $k $l] $patch] && $owner($k,$l,1) in [list "" $net] ? $net : "#"}]
            if {$owner($k,$l,1) eq $net} {
                set opened($k,$l) 1
            } else {
                unset -nocomplain opened($k,$l)
            }
        }
    }
    set owner($i,$j,1) $net
    unset -nocomplain opened($i,$j)
    lappend terminals($net) [list $i $j]
    list $i $j
}

# The best node {score i j mcon patch} from which NET reaches one of
# PIN_SHAPES, the m1 around an mcon reaching END beyond it above and below,
# or none
proc vietile::grid::reach {net pin_shapes end} {
    variable owner
    variable size
    set side [expr {($size(mcon_pad) - $size(mcon)) / 2}]
    set best {}
    foreach shape $pin_shapes {
        set box [lrange $shape 1 4]
        lassign $box x0 y0 x1 y1
        set half [expr {$size(mcon) / 2}]
        if {[lindex $shape 0] eq "met1"} {
            foreach node [near $box 0] {
                lassign $node i j
                if {$owner($i,$j,1) eq $net && [meets [pad $i $j] $box]} {
                    set best [list 0 $i $j {} [pad $i $j]]
                    break
                }
            }
            continue
        }
        if {[lindex $shape 0] ne "li1" || $x1 - $x0 < $size(mcon) || $y1 - $y0 < $size(mcon)} {
            continue
        }
        foreach node [near $box 120] {
            lassign $node i j
            if {$owner($i,$j,1) ni [list "" $net]} {
                continue
            }
            lassign [pad $i $j 0] x y
            set cx [expr {min(max($x, $x0 + $half), $x1 - $half)}]
            set cy [expr {min(max($y, $y0 + $half), $y1 - $half)}]
            set mcon [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
            lassign $mcon m0 n0 m1 n1
            set patch [union [pad $i $j] [list [expr {$m0 - $side}] [expr {$n0 - $end}] \
                [expr {$m1 + $side}] [expr {$n1 + $end}]]]
            set score [expr {abs($x - $cx) + abs($y - $cy)}]
            if {[llength $best] && $score >= [lindex $best 0]} {
                continue
            }
            if {[patch_fits $net $patch]} {
                set best [list $score $i $j $mcon $patch]
            }
        }
    }
    return $best
}

proc vietile::grid::patch_fits {net patch} {
    variable owner
    variable obstacles
    variable patches
    variable opened
    variable size
    foreach other [concat $obstacles $patches] {
        if {[lindex $other 0] ne $net && [meets $patch [lrange $other 1 4] $size(space)]} {
            return 0
        }
    }
    foreach node [near $patch $size(space)] {
        lassign $node i j
        set here $owner($i,$j,1)
        if {$here in [list "" "#" $net] || [info exists opened($i,$j)]} {
            continue
        }
        return 0
    }
    return 1
}

# Join the terminals of NET from the bottom up, each by the cheapest path
# from what is already joined, on the levels LOW to HIGH. A terminal lies
# on m1 unless it is an exit on m2.
proc vietile::grid::route {net {low 0} {high end}} {
    variable terminals
    variable owner
    variable opened
    variable shapes
    if {![info exists terminals($net)]} {
        error "grid: $net has no terminal"
    }
    set ends [lsort -integer -index 1 [lsort -integer -index 0 [lsort -unique $terminals($net)]]]
    lassign [lindex $ends 0] i j layer
    if {$layer eq ""} {
        set layer 1
    }
    set tree [list "$i,$j,$layer"]
    set owner($i,$j,$layer) $net
    foreach end [lrange $ends 1 end] {
        lassign $end i j layer
        if {$layer eq ""} {
            set layer 1
        }
        if {"$i,$j,$layer" in $tree} continue
        set path [search $net $tree "$i,$j,$layer" $low $high]
        if {![llength $path]} {
            error "grid: no path joins $net at node $i $j"
        }
        # A node opened by a patch or pin of the net takes a whole pad, so
        # that the wire through it merges with that metal and leaves no notch.
        foreach state $path {
            set owner($state) $net
            lassign [split $state ,] k l layer
            if {$layer == 1 && [info exists opened($k,$l)]} {
                lappend shapes [list m1 {*}[pad $k $l]]
                unset opened($k,$l)
            }
        }
        draw_path $path
        set tree [lsort -unique [concat $tree $path]]
    }
    return $tree
}

proc vietile::grid::search {net sources target low high} {
    variable owner
    variable cost
    variable xs
    variable ys
    set columns [llength $xs]
    if {$high eq "end"} {
        set high [expr {[llength $ys] - 1}]
    }
    array set distance {}
    array set previous {}
    set buckets [dict create]
    foreach state $sources {
        set distance($state) 0
        dict lappend buckets 0 $state
    }
    while {[dict size $buckets]} {
        set now [tcl::mathfunc::min {*}[dict keys $buckets]]
        set states [dict get $buckets $now]
        dict unset buckets $now
        foreach state $states {
            if {$distance($state) < $now} continue
            if {$state eq $target} {
                set path [list $state]
                while {[info exists previous($state)]} {
                    set state $previous($state)
                    set path [linsert $path 0 $state]
                }
                return $path
            }
            lassign [split $state ,] i j layer
            if {$layer == 1} {
                set moves [list [expr {$i - 1}] $j 1 $cost(m1_along) [expr {$i + 1}] $j 1 $cost(m1_along) \
                    $i [expr {$j - 1}] 1 $cost(m1_across) $i [expr {$j + 1}] 1 $cost(m1_across) $i $j 2 $cost(via)]
            } else {
                set moves [list $i [expr {$j - 1}] 2 $cost(m2_along) $i [expr {$j + 1}] 2 $cost(m2_along) \
                    [expr {$i - 1}] $j 2 $cost(m2_across) [expr {$i + 1}] $j 2 $cost(m2_across) $i $j 1 $cost(via)]
            }
            foreach {k l to step} $moves {
                if {$k < 0 || $l < $low || $k >= $columns || $l > $high} continue
                if {$owner($k,$l,$to) ni [list "" $net]} continue
                set next "$k,$l,$to"
                set total [expr {$now + $step}]
                if {[info exists distance($next)] && $distance($next) <= $total} continue
                set distance($next) $total
                set previous($next) $state
                dict lappend buckets $total $next
            }
        }
    }
    return {}
}

# a wire for each step of PATH and a via wherever it changes layer
proc vietile::grid::draw_path {path} {
    variable shapes
    variable size
    set half [expr {$size(wire) / 2}]
    foreach from [lrange $path 0 end-1] to [lrange $path 1 end] {
        lassign [split $from ,] i j layer
        lassign [split $to ,] k l other
        if {$layer != $other} {
            lappend shapes [list m1 {*}[pad $i $j]] [list m2 {*}[pad $i $j]] \
                [list via1 {*}[pad $i $j [expr {$size(via1) / 2}]]]
            continue
        }
        lassign [pad $i $j 0] xa ya
        lassign [pad $k $l 0] xb yb
        lappend shapes [list [expr {$layer == 1 ? "m1" : "m2"}] \
            [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]]
    }
}

# an m2 strap of NET down column I, with a via to the m1 rail at each of
# the levels ON
proc vietile::grid::strap {net i on} {
    variable owner
    variable ys
    variable shapes
    variable size
    set half [expr {$size(wire) / 2}]
    lassign [pad $i 0 0] x
    lappend shapes [list m2 [expr {$x - $half}] [lindex [pad $i 0] 1] \
        [expr {$x + $half}] [lindex [pad $i end] 3]]
    for {set j 0} {$j < [llength $ys]} {incr j} {
        set owner($i,$j,2) $net
    }
    foreach j $on {
        lappend shapes [list m2 {*}[pad $i $j]] [list via1 {*}[pad $i $j [expr {$size(via1) / 2}]]]
    }
}

# A terminal of NET on m2 at node I J, where the net leaves the grid, for
# example through a via2 to m3. The node's m2 is kept for the net.
proc vietile::grid::exit {net i j} {
    variable owner
    variable terminals
    if {$owner($i,$j,2) ni [list "" $net]} {
        error "grid: the exit of $net at node $i $j is taken by $owner($i,$j,2)"
    }
    set owner($i,$j,2) $net
    lappend terminals($net) [list $i $j 2]
}

# the state of the grid, to go back to with restore
proc vietile::grid::save {} {
    variable owner
    variable opened
    variable terminals
    variable obstacles
    variable patches
    variable shapes
    list [array get owner] [array get opened] [array get terminals] $obstacles $patches $shapes
}

proc vietile::grid::restore {state} {
    variable owner
    variable opened
    variable terminals
    variable obstacles
    variable patches
    variable shapes
    lassign $state owned open ends obstacles patches shapes
    array unset owner
    array unset opened
    array unset terminals
    array set owner $owned
    array set opened $open
    array set terminals $ends
}

# keep m2 at node I J for NET
proc vietile::grid::reserve {net i j} {
    variable owner
    if {$owner($i,$j,2) in [list "" $net]} {
        set owner($i,$j,2) $net
    }
}

proc vietile::grid::shapes {} {
    variable shapes
    return $shapes
}

proc vietile::grid::terminals {net} {
    variable terminals
    if {![info exists terminals($net)]} {
        return {}
    }
    return $terminals($net)
}
