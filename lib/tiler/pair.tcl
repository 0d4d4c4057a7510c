namespace eval vietile::tiler {}

# Draw into CELL the one-row pair of DESCRIPTION, the pair dict of a parameter
# file, on the row axis y = 0 and centred on x = 0, with the tail net TAIL.
# Returns the plan of vietile::tiler::pair_plan.
proc vietile::tiler::pair {cell description tail} {
    set plan [pair_plan $description $tail]
    vietile::draw::open $cell
    vietile::draw::paint [dict get $plan shapes]
    vietile::draw::label [dict get $plan labels]
    return $plan
}

# Split the pattern into runs of shared diffusion. A finger continues the run
# when the node on its left is one of its own, and otherwise the diffusion
# breaks and a new run starts on the tail. A pattern that reads the same
# from both ends is split in its left half and mirrored, so that its runs
# are mirror images too.
proc vietile::tiler::pair_runs {description tail} {
    foreach key {device l pattern} {
        if {![dict exists $description $key]} {
            error "pair: description has no $key"
        }
    }
    set drains [dict create A side_p B side_n]
    foreach letter {A B} {
        if {[dict exists $description $letter drain]} {
            dict set drains $letter [dict get $description $letter drain]
        }
    }
    set pattern [dict get $description pattern]
    foreach letter $pattern {
        if {$letter ni {A B D}} {
            error "pair: pattern letter $letter is not A, B or D"
        }
        if {![dict exists $description $letter net] || ![dict exists $description $letter w]} {
            error "pair: letter $letter has no net and w"
        }
    }
    if {![llength $pattern]} {
        error "pair: empty pattern"
    }
    set count [llength $pattern]
    if {$count % 2 || $pattern ne [lreverse $pattern]} {
        return [list [split_runs $description $tail $drains $pattern] $drains]
    }
    set runs [split_runs $description $tail $drains [lrange $pattern 0 [expr {$count / 2 - 1}]]]
    set images [lreverse [lmap run $runs {
        lassign $run nodes gates
        list [lreverse $nodes] [lreverse $gates]
    }]]
    lassign [lindex $runs end] nodes gates
    lassign [lindex $images 0] image_nodes image_gates
    set middle [list [concat $nodes [lrange $image_nodes 1 end]] [concat $gates $image_gates]]
    list [concat [lrange $runs 0 end-1] [list $middle] [lrange $images 1 end]] $drains
}

# runs {{nodes gates} ..} of the fingers LETTERS from the left
proc vietile::tiler::split_runs {description tail drains letters} {
    set l [dict get $description l]
    set runs {}
    set nodes {}
    set gates {}
    foreach letter $letters {
        set last [lindex $nodes end]
        if {$letter eq "D"} {
            set fits [expr {$last eq $tail}]
            set next $tail
        } else {
            set drain [dict get $drains $letter]
            set fits [expr {$last eq $tail || $last eq $drain}]
            set next [expr {$last eq $drain ? $tail : $drain}]
        }
        if {[llength $nodes] && !$fits} {
            lappend runs [list $nodes $gates]
            set nodes {}
            set gates {}
        }
        if {![llength $nodes]} {
            set nodes [list $tail]
            if {$letter ne "D"} {
                set next [dict get $drains $letter]
            }
        }
        lappend gates [list [dict get $description $letter net] [dict get $description $letter w] $l]
        lappend nodes $next
    }
    lappend runs [list $nodes $gates]
    return $runs
}

# The pair as shapes and labels in internal units, without painting. Gate
# contacts and the input tracks lie above the row, the drain and tail tracks
# over the diffusion. The plan holds shapes, labels, tracks {net {{y x0 x1}
# ..}} with the segments of each track from the left, drains {A net B net},
# runs {{nodes gates} ..} and extent {x0 y0 x1 y1}.
proc vietile::tiler::pair_plan {description tail} {
    variable ::vietile::draw::rule
    lassign [pair_runs $description $tail] runs drains
    set device [dict get $description device]

    # one pad row for all runs
    set top 0
    foreach run $runs {
        set trial [vietile::draw::strip $device {*}$run -well 0]
        set top [expr {max($top, [dict get $trial top])}]
    }
    set plans [lmap run $runs {
        vietile::draw::strip $device {*}$run -top $top -well 0
    }]
    set total [expr {$rule(diffusion_space) * ([llength $plans] - 1)}]
    foreach plan $plans {
        incr total [dict get $plan width]
    }

    # runs side by side
    set x [expr {-($total / 2)}]
    set shapes {}
    set nodes {}
    set gates {}
    foreach plan $plans {
        set plan [vietile::draw::shift $plan $x 0]
        lappend shapes {*}[dict get $plan shapes]
        lappend nodes {*}[dict get $plan nodes]
        lappend gates {*}[dict get $plan gates]
        set x [expr {$x + [dict get $plan width] + $rule(diffusion_space)}]
    }
    lappend shapes {*}[vietile::draw::well $device $shapes]

    # Both drain tracks run the same length, and so do both input tracks.
    # Each drain track lies between two tail tracks. The input tracks twist
    # at the middle of the row, so that each input has the other's neighbours
    # for half its length.
    set first [lindex $plans 0]
    set inputs [lmap letter {A B} {dict get $description $letter net}]
    set outputs [list [dict get $drains A] [dict get $drains B]]
    set partners [list {*}$outputs {*}$inputs]
    set gate_order $inputs
    if {[dict exists $description D net]} {
        set gate_order [linsert $inputs 0 [dict get $description D net]]
    }
    set options [list -force [lsort -unique [lmap terminal $nodes {lindex $terminal 0}]] \
        -stack [list $tail [lindex $outputs 0] $tail [lindex $outputs 1] $tail] \
        -even $outputs -reach [even_reach $nodes $outputs] -partners $partners]
    set origin [dict get $first source_origin]
    set source [vietile::draw::band $nodes $origin -$rule(track_pitch) {*}$options]

    # The drain band moves to the far edge of the diffusion, so that the
    # columns that come down to it pass over no gate. Where it does not fit
    # there, its first level lies on the edge and both drain tracks run
    # beyond the diffusion, rather than one over the gates and one beside.
    set deepest [tcl::mathfunc::min {*}[lmap {net segments} [dict get $source tracks] {
        tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 0}]
    }]]
    set edge [lindex [vietile::draw::extent $shapes {ndiff pdiff}] 1]
    set room [expr {$deepest - $edge - $rule(via1) / 2 - $rule(via1_margin)}]
    set shifted [expr {$room >= 0 ? $origin - $room : $edge}]
    if {$shifted != $origin} {
        set source [vietile::draw::band $nodes $shifted -$rule(track_pitch) {*}$options]
    }
    set gate [vietile::draw::band $gates [dict get $first gate_origin] $rule(track_pitch) \
        -force [lsort -unique [lmap terminal $gates {lindex $terminal 0}]] \
        -order $gate_order -reach [even_reach $gates $inputs] -partners $partners]
    lappend shapes {*}[dict get $source shapes] {*}[dict get $gate shapes]

    # labels on the tracks
    set labels {}
    set tracks [dict merge [dict get $source tracks] [dict get $gate tracks]]
    set half [expr {$rule(track) / 2}]
    dict for {net segments} $tracks {
        foreach segment $segments {
            lassign $segment y low high
            lappend labels [list $net m2 $low [expr {$y - $half}] $high [expr {$y + $half}]]
        }
    }
    dict create shapes $shapes labels $labels tracks $tracks drains $drains \
        runs $runs extent [vietile::draw::extent $shapes]
}

# both ends of the terminals of NETS, for each of them
proc vietile::tiler::even_reach {terminals nets} {
    set xs [lmap terminal $terminals {
        if {[lindex $terminal 0] ni $nets} continue
        lindex $terminal 1
    }]
    if {![llength $xs]} {
        return {}
    }
    set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set reach [dict create]
    foreach net $nets {
        dict set reach $net $ends
    }
    return $reach
}
